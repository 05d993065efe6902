Ladse pd: power-down supply current of the whole macro with CLK low (transistors, logic in d_cosim)
* PD high and CLK held low from the start (the clock stopped as in the system): the logic holds its
* reset state, every switch holds, the drivers and the comparator are off. The analog current is
* IVDD + IVREF + IVCM averaged over 2 to 3 us of a transient (not the operating point); the post
* adds the logic's library leakage from OpenSTA (python/ladse/logic_power.py) and prints
* current_na. Inputs at 0.5 V each. A second figure with CLK running (from 3.05 us, averaged
* over 8 whole cycles) is reported, not judged (clk_running_na). rshunt's own current stays in
* the figure and overstates it: about 2,500 nodes at 1.2 V at most over 1 TOhm, under 3 nA.
.include ../circuits/ladse.sp
.include ladse_logic.sp

VDDS vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vref/2}
RCM vcms vcm 1k
VSRCP srcp 0 {vref/2}
VSRCN srcn 0 {vref/2}
RINP srcp vinp 1k
RINN srcn vinn 1k
* CLK low until 3.05 us; then running (the second, reported figure)
VCLKS clks 0 PULSE(0 {vdd} 3.05u 1n 1n 77.125n 156.25n)
RCLK clks clk 50
VRST rst 0 {vdd}
VPD pd 0 {vdd}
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
save vdds#branch vrefs#branch vcms#branch
tran 1n 4.31u
meas tran ivdd avg i(vdds) from=2u to=3u
meas tran ivref avg i(vrefs) from=2u to=3u
meas tran ivcm avg i(vcms) from=2u to=3u
let ia = -(ivdd + ivref + ivcm) * 1e9
echo "analog_current_na = $&ia"
let iv = -ivdd * 1e9
let ir = -ivref * 1e9
echo "vdd_current_na = $&iv"
echo "vref_current_na = $&ir"
* CLK running from 3.05 us, PD still high: reported, not judged; 8 whole cycles
meas tran jvdd avg i(vdds) from=3.05u to=4.3u
meas tran jvref avg i(vrefs) from=3.05u to=4.3u
meas tran jvcm avg i(vcms) from=3.05u to=4.3u
let ja = -(jvdd + jvref + jvcm) * 1e9
echo "clk_running_na = $&ja"
.endc
.end
