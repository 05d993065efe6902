* ladse_fe: the Ladse front end as it sits in circuits/ladse.sp, with each capacitor array lumped into
* five groups a side, for the benches offset.sp, comp_kick.sp and comp_memory.sp.
* What is as in the macro: the four bootstrapped switches (inputs and top plates), the comparator
* (top N on its + input), its SR latch of two kit NOR2 cells and the kit buffer to CMP, the kit NOR2
* that makes the comparator clock from CLK and CMP_EN_N (through kit buffers), the kit buffers on
* TRK_TOP and TRK_IN, the two kit inverters that make the drivers' shared EN and ENB from DRV_EN,
* and the code bits as they come to the P side's drivers and through a kit inv_1 to the N side's.
* The blocks are instantiated by name, so the benches run whatever circuits/ holds.
* What is lumped: each array is 16 equal cap_cmim tiles of 64 units (9.48 um square: 1.5 fF/um2 x
* 89.9 um2 + 40 aF/um x 37.9 um = 136.4 fF = 64 x 2.13 fF), grouped as
*   G9 = 8 tiles (B9, 512 units)  driver of B9
*   G8 = 4 tiles (B8, 256 units)  driver of B8
*   G7 = 2 tiles (B7, 128 units)  driver of B7
*   G6 = 1 tile  (B6,  64 units)  driver of B6
*   GL = 1 tile  (B5..B0 and the dummy, 64 units) one driver, B5..B0's reference devices merged
* Equal tiles keep the groups' ratios exact at every corner (the kit's cap_cmim has a fixed 40 aF/um
* edge term beside an area term that moves with the corner, so caps of unequal shape would not):
* with no mismatch, G9 against G8+G7+G6+GL is an exact half, and the MSB test code and its reverse
* both have their threshold at exactly 0 V. Lumping the dummy into GL puts the reverse code
* (0111111111) at 0 V, where the macro's is -1 LSB; it moves every bottom plate as that code does.
* Wire loads as in circuits/ladse_cdac.sp: 0.65 fF a unit on each bottom plate plus 6 fF of route a
* group (GL: seven routes), 50 fF on each top plate (kit cparasitic, scaled by the corner).
* Code pins: DG9 DG8 DG7 DG6 DGL are the P side's bits (1: P group to VREF, N group to VSS).
* Nodes the benches read: xfe.topp xfe.topn (top plates), xfe.outp xfe.outn (comparator outputs;
* both low in reset, OUTP high for "input above the test threshold"), xfe.xcmp.dp, xfe.xcmp.dn.
* The drivers' file is included here: a configuration that lists ladse_drv as a cell (ladse.toml)
* supplies it and drops this copy; the front end's own (ladse_fe.toml, which lists only the drawn
* comparator and switch) takes the schematic from here.
.include ../circuits/ladse_drv.sp
.subckt ladse_fe VINP VINN VCM VREF CLK TRK_TOP TRK_IN DRV_EN CMP_EN_N
+ DG9 DG8 DG7 DG6 DGL CMP VDD VSS

* ---- kit buffers between the logic's pins and the analog blocks (as in circuits/ladse.sp)
XBTT trkt TRK_TOP VDD VSS sg13g2_buf_2
XBTI trki TRK_IN VDD VSS sg13g2_buf_2
* DRV_EN: two kit inverters give the enable and its complement that all drivers share
XIEB enb DRV_EN VDD VSS sg13g2_inv_4
XIEN en enb VDD VSS sg13g2_inv_4
* code bits: the P side's drivers take the bit as it comes, the N side's the complement from a kit inv_1
XID9 dn9 DG9 VDD VSS sg13g2_inv_1
XID8 dn8 DG8 VDD VSS sg13g2_inv_1
XID7 dn7 DG7 VDD VSS sg13g2_inv_1
XID6 dn6 DG6 VDD VSS sg13g2_inv_1
XIDL dnl DGL VDD VSS sg13g2_inv_1
* comparator clock: high (evaluate) while CLK is low and CMP_EN_N is low
XBCK clkb CLK VDD VSS sg13g2_buf_1
XBCE cenb CMP_EN_N VDD VSS sg13g2_buf_1
XNCK cclk clkb cenb VDD VSS sg13g2_nor2_1

* ---- sampling switches
XSWP VINP sinp vgp trki VDD VSS ladse_bootsw
XSWN VINN sinn vgn trki VDD VSS ladse_bootsw
XSTP VCM topp vgtp trkt VDD VSS ladse_bootsw
XSTN VCM topn vgtn trkt VDD VSS ladse_bootsw

