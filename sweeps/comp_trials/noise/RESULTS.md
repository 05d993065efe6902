# Comparator noise trials: lifting sigma into its window (schematic)

All runs are on the schematic (`--schematic`), in the helper clone h_noise, 2026-12-24. Each trial
file here is a full copy of circuits/ladse_comp.sp with the changed devices commented; it was
copied over circuits/ladse_comp.sp for its runs only (the comparator was restored after each).
The nine-pin trials (VREF and PD) ran with the benches of commit 4b40964 (comp_noise, comp_tran,
comp_offset, frontend.inc take the two pins) and the macro top of 8447d0f; the product went back
to the seven-pin comparator at ea91e28, so a rerun needs those benches checked out first.
Sigma, A1 and C_D come from comp_noise (an estimate from .noise), slow_cold / tt / fast_hot.
k is sigma^2 x A1 x C_D / T (x1e3, LSB^2 fF / K): it stays constant only if sigma goes as
1 / (A1 C_D). g is A1 / (gm1 x tint / C_D): the share of A1 that the integration explains.

Commands, per trial (FILE copied over circuits/ladse_comp.sp, output in build/noise/):
- noise: `signoff sim signoff/ladse.toml comp_noise --corner tt,slow_cold,fast_hot --schematic -j 2 --out build/noise/N`
- offset: `signoff sim signoff/ladse.toml offset --corner fast_hot,slow_cold --samples 30 --schematic -j 2 --out build/noise/No`
- kick: `signoff sim signoff/ladse.toml comp_kick --corner tt --schematic --out build/noise/Nk`
- decision: `signoff sim signoff/ladse.toml comp_tran --corner slow_cold --schematic --out build/noise/Nt`
- span (n3 only): `signoff sim signoff/ladse.toml comp_noise --at temp=-40,27,125 --at vdd=1.08,1.2,1.32 --schematic -j 2 --out build/noise/n3s`
- screening (noise only, files not kept: sed edits of the comparator, named in the table below):
  the noise command above.

## The three attempts

- n1_stage2_sense.sp: stage 2 of the stage-2 trial c5 (latch PMOS 0.6u/1.2u, tail XMT2
  0.45u/0.5u, precharge MR1/MR2 0.15u/0.5u), sensing devices MR3/MR4 0.2u/0.4u (from 0.4u/0.5u).
- n2_pair_sense.sp: c5's stage 2, MR3/MR4 0.2u/0.5u, input pair 0.8u/9u (from 1u/6u).
- n3_pair_sense_short.sp: c5's stage 2, MR3/MR4 0.2u/0.4u, input pair 0.8u/9u.

| trial | sigma (LSB) | A1 | C_D (fF) | A1 x C_D (fF) | k | g | dV_trig (V) |
|---|---|---|---|---|---|---|---|
| the present comparator (run build/noise/base) | 0.414 / 0.395 / 0.419 | 7.98 / 8.47 / 7.44 | 4.24 / 5.06 / 5.82 | 33.9 / 42.8 / 43.3 | 24.8 / 22.3 / 19.1 | 1.15 / 1.17 / 1.04 | 0.64 / 0.84 / 1.00 |
| n1 (build/noise/n1) | 0.523 / 0.497 / 0.515 | 9.33 / 10.18 / 8.59 | 2.93 / 3.67 / 4.26 | 27.3 / 37.3 / 36.5 | 32.0 / 30.7 / 24.3 | 1.42 / 1.47 / 1.19 | 0.62 / 0.81 / 1.01 |
| n2 (build/noise/n2) | 0.498 / 0.518 / 0.542 | 9.83 / 9.33 / 8.26 | 2.59 / 3.34 / 5.26 | 25.5 / 31.2 / 43.5 | 27.0 / 27.8 / 32.1 | 1.18 / 1.22 / 1.44 | 0.82 / 0.98 / 0.99 |
| n3 (build/noise/n3) | 0.516 / 0.521 / 0.546 | 10.11 / 9.74 / 8.89 | 2.35 / 3.11 / 4.93 | 23.8 / 30.3 / 43.9 | 27.1 / 27.5 / 32.8 | 1.18 / 1.25 / 1.50 | 0.84 / 0.99 / 1.02 |

