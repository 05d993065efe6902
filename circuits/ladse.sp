* ladse macro top, analog part
.subckt ladse VINP VINN VCM VREF CLK TRK_TOP TRK_IN DRV_EN CMP_EN_N
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CMP VDD VSS

* buffer the logic's outputs: one buffer for both top switches, one for both input switches,
* so P and N sample on one edge
XBTT trkt TRK_TOP VDD VSS sg13g2_buf_2
XBTI trki TRK_IN VDD VSS sg13g2_buf_2
* make EN and ENB, shared by all 22 drivers; EN rises after ENB falls, once the code bits settle
XIEB enb DRV_EN VDD VSS sg13g2_inv_4  $ sinks every PG at D = 1, ~40 fF
XIEN en enb VDD VSS sg13g2_inv_4     $ NG pull-ups and holding gates
* invert the code bits for the N side (~30 ps behind P, against 60 ns of settling); the P side
* takes the logic's pins, ~5 fF each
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
* clock the comparator: high (evaluate) while CLK and CMP_EN_N are low
XBCK clkb CLK VDD VSS sg13g2_buf_1
XBCE cenb CMP_EN_N VDD VSS sg13g2_buf_1
XNCK cclk clkb cenb VDD VSS sg13g2_nor2_1

* sample
XSWP VINP sinp vgp trki VDD VSS ladse_bootsw
XSWN VINN sinn vgn trki VDD VSS ladse_bootsw
XSTP VCM topp vgtp trkt VDD VSS ladse_bootsw
XSTN VCM topn vgtn trkt VDD VSS ladse_bootsw

* arrays: P takes the code D, N its complement
XCP topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd VSS ladse_cdac
XCN topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd VSS ladse_cdac

* drive the bottom plates: Rp = Rn in each group, legs for equal Ron x C; dummies at a fixed
* level (P at VSS, N at VREF), gates from the enables or a rail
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

* decide: comparator, SR latch holding the decision through reset
XCMP topn topp cclk outp outn VDD VSS ladse_comp  $ top N on +: CMP = 1 for an input above the test threshold
XLS q outn qb VDD VSS sg13g2_nor2_1
XLR qb outp q VDD VSS sg13g2_nor2_1
XBCM CMP q VDD VSS sg13g2_buf_1
.ends ladse
