* ladse_fe front end with lumped arrays

* ladse_fe.toml takes the drivers from this include; ladse.toml, which lists ladse_drv, drops it
.include ../circuits/ladse_drv.sp
.subckt ladse_fe VINP VINN VCM VREF CLK TRK_TOP TRK_IN DRV_EN CMP_EN_N
+ DG9 DG8 DG7 DG6 DGL CMP VDD VSS

* buffer the logic's pins as circuits/ladse.sp does
XBTT trkt TRK_TOP VDD VSS sg13g2_buf_2
XBTI trki TRK_IN VDD VSS sg13g2_buf_2
XIEB enb DRV_EN VDD VSS sg13g2_inv_4
XIEN en enb VDD VSS sg13g2_inv_4
XID9 dn9 DG9 VDD VSS sg13g2_inv_1
XID8 dn8 DG8 VDD VSS sg13g2_inv_1
XID7 dn7 DG7 VDD VSS sg13g2_inv_1
XID6 dn6 DG6 VDD VSS sg13g2_inv_1
XIDL dnl DGL VDD VSS sg13g2_inv_1
* clock the comparator: high (evaluate) while CLK and CMP_EN_N are low
XBCK clkb CLK VDD VSS sg13g2_buf_1
XBCE cenb CMP_EN_N VDD VSS sg13g2_buf_1
XNCK cclk clkb cenb VDD VSS sg13g2_nor2_1

* sample
XSWP VINP sinp vgp trki VDD VSS ladse_bootsw
XSWN VINN sinn vgn trki VDD VSS ladse_bootsw
XSTP VCM topp vgtp trkt VDD VSS ladse_bootsw
XSTN VCM topn vgtn trkt VDD VSS ladse_bootsw

* arrays: equal 64-unit tiles keep the groups' ratios exact at every corner; G9, G8, G7, G6 and
* GL (B5..B0 and the dummy)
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
* wire loads as ladse_cdac's estimates: units x 0.65 fF + 6 fF route a group (GL seven)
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

* drive the bottom plates as circuits/ladse.sp; GL: B5..B0's reference devices merged, B6's leg;
* the dummy's fixed driver left out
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

* decide
XCMP topn topp cclk outp outn VDD VSS ladse_comp
XLS q outn qb VDD VSS sg13g2_nor2_1
XLR qb outp q VDD VSS sg13g2_nor2_1
XBCM CMP q VDD VSS sg13g2_buf_1
.ends ladse_fe

* ladse_fe2 the same with two groups a side, G9 and GR (B8..B0 and the dummy), for the MSB code
* and its reverse
.subckt ladse_fe2 VINP VINN VCM VREF CLK TRK_TOP TRK_IN DRV_EN CMP_EN_N
+ DG9 DGR CMP VDD VSS

* buffer the logic's pins as circuits/ladse.sp does
XBTT trkt TRK_TOP VDD VSS sg13g2_buf_2
XBTI trki TRK_IN VDD VSS sg13g2_buf_2
XIEB enb DRV_EN VDD VSS sg13g2_inv_4
XIEN en enb VDD VSS sg13g2_inv_4
XID9 dn9 DG9 VDD VSS sg13g2_inv_1
XIDR dnr DGR VDD VSS sg13g2_inv_1
* clock the comparator
XBCK clkb CLK VDD VSS sg13g2_buf_1
XBCE cenb CMP_EN_N VDD VSS sg13g2_buf_1
XNCK cclk clkb cenb VDD VSS sg13g2_nor2_1

* sample
XSWP VINP sinp vgp trki VDD VSS ladse_bootsw
XSWN VINN sinn vgn trki VDD VSS ladse_bootsw
XSTP VCM topp vgtp trkt VDD VSS ladse_bootsw
XSTN VCM topn vgtn trkt VDD VSS ladse_bootsw

* arrays: G9 and GR, 8 tiles of 64 units each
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
* wire loads as ladse_cdac's estimates; GR: 512 units, nine routes
XWP9 bp9 VSS cparasitic c=338.8f
XWPR bpr VSS cparasitic c=386.8f
XWN9 bn9 VSS cparasitic c=338.8f
XWNR bnr VSS cparasitic c=386.8f
XWTP topp VSS cparasitic c=50f
XWTN topn VSS cparasitic c=50f

* drive the bottom plates: G9 as circuits/ladse.sp; GR: B8..B0's reference devices merged, B9's leg
XDP9 bp9 sinp vgp DG9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDPR bpr sinp vgp DGR en enb VREF VDD VSS ladse_drv wp=7u wn=1.53u ws=4u ls=0.13u
XDN9 bn9 sinn vgn dn9 en enb VREF VDD VSS ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDNR bnr sinn vgn dnr en enb VREF VDD VSS ladse_drv wp=7u wn=1.53u ws=4u ls=0.13u

* decide
XCMP topn topp cclk outp outn VDD VSS ladse_comp
XLS q outn qb VDD VSS sg13g2_nor2_1
XLR qb outp q VDD VSS sg13g2_nor2_1
XBCM CMP q VDD VSS sg13g2_buf_1
.ends ladse_fe2

* drive the pins as in a conversion: VREF through 50 Ohm, VCM and the inputs through 1 kOhm, the
* differential input vd about VREF/2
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
* clock through 50 Ohm; each deck sets tclk0 before it includes this file: 20n for every edge from
* rising 0, 957.5n from rising 6
VCLKS clks 0 PULSE(0 {vdd} {tclk0} 1n 1n 77.125n 156.25n)
RCLK clks clk 50
* the logic's outputs as ladse_ctrl drives them, 0.2 ns after a rising edge with 0.2 ns edges; the
* code bits are the decks'
.param tr0 = 20.7n tck = 156.25n
VTT tt 0 PWL(0 0 {tr0} 0 {tr0+0.2n} {vdd} {tr0+4*tck} {vdd} {tr0+4*tck+0.2n} 0)
VTI ti 0 PWL(0 0 {tr0} 0 {tr0+0.2n} {vdd} {tr0+5*tck} {vdd} {tr0+5*tck+0.2n} 0)
VEN en 0 PWL(0 0 {tr0+6*tck} 0 {tr0+6*tck+0.2n} {vdd})
VCE cen 0 PWL(0 {vdd} {tr0+6*tck} {vdd} {tr0+6*tck+0.2n} 0)
