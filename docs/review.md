# Ladse review table

Each finding of the Ladse design review (DR-1 to DR-9), of the second review of the plan (cases
1 to 4), of the review of the first cut (R-1 to R-10) and of the review of the drawn front end (V-1 to V-7),
with the test or bench run that answers it in this cut, or why it is not answered yet. Row figures come from the CI run named in the
README's table of results (`bash .ci/run` in a clean clone), with the comparator and the four
switches extracted from their drawing and the rest schematic; block and sweep figures from the runs
that the README's table of figures recorded outside CI names (schematic unless a row says
extracted); the estimator window from docs/estimator_map.txt (model: ideal SAR).

## Design review

| Finding | What answers it | State |
|---|---|---|
| DR-1 MSB decision before the DAC was driven | rtl/ladse_ctrl.sv moves the sampling sequence by whole cycles (TRK_TOP low at rising 4, TRK_IN at 5, drivers at 6, MSB at falling 6); the convert and static benches convert inputs in both halves of the range (a -1 dBFS sine, and codes 10 to 1014) at every corner | answered: static_error and convert met at all three corners |
| DR-2 noiseless runs measured the estimator's saturation | python/ladse/measure.py judges RAW + 1/2 and counts conversions whose DOUT differs from clamp(8 (RAW or 1) + T[k]); the rows dout_agrees_convert and dout_agrees_static hold that count at 0; DC inputs at bin centres (c - 511.5) LSB (tests/test_measure.py, tests/test_table.py: the noiseless SAR puts 188.8 LSB in code 700) | answered |
| DR-3 convert's reference included the tracking lag | the convert post script judges each conversion against the voltage held on the arrays just after TRK_TOP falls; tests/test_measure.py recovers a known 4 ns lag and reads the held value after TRK_TOP, not after TRK_IN | answered |
| DR-4 comparator sign could invert the ones count | top N drives the comparator's + input (circuits/ladse.sp); static_error at inputs in both halves of the range at every corner; tests/test_table.py: a positive offset raises the code; every whole-converter bench checks each decision against the sign of the comparator's first stage | answered |
| DR-5 boot capacitors discharging in power-down | ladse_bootsw keeps the boot capacitor charged by a static path in hold; bootsw_wake (first track after power-down against steady state); the wakeup bench starts from the power-down operating point with code 895's input (0.875 V and 0.125 V a side) at every corner | answered: wakeup met at every corner |
| DR-6 comparator noise window over temperature | the model bench runs comp_noise at every corner (rows comp_sigma_low and comp_sigma_high); `make sigma-span` at -40, 27, 125 C and 1.08, 1.2, 1.32 V of each process on the drawn comparator (docs/sigma_points.txt); python/ladse/sar.py derives the windows with the offset stepped over 2 LSB and kT/C, and the SIGMA_SEL rule from the spans (docs/estimator_map.txt, python/ladse/sigma_rule.py); `make model-span` runs the model's noise rows over temperature and supply | extracted: not met at slow_cold (0.426 LSB against 0.45; 0.516 / 0.639 at tt / fast_hot): the drawing's capacitance on the stage-1 outputs; three attempts recorded; over temperature and supply sigma spans 0.348 to 0.742 LSB, which no table's window holds, and the model's noise rows miss at 5 of 12 points; all listed in signoff/pending |
| DR-7 logic near the power-down budget | the pd bench adds the logic's OpenSTA leakage (synthesis, typical Liberty) to the macro's transient current: 55 nA at tt (43 nA of it logic) | answered for the synthesised logic; the routed block's fill cells come with the flow (pending) |
| DR-8 offset budget from device figures | the offset bench: the front end as in a conversion (benches/frontend.inc), bisection, 30 fixed-seed samples at every corner | extracted: 4.08 / 4.05 / 5.55 mV at tt / slow_cold / fast_hot (signoff/ladse_fe.toml at tt: 4.92, met): not met at fast_hot; by part stage 2 leads; three attempts recorded (Ladse design failures, comparator); listed |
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
   decision or drifts over the repeats. comp_memory, rebuilt in the front end as in a conversion
   (review of the first cut, R-7), measures the first LSB repeat's threshold after large "above"
   against after large "below" residues and the 15th repeat against the 1st, at every corner
   (rows comp_memory and comp_drift, at most 0.1 mV). The first cut's "history-dependent
   threshold" in the whole converter was a simulator artefact (R-1). State: the drift is met; the
   history shift is met at tt and slow_cold and not at fast_hot (0.18 mV), listed in the pending
   list; the shifts go into the model with it.
