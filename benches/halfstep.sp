Ladse halfstep: one conversion, with the step as ngspice takes it or capped (outside CI)
.include ladse_tb.inc
.param tmax_ns = 0
.csparam tmax_cs = {tmax_ns}

* input -0.87869 V: the first cut's wrong decision at test code 60
VSRCP srcp 0 {vref/2 - 0.87869/2}
VSRCN srcn 0 {vref/2 + 0.87869/2}
* clock: 6.4 MHz, 1 ns edges, 50 Ohm source
VCLKS clks 0 PULSE(0 {vdd} 50n 1n 1n 77.125n 156.25n)
VRST rst 0 PWL(0 0 200n 0 201n {vdd})
VPD pd 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ vdd srcp srcn xdut.sinp xdut.topp xdut.sinn xdut.topn xdut.cclk
+ xdut.xcmp.dp xdut.xcmp.dn xdut.xcmp.xp xdut.xcmp.xn xdut.outp xdut.outn
if tmax_cs > 0
  let tmax = tmax_cs * 1e-9
  tran 5n 5.6u 0 $&tmax
else
  tran 5n 5.6u
end
let vheld = (v(xdut.sinp) - v(xdut.topp)) - (v(xdut.sinn) - v(xdut.topn))
let vsrc = v(srcp) - v(srcn)
let cdp = v(xdut.xcmp.dp)
let cdn = v(xdut.xcmp.dn)
let cxp = v(xdut.xcmp.xp)
let cxn = v(xdut.xcmp.xn)
let coutp = v(xdut.outp)
let coutn = v(xdut.outn)
wrdata halfstep.txt clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 vheld vsrc cdp cdn cxp cxn coutp coutn
* the longest step while the comparator evaluated and had not decided ('gt', 'lt': a bare '>'
* redirects here)
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let half = v(vdd)[0] / 2
let during = (v(xdut.cclk)[1,n-1] gt half) * (v(xdut.outp)[1,n-1] lt half) * (v(xdut.outn)[1,n-1] lt half)
let dtmax = vecmax(dt * during)
let dtmax_ns = dtmax * 1e9
echo "eval_step_max_ns = $&dtmax_ns"
.endc
.end
