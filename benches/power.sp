Ladse power: power at 200 kS/s, four whole conversions of a -1 dBFS sine (transistors, logic in d_cosim)
.include ladse_tb.inc
.param fin = 90625 ampl = 0.44566

VSRCP srcp 0 SIN({vref/2} {ampl} {fin} 0 0 60)
VSRCN srcn 0 SIN({vref/2} {-ampl} {fin} 0 0 60)
* clock: 6.4 MHz, 1 ns edges, 50 Ohm source
VCLKS clks 0 PULSE(0 {vdd} 50n 1n 1n 77.125n 156.25n)
VRST rst 0 PWL(0 0 200n 0 201n {vdd})
VPD pd 0 0

.control
set num_threads=1
save vdd vref vcm vdds#branch vrefs#branch vcms#branch
+ clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ srcp srcn xdut.sinp xdut.topp xdut.sinn xdut.topn
+ xdut.xcmp.dp xdut.xcmp.dn xdut.xcmp.xp xdut.xcmp.xn xdut.outp xdut.outn
tran 5n 25.6u
let p = -(v(vdd) * i(vdds) + v(vref) * i(vrefs) + v(vcm) * i(vcms))
meas tran pav avg p from=5.51875u to=25.51875u
let pr_t = -v(vref) * i(vrefs)
meas tran pvref avg pr_t from=5.51875u to=25.51875u
let pa = pav * 1e6
let pr = pvref * 1e6
echo "analog_power_uw = $&pa"
echo "vref_power_uw = $&pr"
* the conversions, for the decision checks
let vheld = (v(xdut.sinp) - v(xdut.topp)) - (v(xdut.sinn) - v(xdut.topn))
let vsrc = v(srcp) - v(srcn)
let cdp = v(xdut.xcmp.dp)
let cdn = v(xdut.xcmp.dn)
let cxp = v(xdut.xcmp.xp)
let cxn = v(xdut.xcmp.xn)
let coutp = v(xdut.outp)
let coutn = v(xdut.outn)
set wr_singlescale
set wr_vecnames
wrdata power.txt clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 vheld vsrc cdp cdn cxp cxn coutp coutn
.endc
.end
