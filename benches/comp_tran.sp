ladse_comp transient: decision time, reset, energy per decision
.param vd=0.2m
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VCK ck 0 PULSE({vdd} 0 10n 1n 1n 77.125n 156.25n)
VEN en 0 0
XCK clk ck en vdd 0 sg13g2_nor2_1
VIP ip 0 {0.5+vd/2}
VIN in 0 {0.5-vd/2}
RIP ip inp 100k
RIN in inn 100k
CIP inp 0 2.2p
CIN inn 0 2.2p
X1 inp inn clk outp outn vddc 0 ladse_comp
* load: SR latch of two kit NOR2
XL1 cmp outn cmpb vdd 0 sg13g2_nor2_1
XL2 cmpb outp cmp vdd 0 sg13g2_nor2_1
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save @n.x1.xs1.xmt.nsg13_lv_nmos[ids] v(vdd) v(clk) v(x1.clkd) v(x1.clkb) v(outp) v(outn) v(cmp) v(inp) v(inn) i(vddc) v(x1.dp) v(x1.dn) v(x1.xp) v(x1.xn) v(x1.xs1.s)
tran 10p 480n
let vh = 0.5*v(vdd)[0]
let vv = v(vdd)[0]
meas tran tdp trig v(clk) val=$&vh rise=2 targ v(outp) val=$&vh rise=2
meas tran tx trig v(clk) val=$&vh rise=2 targ v(x1.xp) val=$&vh rise=2
meas tran cmp1 find v(cmp) at=320n
meas tran q1 integ i(vddc) from=166.25n to=322.5n
meas tran outrst find v(outp) at=322n
meas tran dprst find v(x1.dp) at=322n
let e1 = -q1*vv*1e15
let tdp_ns = tdp*1e9
let tx_ns = tx*1e9
echo "tdec_p_ns = $&tdp_ns"
echo "tx_ns = $&tx_ns"
echo "cmp_pos = $&cmp1"
echo "e_fj = $&e1"
echo "outp_end_reset = $&outrst"
echo "dp_end_reset = $&dprst"
alter vip dc = 0.4999
alter vin dc = 0.5001
tran 10p 480n
let vh = 0.5*v(vdd)[0]
meas tran tdn trig v(clk) val=$&vh rise=2 targ v(outn) val=$&vh rise=2
meas tran cmp2 find v(cmp) at=320n
let tdn_ns = tdn*1e9
echo "tdec_n_ns = $&tdn_ns"
echo "cmp_neg = $&cmp2"
wrdata tran.txt v(clk) v(outp) v(outn) v(x1.dp) v(x1.dn) v(x1.xp) v(x1.xn) v(x1.xs1.s) v(inp) v(x1.clkd) v(x1.clkb)
.endc
.end
