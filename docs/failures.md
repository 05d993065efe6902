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
whole-converter benches set rshunt = 1 TOhm (the pd bench prints its share of the current as
shunt_na). It loads every node, each cap_cmim unit's inner node too: about 1 GOhm a top plate, and
at fast_hot it moves the residue of a full-scale input by about 0.05 LSB over a conversion (the V-7
trace: code 10 with rshunt 1e14 instead of 1e12, Ladse design failures, end compression at
fast_hot); the figure first written here, 1 uV on 2.2 pF, counted one shunt a plate.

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

### The drivers were most of the converter's simulation time (review R-10)
Symptom: one conversion took about 2.8 CPU-minutes at tt, 87 % of it device evaluation, and the
22 drivers (21 MOS each: NAND3/NOR3 gates with cross-coupled detection inverters) were 462 of 674
MOS.
Fix (second cut): each driver's gates are two skewed 3-device gates (a strong turn-off, a weak
long turn-on, the enable on a source), so break-before-make comes from the skew: 9 MOS a driver;
one inv_4 pair makes EN and ENB for all drivers; the P side takes the code bits from the logic's
pins, the N side through one kit inv_1 a bit; the dummies are bare output stages. 346 MOS in the
macro; one conversion about 2.0x faster at tt with the first-cut comparator (user time side by
side, codes 200 and 824), decisions and RAW identical. MSB settling to 0.2 mV 18.4 / 25.0 / 14.8 ns
(tt / slow_cold / fast_hot, drv_settle), crowbar current at leakage level. A first attempt with
an inverter pair a bit and an EN pair a side (370 MOS) gave only 1.43x and 1.60x.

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

### Drawn switch: pSD notch between neighbouring PMOS (DRC)
Symptom: first drawing of ladse_bootsw, 6 x pSD.b (pSD space 0.31 um) in the VDD-well PMOS row.
Cause: each PMOS PCell draws its own pSD 0.18 um beyond its active; devices 0.6 um apart left
0.24 um between them.
Fix: one pSD box over each well's PMOS (layout/ladse_fe.py, draw_bootsw).

### Drawn switch: the delay MIM under the minimum area (DRC)
Symptom: MIM.f, "Min. MIM area per MIM device 1.30 um2", on CTN.
Cause: the schematic's 1.14u x 1.14u is 1.2996 um2; 1.14 um is the minimum side (MIM.a), not
the minimum area.
Fix: CTN 1.145u x 1.145u (1.311 um2) in the drawing and in circuits/ladse_bootsw.sp.

### Drawn switch: the boost falls 30 mV with the layout's parasitics
Symptom: bootsw_ron at slow_cold, extracted: Ron at VIN = 1.0 V 548 Ohm against 476 Ohm on the
schematic, the least Vgs in track 0.901 V against 0.931 V (both within the 700 Ohm budget).
Cause: Cb / (Cb + Cp) with Cp about 15 fF larger than the schematic's estimates: wiring on VG
(7.2 fF), CT (9.5 fF) and the junctions that the extracted devices carry (ad/as).
Open: a shorter CT path (CT drop and the NWell tap beside the plate) and the VG track shortened.
Second cut: PD moved off the track above VG (it ran 8 um beside it, 2.3 fF), CT on the first
track: VG 7.2 -> 5.9 fF, Ron max 548 -> 525 Ohm (schematic 476). CT stays at 7.6 fF: 3.7 fF of it
is the boot plate's TopMetal1 to the substrate as Magic counts it (over the MIM it is not shielded
by Metal5; widening TopMetal1 over the Metal5 margin made it worse, 3.9 fF), not the drop.

### Drawn switch: TRKD's delay node TN 4x its capacitor in wiring
Symptom: first cut extracted, TN 8.0 fF of wiring against CTN's 2 fF, so TRKD's delay about 5x the
schematic's.
Cause: TN on a deep channel track (the wide nets took the top tracks), with drops of 5 to 9 um
from the gates and from CTN, which sat above the row.
Fix: TN and CT packed first, on the track next to the row; CTN's TopMetal1 pad and via stack on
that track, in the gap between MN_DB and MP_DB. TN 8.0 -> 2.4 fF; bootsw_top's
top_trkd_delay_ns 1.08 (tt) and 1.83 (slow_cold) against the schematic's 0.45 and 0.80.
Open: TN at about 1 fF: about 0.5 fF is the 1.64 um TopMetal1 pad over CTN's own Metal5 margin;
the rest the 4 um track from MN_DA's drain to MP_DA's and the gate drops (reorder the four
devices so TN's drains and gates meet, or bridge the drains on Metal1); or size the delay for the
drawn TN.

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

### Noise sigma 0.42 mV at tt against 0.97 mV (first cut; mended in the second cut)
Cause: sigma^2 is about 4 kT gamma / (A1 C_D), A1 the stage-1 gain at the trigger and C_D the
stage-1 output capacitance; the first cut's pair (0.7u/8u) and 0.3u precharge devices put too
much fixed capacitance on C_D. In that topology 0.72 mV of noise came with 11 mV of offset and
0.42 mV with 4.3 mV.
Fix (second cut): see the sizings below.

### The noise estimate was biased low (review of the first cut, R-5)
Symptom: the first cut's comp_noise integrated the stage-1 white noise to XP crossing VDD/2
(4.56 ns at tt, regeneration included), left out the reset kT/C of DP/DN and stage 2, and
referred it with an attenuation of 0.9.
Fix: benches/comp_noise.sp integrates to the latch trigger, found with a late input step applied
as the current the step makes in the pair (a step at the gates kicks DP/DN the other way through
the pair's gate-drain transcapacitance, 10 to 18 fF, by about the whole window's signal, so a
gate step gave a trigger 0.11 ns into the window at tt and none at fast_hot); adds the reset kT/C
(2kT/(C_D A1^2)) and stage 2's .noise over A1^2; measures the attenuation in the same deck with a
small bottom-plate step (0.954 to 0.959 with the final pair). The 1024-unit arrays as its load
made every operating point fall back to a transient one and the run time out (10 min); the
arrays are lumped as two cap_cmim halves a side.

### Sizings tried for the noise window (second cut; sigma in LSB at slow_cold / tt / fast_hot)
All with comp_noise as rebuilt, schematic, `signoff sim signoff/ladse.toml comp_noise --corner C`;
offset from comp_offset, 30 samples at tt.
1. Stage 2 with PMOS inputs gated by D (0.4u/0.3u, no tail), pair 0.5u/7u: about 0.72 at tt.
   Dropped: too noisy (and measured with the trigger method that was later found wrong).
2. The same with PMOS inputs 0.4u/1u: 0.83 / 0.91 / 1.03. Dropped: stage 2's noise grew.
3. The same at 0.4u/0.3u with 2.1 fF MIM on each D: 0.48 / 0.70 / 1.18. Dropped: a spread of 2.5
   over the corners: a PMOS-gated stage 2 triggers at a fall of D near |VTp|, which shrinks A1 at
   fast_hot (2.6 against 4.6 at ss).
4. Stage 2 back to NMOS devices on D (MR3/MR4) with a weak PMOS tail, pair 0.5u/7u: 0.458 / 0.529
   / 0.669, offset 5.2 mV. Dropped for offset: the 0.5u/7u pair gave about 8 mV um as a pair, not
   the cards' 5.5 (a 2u/14u pair in a test gave 3.0 mV, so the rest of the comparator is about
   2.9 mV).
5. Pair 1u/6u, MR 0.5u/0.5u: 0.434 / 0.478 / 0.602. Dropped: slow_cold under 0.45.
6. Kept: pair 1u/6u, MR 0.4u/0.5u: 0.471 / 0.539 / 0.644 (A1 6.3 / 6.4 / 5.4, C_D 4.1 / 4.2 /
   4.3 fF), offset 4.55 mV (tt, 30 samples), decision in 4.1 / 3.8 / 4.3 ns for 0.2 mV, 73 / 109 /
   185 fJ a decision (the stage-2 crowbar, MR holding the latch against the tail, remains).

### Noise over temperature outside the window (not met)
Symptom (`make sigma-temp`): at -40 / 27 / 125 C, tt 0.430 / 0.539 / 0.676, ss at 1.08 V 0.471 /
0.595 / 0.755, ff at 1.32 V 0.410 / 0.497 / 0.644 LSB, against 0.45 to 0.75 with SIGMA_SEL held
from 27 C.
Cause: sigma drifts about as T^0.85: the pair's gm/Id at 0.5 V common mode and with it the
stage-1 gain at the trigger fall with temperature (A1 7.0 to 5.5 at tt), on top of kT.
Open: a tail that sets the pair's current rather than a switched tail, or a trigger level that
tracks kT. The SIGMA_SEL rule (docs/estimator_map.txt) now holds a table over temperature only
for sigma at 27 C of 0.57 to 0.61 LSB.

### Code-dependent threshold from the tail's kick (not met: 0.17 to 0.28 LSB)
Symptom (review R-4; comp_kick, nominal, front end as in a conversion): the threshold at the MSB
test code against its reverse. The tail's turn-on pulls both top plates down 6 to 7 mV; the MSB
bottom plates follow through their drivers' on-resistance, P to VSS through the NMOS, N to VREF
through the PMOS and the bench's 50 Ohm, so an unequal impedance leaves a differential step while
stage 1 integrates.
Attempts: first cut 0.26 LSB at tt (MSB driver Rp/Rn 1.8, small groups 3.7); drivers with Rp = Rn
in each group (ladse_drv, second cut; the MSB plates' differential during the repeats fell from
+1.38 to +0.44 mV peak at tt in the whole converter) with an intermediate comparator of this cut 0.12 / 0.07 / 0.15;
a 9.6 pF VREF decoupling capacitor in the macro moved the MSB plates' residue only from 0.44 to
0.41 mV (the kick is faster than 50 Ohm x 10 pF; not kept); with the final comparator (6 um2 pair,
gate-drain transcapacitance about 17 fF) 0.22 / 0.17 / 0.28 (tt / slow_cold / fast_hot).
Open: a smaller pair kicks less but moves the noise and offset; a cascode or a neutralising
cross-coupled capacitor pair on the inputs.

