# Comparator trials: stage 2 and the precharge sized for offset

All figures come from the schematic (`--schematic`, so every bench used the trial copy of
circuits/ladse_comp.sp). The comparator keeps its switched stage-1 tail. Each trial netlist here is
a full copy of the comparator file. To run one, copy it over circuits/ladse_comp.sp, then:

    signoff sim signoff/ladse.toml comp_noise --corner tt,slow_cold,fast_hot --schematic -j 2 --out build/cN
    signoff sim signoff/ladse.toml offset --corner fast_hot,slow_cold --samples 30 --schematic -j 2 --out build/cNo
    signoff sim signoff/ladse.toml comp_tran --corner slow_cold,fast_hot --schematic -j 2 --out build/cNt
    signoff sim signoff/ladse.toml comp_kick --corner tt --schematic --out build/cNk

These runs were made on 2026-12-24 in the stage2 helper's clone. Offsets use the default seed, so
every trial has the same 30 draws. The bench bisects to 2 mV steps, so two trials can only be told
apart by more than about 0.5 mV of sigma. Sigma is in LSB and offsets are in mV at the converter input.

## Figures

The columns are slow_cold / tt / fast_hot, or the corners named.

| trial | sigma (LSB) | A1 | C_D (fF) | sig_s2 (mV) | D start / trigger / fall dV_trig (V) | offset fast_hot / slow_cold (mV) | decision, slow_cold / fast_hot (ns) | E (fJ) sc / fh |
|---|---|---|---|---|---|---|---|---|
| c0 baseline | 0.426 / 0.470 / 0.588 | 7.71 / 7.67 / 5.70 | 3.78 / 3.86 / 4.12 | 0.276 / 0.304 / 0.283 | 1.320-0.586=0.734 / 1.561-0.538=1.023 / 1.648-0.493=1.155 | 6.24 / 3.85 | 4.22 / 4.33 | 73 / 182 |
| c1 latch PMOS 0.6u/1.2u | 0.406 / 0.463 / 0.549 | 8.46 / 8.42 / 4.41 | 3.77 / 3.85 / 4.05 | 0.232 / 0.263 / 0.202 | 0.760 / 1.061 / 1.648-0.375=1.273 | not run | not run | not run |
| c2 c1 + tail XMT2 0.3u/0.5u | 0.389 / 0.445 / 0.552 | 8.19 / 8.07 / 5.97 | 3.78 / 3.86 / 4.11 | 0.097 / 0.108 / 0.155 | 0.758 / 1.049 / 1.196 | 5.50 / 3.33 | 6.06 / 5.42 | 85 / 223 |
| c3 c2 + precharge 0.15u/0.5u, XMDP 0.15u/0.5u | 0.362 / 0.400 / 0.512 | 8.64 / 8.14 / 6.39 | 3.76 / 3.86 / 4.07 | 0.147 / 0.104 / 0.144 | 1.488-0.581=0.907 / 1.190 / 1.883-0.463=1.420 | 5.26 / 3.33 | 6.39 / 5.64 | 90 / 229 |
| c4 c3 with XMDP 0.15u/1u | 0.397 / 0.444 / 0.540 | 8.02 / 7.91 / 6.36 | 3.78 / 3.86 / 4.04 | 0.153 / 0.110 / 0.146 | 0.752 / 1.016 / 1.712-0.463=1.249 | 5.13 / 3.59 | 6.07 / 5.54 | 86 / 228 |
| c5 c4 + tail XMT2 0.45u/0.5u (best) | 0.400 / 0.448 / 0.555 | 7.78 / 7.70 / 6.29 | 3.79 / 3.88 / 4.06 | 0.088 / 0.100 / 0.145 | 1.317-0.584=0.733 / 0.995 / 1.707-0.492=1.215 | 4.97 / 3.64 | 5.79 / 5.28 | 92 / 243 |

- The D start is comp_noise's `dpk`, the trigger is `vd_trig`, and dV_trig is their difference.
- The decision time is comp_tran's `tdec_p_ns` with a 0.2 mV input (0.1 LSB). Both signs gave the same
  time, and every decision was right.