* ---- lumped arrays: 64-unit tiles (PLUS to the top plate, as in ladse_cdac)
XTP9A topp bp9 cap_cmim w=9.48u l=9.48u
XTP9B topp bp9 cap_cmim w=9.48u l=9.48u
XTP9C topp bp9 cap_cmim w=9.48u l=9.48u
XTP9D topp bp9 cap_cmim w=9.48u l=9.48u
XTP9E topp bp9 cap_cmim w=9.48u l=9.48u
XTP9F topp bp9 cap_cmim w=9.48u l=9.48u
XTP9G topp bp9 cap_cmim w=9.48u l=9.48u
XTP9H topp bp9 cap_cmim w=9.48u l=9.48u
XTP8A topp bp8 cap_cmim w=9.48u l=9.48u
XTP8B topp bp8 cap_cmim w=9.48u l=9.48u
XTP8C topp bp8 cap_cmim w=9.48u l=9.48u
XTP8D topp bp8 cap_cmim w=9.48u l=9.48u
XTP7A topp bp7 cap_cmim w=9.48u l=9.48u
XTP7B topp bp7 cap_cmim w=9.48u l=9.48u
XTP6A topp bp6 cap_cmim w=9.48u l=9.48u
XTPLA topp bpl cap_cmim w=9.48u l=9.48u
XTN9A topn bn9 cap_cmim w=9.48u l=9.48u
XTN9B topn bn9 cap_cmim w=9.48u l=9.48u
XTN9C topn bn9 cap_cmim w=9.48u l=9.48u
XTN9D topn bn9 cap_cmim w=9.48u l=9.48u
XTN9E topn bn9 cap_cmim w=9.48u l=9.48u
XTN9F topn bn9 cap_cmim w=9.48u l=9.48u
XTN9G topn bn9 cap_cmim w=9.48u l=9.48u
XTN9H topn bn9 cap_cmim w=9.48u l=9.48u
XTN8A topn bn8 cap_cmim w=9.48u l=9.48u
XTN8B topn bn8 cap_cmim w=9.48u l=9.48u
XTN8C topn bn8 cap_cmim w=9.48u l=9.48u
XTN8D topn bn8 cap_cmim w=9.48u l=9.48u
XTN7A topn bn7 cap_cmim w=9.48u l=9.48u
XTN7B topn bn7 cap_cmim w=9.48u l=9.48u
XTN6A topn bn6 cap_cmim w=9.48u l=9.48u
XTNLA topn bnl cap_cmim w=9.48u l=9.48u
* wire loads (ladse_cdac's estimates): units x 0.65 fF + 6 fF route a group
XWP9 bp9 VSS cparasitic c=338.8f
XWP8 bp8 VSS cparasitic c=172.4f
XWP7 bp7 VSS cparasitic c=89.2f
XWP6 bp6 VSS cparasitic c=47.6f
XWPL bpl VSS cparasitic c=83.6f
XWN9 bn9 VSS cparasitic c=338.8f
XWN8 bn8 VSS cparasitic c=172.4f
XWN7 bn7 VSS cparasitic c=89.2f
XWN6 bn6 VSS cparasitic c=47.6f
XWNL bnl VSS cparasitic c=83.6f
XWTP topp VSS cparasitic c=50f
XWTN topn VSS cparasitic c=50f

* ---- bottom-plate drivers, sizes as the instance lines of circuits/ladse.sp; GL's one driver has
* the reference devices of B5..B0 merged (wp = 6 x 0.75 um, wn = 6 x 0.15 um: the same on-resistance
* to each rail as the six together) and B6's sampling leg (64 units, the same Ron x C); the dummy's
* unit is in GL's tile and its fixed-level driver is left out
XDP9 bp9 sinp vgp DG9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDP8 bp8 sinp vgp DG8 en enb VREF VDD VSS ladse_drv wp=1u wn=0.33u ws=2u ls=0.13u
XDP7 bp7 sinp vgp DG7 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=1.1u ls=0.13u
XDP6 bp6 sinp vgp DG6 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.6u ls=0.13u
XDPL bpl sinp vgp DGL en enb VREF VDD VSS ladse_drv wp=4.5u wn=0.9u ws=0.6u ls=0.13u
XDN9 bn9 sinn vgn dn9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDN8 bn8 sinn vgn dn8 en enb VREF VDD VSS ladse_drv wp=1u wn=0.33u ws=2u ls=0.13u
XDN7 bn7 sinn vgn dn7 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=1.1u ls=0.13u
XDN6 bn6 sinn vgn dn6 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.6u ls=0.13u
XDNL bnl sinn vgn dnl en enb VREF VDD VSS ladse_drv wp=4.5u wn=0.9u ws=0.6u ls=0.13u

* ---- comparator and its SR latch (kit NOR2 cells), buffer to CMP
XCMP topn topp cclk outp outn VDD VSS ladse_comp
XLS q outn qb VDD VSS sg13g2_nor2_1
XLR qb outp q VDD VSS sg13g2_nor2_1
XBCM CMP q VDD VSS sg13g2_buf_1
.ends ladse_fe

* ladse_fe2: the same front end with two groups a side, for the benches that use only the MSB test
* code and its reverse (offset.sp, comp_kick.sp): G9 (B9) and GR (B8..B0 and the dummy, 512 units),
* each 8 tiles; half the MOS of ladse_fe (the drivers are most of its devices).
* Code pins: DG9 DGR, the P side's bits.
.subckt ladse_fe2 VINP VINN VCM VREF CLK TRK_TOP TRK_IN DRV_EN CMP_EN_N
+ DG9 DGR CMP VDD VSS

* ---- kit buffers between the logic's pins and the analog blocks (as in circuits/ladse.sp)
XBTT trkt TRK_TOP VDD VSS sg13g2_buf_2
XBTI trki TRK_IN VDD VSS sg13g2_buf_2
* DRV_EN: two kit inverters give the enable and its complement that all drivers share
XIEB enb DRV_EN VDD VSS sg13g2_inv_4
XIEN en enb VDD VSS sg13g2_inv_4
* code bits: the P side's drivers take the bit as it comes, the N side's the complement from a kit inv_1
XID9 dn9 DG9 VDD VSS sg13g2_inv_1
XIDR dnr DGR VDD VSS sg13g2_inv_1
* comparator clock: high (evaluate) while CLK is low and CMP_EN_N is low
XBCK clkb CLK VDD VSS sg13g2_buf_1
XBCE cenb CMP_EN_N VDD VSS sg13g2_buf_1
XNCK cclk clkb cenb VDD VSS sg13g2_nor2_1

* ---- sampling switches
XSWP VINP sinp vgp trki VDD VSS ladse_bootsw
XSWN VINN sinn vgn trki VDD VSS ladse_bootsw
XSTP VCM topp vgtp trkt VDD VSS ladse_bootsw
XSTN VCM topn vgtn trkt VDD VSS ladse_bootsw

* ---- lumped arrays: G9 and GR (B8..B0 with the dummy), 8 tiles of 64 units each
XTP9A topp bp9 cap_cmim w=9.48u l=9.48u
XTP9B topp bp9 cap_cmim w=9.48u l=9.48u
XTP9C topp bp9 cap_cmim w=9.48u l=9.48u
XTP9D topp bp9 cap_cmim w=9.48u l=9.48u
XTP9E topp bp9 cap_cmim w=9.48u l=9.48u
XTP9F topp bp9 cap_cmim w=9.48u l=9.48u
XTP9G topp bp9 cap_cmim w=9.48u l=9.48u
XTP9H topp bp9 cap_cmim w=9.48u l=9.48u
XTPRA topp bpr cap_cmim w=9.48u l=9.48u
XTPRB topp bpr cap_cmim w=9.48u l=9.48u
XTPRC topp bpr cap_cmim w=9.48u l=9.48u
XTPRD topp bpr cap_cmim w=9.48u l=9.48u
XTPRE topp bpr cap_cmim w=9.48u l=9.48u
XTPRF topp bpr cap_cmim w=9.48u l=9.48u
XTPRG topp bpr cap_cmim w=9.48u l=9.48u
XTPRH topp bpr cap_cmim w=9.48u l=9.48u
XTN9A topn bn9 cap_cmim w=9.48u l=9.48u
XTN9B topn bn9 cap_cmim w=9.48u l=9.48u
XTN9C topn bn9 cap_cmim w=9.48u l=9.48u
XTN9D topn bn9 cap_cmim w=9.48u l=9.48u
XTN9E topn bn9 cap_cmim w=9.48u l=9.48u
XTN9F topn bn9 cap_cmim w=9.48u l=9.48u
XTN9G topn bn9 cap_cmim w=9.48u l=9.48u
XTN9H topn bn9 cap_cmim w=9.48u l=9.48u
XTNRA topn bnr cap_cmim w=9.48u l=9.48u
XTNRB topn bnr cap_cmim w=9.48u l=9.48u
XTNRC topn bnr cap_cmim w=9.48u l=9.48u
XTNRD topn bnr cap_cmim w=9.48u l=9.48u
XTNRE topn bnr cap_cmim w=9.48u l=9.48u
XTNRF topn bnr cap_cmim w=9.48u l=9.48u
XTNRG topn bnr cap_cmim w=9.48u l=9.48u
XTNRH topn bnr cap_cmim w=9.48u l=9.48u
* wire loads (ladse_cdac's estimates): units x 0.65 fF + 6 fF route a group
XWP9 bp9 VSS cparasitic c=338.8f
* GR: 512 units x 0.65 fF + nine routes of 6 fF
XWPR bpr VSS cparasitic c=386.8f
XWN9 bn9 VSS cparasitic c=338.8f
XWNR bnr VSS cparasitic c=386.8f
XWTP topp VSS cparasitic c=50f
XWTN topn VSS cparasitic c=50f

* ---- bottom-plate drivers: G9's as in circuits/ladse.sp; GR's one driver has the reference devices
* of B8..B0 merged (wp = 1 + 8 x 0.75 um, wn = 0.33 + 8 x 0.15 um: the same on-resistance to each
* rail as the nine drivers together) and B9's sampling leg (512 units, the same Ron x C)
XDP9 bp9 sinp vgp DG9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDPR bpr sinp vgp DGR en enb VREF VDD VSS ladse_drv wp=7u wn=1.53u ws=4u ls=0.13u
XDN9 bn9 sinn vgn dn9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDNR bnr sinn vgn dnr en enb VREF VDD VSS ladse_drv wp=7u wn=1.53u ws=4u ls=0.13u

* ---- comparator and its SR latch (kit NOR2 cells), buffer to CMP
XCMP topn topp cclk outp outn VDD VSS ladse_comp
XLS q outn qb VDD VSS sg13g2_nor2_1
XLR qb outp q VDD VSS sg13g2_nor2_1
XBCM CMP q VDD VSS sg13g2_buf_1
.ends ladse_fe2

* ================= the bench around it: pins only, as in a conversion =================
* Supply, VREF through 50 Ohm, VCM and the inputs through 1 kOhm (Ladse architecture, section 2).
* The differential input is the parameter vd (V), about a common mode of VREF/2; the decks change it
* with alterparam between runs.
.param vd = 0
VDDS vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vref/2}
RCM vcms vcm 1k
VSRCP srcp 0 {vref/2 + vd/2}
VSRCN srcn 0 {vref/2 - vd/2}
RINP srcp vinp 1k
RINN srcn vinn 1k
* Clock: 6.4 MHz, 1 ns edges, through 50 Ohm. Rising edge k of the conversion (k = 0, 1, ...) at
* 20.5 + k x 156.25 ns (50 % points), falling edge k at 98.625 + k x 156.25 ns. The run starts in hold
* with CLK low, as after rising edge 31 of the conversion before. Each deck sets tclk0, where the
* clock's first edge starts, before it includes this file: 20n runs every edge from rising 0;
* 957.5n starts at rising 6 (the decks of a single decision, which say why).
VCLKS clks 0 PULSE(0 {vdd} {tclk0} 1n 1n 77.125n 156.25n)
RCLK clks clk 50
* The logic's outputs as ladse_ctrl drives them (Ladse architecture, section 4), 0.2 ns after a rising
* edge with 0.2 ns edges (as the d_cosim bridges of benches/ladse_logic.sp): TRK_TOP and TRK_IN high
* from rising 0 (the operating point is the hold before it), TRK_TOP low at rising 4 (the sampling
* instant), TRK_IN low at rising 5, DRV_EN high and CMP_EN_N low from rising 6 on. The code bits
* are the decks', changed 0.2 ns after rising edges in the same way; each deck instantiates XFE
* (ladse_fe or ladse_fe2) on these nets.
.param tr0 = 20.7n tck = 156.25n
VTT tt 0 PWL(0 0 {tr0} 0 {tr0+0.2n} {vdd} {tr0+4*tck} {vdd} {tr0+4*tck+0.2n} 0)
VTI ti 0 PWL(0 0 {tr0} 0 {tr0+0.2n} {vdd} {tr0+5*tck} {vdd} {tr0+5*tck+0.2n} 0)
VEN en 0 PWL(0 0 {tr0+6*tck} 0 {tr0+6*tck+0.2n} {vdd})
VCE cen 0 PWL(0 {vdd} {tr0+6*tck} {vdd} {tr0+6*tck+0.2n} 0)
