Ladse wakeup: first code after power-down release against steady state (transistors, logic in d_cosim)
* Two DC inputs at this DAC's bin centres, each converted first after a power-down release and then
* again (its steady state), so a wrong first decision near a threshold shows (review of the first
* cut, R-8):
*   code 895, +383.5 LSB (+0.749 V; sides 0.875 V and 0.125 V): next to the major threshold at
*     +384 LSB, where the eight low bits all change, and near the rails, where a weak bootstrap
*     would show (Ladse design review, DR-5);
*   code 512, +0.5 LSB: the bin centre next to 0 V, on the MSB threshold's side where every later
*     test says "below".
* 1. The run starts in power-down from its operating point (PD high, the logic in reset, every
*    switch holding: the longest hold there is), input code 895; PD is released at 1.0 us:
*    conversion 1 (edge 9, the first) and conversion 2 (edge 41, steady state).
* 2. PD rises in cycle 12 of conversion 3 (edge 73) and CLK stops (held low), as the system does;
*    the input moves to code 512 while PD is high; CLK restarts at edge 96 and PD is released
*    262.5 ns later: conversion 4 (edge 100, the first) and conversion 5 (edge 132, steady state).
* first_error_lsb is the worse of |RAW(1) - RAW(2)| and |RAW(4) - RAW(5)|; false_drdy counts DRDY
* pulses not ending a whole conversion (the cut conversion 3 must give none). The decision counts
* (bad_decisions, repeat_misses) are printed as in every whole-converter bench. Figures from
* python/ladse/measure.py wakeup.
.include ladse_tb.inc

.param vp895 = {vref/2 + (895 - 511.5)*vref/1024} vn895 = {vref/2 - (895 - 511.5)*vref/1024}
.param vp512 = {vref/2 + (512 - 511.5)*vref/1024} vn512 = {vref/2 - (512 - 511.5)*vref/1024}
VSRCP srcp 0 PWL(0 {vp895} 14000n {vp895} 14010n {vp512})
VSRCN srcn 0 PWL(0 {vn895} 14000n {vn895} 14010n {vn512})
* clock: 6.4 MHz, 1 ns edges, 50 Ohm source; rising edges at 50 ns + k x 156.25 ns. The first
* source gives edges k = 0 .. 85 (the last starts conversion 3's cycle 12) and stops low; the
* second restarts at edge k = 96.
VCLK1 clka 0 PULSE(0 {vdd} 50n 1n 1n 77.125n 156.25n 86)
VCLK2 clks clka PULSE(0 {vdd} 15050n 1n 1n 77.125n 156.25n)
VRST rst 0 {vdd}
* PD: high from the start, released at 1 us, raised at 13.4 us (68.75 ns after edge 85, while CLK
* is high), released at 15.3125 us (between edges 97 and 98)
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