- comp_kick at tt: c5 0.184 LSB, c0 0.168 LSB. Each threshold moves in steps of 1/64 mV in that
  bench, so the two differ by 2 steps.
- Offsets with the pair's mismatch off (`mm_ok=0` on XM1/XM2): c5 4.16 / 2.17 mV and c3 4.41 / 1.86
  mV (fast_hot / slow_cold). In the stock kit, agauss draws no number for a device whose mismatch
  is off. So these runs use other draws for the rest of the circuit, and they carry the sampling
  error of 30 samples (about 13 %) on top of the 2 mV steps.
- c3 at fast_hot with the mismatch of both the pair and MR3/MR4 off: 2.74 mV.

The span of sigma(T, V) / sigma(27 C, 1.2 V) over -40 / 27 / 125 C and 1.08 / 1.2 / 1.32 V, run with
`signoff sim signoff/ladse.toml comp_noise --at temp=-40,27,125 --at vdd=1.08,1.2,1.32 --schematic
-j 2 --out build/cNs` (only c0 and c5 were run). Per process, ss / tt / ff:
- c0: sigma(27 C, 1.2 V) 0.470 / 0.470 / 0.469 LSB; span x0.759-x1.349 / x0.753-x1.340 /
  x0.769-x1.401 (ratio 1.78 / 1.78 / 1.82). At tt and 1.2 V: 0.389 / 0.470 / 0.588 LSB at -40 / 27 /
  125 C.
- c5: sigma(27 C, 1.2 V) 0.456 / 0.448 / 0.463 LSB; span x0.753-x1.361 / x0.772-x1.365 /
  x0.754-x1.327 (ratio 1.81 / 1.77 / 1.76). At tt and 1.2 V: 0.375 / 0.448 / 0.572 LSB.
- Every end sits at (-40 C, 1.32 V) and (125 C, 1.08 V). Stage 2 does not narrow the span.

Non-pair offset referred to D (input offset x A1 at the same corner), fast_hot / slow_cold:
- With the pair removed (measured): c5 26.2 / 16.9 mV, c3 28.2 / 16.1 mV.
- From the totals, with the pair's 2.65 mV from the earlier attribution subtracted in power
  (fast_hot only): c0 32.2 mV, c5 26.7 mV.
- c3 at fast_hot without the pair and without MR3/MR4: 17.5 mV. So MR3/MR4 is about 22 mV at D,
  subtracted in power.

## What the trials show

- **The pair's channel charge pumps D above VDD.** When the stage-1 tail turns on, S falls. The
  pair's inversion charge forms, and the share partitioned to the drain is pushed out into D. D
  rises 0.24 V above VDD at slow_cold and 0.33 V at fast_hot (c0; a transient probe of comp_tran's
  fast_hot deck), while the precharge is still turning off. The precharge clamps this rise, first
  while it is on and then in reverse (D as its source, Vsg = D - CLKD, about 1.9 uA at the peak at
  fast_hot). Its threshold mismatch therefore sets where each D starts. This is the precharge's
  part of the offset, and it is larger at fast_hot, where the pump is largest.
- **dV_trig is set at both ends.** It is the D fall from that start level (VDD plus the clamped
  pump) down to the trigger level vd_trig. vd_trig sits where MR3/MR4, in triode with XN/XP at
  50-120 mV, carry the stage-2 tail current: VTn plus the overdrive that the tail needs.
- **Why dV_trig depends on the corner.** It grows toward fast_hot (c0: 0.73 / 1.02 / 1.16 V),
  because VDD and the pump are both larger there and VTn is lower. Yet A1 falls, because the
  switched pair's gm/Id halves (A1/dV_trig 10.5 / 7.5 / 4.9).
- **A later trigger helps only down to a floor at fast_hot.** At fast_hot the pair's Vdsat is
  near 0.4 V. c1's trigger at D = 0.375 V left the pair in triode, which compresses the D difference:
  A1 fell from 5.70 to 4.41, and the check A1 / (gm1 x tint / C_D) fell from 0.87 to 0.60.
