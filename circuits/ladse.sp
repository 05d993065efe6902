* ladse: the Ladse macro top (analog part), 10-bit 200 kS/s differential SAR ADC, IHP SG13G2, 1.2 V.
* Blocks (Ladse architecture, sections 1 and 3): four bootstrapped switches (inputs and top plates),
* two capacitor arrays (P takes the code D, N its complement; P dummy at VSS, N dummy at VREF),
* 22 bottom-plate drivers, the double-tail comparator with its SR latch of kit NOR2 cells, and kit
* buffers between the logic's pins and the analog blocks. The logic (rtl/ladse_ctrl.sv) connects at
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
* DRV_EN fans out to 11 drivers a side (about 2.5 fF of gate each): a buf_4 a side
XBENP enp DRV_EN VDD VSS sg13g2_buf_4
XBENN enn DRV_EN VDD VSS sg13g2_buf_4
* code bits: P side through buffers, N side through inverters (the complement), one cell a bit
XBD9 dp9 D9 VDD VSS sg13g2_buf_1
XBD8 dp8 D8 VDD VSS sg13g2_buf_1
XBD7 dp7 D7 VDD VSS sg13g2_buf_1
XBD6 dp6 D6 VDD VSS sg13g2_buf_1
XBD5 dp5 D5 VDD VSS sg13g2_buf_1
XBD4 dp4 D4 VDD VSS sg13g2_buf_1
XBD3 dp3 D3 VDD VSS sg13g2_buf_1
XBD2 dp2 D2 VDD VSS sg13g2_buf_1
XBD1 dp1 D1 VDD VSS sg13g2_buf_1
XBD0 dp0 D0 VDD VSS sg13g2_buf_1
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
* dummies: P dummy always at VSS, N dummy always at VREF (kit tie cells)
XTLO dpd VDD VSS sg13g2_tielo
XTHI dnd VDD VSS sg13g2_tiehi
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
* reference devices for 0.1 LSB settling in 60 ns at slow_cold, sampling legs for equal Ron x C
XDP9 bp9 sinp vgp dp9 enp VREF VDD VSS ladse_drv wp=2u wn=1u ws=4u ls=0.13u
XDP8 bp8 sinp vgp dp8 enp VREF VDD VSS ladse_drv wp=1u wn=0.5u ws=2u ls=0.13u
XDP7 bp7 sinp vgp dp7 enp VREF VDD VSS ladse_drv wp=0.5u wn=0.3u ws=1.1u ls=0.13u
XDP6 bp6 sinp vgp dp6 enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.6u ls=0.13u
XDP5 bp5 sinp vgp dp5 enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.3u ls=0.13u
XDP4 bp4 sinp vgp dp4 enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.2u
XDP3 bp3 sinp vgp dp3 enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.37u
XDP2 bp2 sinp vgp dp2 enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.64u
XDP1 bp1 sinp vgp dp1 enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.95u
XDP0 bp0 sinp vgp dp0 enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=1.3u
XDPD bpd sinp vgp dpd enp VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=1.3u
XDN9 bn9 sinn vgn dn9 enn VREF VDD VSS ladse_drv wp=2u wn=1u ws=4u ls=0.13u
XDN8 bn8 sinn vgn dn8 enn VREF VDD VSS ladse_drv wp=1u wn=0.5u ws=2u ls=0.13u
XDN7 bn7 sinn vgn dn7 enn VREF VDD VSS ladse_drv wp=0.5u wn=0.3u ws=1.1u ls=0.13u
XDN6 bn6 sinn vgn dn6 enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.6u ls=0.13u
XDN5 bn5 sinn vgn dn5 enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.3u ls=0.13u
XDN4 bn4 sinn vgn dn4 enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.2u
XDN3 bn3 sinn vgn dn3 enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.37u
XDN2 bn2 sinn vgn dn2 enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.64u
XDN1 bn1 sinn vgn dn1 enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=0.95u
XDN0 bn0 sinn vgn dn0 enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=1.3u
XDND bnd sinn vgn dnd enn VREF VDD VSS ladse_drv wp=0.3u wn=0.3u ws=0.15u ls=1.3u

* ---- comparator and its SR latch (kit NOR2 cells); the latch holds the decision through reset
XCMP topn topp cclk outp outn VDD VSS ladse_comp
XLS q outn qb VDD VSS sg13g2_nor2_1
XLR qb outp q VDD VSS sg13g2_nor2_1
XBCM CMP q VDD VSS sg13g2_buf_1
.ends ladse
