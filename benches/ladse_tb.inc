* ladse_tb.inc: what every whole-converter bench (convert, static, wakeup, pd, power) shares: the
* macro with its logic in d_cosim, the supply, the reference through 50 Ohm, VCM through 1 kOhm,
* the inputs through 1 kOhm each, the clock through 50 Ohm, SIGMA_SEL = 01 (the 0.55 table), and
* the simulator options. Each deck adds its own sources: srcp and srcn (the inputs before their
* 1 kOhm), clks (the clock before its 50 Ohm, 1 ns edges), rst (RST_N) and pd (PD).
.include ../circuits/ladse.sp
.include ladse_logic.sp

VDDS vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vref/2}
RCM vcms vcm 1k
RINP srcp vinp 1k
RINN srcn vinn 1k
RCLK clks clk 50
VSS1 ss1 0 0
VSS0 ss0 0 {vdd}

XLOG clk rst pd ss1 ss0 cmp tt ti en cen d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 drdy ladse_logic
XDUT vinp vinn vcm vref clk tt ti en cen d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp vdd 0 ladse

* rshunt: the floating top and bottom plates (only capacitors and OSDI transistor gates and
* junctions, which carry no gmin) leave the operating point singular, so every node gets 1 TOhm
* to ground. That is every node, the inner node of each cap_cmim unit too (the kit's unit is a
* 55 mOhm resistor in series with the capacitor, its inner node on the top-plate side): the 1024
* units of an array put about 1 GOhm on its top plate, about 0.5 nA at 0.5 V, a common-mode fall of
* about 1 mV over a conversion, alike on both sides (review of the first cut, R-9).
* Step control stays as ngspice sets it: a latch's regeneration is a growing mode that one long
* step can flip (review of the first cut, R-1), so no tolerance is loosened.
.options method=gear reltol=1e-4 rshunt=1e12