- **Why the earlier sizings moved A1.**
  - A larger latch PMOS puts more gate capacitance on XP/XN. XN rises later, the trigger comes later
    and D falls further: A1 rose 10 % at slow_cold (c1).
  - A longer precharge clamps the pump less. D starts higher and A1 rises (c3: D peaks at
    VDD + 0.41 V at slow_cold and VDD + 0.56 V at fast_hot; A1 +12 %).
  - A precharge whose gates slow CLKD clamps longer, so D starts lower and A1 falls. That was
    attempt 2 in docs/failures.md.
- **The precharge's release sets the corner ratio.** Opening it later (XMDP back to 1 um, c4) cuts
  the pump at slow_cold more than at fast_hot. A stronger stage-2 tail (c5) moves the trigger up.
  Together they hold A1 at slow_cold at the baseline (7.78 against 7.71) and raise it at fast_hot
  (6.29 against 5.70). A1(fh)/A1(sc) goes from 0.74 to 0.81, far from the 1.2-1.3 asked for: the
  pair's gm/Id dominates.
- **The consistency check.** sigma^2 A1 C_D / T was 22.7 / 21.8 / 20.4 for c0 and 20.3 / 19.9 / 19.8
  for c5. Most of the fall is the stage-2 term (sig_s2 0.28 to 0.09-0.15 mV, as t2 grew). For c3 it
  falls to 18.3 / 16.8 / 17.1: D far above VDD lengthens tint more than A1 grows (A1 / (gm1 tint /
  C_D) 0.94 / 0.89 / 0.80 against 1.03 / 0.99 / 0.87). The precharge's reverse conduction leaks part
  of the early D difference, and the bench's stage-1 term ignores that leak. c3's sigma is therefore
  optimistic, by about 5 % at slow_cold.
- **What each part costs, at the trigger.** From each device's operating point in a stage-2 replica
  held at vd_trig and vx_trig (a scratch op deck):
  - The latch PMOS contribute sigma(dI/I) of the pair x (I/gm) of MR3. At 0.6u/0.3u that is about
    11 / 12 / 14 mV at D. At 0.6u/1.2u it is about 3 mV: gm/Id falls from 10.3 to 5.3 at slow_cold
    and the area is 4x.
  - MR3/MR4 are 12.3 mV by sigma(dVT) (0.2 um2), plus 3-6 mV from beta. Their gate is half of C_D,
    about the area at which sigma_MR x C_D is least for fixed A1 x C_D, so enlarging them cannot gain
    at fixed noise.
  - Measured at D, every stage-2 part is about 1.5x these static figures at fast_hot. The
    compression of the D difference there (A1 below gm1 x tint / C_D) is the likely cause.

## What limits

- **The offset.** c5 gives 4.97 mV at fast_hot against 6.24. That is within the 5 mV row on the
  schematic, but equal to c4 within the bench's steps (28 of 30 samples the same). It is not the 4 mV
  design target, and the drawing adds 0.6 to 1.1 fF of C_D (4.66 / 4.88 / 4.69 fF drawn, tt /
  slow_cold / fast_hot, against 3.86 / 3.78 / 4.12 on the schematic) and its own offset.
- **What remains.** The non-pair part at D is still about 26 mV at fast_hot. MR3/MR4 take about 22 mV
  of it (measured on c3). By the area argument above they cannot be cut at fixed noise; no trial
  of it was run. The rest is the precharge, the latch NMOS and the switches.
- **The noise is under its window.** slow_cold 0.400 and tt 0.448 LSB (c5), against 0.4725. The
  stage-2 term fell with the longer latch, and A1 x C_D at slow_cold is 29.5 fF against about 24.
- **The energy per decision rises by a quarter to a third** with the stronger tail and the larger
  latch: 92 against 73 fJ at slow_cold, 243 against 182 at fast_hot.
- **Not done.** No trial was drawn or extracted. The 27-point span was run for c0 and c5 only.
  comp_memory was not run.
