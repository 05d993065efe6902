* ladse: the Ladse macro top (analog part), 10-bit 200 kS/s differential SAR ADC, IHP SG13G2, 1.2 V.
* Blocks (Ladse architecture, sections 1 and 3): four bootstrapped switches (inputs and top plates),
* two capacitor arrays (P takes the code D, N its complement; P dummy at VSS, N dummy at VREF),
* 22 bottom-plate drivers (20 with gate logic, two fixed ones for the dummies), the double-tail
* comparator with its SR latch of kit NOR2 cells, and kit buffers and inverters between the logic's
* pins and the analog blocks. The logic (rtl/ladse_ctrl.sv) connects at
* TRK_TOP, TRK_IN, DRV_EN, CMP_EN_N, D9..D0 (its outputs) and CMP (its input).
* Signs: V(TOPP) - V(TOPN) = (DAC - input) x attenuation, so TOPN drives the comparator's + input
* and CMP = 1 means the input lies above the test threshold.
* Pins: VINP VINN     inputs, 0..1.0 V each (+-1.0 V differential full scale)
*       VCM           top-plate level, 0.5 V
*       VREF          driver reference, 1.0 V
*       CLK           6.4 MHz conversion clock
*       TRK_TOP TRK_IN DRV_EN CMP_EN_N D9..D0   from the logic
*       CMP           to the logic: the comparator's decision, held by the SR latch
*       VDD VSS       supply (analog and logic share it)
.subckt ladse VINP VINN VCM VREF CLK TRK_TOP TRK_IN DRV_EN CMP_EN_N
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CMP VDD VSS

* ---- kit buffers between the logic and the analog blocks ----
* one buffer drives both top-plate switches (and one both input switches), so the P and N
* sampling instants share one edge
XBTT trkt TRK_TOP VDD VSS sg13g2_buf_2
XBTI trki TRK_IN VDD VSS sg13g2_buf_2
* DRV_EN: two kit inverters give the enable and its complement that all 22 drivers share (each
* driver needs both: circuits/ladse_drv.sp), so both sides switch on one edge. ENB comes first and
* sinks the PG nodes of every driver at D = 1 (the P gates of both sides, about 40 fF): inv_4; EN,
* one inverter later, feeds the NG pull-ups and the holding gates: inv_4. EN thus rises after ENB
* falls, by when the code bits (below) have settled.
XIEB enb DRV_EN VDD VSS sg13g2_inv_4
XIEN en enb VDD VSS sg13g2_inv_4
* code bits: the P side's drivers take the logic's bit as it comes (each pin sees one driver's
* gates, about 2.5 fF, and one inv_1: about 5 fF), the N side's the complement from one kit inv_1
* a bit (its step lags the P side's by an inverter delay, ~30 ps, nothing against the 60 ns
* settling). The drivers' skewed gates keep break-before-make for edges up to 1 ns (drv_settle).
XID9 dn9 D9 VDD VSS sg13g2_inv_1
XID8 dn8 D8 VDD VSS sg13g2_inv_1
XID7 dn7 D7 VDD VSS sg13g2_inv_1
XID6 dn6 D6 VDD VSS sg13g2_inv_1
XID5 dn5 D5 VDD VSS sg13g2_inv_1
XID4 dn4 D4 VDD VSS sg13g2_inv_1
XID3 dn3 D3 VDD VSS sg13g2_inv_1
XID2 dn2 D2 VDD VSS sg13g2_inv_1
XID1 dn1 D1 VDD VSS sg13g2_inv_1
XID0 dn0 D0 VDD VSS sg13g2_inv_1
* dummies: P dummy always at VSS, N dummy always at VREF, their reference gates taken from the
* shared enable nets or a rail (ladse_drv_out, the drivers' output stage): no tie cells and no
* gate logic
* comparator clock: high (evaluate) while CLK is low and CMP_EN_N is low
XBCK clkb CLK VDD VSS sg13g2_buf_1
XBCE cenb CMP_EN_N VDD VSS sg13g2_buf_1
XNCK cclk clkb cenb VDD VSS sg13g2_nor2_1

* ---- sampling switches ----
XSWP VINP sinp vgp trki VDD VSS ladse_bootsw
XSWN VINN sinn vgn trki VDD VSS ladse_bootsw
XSTP VCM topp vgtp trkt VDD VSS ladse_bootsw
XSTN VCM topn vgtn trkt VDD VSS ladse_bootsw

* ---- capacitor arrays ----
XCP topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd VSS ladse_cdac
XCN topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd VSS ladse_cdac

* ---- bottom-plate drivers, one a group and side; sizes per group (see circuits/ladse_drv.sp):
* reference devices for 0.1 LSB settling in 60 ns at slow_cold with Rp = Rn in each group (R-4),
* sampling legs for equal Ron x C
XDP9 bp9 sinp vgp D9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDP8 bp8 sinp vgp D8 en enb VREF VDD VSS ladse_drv wp=1u wn=0.33u ws=2u ls=0.13u
XDP7 bp7 sinp vgp D7 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=1.1u ls=0.13u
XDP6 bp6 sinp vgp D6 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.6u ls=0.13u
XDP5 bp5 sinp vgp D5 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.3u ls=0.13u
XDP4 bp4 sinp vgp D4 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.2u
XDP3 bp3 sinp vgp D3 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.37u
XDP2 bp2 sinp vgp D2 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.64u
XDP1 bp1 sinp vgp D1 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.95u
XDP0 bp0 sinp vgp D0 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
XDPD bpd sinp vgp VDD en VREF VSS ladse_drv_out wp=0.75u wn=0.15u ws=0.15u ls=1.3u
XDN9 bn9 sinn vgn dn9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDN8 bn8 sinn vgn dn8 en enb VREF VDD VSS ladse_drv wp=1u wn=0.33u ws=2u ls=0.13u
XDN7 bn7 sinn vgn dn7 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=1.1u ls=0.13u
XDN6 bn6 sinn vgn dn6 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.6u ls=0.13u
XDN5 bn5 sinn vgn dn5 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.3u ls=0.13u
XDN4 bn4 sinn vgn dn4 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.2u
XDN3 bn3 sinn vgn dn3 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.37u
XDN2 bn2 sinn vgn dn2 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.64u
XDN1 bn1 sinn vgn dn1 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.95u
XDN0 bn0 sinn vgn dn0 en enb VREF VDD VSS ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
XDND bnd sinn vgn enb VSS VREF VSS ladse_drv_out wp=0.75u wn=0.15u ws=0.15u ls=1.3u

* ---- comparator and its SR latch (kit NOR2 cells); the latch holds the decision through reset
XCMP topn topp cclk outp outn VDD VSS ladse_comp
XLS q outn qb VDD VSS sg13g2_nor2_1
XLR qb outp q VDD VSS sg13g2_nor2_1
XBCM CMP q VDD VSS sg13g2_buf_1
.ends ladse