| trial | offset fast_hot / slow_cold (mV, 30 samples) | kick tt (LSB) | decision slow_cold (ns) | E slow_cold (fJ) |
|---|---|---|---|---|
| the present comparator (c3, sweeps/comp_trials/RESULTS.md, not rerun here) | 3.91 / 3.47 | 0.088 | 4.67 | 81 |
| n1 | 3.53 / 2.86 | 0.120 | 5.41 | 88 |
| n2 | 3.56 / 2.70 | 0.120 | 7.26 | 116 |
| n3 | 3.25 / 2.46 | 0.136 | 7.05 | 113 |

The present comparator differs from c3 in its VB hold capacitor (11u against 8u) and its
reference device split in six; its noise was rerun here (0.414 / 0.395 / 0.419 against c3's 0.415 /
0.413 / 0.432), its offset, kick and decision were not.

n3's span (27 points, run build/noise/n3s), sigma / sigma(27 C, 1.2 V), per process:
- ss: sigma(27 C, 1.2 V) 0.572; x0.798 (-40 C, 1.32 V) to x1.260 (125 C, 1.08 V), ratio 1.58;
  at 1.2 V 0.490 / 0.572 / 0.683 at -40 / 27 / 125 C.
- tt: 0.521; x0.836 to x1.274, ratio 1.52; at 1.2 V 0.445 / 0.521 / 0.632.
- ff: 0.487; x0.826 to x1.259, ratio 1.52; at 1.2 V 0.411 / 0.487 / 0.573.
- Every end sits at (-40 C, 1.32 V) and (125 C, 1.08 V), as for c0 and c5 (ratio 1.76-1.82 there).

## Screening runs (noise only)

Each is the present comparator with the change named; run build/noise/NAME.

| run | change | sigma (LSB) | A1 | C_D (fF) | k | g |
|---|---|---|---|---|---|---|
| p05_12 | pair 0.5u/12u | 0.426 / 0.488 / 0.582 | 7.47 / 6.50 / 5.39 | 3.28 / 3.53 / 4.66 | 19.1 / 18.2 / 21.4 | 0.91 / 0.84 / 0.94 |
| p1_12 | pair 1u/12u | 0.360 / 0.385 / 0.400 | 9.63 / 8.92 / 7.91 | 4.19 / 5.52 / 8.81 | 22.5 / 24.3 / 28.0 | 0.93 / 1.06 / 1.31 |
| mr02 | MR3/MR4 0.2u/0.5u | 0.496 / 0.478 / 0.535 | 8.65 / 9.24 / 7.36 | 3.15 / 3.93 / 4.64 | 28.8 / 27.7 / 24.6 | 1.31 / 1.33 / 1.13 |
| s2c5 | c5's stage 2 | 0.387 / 0.380 / 0.416 | 8.26 / 8.82 / 7.81 | 4.23 / 5.03 / 5.79 | 22.4 / 21.3 / 19.6 | 1.15 / 1.19 / 1.04 |
| s2c5_mr02 | c5's stage 2, MR3/MR4 0.2u/0.5u | 0.489 / 0.476 / 0.494 | 8.96 / 9.70 / 8.09 | 3.17 / 3.94 / 4.61 | 29.1 / 28.8 / 22.8 | 1.36 / 1.42 / 1.17 |
| a_p07_12 | s2c5_mr02, pair 0.7u/12u | 0.485 / 0.508 / 0.570 | 8.56 / 8.26 / 7.48 | 2.48 / 3.34 / 5.51 | 21.3 / 23.7 / 33.6 | 0.89 / 1.04 / 1.42 |
| c_t2_06 | s2c5_mr02, XMT2 0.6u/0.5u | 0.502 / 0.484 / 0.498 | 8.75 / 9.50 / 7.85 | 3.20 / 3.98 / 4.66 | 30.3 / 29.6 / 22.8 | 1.38 / 1.43 / 1.16 |
| f_p08_9_t2 | n2, XMT2 0.6u/0.5u | 0.498 / 0.522 / 0.548 | 9.71 / 9.18 / 8.03 | 2.60 / 3.35 / 5.26 | 26.9 / 27.9 / 31.9 | 1.20 / 1.22 / 1.44 |
| g_n3_pre013 | n3, precharge MR1/MR2 back to 0.15u/0.13u | 0.497 / 0.521 / 0.510 | 10.00 / 9.55 / 8.53 | 2.34 / 3.22 / 5.84 | 24.8 / 27.8 / 32.5 | 1.07 / 1.22 / 1.53 |

