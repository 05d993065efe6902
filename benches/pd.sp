Ladse pd: power-down supply current of the whole macro with CLK low (transistors, logic in d_cosim)
.include ladse_tb.inc

VSRCP srcp 0 {vref/2}
VSRCN srcn 0 {vref/2}
* CLK low until 3.05 us, then running (reported, not judged)
VCLKS clks 0 PULSE(0 {vdd} 3.05u 1n 1n 77.125n 156.25n)
VRST rst 0 {vdd}
VPD pd 0 {vdd}

* rshunt's own current stays in the figures, a few nA at most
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
