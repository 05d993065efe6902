Ladse static: whole converter on transistors with its logic, six DC inputs at this DAC's bin centres
* Codes 10, 200, 400, 624, 824, 1014: inputs (c - 511.5) LSB, in both halves of the range and near both
* ends, never on 0 V (a threshold). Each conversion is judged against the DC source voltage (before
* the 1 kOhm source resistors), so a sampling error counts (Ladse design review, second review,
* case 1); the error against the held voltage is printed beside it. One input a conversion: the
* source steps 2.5 us into each conversion, while the switches hold. Each side is VREF/2 +- (c - 511.5) VREF/1024,
* so the difference is (c - 511.5) LSB with 1 LSB = VREF/512. Figures from python/ladse/measure.py static.
.include ladse_tb.inc

VSRCP srcp 0 PWL(0 {vref/2 + (10 - 511.5)*vref/1024} 3018.75n {vref/2 + (10 - 511.5)*vref/1024} 3028.75n {vref/2 + (200 - 511.5)*vref/1024} 8018.75n {vref/2 + (200 - 511.5)*vref/1024} 8028.75n {vref/2 + (400 - 511.5)*vref/1024} 13018.75n {vref/2 + (400 - 511.5)*vref/1024} 13028.75n {vref/2 + (624 - 511.5)*vref/1024} 18018.75n {vref/2 + (624 - 511.5)*vref/1024} 18028.75n {vref/2 + (824 - 511.5)*vref/1024} 23018.75n {vref/2 + (824 - 511.5)*vref/1024} 23028.75n {vref/2 + (1014 - 511.5)*vref/1024})
VSRCN srcn 0 PWL(0 {vref/2 - (10 - 511.5)*vref/1024} 3018.75n {vref/2 - (10 - 511.5)*vref/1024} 3028.75n {vref/2 - (200 - 511.5)*vref/1024} 8018.75n {vref/2 - (200 - 511.5)*vref/1024} 8028.75n {vref/2 - (400 - 511.5)*vref/1024} 13018.75n {vref/2 - (400 - 511.5)*vref/1024} 13028.75n {vref/2 - (624 - 511.5)*vref/1024} 18018.75n {vref/2 - (624 - 511.5)*vref/1024} 18028.75n {vref/2 - (824 - 511.5)*vref/1024} 23018.75n {vref/2 - (824 - 511.5)*vref/1024} 23028.75n {vref/2 - (1014 - 511.5)*vref/1024})
* clock: 6.4 MHz, 1 ns edges, 50 Ohm source
VCLKS clks 0 PULSE(0 {vdd} 50n 1n 1n 77.125n 156.25n)
VRST rst 0 PWL(0 0 200n 0 201n {vdd})
VPD pd 0 0

.control
set num_threads=1
save clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ srcp srcn xdut.sinp xdut.topp xdut.sinn xdut.topn
+ xdut.xcmp.dp xdut.xcmp.dn xdut.xcmp.xp xdut.xcmp.xn xdut.outp xdut.outn
tran 5n 30.6u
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
wrdata static.txt clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 vheld vsrc cdp cdn cxp cxn coutp coutn
.endc
.end
