# C_D of the drawn comparator

Outside CI. The capacitance on DP and DN of the extracted ladse_comp, what each part of the drawing
costs, and each cut's figures. circuits/ladse_comp.sp is unchanged throughout (no device or size
moved); only layout/ladse_fe.py changes.

## Tools
- `python3 sweeps/comp_cd/dcap.py NETLIST`: the list by neighbour (Magic's capacitors) and by source
  (an AC run at 1 MHz of the flattened extracted cell at each corner, D held at comp_noise's
  mid-window level, CLK high; each device's part by moving its terminal to a quiet copy of D).
  Outputs: dcap_cut6.md (the sixth cut, as drawn on 4fc9b74), dcap_cut8.md (the eighth cut).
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
| source | sixth cut | eighth cut |
|---|---|---|
| MR3/MR4 gate (cgg with the latch as biased) | 2497 / 2426 / 2571 | same |
| input pair (of which junction) | 890 (304) / 885 (325) / 908 (287) | 890 (304) / 886 (325) / 908 (287) |
| precharge (of which junction) | 169 (117) / 178 (127) / 162 (110) | same |
| wire (AC) | 1009 / 1010 / 1008 | 986 / 987 / 985 |
| whole (AC) | 4562 / 4498 / 4644 | 4538 / 4474 / 4620 |
| comp_noise's cd_ff (transient) | 4664 / 4883 / 4694 | 4643 / 4860 / 4674 |

## Cuts
| cut | change | DP / DN wire (aF) | DP-DN (aF) | comp_noise sigma_lsb tt / slow_cold / fast_hot | a1 | cd_ff | offset fast_hot | ladse_fe offset tt | DRC / LVS |
|---|---|---|---|---|---|---|---|---|---|
| sixth (4fc9b74, baseline) | as drawn | 1451.3 / 1446.9 | 432.7 | 0.5161 / 0.4255 / 0.6391 | 5.479 / 5.621 / 4.698 | 4.664 / 4.883 / 4.694 | 5.546 mV (CI) | 4.918 mV (CI) | 0 / match |
| eighth | the crossing's Metal2 verticals at x = -/+0.47 um (were -/+1.105, over the row-2 gates) | 1431.2 / 1426.8 | 436.7 | 0.5206 / 0.4280 / 0.6398 | 5.469 / 5.609 / 4.691 | 4.643 / 4.860 / 4.674 | 5.546 mV | see below | 0 / match |

sigma^2 x A1 x C_D / T, the check on the figures: sixth 6.81 / 4.97 / 9.01, eighth 6.88 / 4.99 / 8.98
(tt / slow_cold / fast_hot; within 1.1 %, the bench's own resolution).

Commands (each run's CPU as /usr/bin/time gave it, user + sys):
- `signoff sim signoff/ladse.toml comp_noise --corner tt,slow_cold,fast_hot -j 2 --out build/c0n`
  (sixth cut, 41.5 s) and `--out build/c1n` (eighth, 49.1 s)
- `signoff sim signoff/ladse.toml offset --corner fast_hot --samples 30 -j 2 --out build/c1o`
  (eighth, 234.0 s): sigma 5.5456 mV, samples -13 .. 11 mV, equal to CI's sixth-cut figure to its
  last digit (the bench's bisection steps hide a 24 aF change)
- `signoff run signoff/ladse_fe.toml --only drc,lvs` (sixth 14.8 s; eighth: 2 of 2 DRC, 2 of 2 LVS)
- `python3 sweeps/comp_cd/dcap.py` (7.7 s a netlist, three corners)
