Ladse wakeup: first code after power-down release against steady state (transistors, logic in d_cosim)
* DC input at code 973's bin centre, (c - 511.5) LSB = +0.90 V: each side near a rail (0.95 V and
* 0.05 V), where a weak bootstrap would show (Ladse design review, DR-5).
* 1. The run starts in power-down from its operating point (PD high, the logic in reset, every switch
*    holding: the longest hold there is); PD is released at 1.0 us: conversion A starts.
* 2. PD rises in cycle 12 of conversion B and CLK stops (held low), as the system does; 5.7 us
*    later CLK restarts, and PD is released 262.5 ns after that: conversion C starts with full
*    tracking.
* first_error_lsb is the worse of |RAW(A) - RAW(E)| and |RAW(C) - RAW(E)|, E the last conversion
* (steady state, same input); false_drdy counts DRDY pulses not ending a whole conversion (the cut
* conversion B must give none). Figures from python/ladse/measure.py wakeup.
.include ../circuits/ladse.sp
.include ladse_logic.sp

VDDS vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vref/2}
RCM vcms vcm 1k
VSRCP srcp 0 {vref/2 + (973 - 511.5)*vref/1024}
VSRCN srcn 0 {vref/2 - (973 - 511.5)*vref/1024}
RINP srcp vinp 1k
RINN srcn vinn 1k
* clock: 6.4 MHz, 1 ns edges, 50 Ohm source; rising edges at 50 ns + k x 156.25 ns. The first
* source gives edges k = 0 .. 53 (the last in conversion B's cycle 12) and stops low; the second
* restarts at edge k = 90.
VCLK1 clka 0 PULSE(0 {vdd} 50n 1n 1n 77.125n 156.25n 54)
VCLK2 clks clka PULSE(0 {vdd} 14112.5n 1n 1n 77.125n 156.25n)
RCLK clks clk 50
VRST rst 0 {vdd}
* PD: high from the start, released at 1 us (conversion A at edge 9), raised at 8.4 us (edge 53
* started conversion B's cycle 12), released at 14.375 us (conversion C at edge 94)
VPD pd 0 PWL(0 {vdd} 1000n {vdd} 1001n 0 8400n 0 8401n {vdd} 14375n {vdd} 14376n 0)
VSS1 ss1 0 0
VSS0 ss0 0 {vdd}

XLOG clk rst pd ss1 ss0 cmp tt ti en cen d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 drdy ladse_logic
XDUT vinp vinn vcm vref clk tt ti en cen d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp vdd 0 ladse

* rshunt: the floating top and bottom plates (only capacitors and OSDI transistor gates and
* junctions, which carry no gmin) leave the operating point singular; 1 TOhm from each node to
* ground gives them a DC level (0.5 pA at 0.5 V: 1 uV on 2.2 pF over a conversion)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save clk pd tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ srcp srcn xdut.sinp xdut.topp xdut.sinn xdut.topn
tran 5n 29.8u
let vheld = (v(xdut.sinp) - v(xdut.topp)) - (v(xdut.sinn) - v(xdut.topn))
let vsrc = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt clk pd tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 vheld vsrc
.endc
.end