g_n3_pre013's kick at tt (run build/noise/gk): 0.136 LSB, the same as n3's. The screening runs
d_mr02_04, b_p08_9 and e_p08_9_mr04 are the same netlists as n1, n2 and n3.

Stage-1 gain before the integration starts (a scratch probe: comp_noise's own deck at +-0.5 mV,
D difference over input difference at comp_noise's tstart), slow_cold / tt / fast_hot: present
1.57 / 1.30 / 0.28, n3 1.87 / 1.19 / 0.83. A1 less that start gain: present 6.41 / 7.17 / 7.16
against gm1 x tint / C_D 6.96 / 7.26 / 7.17; n3 8.24 / 8.55 / 8.06 against 8.61 / 7.79 / 5.92.

## What the trials show

- **The sensing devices carry the noise.** MR3/MR4 at half the width take about 1 fF off C_D and
  raise vd_trig by about 0.07-0.1 V (mr02): sigma rises by a fifth at every corner. A further
  0.4u length (n1) gives slow_cold and fast_hot over 0.50, tt 0.497.
- **A lower W/L of the pair lowers gm/Id only where the tail limits.** At slow_cold the pair is
  headroom-bound (S about 25-35 mV), so its gm/Id is set by VCM - VT whatever its W/L; a narrower
  pair cuts C_D there (0.8u: 2.35 against 2.93 fF) but raises the gain before the integration
  starts. With 0.5u/12u the pair no longer draws the tail's current at any corner and A1 falls
  toward fast_hot again (7.47 / 6.50 / 5.39).
- **The offset fell in every attempt**, although sigma rose: A1 itself rose (8.3-10.2) while C_D
  fell, and c5's latch PMOS and precharge cut stage 2's part at D. n3 3.25 / 2.46 mV, n1 3.53 /
  2.86 mV, n2 3.56 / 2.70 mV, against c3's 3.91 / 3.47. n2's larger MR3/MR4 did not show a lower
  offset than n3's: the two differ by less than the 30 samples' error (about 13 %) and the 2 mV steps.
- **The kick rose over its 0.1 LSB line** in all three: 0.120 (n1, the pair unchanged; n2)
  and 0.136 (n3), against c3's 0.088 (not rerun here). The precharge's length is not the cause (g_n3_pre013:
  0.136); the cause was not found in this session.
- **Sigma does not follow 1 / (A1 C_D) in these trials.** k rose from 19-25 to 24-33, and g from
  1.04-1.17 to 1.18-1.50. comp_noise takes the stage-1 term from the replica's gm over tint, while
  A1 comes from the transient: where A1 exceeds gm1 x tint / C_D, the input-referred stage-1 term
  is larger than the output noise over the measured A1 would give. Scaled from the present
  comparator's k instead, n3's sigma would be 0.49 / 0.47 / 0.42 and n1's 0.46 / 0.42 / 0.46.
  Which reading is right needs a transient noise run (seeded sources), which was not made.
