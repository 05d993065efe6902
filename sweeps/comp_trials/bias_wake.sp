ladse_comp tail bias (trial c3): power-down release, VREF's current, the clock's kick on VB
* run by signoff sim on a nine-pin comparator (a trial copy of circuits/ladse_comp.sp) after adding a
* [[bench]] comp_bias with this deck to signoff/ladse.toml; the product comparator has seven pins
.param tpd = 0.5u
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
VIR vrefs vref 0
VPD pd 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
VCK ck 0 PULSE({vdd} 0 10n 1n 1n 77.125n 156.25n)
VEN en 0 0
XCK clk ck en vdd 0 sg13g2_nor2_1
VIP inp 0 0.5001
VIN inn 0 0.4999
X1 inp inn clk outp outn vref pd vdd 0 ladse_comp
XL1 cmp outn cmpb vdd 0 sg13g2_nor2_1
XL2 cmpb outp cmp vdd 0 sg13g2_nor2_1
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(x1.xs1.vb) i(vir) v(clk) v(outp) v(x1.xs1.n) v(x1.xs1.s)
tran 0.1n 3u
let ir = i(vir)
meas tran ipd avg ir from=0.3u to=0.5u
meas tran vbpd max v(x1.xs1.vb) from=0.3u to=0.5u
meas tran vbend avg v(x1.xs1.vb) from=2.5u to=2.8125u
let v95 = 0.95*vbend
meas tran t95 when v(x1.xs1.vb)=$&v95 rise=1
meas tran iref avg ir from=2.5u to=2.8125u
meas tran vbmax max v(x1.xs1.vb) from=2.5u to=2.8125u
meas tran vbmin min v(x1.xs1.vb) from=2.5u to=2.8125u
let twake_ns = (t95 - 0.5u)*1e9
let kick_mv = (vbmax - vbmin)*1e3
let iref_ua = iref*1e6
let ipd_na = ipd*1e9
echo "vref_current_pd_na = $&ipd_na"
echo "vb_pd = $&vbpd"
echo "vb = $&vbend"
echo "vb_95pct_after_release_ns = $&twake_ns"
echo "vref_current_ua = $&iref_ua"
echo "vb_kick_pp_mv = $&kick_mv"
.endc
.end
