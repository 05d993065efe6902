Ladse convert: whole converter on transistors with its logic, -1 dBFS sine near Nyquist, 8 conversions
* Judged against the voltage held on the arrays (Ladse architecture, section 8); the held voltage
* against the source delayed by the fitted tracking lag is printed as held_dev_lsb. Figures come
* from the post script (python/ladse/measure.py convert).
* Sine: 200 kS/s x 29/64 = 90.625 kHz, 0.8913 V peak differential (-1 dBFS of +-1.0 V), each side
* 0.4457 V about 0.5 V, through 1 kOhm. Eight conversions sample it 0.453 of a period apart, so
* the samples alternate between the halves of the range and walk across it.
.include ../circuits/ladse.sp
.include ladse_logic.sp
.param fin = 90625 ampl = 0.44566

VDDS vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vref/2}
RCM vcms vcm 1k
VSRCP srcp 0 SIN({vref/2} {ampl} {fin} 0 0 60)
VSRCN srcn 0 SIN({vref/2} {-ampl} {fin} 0 0 60)
RINP srcp vinp 1k
RINN srcn vinn 1k
* clock: 6.4 MHz, 1 ns edges, 50 Ohm source
VCLKS clks 0 PULSE(0 {vdd} 50n 1n 1n 77.125n 156.25n)
RCLK clks clk 50
VRST rst 0 PWL(0 0 200n 0 201n {vdd})
VPD pd 0 0
VSS1 ss1 0 0
VSS0 ss0 0 {vdd}

XLOG clk rst pd ss1 ss0 cmp tt ti en cen d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 drdy ladse_logic
XDUT vinp vinn vcm vref clk tt ti en cen d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp vdd 0 ladse

* rshunt: the floating top and bottom plates (only capacitors and OSDI transistor gates and
* junctions, which carry no gmin) leave the operating point singular; 1 TOhm from each node to
* ground gives them a DC level (0.5 pA at 0.5 V: 1 uV on 2.2 pF over a conversion). xtrtol = 7:
* the truncation-error tolerance that XSPICE would cut to 1 for its bridges stays at SPICE's
* default, a third fewer time points (at slow_cold it then stops with 'timestep too small')
.options method=gear reltol=1e-4 rshunt=1e12 xtrtol=7
.control
set num_threads=1
save clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0
+ srcp srcn xdut.sinp xdut.topp xdut.sinn xdut.topn
tran 5n 40.6u
let vheld = (v(xdut.sinp) - v(xdut.topp)) - (v(xdut.sinn) - v(xdut.topn))
let vsrc = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata convert.txt clk tt ti cmp drdy r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 vheld vsrc
.endc
.end
