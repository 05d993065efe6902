* ladse_tb whole converter with its logic, SIGMA_SEL = 01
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

* rshunt: the floating plates leave the operating point singular. It loads every node, each
* cap_cmim unit's inner node too: ~1 GOhm a top plate, a ~1 mV common-mode fall a conversion.
* Step control as ngspice sets it: one long step can flip a latch's regeneration.
.options method=gear reltol=1e-4 rshunt=1e12