### Threshold after a "below" history at fast_hot (not met: 0.18 mV)
Symptom (comp_memory, front end as in a conversion, SAR-like history): the first LSB repeat's
threshold after large "below" residues sits 0.18 mV under the one after "above" residues at
fast_hot (0.023 mV at tt, 0.008 at slow_cold); the drift over the 15 repeats is below the bench's
16 uV resolution at every corner.
Cause, traced in scratch copies of the fast_hot deck (nominal, vd = 0): the top-plate differential
just before the LSB test is +82 uV after "above" and -87 uV after "below" (169 uV apart, the whole
shift), so charge leaves the top plates during the history. The charge into the comparator's INP
over the history is 0.27 fC ("above") against 1.11 fC ("below"), that through the top-plate switch
0.07 fC either way. It is gate (tunnelling) current of the stage-1 pair: the model's gate current of
one pair device at 0.5 / 0.75 V gate to channel is 0.27 / 1.6 nA (DC, fast_hot); over a cycle about
98 % of the charge flows after the decision, through the winner, whose drain and source sit at 0 V
for the rest of the 78 ns half cycle with the residue (up to 0.74 V) on its gate; in reset the
pair is off (pA). The floating tail node, the candidate named before, is not the cause.
Attempts (schematic; each on the top-plate proxy and comp_memory at fast_hot, then the block
benches, `signoff sim signoff/ladse.toml BENCH --corner C` in a helper's clone, 2026-12-23):
1. stage 1's tail switched off by the decision (a transmission gate in its clock opened by
   NAND2 of the output inverters' nodes, 9 devices): comp_memory 0.070 mV at fast_hot, 0.0078 at
   tt and slow_cold, sigma 0.530 / 0.466 / 0.642 LSB (tt / slow_cold / fast_hot), kick as before,
   decision 0.1 ns later at tt. In the whole converter at slow_cold (the convert deck run by hand,
   measured with python/ladse/measure.py) one decision went against stage 1's sign: the MSB
   decision of the second conversion, whose XP - XN split through 5 mV 1.0 ns after the clock
   edge (comp_noise finds the latch trigger 2.6 to 2.8 ns after it) with DP - DN at +1.3 mV and
   the input near -0.88 V. Not kept.
2. attempt 1 with the tail node pulled up while off: the winner's drain rose to Vg - VT, the
   stage-2 sensing device turned on and XP sagged to 0.64 V; rejected on the proxy.
3. once an output holds the decision (each output a NAND2 hold latch cleared when CLK falls), both
   stages back to reset for the rest of the half cycle (21 devices): comp_memory 0.0078 mV at
   every corner (the bench's resolution), sigma and kick as before, decision 0.1 ns later at tt.
   In the whole converter at slow_cold (in a run of `signoff run`) the transient stopped with
   "timestep too small" at 25.1316 us, 3 ns after falling edge 29 of the fifth conversion (an LSB
   repeat), where the core's reset loop closes around a latch that may still be resolving; the
   node was not found. Rerunning the deck stopped at the same time; a first version had stopped
   the same way in comp_memory at fast_hot. Not kept.
The comparator stays as it was; the row stays listed. Open: attempt 3 with the core reset gated
until the latch has resolved (both output inverters past their threshold), or attempt 1 with
stage 2's start tied to CLK1, each run through the whole converter at every corner.

### Front-end offset 6.0 mV at fast_hot (not met: 5 mV)
Symptom (offset, 30 samples, schematic): 6.04 mV sigma at fast_hot (mean -1.65; 4.47 at tt).
Cause, by attribution at fast_hot: the bench's own decks with mismatch left on in one part only
(`mm_ok=0` on every other MOS and cap_cmim instance, in a scratch copy of a kit model library whose
`agauss` draws its number even when a device's mismatch is off, so each part keeps the random
numbers that it has in the whole), bisection of 6 steps (0.5 mV), the same 30 seeds:

| mismatch on only in | sigma (mV) | mean (mV) |
|---|---|---|
| input pair XM1/XM2 | 2.65 | -0.33 |
| stage 2 (ladse_comp_s2), all 7 devices | 5.29 | -1.23 |
| - of which MR3/MR4 (sensing, 0.4u/0.5u) | 3.56 | -0.57 |
| - of which MP3/MP4 and MT2 (latch PMOS, tail) | 3.36 | -0.83 |
| - of which MN3/MN4 (latch NMOS) | 0.60 | -0.48 |
| rest of the comparator (clocks, tail, precharge, buffers) | 2.25 | -0.65 |
| - of which the precharge MR1/MR2 (0.15u/0.13u) | 2.22 | -0.65 |
| four sampling switches and the arrays | 0.39 | -0.37 |
| kit cells and drivers | 0.00 | -0.25 |
| all (same 0.5 mV bisection) | 6.00 | -1.65 |

The parts add in power to 6.34 mV; the sample-by-sample sum of the five parts has a sigma of 6.02
and lies 1.22 mV rms from the whole. Stage 2 dominates, then the pair and the minimum-size
precharge devices (whose threshold mismatch, against the slow CLKD edge, decides when each D is
let go). With the 0.5 mV bisection the mean of the nominal front end is -0.25 mV.
Attempts (schematic; `signoff sim signoff/ladse.toml offset --corner fast_hot,tt --samples 30 -j 3`,
`comp_noise --corner slow_cold,tt,fast_hot`, `comp_kick --corner tt`, in a helper's clone):
1. precharge MR1/MR2 0.15u/0.6u and latch PMOS MP3/MP4 1.2u/0.6u: offset 5.84 / 4.30 mV
   (fast_hot / tt), noise 0.427 / 0.477 / 0.540 LSB (slow_cold / tt / fast_hot: slow_cold under
   0.45), kick 0.232 LSB at tt. Not kept.
2. precharge 0.15u/0.6u alone: offset 6.30 / 4.71 mV, noise 0.440 / 0.488 / 0.556 LSB (A1 5.9 /
   5.9 / 5.2 against 6.3 / 6.4 / 5.4; stage 2's rise T2 at fast_hot 3.7 ns against about 1 ns: the
   slower release lowers both), kick 0.232 LSB. Not kept. The precharge's own part fell from
   2.22 to 0.60 mV (same attribution, 30 samples): the rest grew as A1 fell.
3. latch PMOS MP3/MP4 alone 1.2u/0.6u (from 0.6u/0.3u: 4x area, same W/L), XMDP 1 um, all else as
   now; against the present sizes on the same schematic, 30 samples, same seeds (`signoff sim
   signoff/ladse.toml offset --corner fast_hot,tt --samples 30 -j 2 --schematic`, `comp_noise
   --corner slow_cold,tt,fast_hot -j 2 --schematic`, `comp_kick --corner tt --schematic`; the
   baseline at fast_hot only for offset and slow_cold, fast_hot for noise):

   | | baseline | attempt 3 |
   |---|---|---|
   | offset sigma / mean, fast_hot (mV) | 6.24 / -1.67 | 5.75 / -1.53 |
   | offset sigma / mean, tt (mV) | not run | 3.86 / -1.00 |
   | noise slow_cold (LSB; A1, C_D fF) | 0.424 (7.73, 3.78) | 0.417 (8.07, 3.78) |
   | noise tt (LSB; A1, C_D fF) | not run | 0.465 (8.03, 3.86) |
   | noise fast_hot (LSB; A1, C_D fF) | 0.588 (5.71, 4.12) | 0.568 (5.95, 4.10) |
   | stage 2's rise T2, slow_cold / fast_hot (ns) | 0.94 / 3.88 | 1.03 / 4.63 |
   | kick, tt (LSB) | 0.168 | 0.168 |

   C_D does not move; the larger latch slows stage 2's rise, A1 grows by 4 % and the noise falls
   with it. The offset at fast_hot fell by 0.49 mV, still over 5: 16 of the 30 samples kept their
   value, 14 moved by one or two of the bench's 2 mV steps (8 toward zero, 4 away), mean of the
   differences +0.13 mV, sd 1.66. Not kept. With XMDP at 1 um (sized for the drawn CLKD wiring) the
   unwired schematic's CLKD is faster than the 2 um device's: its baseline A1 is 7.73 at slow_cold
   (6.3 in the comparator's header) and its noise there already 0.424 LSB, under 0.45, so
   these schematic noise figures are not those of the drawn comparator.
The offsets of the attempts differ from the 6.04 mV of the first run by less than the row's own
resolution (2 mV bisection, about 0.8 mV of sampling error on a sigma of 30), and each lowered the
noise at slow_cold under its window: noise and stage 2's offset both fall as 1/A1 and with the
capacitance on D, so stage 2 cannot be made larger at fixed noise. The comparator stays as it was.
Open: a stage 2 whose sensing and latch offset is trimmed or stored, or noise added at the
latch trigger (a smaller C_D, then larger stage-2 devices).

### Noise under its window at slow_cold once the comparator is drawn (not met: 0.420 LSB)
Symptom: comp_noise on the extracted comparator (sixth cut of the drawing, `signoff run
signoff/ladse.toml`, 2026-12-24): 0.420 / 0.516 / 0.639 LSB at slow_cold / tt / fast_hot against
0.45 to 0.75; the schematic gave 0.471 / 0.539 / 0.644 with its estimated wiring (0.3 fF a D).
Cause: sigma^2 is about 2kT gamma (Id/gm) / (C_D dV_trig): the drawing puts C_D (the common-mode
capacitance of each stage-1 output, which sets the integration time) at 4.88 fF against 3.84 in
the schematic without wiring: 1.45 fF of wiring a side and the drawn devices' junctions. The
schematic had 5 % of margin at slow_cold. Every other lever (the tail's current, the trigger
level, stage 2's devices) moves stage 2's offset, sigma_VT2 / A1, with the noise, and the offset
misses at fast_hot already; C_D alone leaves the offset where it is.
Attempts (extracted, each with `signoff sim signoff/ladse.toml comp_noise --corner C`):
1. the precharge pull-up XMDP at 1.5 and 2 um instead of 1 (third cut of the drawing: 0.438 and
   0.439 at slow_cold; fourth cut with 2 um: 0.436 / 0.527 / 0.657, but A1 4.6 against 5.7, which
   raises stage 2's offset by about a fifth); not kept;
2. the drawn wires trimmed (fifth cut): 20 aF a side, 0.414; not kept;
3. the precharge devices in NWell islands beside the pair, the D lines 3.1 um instead of 5.3
   (sixth cut): C_D -0.25 fF, 0.420; kept.
Open: a shared-drain arrangement of the pair (half the drain diffusion on D), or a comparator
re-sized with the drawn wiring known, which trades against the offset row.

### The offset bench read missing decisions as ones (review R-3)
Symptom: the first cut's offset deck gave 30-sample means of -5.85 mV (tt) and -4.03 (fast_hot).
Cause, found by rerunning it on mismatch sample 1 at tt: at vd = 0, -6.25 and -9.375 mV neither
OUTP nor OUTN rose: with the deck's 1 ns steps, gear damped the latch's regeneration and its nodes
settled at 0.40 / 0.42 V; CMP still read 1, the SR latch's value from the operating point, so a
missing decision counted as a one.
Fix: benches/offset.sp (second cut) starts each trial from a hold, tracks 625 ns, reads the
decision from OUTP and OUTN and stops the run when neither or both are high, and puts a time point
every 0.2 ns over the decision window (0.05, 0.1 and 0.2 ns gave the same decisions). The means of
30 samples are now within about one standard error of zero (-0.96 mV at tt, -1.61 at fast_hot).

### The offset bench took 25 s of CPU a sample (aimed at 10 s)
Symptom: benches/offset.sp of the second cut, five trials a sample, each a whole conversion front
part (hold, 625 ns track, sampling, one decision), took about 21 to 25 s of CPU a sample at tt.
Cause, from the time points of one trial (1172 accepted, ngspice's rusage): 37 % of those before the
decision fell on the twelve clock edges before rising 6, which the comparator never sees (its clock,
the NOR's output, is held low by CMP_EN_N until then); about 270 fell in the 16 ns forced window
after the decision had been made; and each trial parsed the deck again (alterparam and reset).
Fix: the clock starts at rising 6 (the early edges moved the held top-plate differential by 4 to
6 uV, two mismatch samples at tt, against the bench's resolution), each trial halts once
|OUTP - OUTN| exceeds 3/4 of VDD and reads its decision there, vd is set with alter, and the
bisection takes four steps (2 mV final interval, 0.58 mV rms of quantisation in power on the
sigma). 842 s of user time for the 90 samples (tt, slow_cold, fast_hot; `signoff sim
signoff/ladse.toml offset --corner tt,slow_cold,fast_hot -j 4`, 2026-12-23): 9.4 s a sample. The
same three savings (without the fourth) took comp_kick from about 1.0 to 1.5 min a corner to 42 s
at tt, 0.216 LSB (0.22 in the run before).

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

## Comparator layout (ladse_comp, layout/ladse_fe.py)

### The kit's via stack PCell would not build from the shared helper
Symptom: `Drawer.via()` gave an empty cell and KLayout printed "TypeError: '>' not supported
between instances of 'str' and 'int'" from via_stack_code.py.
Cause: `Drawer.pcell()` turns every parameter into a string; via_stack compares vn_columns and
vn_rows with integers.
Fix: `Drawer.pcell()` passes whole numbers as numbers. (The comparator section had placed its
via stacks with integer counts of its own, `comp_via`, before that.)

### DRC: NBL.a, pSD.b and Metal1 area on the first drawing
Symptom: NBL.a at each ntap1; pSD.b between the latch PMOS and the precharge PMOS and MT2;
M1.d and M1.b at the sources of the 0.15 um NMOS and at the precharge drains' via stacks.
Cause: ntap1 at its default 0.78 um; each PMOS PCell brings its own pSD, 0.2-0.3 um apart;
the 0.15 um devices' contact pads carry Metal1 only from 0.02 um above the active edge, so a
source wire drawn to the edge left a 20 nm notch; a lone 1x1 via stack has 0.06 um2 of Metal1.
Fix: ntap1 1 um x 1 um; one pSD box over the PMOS row and MT2; source wires overlap the
pads; Metal1 and the intermediate metals of a lone via stack are widened to the minimum area.

### LVS: the pair's end dummies were not dropped
Symptom: "sg13_lv_nmos: 14 in the layout, 13 in the schematic"; the tail node had 5 source/drain
terminals in the layout against 3.
Cause: the dummies (0.5u/0.3u, outer strip tied to the source strip S) had their gates on VSS;
with source = drain but the gate on another net the match keeps them as a device.
Fix: the dummy gates are tied to S as well (gate, source and drain on one net; the device is
off, Vgs = 0), and LVS drops them: 24 devices and 7 ports match.

### The first cut's CLKD was too slow and DP/DN carried 2 fF of wiring each
Symptom (extracted, slow_cold): CLKD at 0.58 V at 4 ns where the schematic has 1.04 V; the
precharge PMOS stayed half on in integration; A1 0.84 against 6.35, sigma_lsb 1.15.
Cause: CLKD ran 10 um on Metal2 from the clock inverters at the right end, over the NWell and
beside DP/DN's Metal3 ends (1.9 fF on a 0.15u/2u pull-up); DP/DN's via stacks sat 0.21 um apart on
three metals at the axis and crossed as stacked Metal2/Metal3 lines (2.05 / 2.07 fF, 0.775 DP-DN).
Fix (second cut): the drain strips 1.35 um apart (the quad 0.5 um further out each side); DN an S
on Metal1 and DP a Z on Metal2 across the gap, crossing once at the axis; both leave on Metal2 with
no unused pads (DP 1.48, DN 1.40, DP-DN 0.21 fF). The CLKD inverter now sits next to the second
buffer, drains on one short Metal1 line, and CLKD reaches MR1/MR2 on a 6.6 um Metal2 line 0.45 um
above DP/DN's ends (1.62 fF, 0.07 to each D). XMDP shortened from 2 to 1 um so that the extracted
CLKD crosses VDD/2 0.56 ns after CLK at slow_cold, as the unwired 2 um schematic did (0.55 ns).
Tried: DP/DN and CLKD on Metal3 instead (1.54 / 1.49 / 1.78 fF: the stacks' pads cost more than the
farther metal saves); not kept.
Open: DP/DN above the 1 fF aim, most of it to the substrate under the 5 um run to stage 2; CLKD
still 6.6 um long (the inverter is not on the axis: the latch and MT2 hold it, and the NWell has no
room for its NMOS). The tail node S carries 2.7 fF (the 14 um Metal2 line to the quad's ends).
Open, and the larger problem: DP carries 0.08 fF more than DN (1.48 against 1.40; more to S, XN
and INN, less to VSS). With INP = INN (slow_cold, transient) the extracted DP - DN is +4.1 mV at
4.8 ns against 0 in the schematic: a layout offset, and comp_noise's A1 (taken at a 0.5 mV input)
reads 21-22 at every corner against 6-8 in the schematic, so its reset and stage-2 parts come out
too small. comp_noise extracted: sigma_lsb 0.436 / 0.553 / 0.770 at slow_cold / tt / fast_hot,
outside the window at both ends. DP and DN must be balanced before these figures mean anything.
Bench mended: benches/comp_noise.sp now takes A1 from runs at +A0 and -A0 (the offset drops out)
and prints the offset at D as stage1_offset_mv; with it the second cut read sigma_lsb 0.555 / 0.797
/ 1.050, A1 5.5 / 5.0 / 3.9, stage1_offset_mv 7.8 / 8.7 / 8.8.

### The second cut's drain crossing made an offset of +11 mV at D
Symptom (extracted second cut, fast_hot, inputs +-0.25 mV, DP - DN when D's common mode falls
through 0.7 V): +13.5 / +8.9 mV, an offset of +11.2 mV at D against +-2.55 mV with the wiring
capacitors removed; comp_kick's thresholds at -2.45 / -2.09 mV (schematic +-0.2).
Cause: DN crossed the gap as an S on Metal1 and DP as a Z on Metal2, which no symmetry maps onto
each other; the imbalance was spread over DP/DN's couplings to VSS, xs1_s, XN/XP, INN/INP and CLKD.
The stage-2 XP/XN and buffer lines also sat at different heights on the two sides.
Fix (third cut): each D is Metal1 on its row-1 side and Metal2 on the other, Via1 0.3 um short of
the axis, the two tracks 0.24 um above and below the gap's centre (each the other's image turned
about that centre), the verticals mirror images; the tail MT turned and centred on the axis; XP/XN
cross only between the latch drains (ya / yb, turned images), outside it both lines and all buffer
contacts at one height; CLKD's Metal2 on past MR1 to -3.3 um; VDD taps mirror images. A check of
the GDS against its own mirror image (XOR per layer) leaves, below stage 2, only the crossing's two
tracks, MT's gate contact and the INP/INN Metal4/Metal5 lines. Extracted: DP 1.805, DN 1.793 fF.
Result (fast_hot, same bench): +2.59 / -1.43 mV, offset +0.58 mV at D, but the gain 4.0 mV against
5.1 unwired (DP-DN coupling 0.54 fF against 0.21). comp_kick tt: thresholds -0.30 / +0.09 mV,
kick_lsb 0.20. comp_noise sigma_lsb 0.414 / 0.496 / 0.643 (slow_cold / tt / fast_hot), A1 5.54 /
5.34 / 4.56, stage1_offset_mv 0.10 / 0.48 / 1.00.
Open: slow_cold's sigma under the 0.45 window; comp_kick's kick over its 0.1 LSB limit; the
crossing's DP-DN coupling (the Metal2 verticals 0.35 um beside the other net's Metal1).
Lesson: a Metal2 track sees the tail's Metal2 line (1.4 to 1.8 um below) through the gap between
the row-2 jogs; the track nearer row 2 takes ~30 aF more to xs1_s (swapping the two tracks moves it
to the other net), so the two turned tracks are not equal to Magic.

### The third cut's DP-DN coupling, 0.54 fF, sits in the gap's crossing (fourth cut: 0.47)
Symptom (extracted third cut): DN-DP 0.54 fF against 0.21 in the second cut; it counts twice in
D's differential capacitance (C_D about 5.1 fF).
Cause: the crossing's two tracks run in parallel across the whole 2.2 um of the gap, 0.48 um
apart, with both Metal2 halves side by side over the middle 0.6 um, and each net's Metal1 vertical
ends 0.18 um short of the other net's row-2 strip. Magic on a drawing without the crossing gives
0.12 fF between the D halves, so the crossing makes about 0.42 fF. The Metal2 verticals beside the
other net's Metal1 are not the cause: moving them from 0.35 to 1.0 um out adds 20 aF (longer
tracks); spreading the tracks to +-0.3 um adds 33 aF (the Metal1 verticals come nearer row 2),
closing them to +-0.15 um adds 0.33 fF.
Fix (fourth cut, small): both Via1 on the axis (the Metal2 halves no longer side by side) and both
tracks 0.06 um up (DN +0.30, DP -0.18 about the gap's centre): DN-DP 0.474 fF; DN 1.739, DP
1.744 fF of wiring; couplings DN/DP to XP/XN 126.5/126.0, INP/INN 157.5/153.3, CLKD 66.4/64.9,
VSS 697/676, xs1_s 59.5/79.1 aF. comp_noise extracted: sigma_lsb 0.412 / 0.625 (slow_cold /
fast_hot; third cut 0.414 / 0.643), A1 5.66 / 4.68 (5.54 / 4.56), cd_ff 5.13 / 4.91,
stage1_offset_mv 0.13 / 0.46 (0.10 / 1.00).
Lesson: less DP-DN coupling raises A1 and so lowers the input-referred sigma; it does not bring
slow_cold's sigma up into the window, it moves it (slightly) further out.
Open: 0.1-0.15 fF needs a crossing at right angles only (the second cut's S/Z, 0.21 fF total) made
balanced; each mirror-image form tried on paper either needs the two nets' jogs at one point or
stacks one net's Metal1 under the other's Metal2.

### The fifth cut could not take 0.8 fF off DP/DN by trimming the drawn wires (not met)
Symptom: the comparator's noise at slow_cold sits under its window (sigma_lsb 0.412, at least
0.45) because the drawing puts 1.27 fF of wiring to other nets than the opposite D on each D
(cd_ff 5.13 against 3.84 on the schematic); the target was about 0.8 fF less.
Cause: Magic's model for SG13G2 gives a minimum-width wire mostly fringe, not area: per um of a
0.2 um line to substrate, Metal2 3.6 + 2 x 34.8 aF, Metal3 2.4 + 2 x 31.4, Metal4 1.8 + 2 x 29.1
(about 73 / 65 / 60 aF/um), and each via stack's 0.3 x 0.5 patch on an intermediate metal costs
about 50 aF. D's run from the pair up to stage 2 moved to Metal3 (Metal2 only from the drain
via up to the jog, stacks Metal1-Metal3 at MR3/MR4's gate and MR1/MR2's drain) gave DN 1782,
DP 1759 aF of wiring (fourth cut 1739 / 1744) and VSS 727 / 646 (unbalanced); on Metal4 1883 /
1889. Narrower lines are not open (Metal2 is at its 0.2 um minimum). An ablation (D's Metal2
cut at MR3/MR4's gate, LVS failing, Magic's own netlist) puts the link from MR3/MR4's gate up to
the precharge drain in the PMOS row at 0.17 fF of line (2.37 um, 73 aF/um as modelled) plus
0.17 fF for the drain end (via, Metal1 pad, strip): 0.34 fF a side lies in reaching MR1/MR2.
Tried (fifth cut, small, not kept): MR1/MR2's Via1 0.2 um lower in the drain's Metal1 (pbot - 0.05), D's
Metal2 0.2 um shorter: DN 1717.8, DP 1723.9 aF of wiring (-21 / -20), DN-DP 471.2, VSS
695.2 / 674.6, XP/XN 125.6 / 125.0, CLKD 60.2 / 58.5 aF. comp_noise extracted: sigma_lsb 0.414 /
0.632 (slow_cold / fast_hot), cd_ff 5.117 / 4.893, A1 5.65 / 4.68, stage1_offset_mv 0.24 / 0.66.
tt: sigma_lsb 0.492, cd_ff 4.878. comp_kick at tt then stopped in one case's operating point
("timestep too small" at node vref; the fourth cut's drawing runs: kick 0.184 LSB): a 20 aF gain is
not worth a bench that does not converge, so the drawing stays the fourth cut's.
Open: the window needs a floor plan, not trimming: the precharge devices (or all of stage 2)
next to the pair's drains, so that D's line from the pair to MR1/MR2 (5.3 um of Metal2 and two
pads now, about 0.5 fF a side) shrinks to a few tenths of a um.

### The sixth cut's precharge islands took 0.25 fF off C_D, half the aim (slow_cold still under)
Symptom: after the fifth cut, slow_cold's sigma_lsb 0.412 (window 0.45..0.75) with cd_ff 5.13
fF; the aim was C_D 0.5 fF lower a side (cd_ff 4.6 or less) by a floor plan that makes D short.
Fix (sixth cut, kept): MR1/MR2 moved out of the PMOS row into one small NWell island each,
between the pair and stage 2 (|x| 1.17..3.12, 1.3 um tall; NW.d 0.31 to the pair and to MR3/MR4),
mirror images about the axis: drain strip right under MR4/MR3's gate contact, gate and its
contact outward, source with an abutted NWell tie (pSD.f), VDD down on Metal4 from the top rail.
D runs 2.3 um on Metal2 from the row-1 drain to the island's drain and 0.8 um on Metal1 up to
MR4/MR3's gate (before: 5.3 um of Metal2 and two more via pads). The VSS rail there is cut into
a middle piece (axis tap, latch source), outer pieces and a 0.2 um bar under the islands; MR3/MR4's
and the first buffers' sources reach VSS over a bar above the islands to the second buffers'
sources. Stage 2 and up moved 0.2 um higher (the islands' gate poly 0.18 from MR3/MR4's stems);
cell 19.0 x 13.67 um (was 13.47). CLKD now reaches the gates on a Metal3 line at the islands'
contacts (on Metal2 it crossed D's Metal1 and took 141/149 aF of D against 63 on Metal3).
Result (extracted, aF of wiring): DP 1451, DN 1447 (fourth cut 1744 / 1739); DN-DP 433 (474);
VSS 538 / 554 (676 / 697); XN/XP 33 (126); CLKD 63 / 63; VDD 107 / 108 (90 / 95); INN/INP and
xs1_s as before (153 / 157, 79 / 60). CLKD's own wiring 1.98 fF (1.75). comp_noise: sigma_lsb 0.420
/ 0.516 / 0.639 (slow_cold / tt / fast_hot; fourth cut 0.412 / 0.49 / 0.625), cd_ff 4.879 /
4.664 / 4.694, A1 5.69 / 5.48 / 4.70, stage1_offset_mv 0.32 / 0.42 / 0.52. comp_kick tt: 0.20 LSB
(fourth cut 0.184), the operating point converges.
Cause of the shortfall: the link to the precharge was 0.25-0.3 fF, not 0.5; what remains of D's
ground capacitance (about 1.0 fF a side) is mostly the gap's crossing and the drain strips and
their vias (DN-DP 0.43 fF does not count: it lowers A1 as much as it raises C_D), and the 3.1 um
from the pair to MR3/MR4's gate is set by the band's height and MR3/MR4's place beside the latch.
Open: slow_cold's sigma (0.420) under 0.45; by sigma^2 ~ 1/C_D it needs C_D near 4.3 fF, i.e.
another 0.6 fF, which the drawn wiring alone no longer holds (D's ground wiring is 1.0 fF).

### The seventh cut's shared drains (0.25 um fingers) would lower slow_cold's noise (not drawn)
Symptom (aim): slow_cold's sigma_lsb 0.420 (window 0.45..0.75); the pair's drains were to be
shared, halving D's diffusion (two 0.5u strips, 0.17 um2 / 1.68 um each): per row S gA D gA S gB D
gB S with 0.25u fingers, the other row mirrored (B B then A A), so that C_D falls.
Cause: (1) under 0.3 um of width the nmos PCell draws the contact 0.14 um from the gate (0.09
above) with a 0.3 x 0.3 um dogbone: a shared strip is 0.44 x 0.25 um + 0.015, 0.125 um2 and 1.48
um, so D keeps 0.25 um2 / 2.96 um against 0.34 / 3.36 (-26 / -12 %, not half). The junction is
mostly area (slow_cold, 0.75 V, one device: 0.82 fF/um2 and 0.022 fF/um; 0.167 fF for a 0.5u
strip, 0.126 for a shared one): 0.08 fF less a side. (2) 0.25u fingers carry another current than
0.5u ones at equal Vgs (0.4..0.55 V, 4 x 0.25u/6u against 2 x 0.5u/6u, narrow-width effect): -9 %
at slow_cold, +5 % at tt, +13 % at fast_hot, and the bench takes I_D from the schematic replica.
(3) The drains sit at the middle of each half-row (x = -/+6.44 um; a row's devices 26.1 um long
against 14.6, the cell about 31 um wide against 19) and the cross-coupling joins each net's two
strips diagonally, 12.9 um apart against 1.5: about 11 um more of D line a side, some 0.8 fF at
65-73 aF/um, ten times what (1) gives back.
Result (scratch ngspice runs of signoff's comp_noise decks for the sixth cut, with only the pair's
four cards edited in cells.spice; not sign-off figures): junction only (w 0.5u, ad 0.125p, pd
1.48u), slow_cold: cd_ff 4.795, A1 5.71, sigma_lsb 0.426, stage1_offset_mv 0.33. Each finger
split into two 0.25u fingers (0.0625p / 0.74u each, the drawing's cards without its wiring): cd_ff
5.189 / 4.467 / 4.294, A1 5.83 / 5.50 / 4.56, sigma_lsb 0.406 / 0.533 / 0.679, stage1_offset_mv
0.32 / 0.42 / 0.50 at slow_cold / tt / fast_hot (sixth cut 4.879 / 4.664 / 4.694, 5.69 / 5.48 /
4.70, 0.420 / 0.516 / 0.639, 0.32 / 0.42 / 0.52). Before any wiring, the split moves slow_cold
further under its window and fast_hot toward 0.75. Not drawn; the drawing stays the sixth cut's.
Lesson: pair fingers under 0.3 um cost more than a shared drain saves, and their narrow-width
current differs from the schematic's by corner; the pair's fingers stay at 0.5 um.
Open: D's whole junction is 0.33 fF a side, less than the 0.6 fF that slow_cold's window still
needs (sixth cut), so no drain arrangement closes it alone. Untried: one device a row with its
two 0.5u fingers sharing a drain on the axis (junction halved, no crossing) gives up the quad's
common centroid in y and routes DP past DN.

### The eighth cut took 23 aF off C_D; no cut of D's wiring opens slow_cold's window (not met)
Symptom: slow_cold's sigma_lsb 0.4255 on the sixth cut (at least 0.45, 0.4725 with 5 % margin),
C_D 4.88 fF against the schematic's 3.84 (comp_noise's cd_ff).
Cause (sweeps/comp_cd: D's capacitance by neighbour and source at each corner, Magic ablations of
scratch copies of the layout script): of D's 1.01 fF of wiring a side to other nets than the other
D, the gap's crossing is 0.24, the Metal2 link to the precharge island 0.18 (already the shortest
Manhattan path to MR3/MR4's gate), the island's Metal1 link 0.08, MR3/MR4's poly stem and contact
0.06, the PCells' drain strips, contacts and the island's drain the rest; the devices give 3.49 fF
(MR3/MR4's gate 2.43, the pair 0.89 with 0.33 of junction, the precharge 0.18), all at slow_cold.
Fix, eighth cut: the crossing's Metal2 verticals at x = -/+0.47 um, beside the axis vias instead
of over the row-2 gates: -23 aF a side. Ninth cut: the crossing's symmetry stubs dropped: -12 aF a
side, DP-DN 0.44 to 0.33 fF, A1 +3.4 %, but DP now carries 7 aF more than DN and the offset at D
(stage1_offset_mv) rose from 0.38-0.56 to 0.61-0.96 mV, about 0.2 mV at the input. comp_noise
(extracted, ninth cut): 0.526 / 0.428 / 0.644 LSB at tt / slow_cold / fast_hot, cd_ff 4.64 / 4.85 /
4.67; offset at fast_hot 5.44 mV (two of 30 samples one 2 mV step lower); ladse_fe's offset at tt
4.73 mV; DRC zero, LVS matched.
Bound (scratch reruns of the ninth cut's comp_noise decks with capacitors dropped from the
extracted cell): with no wiring on D at all, 0.557 / 0.467 / 0.711 LSB: under 0.4725 at slow_cold
and at the top of 0.7125 at fast_hot, so the drawing's C_D cannot open the window; the sigma ratio
fast_hot to slow_cold (1.52) is already the window's own (1.51). sigma is about 80 % stage 1,
which goes with the integration time only: a smaller DP-DN capacitance raises A1 and leaves it.
Other nets' wiring moves sigma more than D's: without CLKD's 2 fF, 0.371 / 0.563 at slow_cold /
fast_hot (the precharge released sooner, the integration longer); without XP/XN's, 0.441 / 0.661.
Open: the window needs the comparator redesigned, not the drawing; a faster CLKD lowers sigma,
so the precharge's release is a noise knob to size with the new tail.
Neither kept: the ninth gives up the crossing's symmetry (its halves no longer images of one
shape) for 12 aF and doubles the drawn stage 1's offset at D, where the decision check of the
records outside CI already meets a decision against stage 1 at tt; the eighth's 23 aF (sigma
0.426 to 0.428 at slow_cold) did not earn a rerun of the records outside CI that ran on the sixth
cut (the span and the model over temperature and supply), so the product keeps the sixth cut.

### DRC on the tenth cut's first drawing (the nine-pin comparator)
Symptom: `signoff run signoff/ladse_fe.toml --only drc,lvs` on the first drawing of the redesigned
comparator (tail stack, bias block, XCB): LVS matched (50 devices, 29 nets), DRC failed M1.d at
XML's VB contacts and XMB2A's VP via, Gat.b under the reference's poly spine, M2.b at VP's Metal2
corner, TM1.a where VB's TopMetal1 leaves XCB.
Cause: lone contacts with 0.067 um2 of Metal1; the spine's 0.3 um contact pad 0.095 um under row
0's gate on a 0.2 um spine (a notch); VP's Metal2 turned down onto a via pad; the TopMetal1 strap
0.28 um below the cap's own TopMetal1 edge, leaving a 0.74 um step.
Fix: 0.4 x 0.23 um Metal1 at XML's VB contacts; the spine 0.3 um wide; VP's via at the Metal2
line's end, Metal1 up to it from XMB2A; the strap's bottom edge on the cap's TopMetal1 bottom edge.
DRC zero, LVS matched.

### The drawn redesign: A1 falls by a quarter and sigma at slow_cold falls further under its window (not met)
Symptom (comp_noise, 2026-12-24, layout/ladse_fe.py at 32c6791, build/draw_n against the
schematic's build/draw_ns, tt / slow_cold / fast_hot): sigma_lsb 0.392 / 0.370 / 0.506 extracted
against 0.395 / 0.414 / 0.419 schematic; A1 6.02 / 5.92 / 5.19 against 8.47 / 7.98 / 7.44; cd_ff
6.53 / 6.06 / 5.52 against 5.06 / 4.24 / 5.82; stage1_offset_mv 0.65 / 0.49 / 0.81. Offset
(extracted, 30 samples): 5.32 mV at fast_hot, 4.15 at slow_cold.
Cause: D's wiring is the eighth cut's (dcap.py: 995.5 / 989.9 aF to other nets, 436.7 between the
D's, sweeps/comp_cd/dcap_cut10.md), and as there it lowers A1 by about a quarter; the drawing
lengthens stage 1's integration at slow_cold (tint 2.62 ns against 2.12). Scratch reruns of the
slow_cold deck with capacitors dropped from the extracted cell (not sign-off figures): without D's
wiring cd_ff 4.96, A1 7.35, sigma 0.398; without S's and N's 5.83, 5.79, 0.365; without CLKD's
5.81, 6.61, 0.324; without VB's, G's and EN's 6.32, 6.75, 0.360.
Open: slow_cold's sigma (0.370, row 0.45) and fast_hot's offset (5.32 mV, row 5) need the
comparator's sizes (stage 2, CLKD), not the tail's drawing.
Not kept: drawn, the redesign is worse than the drawn second cut on the row it was made for
(sigma at slow_cold 0.370 against 0.426; under the 0.55 table's gain window of about 0.41 from
docs/estimator_map.txt, so the model's gain row would fail too) and barely better on the offset
(5.32 against 5.55 mV at fast_hot, both over 5), with comp_kick 0.12 LSB at tt against 0.20. The
product goes back to the second cut (seven pins, the sixth cut of the drawing); the redesign's
netlist is kept as sweeps/comp_trials/c3_drawn.sp and its drawing in the history (32c6791 to
ffcd5c4).

## The drawn front end in the benches

### comp_noise stopped on the drawn comparator: "unknown subckt ladse_comp_s1"
Symptom: with ladse_comp's layout key, `signoff sim signoff/ladse.toml comp_noise` stopped at
once: the deck's stage replicas (ladse_comp_s1, ladse_comp_s2, for .noise) were gone, and its
drain-current probe @n.x1.xs1.xm1... named a device that the extracted netlist does not have.
Cause: signoff supplies the listed cell as its flat extracted netlist, renumbered, and nothing
else from the schematic's file.
Fix: the deck includes circuits/ladse_comp.sp for the replicas (signoff drops that file's copy of
the listed cell), and takes the pair's drain current at mid-window from the stage-1 replica biased
there (within 0.4 to 1.2 % of the transient's own current in the schematic run on 8baa91e).

### comp_noise's stage-1 gain read 21 on a drawn comparator with a layout offset
Symptom: the second cut of the drawing gave A1 = 21 to 22 at every corner (schematic 6 to 8), so
the reset and stage-2 parts, divided by A1, came out too small.
Cause: A1 was DP - DN over INP - INN at the trigger with +0.5 mV in; the drawing's unequal wiring
put about 8 mV of its own on DP - DN there.
Fix: A1 from two runs, +A0 and -A0 (their difference); half their sum, the offset at D, is printed
(stage1_offset_mv: 0.32 / 0.42 / 0.52 mV at slow_cold / tt / fast_hot on the sixth cut).

### The front end's configuration could not build the offset deck
Symptom: first run of signoff/ladse_fe.toml: 30 of 30 offset runs "unknown subckt ... ladse_drv".
Cause: ladse_fe.toml lists only the drawn cells; the drivers, which benches/frontend.inc uses, are
supplied only where a configuration lists them.
Fix: frontend.inc includes circuits/ladse_drv.sp (ladse.toml, which lists ladse_drv, drops that
copy).

### The planted precharge slip no longer applied
Symptom: `signoff run signoff/ladse.toml --only faults`: "1 out of 1 hunk FAILED" for
tests/faults/precharge_width_slip.patch.
Cause: the drawn cells lost their estimated wire loads (the patch's context), and with the
comparator drawn its schematic no longer sets what is simulated: a slip there is what LVS catches.
Fix: the patch remade on the present file and planted by signoff/ladse_fe.toml against LVS of
ladse_comp; ladse.toml plants a slip in a block that stays schematic, the drivers' NG pull-up fed
from VDD instead of EN (pd_current 107,509 nA against 100 in the patched copy, from
`signoff run signoff/ladse.toml --only faults` on the working tree, 2026-12-24).

### The offset bench's search range missed one drawn-front-end sample
Symptom: `signoff run signoff/ladse.toml` on the third cut of the drawing: 4 of 90 offset runs
gave no value ("threshold below the search range"): sample 19 at every corner and sample 8 at
fast_hot.
Cause: the bisection searched +-16 mV. Sample 19 at tt, searched over +-64 mV in 0.5 mV steps with
mismatch left on in one part only (scratch decks): -16.5 mV in all, of which the precharge MR1/MR2
-6.5, the pair -3.5, MR3/MR4 -3.5, the latch PMOS -3.5, the latch NMOS -0.5: every part drawn the
same way, a tail sample rather than a fault.
Fix: a threshold past +-16 mV takes a second four-step search over the next 32 mV on its side
(the same 2 mV interval); only such samples pay the four extra trials.

## The noise bench off its corners and the SIGMA_SEL rule (design review of the drawn front end, V-1, V-2, V-4)

### comp_noise printed 0.379 LSB at ss, 1.08 V, 27 C from a start before the clock edge
Symptom: `signoff sim signoff/ladse.toml comp_noise --corner slow_cold --at temp=27` printed
sigma 0.379 LSB with tstart -1.12 ns and C_D 16.2 fF (4.8 fF at -40 and 125 C), and no error.
Cause: the start is the D common mode's fall extrapolated back to its peak; its first falling
crossing of peak - 0.1 V was searched from time 0, and at 1.08 V, 27 C the tail's kick lifts D over
VDD about 1 ns after the edge, so a crossing at 2.81 ns, just after the edge (2.79 ns) and before
the peak (3.78 ns), was taken. C_D is the pair's current over D's slope at mid-window, which then
lay before the integration.
Fix: the crossings are searched from the peak (its time from the clock edge to XP's crossing); a
start at or before the clock edge, or a C_D outside 1.5 to 12 fF, stops the run. The same point now
gives 0.555 LSB, start 1.28 ns, C_D 4.80 fF (the span sweep below).

### comp_noise's operating point failed at ff, -40 C
Symptom: at ff, 1.32 V, -40 C (and 1.08 V) "Transient op failed, timestep too small" at the replicas'
operating point; no sigma.
Cause: the top plates float (the top switches' off-state leakage alone at -40 C).
Attempts: 1 TOhm from each top plate to VCM: 1.32 V converged, 1.08 V did not; gminsteps=100:
ff, 1.08 V converged, but tt at -40 C (1.2 and 1.32 V) and ss at 27 C, 1.32 V then failed.
Fix: rshunt = 1 TOhm on every node, as the whole-converter decks have: all 27 points of the span
sweep converge. It moves sigma by 1e-4 of itself at tt (0.51611 against 0.51608) and fast_hot, and
at slow_cold from 0.4199 to 0.4255 LSB, the operating point of a floating node settling otherwise.

### comp_noise took 33 s of CPU a corner
Cause: each of its 20 transients ran 30 ns at a 20 ps step, where the decision is out by 5 to 8 ns.
Fix: each run stops once |OUTP - OUTN| passes 0.75 VDD and reads its decision at its last point:
17 s a corner, figures identical to the digit at tt, slow_cold and fast_hot.

### No table holds the drawn comparator's span (not met; the comparator's redesign takes it up)
Symptom: `make sigma-span` (27 points, docs/sigma_points.txt): sigma(T, V) / sigma(27 C, 1.2 V) spans
x0.706 to x1.443 at ss, x0.733 to x1.438 at tt and x0.749 to x1.348 at ff, where the widest window
(the 0.55 table, 0.41 to 0.79 LSB on the 0.01 grid with kT/C) is only 1.93 wide; the rule names the
0.55 table as the nearest for every sigma(27 C) from 0.45 to 0.62 LSB and flags each.
Cause: supply moves sigma as much as temperature does: at tt, 27 C, 0.583 / 0.516 / 0.475 LSB at
1.08 / 1.2 / 1.32 V (the stage-1 fall to the latch trigger grows with VDD), on top of kT and the
pair's gm/Id over temperature (0.414 / 0.516 / 0.660 at 1.2 V).
Fix: none in this issue; the comparator's redesign aims at the span.

## The comparator's redesign: budget by part (drawn second cut)

### Offset and noise by part at each corner, and what each lever must buy
From `make offset-parts` (sweeps/offset_parts.py, 2026-12-24; docs/offset_parts.txt, its generated
record): the offset bench's own decks and seeds from `signoff sim signoff/ladse.toml offset
--samples 30`, with mismatch on in one part only (every other MOS and cap_cmim instance's mismatch
switch off, in a scratch copy of the kit's models whose agauss draws its number even when off, so
each part keeps the draws it has with all on; checked on ngspice's expanded listing at two samples a
corner); noise from `signoff sim signoff/ladse.toml comp_noise --corner tt,slow_cold,fast_hot`.
All extracted (the comparator and the four switches drawn by layout/ladse_fe.py, the rest schematic).
Offset sigma in mV at the comparator input, tt / slow_cold / fast_hot:

| part | tt | slow_cold | fast_hot | at D, fast_hot (x A1) |
|---|---|---|---|---|
| input pair XM1/XM2 | 2.98 | 3.02 | 3.07 | 14.4 |
| stage 2's sensing devices MR3/MR4 | 2.58 | 2.41 | 3.72 | 17.5 |
| stage 2's latch PMOS MP3/MP4 and tail MT2 | 2.09 | 1.95 | 3.23 | 15.2 |
| latch NMOS MN3/MN4 | 0.18 | 0.00 | 0.64 | 3.0 |
| precharge MR1/MR2 | 1.47 | 1.23 | 2.20 | 10.3 |
| the rest of the comparator (clocks, stage-1 tail, buffers, pair dummies) | 0.00 | 0.00 | 0.00 | 0 |
| the four switches and the arrays | 0.55 | 0.44 | 0.53 | |
| kit cells and drivers | 0.00 | 0.00 | 0.00 | |
| all (the sweep's 6-step bisection) | 4.27 | 4.03 | 5.56 | |
| all (signoff sim, the bench as it is) | 4.08 | 4.05 | 5.55 | |
| the comparator less the pair, in power | 3.64 | 3.34 | 5.43 | 25.5 |
| noise: stage 1 / reset kT/C / stage 2 (mV at the input) | 0.853 / 0.243 / 0.368 | 0.704 / 0.204 / 0.305 | 1.085 / 0.326 / 0.348 | |
| noise sigma (LSB); A1; C_D (fF) | 0.516; 5.48; 4.66 | 0.426; 5.62; 4.88 | 0.639; 4.70; 4.69 | |

The parts in power come to 4.73 / 4.53 / 6.26 mV against 4.27 / 4.03 / 5.56 with all on: they are
not independent (the sample-by-sample sum of the parts' offsets has a sigma of 4.32 / 4.04 / 5.43),
so the table ranks the parts rather than adding exactly. The architecture's schematic figures at
fast_hot (pair 2.65, stage 2 5.29, precharge 2.22 mV) hold for stage 2 and the precharge; the drawn
pair is 3.07 mV, and the non-pair part at D is 25.5 mV drawn against the architecture's 31 mV
(schematic, A1 5.70).

The noise rows are consistent with sigma^2 = k T / (A1 C_D): sigma^2 A1 C_D / T is 0.0226 / 0.0213 /
0.0226 LSB^2 fF/K at tt / slow_cold / fast_hot. The budget of the new design, from these figures:
- Noise at slow_cold with 5 % margin (0.4725 LSB) needs A1 C_D at most 22.3 fF there (27.4 today);
  at fast_hot with 5 % margin (0.7125) at least 17.7 fF (22.0 today).
- Offset at fast_hot of 4 mV (the design aim) with the drawn pair's 3.07 mV leaves 2.57 mV for the
  rest, i.e. the non-pair part at D at most 2.57 A1(fast_hot); 5 mV leaves 3.95 mV.
- With today's stage 2 (25.5 mV at D) that is A1(fast_hot) at least 9.9 (4 mV) or 6.5 (5 mV); with
  stage 2 and the precharge cut to 15 mV at D (x0.6: the sensing devices, the latch PMOS and the
  precharge each about x0.6) it is 5.8 or 3.8.
- So with C_D at 4.7 fF, A1(slow_cold) must stay at or under 4.7 while A1(fast_hot) is at least 5.8:
  A1(fast_hot) / A1(slow_cold) at least 1.22 (today 0.84). With C_D cut to 3.5 fF, A1(slow_cold) may
  be 6.4 and the ratio 0.91. The three levers, stage 2's offset at D, C_D and the flatness of A1, are
  each needed: the flatness alone, with today's stage 2 and C_D, needs the ratio at 2.2 for 4 mV (1.4
  for 5 mV), and C_D alone leaves the offset where it is.

## The comparator's redesign: tail trials (not drawn; the comparator stays as drawn)

### A tail that limits the pair's current lifts A1 at fast_hot and lowers the noise everywhere
All on the schematic (`signoff sim signoff/ladse.toml comp_noise --corner tt,slow_cold,fast_hot
--schematic -j 3`, offset with `offset --corner C --samples 30 --schematic -j 5`, the 27-point span
with `comp_noise --at temp=-40,27,125 --at vdd=1.08,1.2,1.32 --schematic -j 5`; scratch copies of
circuits/ladse_comp.sp in a separate clone, 2026-12-24). Sigma in LSB, slow_cold / tt / fast_hot;
A1 and C_D as comp_noise prints them. The schematic's baseline (switched tail, XMDP 1 um):
0.427 / 0.470 / 0.588, A1 7.71 / 7.67 / 5.70, C_D 3.78 / 3.86 / 4.12 fF (run in this session), offset
at fast_hot 6.24 mV (the baseline run of attempt 3 under "Front-end offset 6.0 mV at fast_hot", not
rerun).

| tail (stage 1) | sigma (LSB) | A1 | C_D (fF) | offset fast_hot / slow_cold (mV) |
|---|---|---|---|---|
| ideal current 3 uA, switched by CLK (a behavioural source, not a design) | 0.342 / 0.342 / 0.386 | 8.58 / 8.67 / 7.92 | 5.01 / 5.93 / 7.18 | not run |
| ideal current 4 uA | 0.364 / 0.363 / 0.407 (27 C, 1.2 V of each process: 0.411 / 0.363 / 0.343) | 8.53 / 8.83 / 7.71 | 4.38 / 5.60 / 7.56 | 5.08 / not run |
| ideal current 6 uA | 0.400 / 0.419 / 0.446 | 8.42 / 8.53 / 7.11 | 3.85 / 4.42 / 6.84 | not run |
| ideal current 12 uA (the pair limits at every corner) | 0.405 / 0.471 / 0.599 | 8.15 / 7.34 / 5.46 | 3.71 / 3.79 / 3.91 | not run |
| CLK switch 1u/0.13u over two NMOS gated by INP and INN, 0.3u/6u | 0.281 / 0.333 / 0.398 | 8.40 / 8.69 / 7.99 | 5.02 / 5.33 / 5.82 | not run |
| the same, 0.3u/2u | 0.307 / 0.361 / 0.430 | 8.18 / 8.28 / 7.48 | 4.87 / 4.85 / 5.51 | not run |
| the same, 0.5u/2u | 0.332 / 0.385 / 0.457 | 8.16 / 8.58 / 7.08 | 4.65 / 4.67 / 5.33 | 5.77 / 3.59 |

What the trials show:
- A limiting tail makes A1 nearly flat over the corners (8.2 / 8.6 / 7.1 against 7.7 / 7.7 / 5.7)
  and narrows sigma's span over temperature and supply: with the 0.5u/2u input-gated tail, sigma /
  sigma(27 C, 1.2 V) spans x0.77 to x1.34 at tt, x0.76 to x1.36 at ss and x0.77 to x1.35 at ff
  (ratio about 1.75, against 1.97 for the drawn comparator; kT alone 1.31); with the ideal 4 uA tail
  x0.78 to x1.37 at tt. A span of 1.75 fits the 0.55 table's window (0.41 to 0.79) for sigma(27 C)
  of about 0.54 to 0.58 LSB.
- It lowers the noise at every corner, by about a fifth with the 0.5u/2u input-gated tail:
  sigma(27 C, 1.2 V) 0.34 to 0.42 LSB, far under that band, and under the 0.45 row at slow_cold.
  The pair's 87 fF of gate-source capacitance (cgs 43 fF a device, operating point, tt)
  on the tail node takes the tail's current while the node slews, so the integration to the latch
  trigger is longer (comp_noise's C_D, pair current over D's slope, reads 4.4 to 7.6 fF).
- It lowers the offset at fast_hot where it lifts A1 there: 5.08 mV with the ideal 4 uA tail (A1
  7.7 at fast_hot), 5.77 mV with the input-gated 0.5u/2u tail (A1 7.1), against 6.24; stage 2's
  and the precharge's part scales as 1/A1 (about 31 mV at D on this schematic), the pair's 2.65 mV
  stays.
The budget these give: with A1 flat at X over the corners, the offset at fast_hot is
sqrt(2.65^2 + (31/X)^2) mV on the schematic (about 23 mV at D on the drawing, from its 5.55 mV at
A1 4.70), so 5 mV needs X of at least 7.3 (schematic) or 5.4 (drawn), and 4 mV X of 10.3 or 7.7;
sigma at slow_cold at least 0.4725 LSB (the row with 5 % margin) needs A1 x C_D at most about
24 fF there (from the baseline's 0.427 at 29.1 fF, sigma squared as 1 / (A1 C_D)), so C_D of at most
3.3 fF at X = 7.3 and 4.4 fF at X = 5.4, as comp_noise measures it, where the drawing has 4.88 and a
limiting tail raises it. Stage 2's sensing devices are about 2 fF of each D (cgg 1.9 fF at D = 0.6 V,
operating point, tt) and 20 mV at D of stage 2's offset (attribution at fast_hot), so C_D and
stage 2's offset trade through their area; the pair's junction is 0.34 fF, the precharge 0.07 fF.
Not done in this session: a candidate with a MOS-only reference or a dynamic bias (the trials above
use a behavioural source or the inputs themselves), stage 2 and the precharge re-sized, a drawing;
none of the trials was drawn and the comparator, its drawing and every figure of CI are unchanged.

### A limiting tail with a real bias still leaves sigma under its window at slow_cold (schematic)
Symptom: with the stage-1 tail limited by a mirror from VREF (sweeps/comp_trials/c3_mirror_wide.sp),
comp_noise gives 0.415 / 0.413 / 0.432 LSB at slow_cold / tt / fast_hot (A1 7.94 / 8.45 / 7.46),
under the 0.4725 row at slow_cold; offset 3.91 / 3.47 mV at fast_hot / slow_cold (30 samples).
Cause: at slow_cold the pair is headroom-bound (2.36 uA with S at 25 mV), so A1 there stays the
switched tail's, and C_D as comp_noise reads it rises to 4.2-5.6 fF. With tails of under 1 uA
a device, sigma also falls under 1 / (A1 C_D): S relaxes after the edge with C_S / (2 gm), about
10 ns, so the pair carries less than comp_noise's replica during the integration.
Fix: none in the tail; sigma at slow_cold needs a smaller C_D (stage 2) or a lower A1 there.
Runs and figures in sweeps/comp_trials/RESULTS.md.

### Stage 2 and the precharge sized for offset cut stage 2's share at D by a fifth (not met: noise)
The trials, their commands and every figure are in sweeps/comp_trials/stage2/RESULTS.md. All were
run on the schematic with the switched tail; none was drawn.

Symptom:
- The best trial, c5, gives 4.97 / 3.64 mV of offset at fast_hot / slow_cold (baseline 6.24 / 3.85).
- Its noise is 0.400 / 0.448 / 0.555 LSB, still under 0.4725 at slow_cold and tt.
- Its non-pair offset referred to D at fast_hot fell only from about 32 to 26 mV.

Causes:
- A latch PMOS 4x longer at the same width (0.6u/1.2u) cuts its own part at D from about 14 to
  3 mV (estimated from the operating point at the trigger). It also slows XN/XP, so the trigger comes later. c1 has no other change: there D reached
  0.375 V at fast_hot, the pair went into triode and A1 fell from 5.70 to 4.41.
- The pair's channel charge pumps D 0.24-0.56 V above VDD when the tail turns on. A longer
  precharge clamps that rise less, so A1 rises and the noise falls. Once D rises past CLKD by
  |VTp|, the precharge conducts in reverse and its threshold mismatch again sets D's start.
- MR3/MR4 carry about 22 mV at D (c3, pair and sensing mismatch off). Their gate is half of C_D,
  so at a fixed A1 x C_D a larger area gains nothing.

Fixes tried:
- c5 pairs the long latch with a 3x stronger stage-2 tail and a precharge 0.15u/0.5u released
  late. It holds A1 at slow_cold (7.78) and raises it at fast_hot (6.29 against 5.70).
- The cost is a decision 1.6 ns later at slow_cold (5.8 ns) and 26-33 % more energy per decision.

Open: stage 2's share at D is bounded by the sensing devices. The offset row at 4 mV needs A1 at
fast_hot nearer A1 at slow_cold, and that is the stage-1 tail's to give.

### Smaller sensing devices and a narrower pair lift sigma over 0.50 LSB, but the kick rises over its line (schematic; not met)
The three attempts, their commands and every figure are in sweeps/comp_trials/noise/RESULTS.md.
All ran on the schematic in a helper clone; none was drawn, and the comparator is unchanged.

Symptom:
- n3 (c5's stage 2, MR3/MR4 0.2u/0.4u, pair 0.8u/9u) gives sigma 0.516 / 0.521 / 0.546 LSB at
  slow_cold / tt / fast_hot, offset 3.25 / 2.46 mV at fast_hot / slow_cold, decision 7.05 ns at
  slow_cold, but comp_kick 0.136 LSB at tt against 0.1.
- n1 (the pair unchanged) gives 0.523 / 0.497 / 0.515, offset 3.53 / 2.86 mV and kick 0.120.
- n2 (MR3/MR4 0.2u/0.5u, pair 0.8u/9u) gives 0.498 / 0.518 / 0.542, offset 3.56 / 2.70 mV and kick 0.120.

Causes:
- Half-width sensing devices take about 1 fF off C_D and raise the trigger level by 0.07-0.1 V:
  sigma rises by a fifth. The 0.8u pair takes more off C_D; at slow_cold it is headroom-bound, so
  a lower W/L cannot lower its gm/Id there.
- A1 rose (8.3-10.2) while C_D fell, and c5's latch PMOS cut stage 2's part at D, so the offset fell.
- The kick's cause was not found: the precharge back at 0.13u left it at 0.136.
- Sigma no longer goes as 1 / (A1 C_D): A1 exceeds gm1 x tint / C_D by 1.2-1.5 (1.04-1.17
  before). Scaled from the present comparator's sigma^2 A1 C_D / T, n3 would be 0.49 / 0.47 /
  0.42 LSB. So the lift rests partly on comp_noise's stage-1 term, taken from the replica's gm.

Fix: none adopted. Open: the kick, and a transient noise run with seeded sources to settle which
sigma reading holds.

## The model, its benches, the logic bench and the flow

### The logic bench read 31 parameters where the model needed 33 (CI, 2026-12-24)
Symptom: CI on 0f830cc: the logic bench stopped at once ("ladse_afe_model: 31 parameter lines
read, 33 needed"), so logic_bench gave no value and the planted ones-window fault could catch
nothing (SIGNOFF FAIL ladse, spec and faults); every other figure as before.
Cause: the top-plate switches' hold leak (lk_i0, lk_v) entered the model and the model bench's
parameter writer; the logic bench wrote its own nominal file and was not run with the change
(the unit tests only counted its 31 names).
Fix: the logic bench writes through the model's own parameter writer (every name once, checked),
with no leak (lk_i0 = 0); its test counts 33 names and fails on a missing one. `signoff sim
signoff/ladse.toml logic --corner tt`: 0 failures in 321959 checks, 1192 conversions.

### The model could not open its parameter file from a run folder
Symptom: the first logic-bench run stopped with "ladse_afe_model: cannot open the parameter file".
Cause: the model read the +afe path into the 16-character register it uses for parameter names,
so any longer path was cut off.
Fix: the path has a register of its own (256 characters); the logic bench's driver also runs vvp
inside the run folder.

### comp_noise could not run on a mismatch sample (the sndr bench)
Symptom: with a sample's mismatch at tt, sample 2 stopped ("the run with no step did not decide
OUTP") and sample 1 read sigma 0.847 LSB against 0.516 nominal.
Cause: the bench's input of +-0.5 mV and its search for the latch trigger assume a comparator
without offset; a sample's offset is several millivolts.
Fix: the sndr bench runs comp_noise on the corner's nominal devices (the header's mismatch
sections dropped) and takes the sample's draws into the capacitors alone; a comparator noise bench
that holds the input at a sample's own threshold would lift it.

### The routed logic draws 14.72 uW against the architecture's 12 uW line for the logic (not met)
Symptom: `signoff sim signoff/ladse.toml flow` on the routed block: 14.72 uW at the typical Liberty
(synthesis 11.26 uW); leakage 55.2 nA (synthesis 43.3 nA, within the 70 nA line).
Cause: the clock tree (19 sg13g2_buf_2) and its wiring raise the clock group from 0.39 to 3.42 uW;
56 port and placement buffers and ABC's upsizing add leakage (about 5.2 and 4.7 nA).
Attempts: clock-tree buffers buf_8 16.17 uW; buf_2 14.72 uW (kept); buf_1 14.11 uW with 0.9 nA
more leakage. The pd and power rows add the synthesis figures; with the routed ones they would be
about 61.7 nA (limit 100) and 16.6 uW (limit 30).

### The planted tail slip stopped comp_kick instead of failing noise_gain
Symptom: first CI run with the model fault (commit 7183103): `fail tail_width_slip: no item of
spec:noise_gain went from pass to fail`, because at tt the faulted copy's comp_kick stopped: one
trial's operating point failed ("Transient op failed, timestep too small"), so the model bench gave
no value there; at slow_cold the same copy gave noise_gain 4.17 dB (limit 5).
Cause: the front end's operating point, from a hold with floating plates, converged only through
ngspice's fallbacks, and with the tail at half width one input value missed them.
Fix: comp_kick and comp_memory take itl1 = 1000 and itl6 = 200 (more Newton iterations and source
steps at the operating point): the faulted copy's model bench then runs at all three corners
(noise_gain 4.17 dB at slow_cold, caught), and the clean decks give the same thresholds to the digit
at tt, slow_cold and fast_hot (`signoff sim signoff/ladse.toml comp_kick comp_memory`).

### The model's noise rows miss at 5 of 12 points over temperature and supply (not met)
Symptom: `make model-span` (docs/model_span.txt): with SIGMA_SEL 01 (the rule's table from each
process at 27 C, 1.2 V), the gain falls under 5 dB at the cold, high-supply points (tt -40 C 1.32 V
4.38 dB, ss -40 C 1.32 V 3.65 dB; sigma 0.378 and 0.348 LSB) and the noise passes 0.40 LSB at the hot,
low-supply points (tt 125 C 1.08 V 0.442 LSB, ff 0.445, ss 0.404; sigma 0.742, 0.725, 0.711 LSB).
Cause: the comparator's span (x0.71 to x1.44 of its 27 C figure) is wider than any table's window;
and at the hot end the model gives more noise than the ideal map at the same sigma (0.442 LSB at
sigma 0.742, where the map's 0.55 table gives 0.370 at 0.74): the model adds the kick, the memory and
the real capacitors, which the map's ideal SAR leaves out, so the windows from the map are
optimistic at their upper end.
Fix: none in this issue; the comparator's redesign aims at the span, and its windows should be
taken from the model rather than the ideal SAR.

### comp_kick's operating point failed at ff, -40 C, 1.32 V (model-span, not measured)
Symptom: the model bench at that point stopped in comp_kick's first trial: "Transient op failed,
timestep too small".
Attempts on that run's composed deck: gminsteps 50, itl1 5000 with itl6 1000, gmin 1e-13,
noopiter, optran, tighter abstol and vntol: each failed; rshunt of 100 GOhm in place of 1 TOhm
converged (kick 0.216 LSB) but moves every front-end figure, so it was not taken.
Fix: none yet; the point stands as not measured in docs/model_span.txt and the pending list.

### CI took 1828 s against its 30-minute target
Symptom: the CI run on 7f725aa: 1828 s on 8 cores (144 CPU-minutes, within 200); the converter's
spec check 1128 s, its faults 578 s.
Cause: signoff gives each of the converter's three faults a third of its cores (2 of 8); the model
fault reruns noise_gain, the model bench at three corners of about 5.5 minutes each (comp_memory
3.6 of them), which then ran two and one on its two cores while the two short faults' cores idled.
Fix: `signoff run signoff/ladse.toml -j` one core over the machine's (9 on 8 cores): each fault gets
3, and the model fault's three corners run side by side (the README gives the run that measured it).

## The ends of the range at fast_hot (design review V-7)

### The top-plate switches' hold leak compresses the ends by 1 LSB at fast_hot
Symptom: static at fast_hot converts code 10 as 11 and 1014 as 1013, the held input within 0.026
LSB of the source; the four inner codes, tt and slow_cold are exact (`signoff sim
signoff/ladse.toml static --corner fast_hot --out build/v7/static_ff`, and `--corner tt`; extracted
ladse_bootsw and ladse_comp, the rest schematic, 2026-12-24).
Cause: the off top-plate switch (ladse_bootsw as XSTN/XSTP, main device 4u/0.13u) leaks from VCM
into a plate pulled to VSS. During the MSB test (one 156 ns cycle) a full-scale input holds the
low plate at 0.023-0.025 V; with its gate at 0 the switch passes 9.1 nA into it, 1.39 fC (top N,
code 10) and 1.45 fC (top P, code 1014) up to the LSB decision, 0.36 and 0.37 LSB (1 LSB = 1984 fF
x 1.953 mV = 3.9 fC at fast_hot); from the second test on the plate stays above 0.27 V (under
0.2 nA). DC (bootsw_leak, VCM on VIN): 17.1 nA at 0 V, 8.0 at 0.03 V, 1.33 at 0.1 V, 27 pA at 0.25 V
(e-fold in 39 mV) at fast_hot; 67 pA at 0 V at tt, 0.02 pA at slow_cold. The leak alone is under
half an LSB: it flips a bin centre with a further +0.25 LSB that fast_hot has without it.
Runs: one conversion of the static deck as composed by those runs, sense sources on the switches'
outputs and the comparator's inputs, edits on scratch copies (`SPICE_USERINIT_DIR=RUN/spice
python3 sweeps/v7_leak/ablate.py RUN/spec/static/C/static/run.sp CODE VARIANTS build/v7/abl_C`);
the plates' error is the residue at the decision that flipped against the held input, LSB:

| Run (extracted front end) | RAW | plates' error | switch leak in |
|---|---|---|---|
| fast_hot, code 10, as composed | 11 | +0.61 | 1.39 fC (top N) |
| fast_hot, code 10, an ideal switch in series with each top switch, open once its gate is under 0.3 V | 10 | +0.25 | none |
| fast_hot, code 10, rshunt 1e14 (1e12 in the benches) | 11 | +0.56 | 1.38 fC |
| fast_hot, code 10, VREF without its 50 Ohm | 11 | +0.61 | 1.39 fC |
| fast_hot, code 1014, as composed | 1013 | -0.61 | 1.45 fC (top P) |
| fast_hot, code 1014, ideal series switch | 1014 | -0.23 | none |
| tt, code 10, as composed / ideal series switch | 10 / 10 | +0.10 / +0.10 | 0.000 fC |

The other candidates: the reference's settling moves nothing (0.002 LSB). The 0.25 LSB left at
fast_hot: the comparator's inputs return +0.47 fC more to top N than to top P between two reset
instants (0.12 LSB; -0.19 fC at tt), which is its dynamic input charge, not gate leakage (its DC
gate current in reset with 0.025 and 0.973 V on its inputs is 11 pA, a few aC a cycle); the
simulator's rshunt 0.05 LSB; 0.08 LSB not assigned. The plates' parasitic does not itself move
the last decisions (the plates return near VCM), but it is not linear: the plates swing 0.963 to
0.973 of the input at the MSB test where comp_noise's small-signal atten is 0.949, so the low
plate sits 11 mV lower than a linear array puts it, 1.3 times the leak. The estimator is not
involved: static_error judges RAW, and k (15 or 0) follows the LSB decision.
Fix: the model carries the leak (lk_i0, lk_v from bootsw_leak at the corner: a plate below VCM
takes lk_i0 exp(-V/lk_v)); with its linear plate at 0.035 V it puts 7.0 nA for 156 ns, 0.28 LSB,
in at code 10 (from its parameters), so it
still converts 10 and 1014 at fast_hot and model_diff_lsb stays 1 (`signoff sim
signoff/ladse.toml static --corner fast_hot --out build/v7/static_ff2`); the model bench at
fast_hot gives sndr_full_db 60.39 dB, 60.47 dB with lk_i0 = 0 on the same parameters. The block to
change is the top-plate switch, not yet changed: a longer thin-oxide channel leaks more (at
0.025 V, fast_hot: 4u/0.26u 48 nA, 4u/0.5u 72 nA, against 9.1 nA at 4u/0.13u), a stack of two
4u/0.13u 3.7 nA, a thick-oxide sg13_hv_nmos 4u/0.45u 0.10 nA (93 times less) with 1.32 kOhm on
against 185 Ohm at VCM + VDD on its gate (sweeps/v7_leak/top_switch_leak.sp after the fast_hot and
tt headers; tt 0.03 nA against 0.04 pA). A thick-oxide top switch, widened for its Ron against the
tracking budget, takes the leak's 0.36 LSB out; the comparator's 0.12 LSB goes to its redesign.
