# Ladse design failures

Each failure met while building Ladse: symptom, cause, fix. Figures name the bench and corner
that showed them; all are schematic simulations unless they say otherwise.

## Logic

### The logic's outputs never reached the circuit in d_cosim
Symptom: with ladse_ctrl's outputs gathered in one 38-bit vector, every output bridge stayed at
its initial level, and the transient stalled after about 1 us, although the logic itself counted
(its own $display showed the cycle counter running).
Cause: ngspice's Icarus bridge (d_cosim, ivlng) passed no output of a vector wider than 32 bits.
Fix: rtl/ladse_ctrl_cosim.sv splits the outputs into two vectors of 14 and 24 bits.

### OpenSTA gave the logic 25 uW from default activities
Symptom: the logic's power came out at 25 uW, twice the budget, with "Annotated 44 pin
activities": only the ports.
Cause: OpenSTA's read_vcd annotates pins; the RTL's VCD names nets inside the module, which
it did not match, so every inner pin took the default activity.
Fix: python/ladse/logic_power.py runs the RTL's activity testbench on the synthesised netlist
(the kit's cell models, without the specify paths that Icarus refuses), so every pin is
annotated (934 of 934): 11.3 uW at typical, leakage 43 nA (synthesis estimate).

## Whole converter

### The operating point of the whole converter did not converge
Symptom: convert at tt: "Dynamic gmin stepping failed ... source stepping failed ... Transient
op failed, timestep too small".
Cause: in hold every top and bottom plate is a node with only capacitors, transistor gates and
OSDI junctions, which add no gmin, so the matrix is singular; the logic's outputs were also
unknown (0.6 V) at the operating point.
Fix: the output bridges give the logic's reset levels before its first event, and the
whole-converter benches set rshunt = 1 TOhm (0.5 pA at 0.5 V: about 1 uV on 2.2 pF over a
conversion; the pd bench prints its share of the current as shunt_na).

## Capacitor array and drivers (ladse_cdac, ladse_drv)

### The floating top plate drifted in simulation, with no leakage path
Symptom: drv_settle's top plate moved about 1 uV between 78 ns and the end of each cycle (tt;
5 uV at fast_hot), linearly, in quiet cycles too, with a 10 GOhm hold or an NMOS switch alike,
always downwards.
Cause: a simulator effect, not a leak: the kit's cap_cmim puts 55 mOhm in series with each unit,
and 1024 such stiff branches on one floating node lose charge at every time step (cdac_drift:
-4.7 uV in 300 ns with gear, -36 uV with trap, -26.5 uV at fast_hot; none with the series
resistor at 10 Ohm or removed, in a copy of the model outside the kit).
Fix: none in the block (the kit's model stays). It is far below the settling figures (0.001
LSB), and about 0.03 LSB at tt over the 15 LSB repeats; the comparator memory bench bounds it.

### Sampling legs sized by W/L alone did not give equal tracking time constants
Symptom: drv_ron at tt gave Ron x C from 162 ps (B0..B2) to 357 ps (B6), a spread of 2.2.
Cause: the minimum-width (0.15 um), longer legs of the small groups are stronger than W/L
predicts, and the 0.27 to 0.5 um wide short ones weaker (narrow-width and short-channel effects).
Fix: each leg calibrated in drv_ron (B5..B7 wider, B0..B4 longer): spread 1.12 at tt, 1.28 at
fast_hot, 1.68 at slow_cold; every time constant at or under 0.46 ns.

## Bootstrapped switch (ladse_bootsw)

### Boot-capacitor bottom dragged below VSS at track start
Symptom: CB and G3 fell to -0.47 V for about 0.2 ns (tt), MN_KICK saw 1.67 V gate-source and
VIN was pulled 0.12 V negative.
Cause: MN_CB let CB go at the same time as MN_KICK turned MP_TOP on; the gate charge for VG then
came out of CB's own 20 fF through the boot capacitor.
Fix: MN_CB's gate (TRKD) falls about 0.5 ns after TRK rises (starved inverter into a 2 fF MIM,
then two inverters), MN_CB 2u, and a weak MN_KICK (0.15u/0.5u): CB stays within 60 mV of VSS.

### Starved inverter overshoot
Symptom: the first delay cell pushed its output to 2.0 V, and a NAND's floating middle node sat
0.2 V below VSS through the hold (1.40 V drain-source).
Cause: input coupling through the long gate onto a weakly driven node; a stacked node with both
devices off.
Fix: minimum input devices starved by a separate long device with its gate at VDD; the NAND
replaced by an inverter.

### Protect device across VIN + Vt in track
Symptom: MN_PROT's source was left to leakage in track (0.7 to 0.9 V at tt), so MN_PROT held
about VIN + Vt drain-source.
Fix: MP_PD holds that node at VDD in track; MN_PROT then sees about VIN (worst 1.20 V at tt).

### Kick into the source as the switch opens
Symptom: VIN dipped 234 mV (tt) as the switch opened.
Cause: MN_CB (2u) pulled CB down while MN_BIN was still on.
Fix: TRKD rises through a weak PMOS (0.15u/0.5u), so MN_CB turns on gently: 29 mV at tt.

### Protect-device turn-off transient (not met)
For about 0.1 ns as VG falls from VIN + VDD, MN_PROT sees 1.55 V (tt), 1.58 V (slow_cold) and
1.48 V (fast_hot) drain-source, above 1.1 x VDD, as in the classic circuit; making MN_PROT 4x
the pull-down brought it down from 1.70 V. Open: a slower VG fall or a cascoded pull-down.

