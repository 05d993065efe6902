# C_D of the drawn comparator

Outside CI. The capacitance on DP and DN of the extracted ladse_comp, what each part of the drawing
costs, and each cut's figures. circuits/ladse_comp.sp is unchanged throughout (no device or size
moved); only layout/ladse_fe.py changes.

## Tools
- `python3 sweeps/comp_cd/dcap.py NETLIST`: the list by neighbour (Magic's capacitors) and by source
  (an AC run at 1 MHz of the flattened extracted cell at each corner, D held at comp_noise's
  mid-window level, CLK high; each device's part by moving its terminal to a quiet copy of D).
  Outputs: dcap_cut6.md (the sixth cut, as drawn on 4fc9b74), dcap_cut8.md, dcap_cut9.md.
- `sweeps/comp_cd/ablate.sh SCRIPT DIR`: a scratch copy of the layout script with one group of D's
  shapes left out, extracted by Magic as signoff's pex does (capacitance only); prints what the
  D nets' pieces carry to the other nets. The figures below are from scratch copies, never committed.

## Where D's wiring lies (sixth cut's floor plan, eighth cut's crossing; Magic, aF a side)
| part of D | to other nets, a side | between DP and DN |
|---|---|---|
| the gap's crossing (Metal1 verticals and tracks, Metal2 verticals, four Via1) | 237 | 362 |
| the Metal2 link from the row-1 drain to the precharge island (2.3 um, two Via1) | 178 | 25 |
| the Metal1 link in the island up to MR3/MR4's gate contact (0.8 um) | 77 (41 of it to CLKD) | -34 (without it, more fringe between the D's) |
| the rest: drain strips and contacts in the PCells, MR3/MR4's poly stem and contact, the island's drain | about 500 | about 84 |
| all (eighth cut) | 994.5 DP / 990.1 DN | 436.7 |

The 3.1 um from the row-1 drain (x 0.755 um) to MR3/MR4's gate contact (x 1.63, 2.2 um higher) is
already the shortest Manhattan path; Magic prices a minimum line at 65 to 85 aF/um on Metal1 to
Metal4 (mostly fringe to the substrate), so neither another metal nor a narrower line moves it.

## C_D by source (dcap.py, common mode, aF a side, tt / slow_cold / fast_hot)
| source | sixth cut | eighth cut | ninth cut |
|---|---|---|---|
| MR3/MR4 gate (cgg with the latch as biased) | 2497 / 2426 / 2571 | same | same |
| input pair (of which junction) | 890 (304) / 885 (325) / 908 (287) | 890 (304) / 886 (325) / 908 (287) | 890 (304) / 886 (325) / 908 (287) |
| precharge (of which junction) | 169 (117) / 178 (127) / 162 (110) | same | same |
| wire (AC), DP | 1009 / 1010 / 1008 | 986 / 987 / 985 | 976 / 977 / 976 |
| whole (AC), DP | 4562 / 4498 / 4644 | 4538 / 4474 / 4620 | 4529 / 4465 / 4611 |
| whole (AC), DN | 4557 / 4494 / 4639 | 4534 / 4470 / 4616 | 4521 / 4458 / 4604 |
| DP to DN (AC) | 422 / 426 / 419 | 425 / 429 / 422 | 318 / 322 / 315 |
| comp_noise's cd_ff (transient) | 4664 / 4883 / 4694 | 4643 / 4860 / 4674 | 4635 / 4848 / 4673 |

## Cuts
| cut | change | DP / DN wire (aF) | DP-DN (aF) | comp_noise sigma_lsb tt / slow_cold / fast_hot | a1 | cd_ff | offset fast_hot | ladse_fe offset tt | DRC / LVS |
|---|---|---|---|---|---|---|---|---|---|
| sixth (4fc9b74, baseline) | as drawn | 1451.3 / 1446.9 | 432.7 | 0.5161 / 0.4255 / 0.6391 | 5.479 / 5.621 / 4.698 | 4.664 / 4.883 / 4.694 | 5.546 mV (CI) | 4.918 mV (CI) | 0 / match |
| eighth | the crossing's Metal2 verticals at x = -/+0.47 um (were -/+1.105, over the row-2 gates) | 1431.2 / 1426.8 | 436.7 | 0.5206 / 0.4280 / 0.6398 | 5.469 / 5.609 / 4.691 | 4.643 / 4.860 / 4.674 | 5.546 mV | 4.918 mV | 0 / match |
| ninth | the crossing's symmetry stubs dropped: DN's Metal1 ends at its own track, DP's Metal2 starts at its own | 1314.5 / 1307.3 | 329.6 | 0.5256 / 0.4282 / 0.6436 | 5.656 / 5.813 / 4.843 | 4.635 / 4.848 / 4.673 | 5.437 mV | 4.73 mV | 0 / match |

Ninth cut, third nets (aF, DP / DN): VSS 525.6 / 534.0, own gate 144.8 / 150.9, tail S 74.7 / 53.6,
CLKD 62.7 / 62.5, VDD 106.7 / 108.4, XN / XP 32.6 / 33.2; the 21 aF to S as in every cut since the
third (the lower track sees the tail's Metal2). DP now carries 7 aF more than DN to the rest (4 aF
in the eighth), and comp_noise's stage1_offset_mv (offset at D) rose with it: 0.79 / 0.61 / 0.96
(tt / slow_cold / fast_hot) against 0.48 / 0.38 / 0.56 in the eighth cut, about 0.2 mV at the
input. The offset bench moved 2 of 30 samples by one 2 mV step (mean -0.27 to -0.40 mV).

The check sigma^2 x A1 x C_D (tt / slow_cold / fast_hot): sixth 6.81 / 4.97 / 9.01, eighth 6.88 /
4.99 / 8.98, ninth 7.24 / 5.17 / 9.37. The ninth moves by 4 to 5 % because A1 rose through a smaller
DP-DN capacitance, not through stage 1's gm/Id or the trigger level: comp_noise's stage-1 part
(sig_s1_mv, 79 to 84 % of sigma^2) depends on the integration time alone, not on A1; only the reset
and stage-2 parts fall as 1/A1. The invariant that holds for a layout cut is sig_s1^2 x tint: slow_cold
0.964 (sixth), 0.966 (eighth), 0.969 (ninth) mV^2 ns.

## How far a cut of D's wiring can go (scratch runs, not sign-off figures)
signoff's comp_noise decks of the ninth cut's run (build/c2n), rerun with ngspice after dropping
some of the extracted comparator's wiring capacitors from cells.spice (devices as drawn):

| dropped | sigma_lsb tt / slow_cold / fast_hot | a1 | cd_ff | tint (ns) |
|---|---|---|---|---|
| nothing (the ninth cut) | 0.526 / 0.428 / 0.644 | 5.66 / 5.81 / 4.84 | 4.64 / 4.85 / 4.67 | 1.85 / 1.91 / 1.99 |
| every capacitor on DP or DN (D with no wiring at all) | 0.557 / 0.467 / 0.711 | 6.97 / 7.11 / 5.76 | 3.72 / 3.85 / 3.80 | 1.55 / 1.58 / 1.71 |
| every wiring capacitor of the comparator | 0.476 / 0.401 / 0.609 | 7.67 / 8.31 / 5.66 | 3.63 / 3.77 / 3.85 | 2.07 / 2.08 / 2.19 |
| CLKD's only | - / 0.371 / 0.563 | - / 6.68 / 4.97 | - / 4.73 / 4.65 | - / 2.39 / 2.51 |
| the tail node S's only | - / 0.406 / 0.719 | - / 5.87 / 1.93 | - / 4.77 / 4.48 | - / 1.98 / 2.44 |
| CLKB's only | - / 0.411 / 0.636 | - / 6.13 / 4.93 | - / 4.83 / 4.65 | - / 2.06 / 2.06 |
| XP and XN's only | - / 0.441 / 0.661 | - / 5.71 / 4.78 | - / 4.81 / 4.65 | - / 1.88 / 1.95 |
| T2's only | - / 0.428 / 0.643 | - / 5.81 / 4.84 | - / 4.85 / 4.67 | - / 1.92 / 1.99 |
| YP, YN, OUTP, OUTN's only | - / 0.423 / 0.639 | - / 5.89 / 4.90 | - / 4.84 / 4.66 | - / 1.95 / 2.02 |

So a D with no wiring at all gives 0.467 LSB at slow_cold (under the 0.4725 the row wants with its
margin) and 0.711 at fast_hot (at the top of its 0.7125): the drawing's C_D alone cannot open the
window, and the spread slow_cold to fast_hot (x1.52) is the window's own (x1.51). The other nets'
wiring moves sigma more than D's: CLKD's 2 fF (the precharge's slow release) raises it by 15 % at
slow_cold, XP/XN's wiring lowers it by 3 %. The S-node run at fast_hot (a1 1.93) was not looked into.

Commands (each run's CPU as /usr/bin/time gave it, user + sys):
- `signoff sim signoff/ladse.toml comp_noise --corner tt,slow_cold,fast_hot -j 2 --out build/c0n`
  (sixth cut, 41.5 s), `--out build/c1n` (eighth, 49.1 s), `--out build/c2n` (ninth, 42.5 s)
- `signoff sim signoff/ladse.toml offset --corner fast_hot --samples 30 -j 2 --out build/c1o`
  (eighth, 234.0 s): sigma 5.5456 mV, samples -13 .. 11 mV, equal to CI's sixth-cut figure to its
  last digit (the bench's bisection steps hide a 24 aF change); `--out build/c2o` (ninth, 232.8 s):
  sigma 5.437 mV, samples -13 .. 9 mV
- `signoff sim signoff/ladse_fe.toml offset --corner tt --samples 30 -j 2 --out build/c1fe` (eighth,
  249.3 s): 4.918 mV, as CI's sixth cut; `--out build/c2fe` (ninth, 238.7 s): 4.73 mV, samples -9 .. 11
- `signoff sim signoff/ladse.toml comp_kick --corner tt --out build/c2k` (ninth, 44.8 s): kick_lsb
  0.2 (thresholds -0.328 / +0.063 mV), as the sixth cut's 0.20; the operating point converges
- the scratch runs above: `ngspice -b run.sp` in copies of build/c2n/spec/comp_noise/CORNER with the
  edited cells.spice (36.0 s for the three corners with no comparator wiring, 36.7 s with no D
  wiring, 154.2 s for the six single-net pairs at slow_cold and fast_hot)
- `signoff run signoff/ladse_fe.toml --only drc,lvs` (sixth 14.8 s; eighth and ninth: DRC 2 of 2,
  LVS 2 of 2; ninth 14.2 s, eighth not timed)
- `python3 sweeps/comp_cd/dcap.py` (7.7 s a netlist, three corners)
