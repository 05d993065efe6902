# Ladse review table

Each finding of the Ladse design review (DR-1 to DR-9) and of the second review of the plan (cases
1 to 4), with the test or bench run that answers it in this cut, or why it is not answered yet.
Every figure is a schematic simulation at the typical corner unless a row says otherwise. Row
figures (static, wakeup, pd, power, offset, comp_noise, comp_memory, convert) come from the CI run
`bash .ci/run` on commit 6ca9d96, 2026-12-23, named in the README's table of results; block figures
(bootsw_wake) from that bench's design run of 2026-12-23; the estimator window from the model run
in docs/estimator_map.txt (ideal SAR).

## Design review

| Finding | What answers it | State |
|---|---|---|
| DR-1 MSB decision before the DAC was driven | rtl/ladse_ctrl.sv moves the sampling sequence by whole cycles (TRK_TOP low at rising 4, TRK_IN at 5, drivers at 6, MSB at falling 6); the convert and static benches convert inputs in both halves of the range (a -1 dBFS sine, and codes 10 to 1014) | static_error met at all three corners (within 1 LSB); convert_tt not met (2.63 LSB at tt) for a comparator cause that does not come from the sequence (Ladse design failures, whole converter) |
| DR-2 noiseless runs measured the estimator's saturation | python/ladse/measure.py judges RAW + 1/2 and counts conversions whose DOUT differs from clamp(8 (RAW or 1) + T[k]); the rows dout_agrees_convert and dout_agrees_static hold that count at 0; DC inputs at bin centres (c - 511.5) LSB (tests/test_measure.py, tests/test_table.py: the noiseless SAR puts 188.8 LSB in code 700) | answered |
| DR-3 convert's reference included the tracking lag | the convert post script judges each conversion against the voltage held on the arrays just after TRK_TOP falls; tests/test_measure.py recovers a known 4 ns lag and reads the held value after TRK_TOP, not after TRK_IN | answered |
| DR-4 comparator sign could invert the ones count | top N drives the comparator's + input (circuits/ladse.sp); the planted fault tests/faults/comparator_inputs_swapped.patch swaps it and must fail static_error; tests/test_table.py: a positive offset raises the code | answered |
| DR-5 boot capacitors discharging in power-down | ladse_bootsw keeps the boot capacitor charged by a static path in hold; bootsw_wake (first track after power-down against steady state: -0.81 mV of Vgs at tt); the wakeup bench starts from the power-down operating point with an input near 1.0 V a side | answered at tt; the corners run in CI |
| DR-6 comparator noise window over temperature | comp_noise prints sigma at every corner; python/ladse/sar.py derives the window and the SIGMA_SEL rule with the offset stepped over 2 LSB (docs/estimator_map.txt) | not met: sigma is 0.24 LSB at tt (0.22 at -40 C, 0.26 at 125 C, estimates from .noise), under the 0.45 LSB low end; listed in signoff/pending |
| DR-7 logic near the power-down budget | the pd bench adds the logic's OpenSTA leakage (synthesis, typical Liberty) to the macro's transient current: 55 nA at tt (43 nA of it logic) | answered for the synthesised logic; the routed block's fill cells come with the flow (pending) |
| DR-8 offset budget from device figures | the offset bench: front end with switches, comparator and latch, bisection, 30 fixed-seed samples at every corner | not met on the schematic (5.08 to 6.84 mV sigma over 30 samples a corner, worst fast_hot); the row is judged extracted, and the front end is not drawn yet; listed |
| DR-9 logic power line low | the power bench adds the logic's OpenSTA power with activity from the RTL's testbench run on the synthesised netlist: 11.3 uW, of which the flip-flops 9.7 uW (OpenSTA's sequential group) | answered; the split by register group is not printed yet |

## Second review of the plan

The cases held for the plan; in the project's own words:

1. **Sampling judged against itself.** Judging static and wake-up codes against the voltage that
   the switches captured hides a switch that fails to capture the input. The static bench now
   judges each code against the DC source voltage before the 1 kOhm source resistors (and prints
   the held-voltage error beside it), the wakeup bench judges the first code against the
   steady-state code of the same input, and convert keeps the held voltage but its own row
   convert_held bounds the held value against the source delayed by a fitted lag (at most 1 LSB).
   State: fixed. (The agreement row, which also moves to the source voltage, is not built yet.)
2. **Power-down mid-conversion.** PD must clear the cycle counter and DRDY at once and hold them
   until its synchronised release, so a cut conversion never raises DRDY and the next one starts
   at cycle 0 with full tracking. ladse_ctrl does so (PD and RST_N form one asynchronous reset;
   the counter idles at 31). The wakeup bench raises PD in cycle 12 of a conversion and stops CLK,
   restarts it, releases PD, and counts DRDY pulses that do not end a whole conversion (row
   wakeup_false_drdy, at most 0). State: fixed.
3. **Comparator memory over the 15 repeats.** No bench showed a threshold that follows the last
   decision or drifts over the repeats. comp_memory measures, on floating 2.2 pF top plates, the
   threshold after a one against after a zero and at the 15th repeat against the 1st: 0.7 uV and
   below 0.25 uV at tt (rows comp_memory and comp_drift, at most 0.1 mV). State: still open. The
   whole converter shows a history-dependent threshold of about 4 mV (Ladse design failures,
   whole converter) that this bench, which only visits inputs near the threshold, does not see;
   it stands in the pending list under convert_tt and convert. The shifts at each corner go into
   the model, which is not built yet.
4. **Noise gain at zero offset only.** With zero offset, zero input sits on the MSB threshold and
   the plain code toggles, which flatters the gain. The map now takes the worst over comparator
   offsets from -1 to +1 LSB: the 0.55 table holds the noise and gain rows for sigma 0.45 to 0.80
   LSB, and no table reaches 5 dB of gain at 0.40 LSB, so the window's low end is 0.45 LSB
   (rows comp_sigma_low and comp_sigma_high), and the SIGMA_SEL rule is derived from that map.
   State: fixed in the map and rule; the model's noise rows with the offset swept are not built
   yet.