4. **Noise gain at zero offset only.** With zero offset, zero input sits on the MSB threshold and
   the plain code toggles, which flatters the gain. The map now takes the worst over comparator
   offsets from -1 to +1 LSB: the 0.55 table holds the noise and gain rows for sigma 0.45 to 0.80
   LSB, and no table reaches 5 dB of gain at 0.40 LSB, so the window's low end is 0.45 LSB
   (rows comp_sigma_low and comp_sigma_high), and the SIGMA_SEL rule is derived from that map.
   State: fixed in the map and rule; the model's noise rows with the offset swept are not built
   yet.

## Review of the first cut

| Finding | What answers it | State |
|---|---|---|
| R-1 the convert miss is a simulator artefact | no deck that decides loosens step control (benches/ladse_tb.inc, shared by the whole-converter decks; xtrtol gone); every whole-converter bench counts decisions that do not resolve in their half cycle or resolve against the sign of DP - DN at the latch trigger (python/ladse/measure.py, tests/test_measure.py; rows convert_bad_decisions, static_bad_decisions, wakeup_bad_decisions, power_bad_decisions); outside CI, `make halfstep` reruns the -0.87869 V conversion at each corner with every decision step at most half as long and compares the 25 decisions; the failure note is withdrawn with its cause (Ladse design failures, whole converter) | answered: the counts are 0 at every corner; convert met (see the README) |
| R-2 nothing checked that the repeats repeat one comparison | every whole-converter bench counts noiseless repeats that disagree with the LSB decision where the held residue exceeds 0.1 LSB (rows *_repeat_misses) | answered: 0 at every corner |
| R-3 the offset bench measured a systematic shift | benches/offset.sp rebuilt: each trial from a hold, a whole 625 ns track, the decision read from OUTP/OUTN (a missing decision stops the run), a time point every 0.2 ns over the decision; the shift was missing decisions read as ones from the SR latch's preset (Ladse design failures, comparator) | answered: the means of 30 samples are within about one standard error of zero; 9.4 s of CPU a sample (the clock from rising 6, each trial halted at its decision, four bisection steps; Ladse design failures, comparator) |
| R-4 the tail kick becomes a code-dependent threshold | drivers with Rp = Rn in each group (ladse_drv); comp_kick: the threshold at the MSB test code against its reverse, nominal, every corner (row comp_kick, at most 0.1 LSB) | not met: 0.20 / 0.12 / 0.26 LSB extracted (schematic 0.22 / 0.17 / 0.28); three attempts recorded (Ladse design failures); listed |
| R-5 the noise estimate was biased low | comp_noise integrates to the latch trigger (late step as the pair's current), adds the reset kT/C and stage 2, measures the attenuation (0.954 to 0.959) | answered |
| R-6 the comparator lay outside the window | ladse_comp resized (pair 1u/6u, stage 2's sensing devices 0.4u/0.5u); six sizings recorded (Ladse design failures, comparator) | met on the schematic at every corner; extracted, not met at slow_cold (0.420 LSB), met at tt and fast_hot; not met over temperature on the schematic; listed |
| R-7 the memory bench was not the converter | comp_memory rebuilt in the front end as in a conversion with a SAR-like history (residues of 125 to 500 mV of both signs, a DAC step before each decision) and the 15 repeats; rows comp_memory, comp_drift, comp_wrong_decisions at every corner | comp_drift and comp_wrong_decisions met; comp_memory not met at fast_hot (0.21 mV extracted, 0.18 schematic): traced to the input pair's gate current after the decision; three attempts recorded (Ladse design failures, comparator), none kept; listed |
| R-8 the wake-up row could not see a wrong first decision near a threshold | benches/wakeup.sp: codes 895 (next to the +384 LSB threshold) and 512 (next to 0 V), each first code after a power-down release against the next conversion of the same input | answered: wakeup met at every corner |
| R-9 the rshunt comment was 1000 times off | the comment in benches/ladse_tb.inc counts each capacitor unit's inner node (about 1 GOhm a top plate, a 1 mV common-mode fall a conversion); benches/offset.sp likewise for its 16 tiles | answered |
| R-10 CI would miss its time limit on a smaller machine | drivers of 9 MOS (346 MOS in the macro against 674), one conversion about 2x faster with identical decisions; the planted fault aimed at comp_noise (about 1 CPU-minute a corner); the power bench's counts at typical (its conversions elsewhere are the convert bench's first five); the comparator's temperature sweep outside CI; CPU time of the runs measured (README) | met: 138 CPU-minutes (CI run on a450a86, 1388 s on 8 cores, both configurations, the front end drawn); earlier 164 (e8f2f9d) and 149 (8baa91e) with the front end schematic; convert, static and wakeup took 36.0 / 29.1 / 22.5 minutes of file time against 48.4 / 37.1 / 30.4 on e8f2f9d, a difference not traced |


## Review of the drawn front end

| Finding | What answers it | State |
|---|---|---|
| V-1 SIGMA_SEL could not be set as in production | the rule maps every sigma at 27 C, 1.2 V to the table with the widest margin over its process's span and flags where none holds it (python/ladse/sar.py, best_table and sigma_sel_for; its data generated into python/ladse/sigma_rule.py from docs/sigma_points.txt by `make rule`, proved current by `make check-rule` in the tests); windows on a 0.01 LSB grid with the model's kT/C (docs/estimator_map.txt); the model and sndr benches run comp_noise at their corner and at 27 C, 1.2 V of the same process and take the table from the latter (tests/test_modelbench.py: a corner whose own sigma differs from its 27 C sigma gets the table of the 27 C sigma, in both benches) | answered; the rule flags every process with the drawn comparator (no table holds its span), listed in the pending list |
| V-2 the noise bench gave wrong figures off its three corners | benches/comp_noise.sp: the D common mode's fall is searched from its peak after the clock edge, a start at or before the edge or a C_D outside 1.5 to 12 fF stops the run, rshunt gives the floating top plates a DC path; `make sigma-span` runs it at -40, 27, 125 C and 1.08, 1.2, 1.32 V of each process and all 27 points converge (ss, 1.08 V, 27 C: 0.555 LSB, start 1.28 ns, C_D 4.80 fF, where it printed 0.379 from -1.12 ns and 16.2 fF) | answered; a known-answer case in the measurement tests is not built: the start and C_D are measured in the deck's control section, which the Python tests do not reach |
| V-3 noise and offset pull A1 in opposite directions | the budget by part on the drawing (`make offset-parts`, docs/offset_parts.txt; Ladse design failures, the comparator's redesign: budget by part): the three levers needed together (stage 2's offset at D, C_D, the flatness of A1); the redesign with a tail limited by a mirror from a VREF reference (trial c3): schematic offset 3.91 / 3.47 mV at fast_hot / slow_cold and A1 flat (7.9 / 8.5 / 7.5), but drawn (tenth cut) A1 falls by a quarter, sigma 0.370 LSB at slow_cold and 5.32 mV at fast_hot, so it was not kept; three schematic attempts on it (sweeps/comp_trials/noise: smaller sensing devices, a larger pair, stage 2 sized for offset) lift comp_noise's sigma to 0.50-0.55 LSB with 3.3-3.6 mV but comp_kick 0.12-0.14 LSB, and their sigma breaks the 1 / (A1 C_D) check, so the lift is not settled; none drawn | open: offset at fast_hot and comp_sigma_low at slow_cold listed as before, with these attempts |
| V-4 the rule's factors were taken at the corner's supply | the spans are sigma(T, V) / sigma(27 C, 1.2 V) at -40, 27, 125 C and 1.08, 1.2, 1.32 V of each process (docs/sigma_points.txt); `make model-span` runs the model's noise rows at -40 and 125 C and 1.08 and 1.32 V of each process with SIGMA_SEL from that process at 27 C, 1.2 V (docs/model_span.txt, the README) | answered by the sweeps; the points that miss are listed in the pending list |
| V-5 a static tail reference had no budget line and no wake-up | trial c3's bias (sweeps/comp_trials/c3_drawn.sp and bias_wake.sp, schematic and drawn): 0.50 / 0.52 / 0.45 uA from VREF at tt / slow_cold / fast_hot, 0.06 nA at tt in power-down (PD turns it off and pulls VB to VSS), VB within 5 % 370-440 ns after PD falls, the clock's kick on VB 8-13 mV peak to peak on 180 fF; not self-biased, so no start-up circuit; not in the product, since the redesign was not kept | open: the product has no tail reference; the budget line stays as the architecture gives it |
| V-6 the records outside CI predate the drawing | `make halfstep` and `make crossings` rerun on the drawing's sixth cut (README, records outside CI, each naming the netlist); the span sweep ran on it before (docs/sigma_points.txt); halfstep: decisions identical at both step sizes at every corner; the one decision against stage 1 at tt (0.33 mV at D, a SAR decision on about 0.1 LSB) stands in both runs, so it is not a step artefact; stage 2's decision floor of the comparator alone (the comp_floor bench, outside CI, beside each halfstep run) is 0.16 mV at tt (0.36 at slow_cold, 0.13 at fast_hot), and 0.08 mV on the symmetric schematic (7 of 41 decisions against), so a floor is needed; but the tt decision lies above it: neither the floor nor a lacking symmetry has been shown to explain it | partly answered: the tt decision's cause is open (the front end's kick and input charge at the decision are the next candidates) |
| V-7 the ends of the range compress by 1 LSB at fast_hot | cause measured (docs/failures.md, V-7): the top-plate switches' hold leak (0.36 LSB, 9.1 nA into a plate at 0.025 V for the MSB cycle) on top of 0.25 LSB present without it (0.12 the comparator's input charge); the model carries the leak (lk_i0, lk_v from bootsw_leak); a thick-oxide top switch and the comparator's redesign are the fixes, not built; static_error at fast_hot stays 1 LSB (met, limit 2) | partly answered |
