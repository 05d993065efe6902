# Comparator stage-1 tail trials (schematic)

All runs on the schematic, `signoff sim signoff/ladse.toml ... --schematic` in the helper clone
h_tail, 2026-12-24, each trial's file copied over circuits/ladse_comp.sp for its runs only.
The nine-pin trials (VREF and PD) ran with the benches of commit 4b40964 (comp_noise, comp_tran,
comp_offset, frontend.inc take the two pins) and the macro top of 8447d0f; the product went back
to the seven-pin comparator at ea91e28, so a rerun needs those benches checked out first.
Sigma, A1, C_D: comp_noise (an estimate from .noise), slow_cold / tt / fast_hot. k is
sigma^2 x A1 x C_D / T (x1e3, LSB^2 fF / K): constant if sigma follows 1/(A1 C_D) alone.

Commands, per trial (FILE in circuits/ladse_comp.sp):
- noise: `comp_noise --corner slow_cold,tt,fast_hot --schematic -j 2`
- span: `comp_noise --at temp=-40,27,125 --at vdd=1.08,1.2,1.32 --schematic -j 2`
- offset: `offset --corner fast_hot,slow_cold --samples 30 --schematic -j 2`
- kick: `comp_kick --corner tt --schematic`; decision: `comp_tran --corner slow_cold,fast_hot --schematic -j 2`
- bias: tail_op.sp (operating point, inputs at 0.48 V, D at VDD) and bias_wake.sp (PD released at
  0.5 us, clock running), plain ngspice with the corner's header from signoff's comp_noise run

| trial | sigma (LSB) | A1 | C_D (fF) | k |
|---|---|---|---|---|
| t0_baseline.sp (switched tail; run build/t0) | 0.426 / 0.470 / 0.588 | 7.71 / 7.67 / 5.70 | 3.78 / 3.86 / 4.12 | 22.7 / 21.8 / 20.4 |
| s_clk_3u.sp: CLK-gated tail 0.15u/3u, no bias (run build/x/clk_3u) | 0.323 / 0.345 / 0.406 | 7.91 / 8.07 / 7.68 | 4.41 / 4.56 / 5.18 | 15.6 / 14.6 / 16.5 |
| s_clk_8u.sp: CLK-gated tail 0.15u/8u (run build/x/clk_8u) | 0.299 / 0.330 / 0.386 | 8.10 / 8.22 / 7.77 | 4.56 / 4.72 / 5.09 | 14.2 / 14.1 / 14.8 |
| s_pk8s.sp: switch over a CLK-gated 0.15u/8u limiter and a 1 ns start switch (run build/x/pk8s) | 0.302 / 0.328 / 0.390 | 8.02 / 8.25 / 7.57 | 4.65 / 4.76 / 4.87 | 14.6 / 14.1 / 14.1 |
| c1_mirror.sp (run build/x/c1a) | 0.379 / 0.369 / 0.424 | 8.33 / 8.49 / 7.40 | 4.47 / 5.14 / 5.00 | 23.0 / 19.8 / 16.7 |
| c2_input_gated.sp (run build/x/c2a; noise only) | 0.353 / 0.401 / 0.464 | 8.16 / 8.45 / 7.14 | 4.74 / 4.74 / 5.18 | 20.7 / 21.4 / 20.1 |
| **c3_mirror_wide.sp** (run build/x/c3a) | 0.415 / 0.413 / 0.432 | 7.94 / 8.45 / 7.46 | 4.17 / 4.84 / 5.63 | 24.5 / 23.3 / 19.6 |

| trial | span of sigma/sigma(27 C, 1.2 V), ss / tt / ff | sigma(27 C, 1.2 V) ss / tt / ff | offset fast_hot / slow_cold (mV) | kick tt (LSB) | decision slow_cold / fast_hot (ns) |
|---|---|---|---|---|---|
| c1_mirror | x0.81..x1.26 / x0.81..x1.31 / x0.77..x1.35 (ratio 1.55 / 1.62 / 1.74) | 0.395 / 0.369 / 0.350 | 3.72 / 3.26 | 0.056 | 5.51 / 8.95 |
| c3_mirror_wide | x0.78..x1.30 / x0.78..x1.26 / x0.82..x1.33 (ratio 1.66 / 1.61 / 1.63) | 0.443 / 0.413 / 0.370 | 3.91 / 3.47 | 0.088 | 4.67 / 7.26 |

Energy per decision (comp_tran e_fj, VDD only): c1 87 / 281 fJ, c3 81 / 246 fJ at slow_cold /
fast_hot; the baseline's comp_tran was not rerun.

The bias (c1 and c3 share it; bias_wake.sp, slow_cold / tt / fast_hot):
- current from VREF 0.54 / 0.52 / 0.46 uA (two branches; the line is about 0.5 uA); in power-down
  0.0001 / 0.02 / 2.2 nA, VB under 5 mV
- VB 0.401 / 0.295 / 0.157 V, within 5 % of it 208 / 174 / 136 ns (c1) and 218 / 184 / 136 ns (c3)
  after PD falls
- kick on VB with the clock running, peak to peak: c1 8.0 / 10.4 / 12.9 mV, c3 12.6 / 16.3 / 20.0 mV
  (96 fF hold cap; the larger limiter of c3 couples more)
- not self-biased: no start-up circuit
Tail at the start of evaluation (tail_op.sp, inputs 0.48 V, D at VDD), c3: pair 2.36 / 2.76 /
2.39 uA, S 25 / 54 / 117 mV, limiter drain 18 / 46 / 108 mV against its saturation voltage 116 /
131 / 160 mV (triode at every corner: a switch at slow_cold, a tracking resistor toward fast_hot);
c1: pair 1.96 / 2.04 / 1.58 uA, limiter drain 28 / 71 / 152 mV against 113 / 129 / 159 mV.

What the trials show:
- A1 no longer falls by a quarter toward fast_hot (c3: 7.94 / 8.45 / 7.46, fast_hot 0.94 of
  slow_cold, against 0.74); none of the tails made it rise, so the 1.2 x target is not met.
- The offset at fast_hot fell from 6.24 mV (baseline schematic, earlier run, not rerun) to 3.7 to
  3.9 mV; kick at tt 0.06 to 0.09 LSB (baseline 0.168, earlier run).
- sigma at slow_cold stays under its window (c3 0.415, c1 0.379 against 0.4725); that row needs
  a smaller C_D or a lower A1 at slow_cold, which a tail cannot give: at slow_cold the pair is
  headroom-bound (2.36 uA with S at 25 mV), so A1 there is the switched tail's.
- Where sigma drops further than 1 / (A1 C_D) (k falling from about 22 to 14 to 17), the pair's
  current in the transient is below the replica's: after the edge, S relaxes toward its level
  with tau = C_S / (2 gm), 87 fF / (2 x 4.4 uS) = 10 ns for the 0.15u/8u tail, and comp_noise
  takes gm at the replica's full current over the whole integration. A switch that pulls S down
  for the first ns (XMK) moves the start of integration back to 0.8-1.4 ns after the clock
  (3 to 7.6 ns without it), but the relaxation stays. At 2 to 2.8 uA (c2, c3) k stays within
  about 10 % of the baseline's.

The s_ files keep the seven-pin comparator and ran on the benches as they were before this
commit's pin change; c1, c2 and c3 take VREF and PD (c2 leaves both unconnected inside) and ran
on the changed benches. Two more scratch tails (0.15u/3u and 0.15u/8u limiters of gate VDD with a
0.5 um start-switch inverter: sigma 0.327 / 0.348 / 0.415 and 0.287 / 0.328 / 0.387) were not kept.
