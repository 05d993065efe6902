Ladse pd: power-down supply current of the whole macro with CLK low (transistors, logic in d_cosim)
* PD high and CLK held low from the start (the clock stopped as in the system): the logic holds its
* reset state, every switch holds, the drivers and the comparator are off. The analog current is
* IVDD + IVREF + IVCM averaged over 2 to 3 us of a transient (not the operating point); the post
* adds the logic's library leakage from OpenSTA (python/ladse/logic_power.py) and prints
* current_na. Inputs at 0.5 V each. A second figure with CLK running (from 3.05 us, averaged
* over 8 whole cycles) is reported, not judged (clk_running_na). rshunt's own current stays in
* the figure and overstates it (1 TOhm on every node, each capacitor unit's inner node too; see
* benches/ladse_tb.inc): at most 1.2 V over each, a few nA.
.include ladse_tb.inc

VSRCP srcp 0 {vref/2}
VSRCN srcn 0 {vref/2}
* CLK low until 3.05 us; then running (the second, reported figure)
VCLKS clks 0 PULSE(0 {vdd} 3.05u 1n 1n 77.125n 156.25n)
VRST rst 0 {vdd}
VPD pd 0 {vdd}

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
