Ladse power: power at 200 kS/s, four whole conversions of a -1 dBFS sine (transistors, logic in d_cosim)
* VDD x IVDD + VREF x IVREF + VCM x IVCM averaged over conversions 2 to 5 (5.51875 to 25.51875 us,
* from one TRK_TOP rise to another), as analog_power_uw; the post adds the logic's OpenSTA power
* with activity from the RTL's activity testbench run on its synthesised netlist
* (python/ladse/logic_power.py) and prints power_uw. The logic itself draws nothing in this deck
* (d_cosim); the kit buffers between it and the analog blocks are in the VDD figure.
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
* ground gives them a DC level (0.5 pA at 0.5 V: 1 uV on 2.2 pF over a conversion)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save vdd vref vcm vdds#branch vrefs#branch vcms#branch
tran 5n 25.6u
let p = -(v(vdd) * i(vdds) + v(vref) * i(vrefs) + v(vcm) * i(vcms))
meas tran pav avg p from=5.51875u to=25.51875u
let pr_t = -v(vref) * i(vrefs)
meas tran pvref avg pr_t from=5.51875u to=25.51875u
let pa = pav * 1e6
let pr = pvref * 1e6
echo "analog_power_uw = $&pa"
echo "vref_power_uw = $&pr"
.endc
.end
