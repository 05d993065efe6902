Ladse wakeup: first code after power-down release against steady state (transistors, logic in d_cosim)
.include ladse_tb.inc

* inputs at bin centres: code 895, next to the major threshold at +384 LSB and near the rails;
* code 512, next to 0 V
.param vp895 = {vref/2 + (895 - 511.5)*vref/1024} vn895 = {vref/2 - (895 - 511.5)*vref/1024}
.param vp512 = {vref/2 + (512 - 511.5)*vref/1024} vn512 = {vref/2 - (512 - 511.5)*vref/1024}
VSRCP srcp 0 PWL(0 {vp895} 14000n {vp895} 14010n {vp512})
VSRCN srcn 0 PWL(0 {vn895} 14000n {vn895} 14010n {vn512})
* clock: rising edges at 50 ns + k x 156.25 ns; k = 0 .. 85 (the last starts conversion 3's cycle 12),
* stopped low, restarted at k = 96
VCLK1 clka 0 PULSE(0 {vdd} 50n 1n 1n 77.125n 156.25n 86)
VCLK2 clks clka PULSE(0 {vdd} 15050n 1n 1n 77.125n 156.25n)
VRST rst 0 {vdd}
* PD: released at 1 us, raised at 13.4 us (CLK high, after edge 85), released at 15.3125 us
VPD pd 0 PWL(0 {vdd} 1000n {vdd} 1001n 0 13400n 0 13401n {vdd} 15312.5n {vdd} 15313.5n 0)

.control
set num_threads=1
save clk pd tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ srcp srcn xdut.sinp xdut.topp xdut.sinn xdut.topn
+ xdut.xcmp.dp xdut.xcmp.dn xdut.xcmp.xp xdut.xcmp.xn xdut.outp xdut.outn
tran 5n 25.72u
let vheld = (v(xdut.sinp) - v(xdut.topp)) - (v(xdut.sinn) - v(xdut.topn))
let vsrc = v(srcp) - v(srcn)
* the comparator's stage-1 outputs, latch nodes and outputs, for the decision checks
let cdp = v(xdut.xcmp.dp)
let cdn = v(xdut.xcmp.dn)
let cxp = v(xdut.xcmp.xp)
let cxn = v(xdut.xcmp.xn)
let coutp = v(xdut.outp)
let coutn = v(xdut.outn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt clk pd tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 vheld vsrc cdp cdn cxp cxn coutp coutn
.endc
.end