### Hold leakage of the input switch at fast_hot
VIN 0 V, VOUT 1.0 V (or the reverse): 27 nA at fast_hot, 0.11 nA at tt, subthreshold leakage of
the 4u switch at Vgs = 0. A longer switch leaks more (halo: l=0.18u leaks 3x); a narrower one
misses its on-resistance. In bottom-plate sampling the held charge is on the top plates, whose
switches (VIN = VCM) leak 26 pA at 250 mV and 3 pA at 10 mV from VCM (fast_hot); the input
switch's leakage only flows into the driven bottom plates.

### Wake-up bench first read 48 mV high
Cause: the operating point left VOUT at 0.19 V, and a track that moves VOUT 0.8 V lifts VG by
about 6 % of the step through the gate capacitance of the switch and legs; not a boot-capacitor
effect. Fix: the bench's held plates start at VIN (.ic), as after every track.

## Comparator (ladse_comp)

### Transient stopped at the clock edge
Symptom: "timestep too small" on the comparator's supply branch at the CLK edge.
Cause: the block's idle supply current is picoamperes; with reltol = 1e-4 the step control chased
the charge on tiny nodes at the edge. Fix: method = gear, reltol = 1e-4, chgtol = 1e-16 in every
comparator bench.

### Stage-1 outputs jumped 0.5 V above VDD when the tail turned on
Symptom: DP and DN reached 1.68 V at 1.2 V.
Cause: the long input pair (about 6 um2 a device) forms its channel when the tail closes; the
quasi-static partition draws about 40 % of that charge from the drains, which have about 3 fF.
Fix: the precharge PMOS is driven by CLKD, a slow inverter, so it opens about 0.5 ns after the
tail closes, and the tail is slowed (0.3/0.5 um): overshoot 0.06 V at tt, 0.07 V at fast_hot.

### Energy 190 fJ a decision with a strong stage-2 tail (not met: 126 fJ)
Cause: while DP and DN are still high, MR3 and MR4 hold the latch low against the stage-2 tail,
a crowbar current for the whole integration. Fix (partial): stage-2 tail 0.3/1 um: 126 fJ at tt
against about 50 fJ planned; the pair's channel charge (about 25 fC a cycle) and the crowbar
remain.

### Offset 11 mV when tuned for noise (not met: 4.3 mV)
Cause: with a strong stage-2 tail and minimum stage-2 devices the latch triggers after the stage-1
outputs have fallen only about 0.4 V, so stage-1 gain is 2 to 3 and stage 2's threshold mismatch
(about 20 mV a device) dominates. Fix (partial): weaker tail (later trigger, gain about 6) and
stage-2 devices of 0.15 to 0.25 um2: comparator alone 4.3 mV sigma over 30 samples at tt, against
the 2.5 mV that the plan gives it.

### Noise sigma 0.42 mV at tt against 0.97 mV (not met)
Cause: sigma^2 is about 4 kT gamma / (A1 C_D), A1 the stage-1 gain at the trigger and C_D the
stage-1 output capacitance. The pair sized for offset brings about 2 fF of drain capacitance and
the stage-2 gates about 3 fF, and the gain must stay near 6 or stage 2's offset over it exceeds
the budget (above). In this topology, with an NMOS pair, 0.97 mV of noise and 2.5 mV of offset
conflict: two design points were tried (0.72 mV noise with 11 mV offset; 0.42 mV with 4.3 mV).
Open: PMOS stage-2 input devices (2.2 against 3.9 mV um), or a cascode that isolates the pair's
drain capacitance. The estimator's noise rows (model) are not built yet; the comparator's sigma
stands in the project's pending list.

## Whole converter: codes off by up to 3 LSB on a sine (a simulator artefact)
Symptom: convert at tt, 8 conversions of a -1 dBFS sine: the plain code was up to 2.63 LSB from
the held input (4.20 LSB at fast_hot), while the six static inputs were within 1 LSB; a DC input at
the worst conversion's voltage (-0.87869 V, code 62 came out 59) repeated it, with the comparator
deciding "below" at test code 60 with +4.12 mV on its inputs. The first cut's note called it a
history-dependent threshold of the comparator; that note is withdrawn.
Cause (review of the first cut, R-1, traced by reruns of the composed decks): the convert deck set
`xtrtol = 7`, so the transient took longer steps; at test code 60 one accepted 0.90 ns step took
the latch from +1.45 mV to -73.6 mV while DP - DN stood at +10.5 mV for "above". A latch's
regeneration is a growing mode (time constant about 0.2-0.3 ns at tt) that a gear-2 step much
longer than it damps and can flip. With default step control, reltol 1e-5, or the step capped at
0.1-0.2 ns, that conversion gives RAW 61, and the whole convert bench 0.74 LSB at tt and 0.78 at
fast_hot. The slow_cold stop ("timestep too small" at 20.1 us) came with the same option.
Fix: no deck that decides loosens step control (benches/ladse_tb.inc, shared by every
whole-converter deck, sets none); every whole-converter bench counts decisions against the sign
of DP - DN at the latch trigger, unresolved decisions, and repeats against the LSB decision
(rows at every corner, python/ladse/measure.py); outside CI, `make halfstep` reruns one
conversion a corner with every decision step at most half as long and compares the decisions.
