# Ladse datasheet

10-bit, 200 kS/s differential SAR ADC hard macro, IHP SG13G2, 1.2 V. After the SAR search the LSB
test is repeated 15 times; a table of posterior means turns the count of ones k into three
fractional bits.

Figures in this page were carried over from the source files' headers (as they stood at commit
698fee3) and keep the source those headers gave. Block sizing figures are schematic simulations
unless marked extracted; "est." marks a hand estimate.

## Pins

| Pin | Dir | Level | Default / note |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog and logic share it |
| VREF | in | 1.0 V | driver reference; its current counts in power (benches drive it through 50 Ohm) |
| VCM | in | 0.5 V = VREF/2 | top-plate level and input common mode (benches: through 1 kOhm) |
| VINP, VINN | in | 0 to 1.0 V each | +-1.0 V differential full scale, 1 LSB = VREF/512 = 1.95 mV (benches: 1 kOhm each) |
| CLK | in | 6.4 MHz | real edges (at least 1 ns); 32 cycles a conversion |
| RST_N | in | low = reset | clears the logic at once; release synchronised (two flip-flops) |
| PD | in | high = power-down | idles the analog part at once, clears the conversion and DRDY; release synchronised. Stop CLK (held high or low) while PD is high; the power-down current holds only then. |
| SIGMA_SEL[1:0] | in | static | table for comparator sigma 0.45, 0.55, 0.65, 0.75 LSB (docs/estimator_map.txt gives the rule); the benches run 01 |
| DOUT[12:0] | out | offset binary | 10 integer and 3 fractional bits: the input in 1/8 LSB |
| RAW[9:0] | out | offset binary | plain SAR code of the same conversion |
| DRDY | out | high one cycle | DOUT and RAW valid; never after a conversion cut by PD |

Between the logic (rtl/ladse_ctrl.sv) and the analog top (circuits/ladse.sp):

| Net | From | Meaning |
|---|---|---|
| TRK_TOP | logic | high: the top plates track VCM; its fall is the sampling instant |
| TRK_IN | logic | high: the inputs track onto the bottom plates |
| DRV_EN | logic | high: the drivers put the test code on the bottom plates; low: both reference devices off |
| CMP_EN_N | logic | low: the comparator may evaluate (cycles 6 to 30) |
| D9..D0 | logic | test code; 1 puts the P group on VREF, the N side takes the complement through a kit inv_1 (each pin sees about 5 fF) |
| CMP | analog | the comparator's decision held by its SR latch; 1 = input above the test threshold |

Code c's bin centre is at (c - 511.5) LSB; the test code D puts its threshold at (D - 512) LSB.
Signs: V(TOPP) - V(TOPN) = (DAC - input) x attenuation, so TOPN drives the comparator's + input and
CMP = 1 raises the code (and k).

## Timing

One conversion is 32 cycles of 156.25 ns. Cycle n starts at rising edge n; every register changes
on a rising edge; the comparator evaluates while CLK is low and its decision is taken at the next
rising edge.

| Edge | Action |
|---|---|
| rising 0 | TRK_TOP, TRK_IN high (track); DOUT, RAW registered; DRDY high for cycle 0 |
| rising 4 | TRK_TOP low: the sampling instant |
| rising 5 | TRK_IN low |
| rising 6 | DRV_EN high at the MSB test code; CMP_EN_N low |
| falling 6 to 15 | the ten SAR decisions; each taken at the next rising edge (7 to 16), which sets the next test code (78 ns to settle) |
| falling 16 to 30 | fifteen repeats of the LSB test at t = RAW with its LSB forced to 1; the ones counted at rising 17 to 31 |
| rising 31 | DRV_EN low, CMP_EN_N high; the next rising 0 registers DOUT = clamp(8 t + T[SIGMA_SEL][k], 0, 8191) |

Each step of the sampling sequence is a whole cycle after the last, so TRK_TOP opens before TRK_IN,
the inputs are off before a driver turns on, and the drivers are off before tracking starts.
RST_N low or PD high clears the logic at once: tracking and drivers off, comparator clock stopped,
a cut conversion dropped. The release passes two rising edges in the synchroniser; the third is
rising 0 of a conversion with full tracking, and DRDY rises only after a whole conversion.

## Blocks

**ladse (circuits/ladse.sp)**, the analog top: four bootstrapped switches (the inputs onto the
bottom plates, the top plates to VCM), two arrays (P takes the code D, N its complement; P dummy at
VSS, N dummy at VREF), 22 drivers (20 with gate logic, two fixed ones for the dummies), the
comparator with its SR latch of two kit NOR2, and kit cells between the logic's pins and the
blocks. One buf_2 drives both top-plate switches and one both input switches, so P and N sample
on one edge. Two kit inv_4 make ENB and EN for all 22 drivers: ENB first (it sinks the PG node of
every driver at D = 1, about 40 fF), EN an inverter later, by when the code bits have settled. The
P side's drivers take the logic's pins (one driver's gates, about 2.5 fF, and one inv_1: about
5 fF a pin); the N side's step lags by an inverter, about 30 ps, against 60 ns of settling. The
dummies' drivers are the output stage alone, gates from the enables or a rail: no tie cells, no
gate logic; the unused device stays so that the dummy's plate carries B0's junctions.

**ladse_bootsw**, gate-bootstrapped NMOS switch (Abo-Gray style), used four times. Pins VIN, VOUT,
VG (the boosted gate; in the macro it also drives the 11 group legs), TRK (high = track, from a kit
cell), VDD, VSS. In hold (and so in power-down) MN_CB ties CB to VSS and MP_CT ties CT to VDD: a
static path keeps the boot capacitor at VDD however long the hold lasts; VG is held at VSS through
MN_PROT and MN_PD, G3 at VDD, so MP_TOP is off. In track MN_KICK pulls G3 to CB, MP_TOP puts CT on
VG; about 0.5 ns later MN_CB lets CB go and MN_BIN puts VIN on CB, so VG = VIN + VDD Cb/(Cb + Cp)
and Vgs (about 0.85 VDD) does not depend on VIN. Gate-to-bulk of the NMOS under inversion and
MN_PROT's drain junction see VIN + VDD (channel or junction, not oxide). For about 0.1 ns as the
switch opens, MN_PROT sees up to VIN + VDD - 0.5 V drain-source, as the classic protect device
does. On the drawn cell, TRK's edges couple onto TRKD and TRKB, so MN_CB, MN_NA, MP_NA and the TRK
inverter (MP_INV, MN_INV) see more than VDD for about 1 ns at each edge at fast_hot; no bench
measures these voltages. Sizes:
- MN_SW 4u/0.13u: Ron 533 Ohm worst (VIN = 1.0 V, body effect) at ss, 1.08 V, -40 C against the
  700 Ohm budget; no larger, so its injected charge stays small; 0.13u is the least leaky length
  (l = 0.18u leaks 3x more at ff, 125 C: the halo raises Vt at minimum length).
- Boot capacitor 4 x 8u x 8u cap_cmim, 390 fF at tt, about 7x its gate load of about 55 fF (MN_SW,
  11 legs of 2u, MN_BIN, MN_G3, MP_CT gates, MP_TOP and MN_PROT drains, wiring): Vgs 0.85 to
  0.88 VDD in track.
- TRKD falls about 0.5 ns after TRK rises, so MN_CB holds CB while MP_TOP first charges VG (a
  floating CB was dragged 0.3 to 0.5 V below VSS: MN_KICK overstressed, VIN pulled negative): a
  minimum inverter starved by MN_DS (l = 4u, gate at VDD: no coupling onto TN) into CTN, 1.145u
  square (the kit's least MIM area is 1.30 um2, MIM.f), then TD; XMP_NA 0.15u/0.5u turns MN_CB on
  gently in hold, so VIN is kicked 29 mV at tt, against 234 mV with a minimum PMOS.
- MN_CB 2u: CB within 60 mV of VSS while VG charges. MP_CT 0.5u refills Cb (tau about 1.5 ns) long
  before the 4.4 us hold ends; MP_TOP 2u moves about 55 fF x 1 V in about 0.5 ns; both wells on CT.
- MN_BIN 1u settles CB within ns; MN_KICK 0.15u/0.5u lets VG rise in about 0.4 ns and MN_CB sink
  the charging current (a strong kick dragged CB below VSS); MN_G3 holds G3 at CB, also for VIN
  near VDD where MN_KICK is off.
- MN_PROT 4x MN_PD: the turn-off peak across MN_PROT 1.55 V at tt, against 1.70 V with equal 2u
  devices; VG still falls in about 0.3 ns. MP_PD holds PD at VDD in track, so MN_PROT sees about
  VIN (PD left floating leaked up to 0.7 to 1.0 V at tt, and MN_PROT saw about VIN + Vt).
Drawn: one device row over a Metal2 channel, the boot units in a row above on merged plates, MP_TOP
and MP_CT in a second NWell tied to CT (README, Layout).

**ladse_cdac**, one side of the array (generated by python/ladse/gen_cdac.py): 1024 cap_cmim units
of 1.14 um square, about 2.13 fF each (1.5 fF/um2 x 1.30 um2 + 40 aF/um x 4.56 um), groups B9..B0
of 512 to 1 units and one dummy BD; each unit its own instance (its own mismatch draw, sigma about
0.88 %), no m=. Array about 2.18 pF; PLUS (the MIM top plate) to TOP, MINUS to the group. Pins TOP,
B9..B0, BD, VSS (the ground of the wire loads). Estimated wire loads (kit cparasitic, scaled by
the corner): 0.65 fF a unit on each bottom plate (Metal5 plate, fringe, sidewall, Metal4 link on a
2.5 um pitch) plus 6 fF of route a group; 50 fF on the top plate (array edge, route to comparator
and switch, x2 margin). With the comparator input and the top switch the top parasitic must stay
under 10 % of the array (218 fF). The wire loads go when the array is drawn and extracted.

**ladse_drv**, bottom-plate driver, one a group and side (ladse_drv_out, its output stage alone,
drives each dummy). Pins BOT, SIN (the input node after the main switch), VG (VIN + VDD in track, 0
in hold), D, EN and ENB (shared by all 22), VREF, VDD, VSS; parameters wp, wn (reference devices), ws,
ls (leg), defaults B9's (512 units, 1.09 pF + 0.34 pF wire), no m=. EN low: PG = VDD, NG = 0, BOT follows
SIN through the sampling leg while VG is high. EN high: D = 1 puts BOT on VREF (P on), D = 0 on VSS
(N on). Gate logic: PG = NAND(EN, D) with the pull-down to ENB, NG = NOR(ENB, D) with the pull-up
from EN, every state driven to a full rail. Break-before-make without detection inverters: each
gate is skewed so its device turns off fast (est. 0.05 ns) and on slowly (est. 0.3 to 1 ns), with
PG's switching point high in D's swing and NG's low, so the order holds for D edges of 1 ns
(drv_settle); at EN on, D may change at the same edge, and the weak on-paths keep the overlap from
moving a gate far. Crowbar through both reference devices 0.2 / 0.1 / 5 nA at tt / slow_cold /
fast_hot (drv_settle), leakage level. Equal Rp and Rn in each group make both bottom plates follow
the comparator's common tail kick alike (review R-4): the lv PMOS at |Vgs| = 1.0 V is about
2.5 kOhm um at tt (2.8 at ss, -40 C), the lv NMOS at Vgs = VDD about 0.70 kOhm um (0.86 at ss,
1.08 V, -40 C), so wn is about 0.28 wp, each set from drv_ron (narrow NMOS are stronger than W
predicts: 2.9 kOhm at 0.15u at tt, where W alone predicts 4.7). The NMOS loses more than the PMOS
from slow_cold to fast_hot (drv_ron with wn = 0.58u, wp = 0.8u: B9 0.90 / 1.00 / 0.77, B7..B0
0.97 / 1.05 / 0.76 at slow_cold / tt / fast_hot), so wn sits about 12 % above the tt match.
Settling: the MSB group (about 1.0 to 1.4 pF effective) must reach 0.2 mV of a 1 V step in 60 ns
at slow_cold: 8.5 tau, tau at most 7 ns, R at most about 5 kOhm; wp = 2u (1.27 kOhm at tt, 1.44 at
slow_cold) and wn = 0.65u (1.13 / 1.40 kOhm) settle it in 18.4 / 25.0 / 14.8 ns at tt / slow_cold /
fast_hot (drv_settle; B8 20.0 / 26.6 / 15.4 ns). Sampling legs: lv NMOS at Vgs = VDD, the MSB's
4u/0.13u 177 Ohm (SIN 0.5 V) and 195 Ohm (SIN 1.0 V) at tt, 220 / 257 Ohm at slow_cold; each
group's W/L follows its C for equal Ron x C; below 0.3u W stays at 0.15u and L grows (calibrated
in drv_ron). Gate load on VG a side: sum W x L = 1.75 um2 (sum W 8.9 um), about 25 to 30 fF.

| Group | Units | wp | wn | ws | ls | Leg tau, ps (tt, SIN 0.5 V) |
|---|---|---|---|---|---|---|
| B9 | 512 | 2u | 0.65u | 4u | 0.13u | 253 |
| B8 | 256 | 1u | 0.33u | 2u | 0.13u | 269 |
| B7 | 128 | 0.75u | 0.15u | 1.1u | 0.13u | 261 |
| B6 | 64 | 0.75u | 0.15u | 0.6u | 0.13u | 259 |
| B5 | 32 | 0.75u | 0.15u | 0.3u | 0.13u | 270 |
| B4 | 16 | 0.75u | 0.15u | 0.15u | 0.2u | 255 |
| B3 | 8 | 0.75u | 0.15u | 0.15u | 0.37u | 250 |
| B2 | 4 | 0.75u | 0.15u | 0.15u | 0.64u | 255 |
| B1 | 2 | 0.75u | 0.15u | 0.15u | 0.95u | 252 |
| B0, BD | 1 | 0.75u | 0.15u | 0.15u | 1.3u | 260 |

Gates: PG's pull-up 0.6u (est. 4 kOhm) lifts the MSB's PG (about 5 fF) past VREF - |Vtp| in a few
tens of ps; its pull-down 0.15u/0.5u (est. 25 kOhm). NG's pull-down 0.3u (est. 2.5 kOhm) takes NG
(MSB: about 1.5 fF) below Vtn in tens of ps; its pull-up 0.15u/0.5u (est. 80 kOhm). The P device's
source and well sit on VREF (BOT never exceeds VREF), so with PG = VDD its Vgs is +0.1 to 0.3 V.

**ladse_comp**, double-tail dynamic comparator, deliberately noisy: sigma 0.55 LSB at the converter
input at tt is the design point. Pins INP, INN (the top plates, common mode 0.5 V, 2.2 pF each),
CLK (high = evaluate, from a kit NOR2), OUTP, OUTN (both low in reset; OUTP high if V(INP) > V(INN),
into the SR latch), VDD, VSS. To first order

    sigma^2 = 4 k T gamma / (A1 C_D) + 2 k T / (A1^2 C_D),   A1 = (gm/Id) dV_trig

with A1 the stage-1 gain at the latch trigger and C_D the stage-1 output node; stage 2's offset is
its pair figure over A1. The header gave A1 6.3 / 6.4 / 5.4 and C_D 4.1 / 4.2 / 4.3 fF at
slow_cold / tt / fast_hot (comp_noise, schematic, estimate from .noise; the run not named); the
README gives the drawn cell's A1 as 5.69 / 5.48 / 4.70 and C_D 4.88 fF at slow_cold (comp_noise,
extracted, sixth cut of the drawing, 2026-12-24). Stage 1 (ladse_comp_s1, its own subcircuit
so that comp_noise runs .noise on the very devices): NMOS pair on a clocked NMOS tail, PMOS
precharge of DP/DN. At 0.5 V common mode an NMOS pair keeps 0.15 V over VT at ss, -40 C (a PMOS
pair at 1.08 V sits in weak inversion there). The precharge opens about 0.5 ns after the tail
closes (CLKD, a slow inverter), so the pair's channel charge is drawn from VDD, not from the few-fF
D nodes. Stage 2 (ladse_comp_s2): a latch on a clocked PMOS tail; MR3/MR4 (gates on DP/DN) hold the
latch nodes low and release the side whose D falls first. It triggers once D has fallen to about
VTn, a fall that grows with VDD and as VTn drops: A1 is largest at fast_hot, against sigma's rise
with kT and the pair's falling gm/Id there (a PMOS-input stage 2, tried, did the opposite). Two
small inverters a side isolate the latch nodes from the SR latch, whose state-dependent input
capacitance would otherwise be a memory of the previous decision. Sizes:
- Tail XMT 0.3u/0.5u: S falls in about 0.5 ns (the channel charge spread in time), then under
  20 mV of drop.
- Pair XM1, XM2 1u/6u: 6 um2, 2.2 mV by the cards (5.5 mV um; at 0.5u/7u, 30 samples gave about
  8 mV um); Vgs about 0.49 V, gm/Id 5 to 10 over corners; each drain about 0.7 fF of C_D.
- Precharge XMR1, XMR2 0.15u/0.13u: the least drain on C_D; they sink the pair's channel charge
  while CLKD is late.
- XMDP 0.15u/1u (was 2u), a weak pull-up: the precharge opens about 0.5 ns after the tail turns
  on; 1 um for CLKD's drawn wiring (2.0 fF in the sixth cut of the drawing): extracted, CLKD
  crosses VDD/2 0.61 ns after CLK at slow_cold (the unwired 2 um device: 0.55 ns). XMDN
  0.15u/0.13u puts the precharge back on at once in reset.
- Clock inverter XMCP 0.5u, XMCN 0.3u: CLKB drives the stage-2 tail and CLKD (about 6 fF) with an
  edge of about 0.1 ns.
- Stage-2 tail XMT2 0.3u/1u, weak (about 10 uA): the latch triggers late, when D has fallen 0.6 to
  0.9 V (A1 5.4 to 6.4). Sensing devices XMR3, XMR4 0.4u/0.5u: 0.2 um2 (12 mV pair offset, over A1
  of about 6) against their about 2 fF on D (noise). Latch 0.6u/0.3u PMOS, 0.5u/0.3u NMOS.
- Output buffers: first inverters 0.3u/0.15u (about 0.5 fF on a latch node, the same on both
  sides), second 0.6u/0.3u (one NOR2 input, about 2 fF, in under 0.3 ns).
Drawn: the pair as a cross-coupled common-centroid quad of 0.5u/6u fingers with end dummies on the
tail, the drain crossing drawn as two images of one shape turned about its centre, the rest mirror
images about the pair's axis (README, Layout).

**ladse_ctrl (rtl/)**, the logic: a 32-state cycle counter, the SAR register, the ones counter, the
table ROM (rtl/ladse_table.sv, generated by python/ladse/table.py), the output arithmetic, the
RST_N/PD synchroniser and DRDY, as in Timing. The SAR and output registers take a gated clock
(ladse_cg): a flip-flop's clock costs about 31 fJ a cycle (kit Liberty, typical), so the registers
that load in few cycles are gated; synthesis maps ladse_cg to the kit's latch-based sg13g2_lgcp_1,
simulation writes out the same function. ladse_ctrl_cosim gathers the ports into vectors for
d_cosim, its outputs in two vectors of at most 32 bits (docs/failures.md, Logic). The table:
T[k] = round(8 E(r | k)) in 1/8 LSB for k ones of 15, with P(one | r) = Phi(r / sigma) and a
Gaussian prior of variance 1/3 + sigma^2; T[15 - k] = -T[k], so the ROM holds k = 8 to 15.

## Bench methods

Corners are signoff's (signoff/ladse.limits.toml); every deck runs one thread with fixed seeds and
prints `name = number`. Whole-converter decks share benches/ladse_tb.inc: the macro with its logic
in d_cosim (benches/ladse_logic.sp: bridges with 100 ps delays and 200 ps edges, thresholds at
VDD/2, the logic's reset levels before its first event), VREF through 50 Ohm, VCM and each input
through 1 kOhm, the clock through 50 Ohm, SIGMA_SEL = 01, gear with reltol 1e-4 and step control as
ngspice sets it, and rshunt = 1 TOhm on every node (the floating plates leave the operating point
singular; on each cap_cmim unit's inner node too, about 1 GOhm a top plate, about 0.5 nA at 0.5 V,
a common-mode fall of about 1 mV a conversion, alike on both sides; review of the first cut, R-9).

**Whole-converter measurement (python/ladse/measure.py).** A conversion starts at the rising edge
on which TRK_TOP rises; its decisions are read 2 ns before rising edges 7 to 16, its repeats before
17 to 31, the held input (V_botP - V_topP) - (V_botN - V_topN) 2 ns after TRK_TOP falls (read just
before TRK_IN falls it would be off by the input's move times the top parasitic's share, about 5 %:
2 LSB near a -1 dBFS sine's zero crossing), RAW and DOUT 20 ns after DRDY rises. Transistor runs
are noiseless, so the rows judge the plain code RAW + 1/2; DOUT's error and dout_mismatches (DOUT
against clamp(8 (RAW | 1) + T[k])) are printed beside it. Two trust counts must be 0 (review of the
first cut, R-1, R-2): bad_decisions, the evaluations at falling edges 6 to 30 that do not resolve in
their half cycle (exactly one of OUTP, OUTN high just before the next rising edge) or that resolve
against the sign of DP - DN at the latch trigger (the last time |XP - XN| rises through 5 mV, where
the regeneration starts and before its swing kicks D); repeat_misses, the noiseless repeats against
the LSB decision where the held residue against (RAW | 1) - 512 exceeds 0.1 LSB.

**convert.sp**: the whole converter converts a -1 dBFS sine near Nyquist (90.625 kHz = 200 kS/s x
29/64, 0.8913 V peak differential, each side 0.4457 V about 0.5 V through 1 kOhm), 8 conversions
0.453 of a period apart, so the samples alternate between the halves and walk across the range.
Judged against the held voltage; the held voltage against the source delayed by the fitted
tracking lag (0 to 20 ns) is held_dev_lsb. Prints max_error_lsb, dout_max_error_lsb,
dout_mismatches, held_dev_lsb, held_delay_ns, k_min, k_max and the trust counts.

**wakeup.sp**: two DC inputs at bin centres, each converted first after a PD release and then again
(its steady state), so a wrong first decision near a threshold shows (review of the first cut,
R-8): code 895, +383.5 LSB (sides 0.875 and 0.125 V), next to the major threshold at +384 LSB where
the eight low bits all change and near the rails where a weak bootstrap would show (design review,
DR-5); code 512, +0.5 LSB, next to 0 V. The run starts in power-down from its operating point (the
longest hold there is), PD released at 1.0 us: conversions 1 (the first) and 2. PD rises in cycle
12 of conversion 3 and CLK stops low, as the system does; the input moves to code 512; CLK
restarts at edge 96 and PD is released 262.5 ns later: conversions 4 and 5. first_error_lsb is the
worse of |RAW(1) - RAW(2)| and |RAW(4) - RAW(5)|; false_drdy counts DRDY pulses that end no whole
conversion (the cut conversion 3 must give none).

**pd.sp**: PD high and CLK low from the start: the analog current IVDD + IVREF + IVCM averaged over
2 to 3 us of a transient (not the operating point), inputs at 0.5 V; the post (python/ladse/supply.py)
adds the logic's library leakage from OpenSTA (python/ladse/logic_power.py) and prints current_na.
With CLK running from 3.05 us (8 whole cycles) clk_running_na is reported, not judged. rshunt's own
current stays in the figure and overstates it by a few nA at most.

**power.sp**: four whole conversions of the -1 dBFS sine; VDD x IVDD + VREF x IVREF + VCM x IVCM
averaged over conversions 2 to 5 (5.51875 to 25.51875 us, one TRK_TOP rise to another) as
analog_power_uw; the post adds the logic's OpenSTA power, with activity from
rtl/tb/ladse_ctrl_activity_tb.sv run on the synthesised netlist, and prints power_uw. The logic
draws nothing in the deck (d_cosim); the kit buffers are in the VDD figure. The post also measures
the conversions for the trust counts. The logic's figure is an estimate from synthesis, without
fill cells or clock buffers.

**halfstep.sp** (outside CI, sweeps/halfstep.sh): one conversion of -0.87869 V (the DC case that
the first cut's xtrtol of 7 turned into a wrong decision at test code 60), run at a corner with
the step as ngspice takes it, printing eval_step_max_ns, the longest step while the comparator
evaluated and had not decided (its clock high, both outputs low); then rerun with tran's tmax at
half that. The 25 decisions and RAW of the two runs are compared (measure.py halfstep):
decisions_differ must be 0.

**Front end (benches/frontend.inc).** ladse_fe is the front end as in the macro (the four switches,
the comparator with its SR latch and kit buffer, the kit cells on the logic's pins, the drivers)
with each array lumped into equal cap_cmim tiles of 64 units (9.48 um square, 136.4 fF = 64 x
2.13 fF): G9 8 tiles, G8 4, G7 2, G6 1, GL 1 (B5..B0 and the dummy; one driver with B5..B0's
reference devices merged, wp = 6 x 0.75 um, wn = 6 x 0.15 um, and B6's leg). Equal tiles keep the
groups' ratios exact at every corner (the kit's cap_cmim has a fixed 40 aF/um edge term), so with
no mismatch G9 is an exact half and the MSB test code and its reverse both sit at 0 V; lumping the
dummy into GL puts the reverse code at 0 V where the macro's is -1 LSB. Wire loads as ladse_cdac's.
ladse_fe2 has two groups a side, G9 and GR (B8..B0 and the dummy, one driver with wp = 7u,
wn = 1.53u and B9's leg): half the MOS, for the decks that use only the MSB code and its reverse.
The bench part drives the pins as the logic does in a conversion, 0.2 ns after each rising edge:
TRK_TOP and TRK_IN high from rising 0, TRK_TOP low at rising 4, TRK_IN low at rising 5, DRV_EN high
and CMP_EN_N low from rising 6; rising edge k at 20.5 + k x 156.25 ns when the deck sets tclk0 =
20n, from rising 6 when it sets 957.5n. Nodes read: xfe.topp, xfe.topn, xfe.outp, xfe.outn,
xfe.xcmp.dp, xfe.xcmp.dn. ladse_fe.toml takes the drivers from this include; ladse.toml, which
lists ladse_drv as a cell, supplies them.

**offset.sp**: the input-referred offset of the front end (ladse_fe2) as in a conversion, one
mismatch sample a run (signoff runs 30 fixed-seed samples and takes the sigma). Each trial is one
conversion's front part from a hold: the run starts at the hold's operating point, tracks a DC
differential vd for 625 ns, samples it, turns the drivers on at the MSB test code at rising 6
(threshold 0 V) and decides once at falling edge 6. The run halts once |OUTP - OUTN| exceeds 3/4
of VDD and reads the decision there: OUTP high with OUTN low is a one, the reverse a zero, anything
else (or a halt before falling 6, or none by 1060 ns) stops the run with an error. A source with no
load puts a breakpoint every 0.2 ns over the 16 ns after falling 6: a gear step longer than a few
of the latch's 0.2 to 0.3 ns time constants damps its regeneration (the first cut's 1 ns step left
XP = XN with 1 mV on the inputs; review R-3); decisions at 0.05, 0.1 and 0.2 ns agreed (1 mV,
+-20 uV, tt). Bisection over +-16 mV, 4 steps: a 2 mV final interval, offset_mv its middle; the
quantisation adds 0.58 mV rms in power (4.5 mV reads as 4.54). A threshold outside takes a second
search of 4 steps over the next 32 mV on that side (the drawing's third cut gave one sample of 30
at -16.5 mV at tt); outside +-46 mV the run stops with an error. The clock starts at rising 6: the
twelve earlier edges moved the held input by 4 to 6 uV (two samples, tt) and took 37 % of the time
points. One sample of four trials, about 9 s (measured on one sample at tt, 2026-12-23).

**comp_noise.sp**: the comparator's input-referred noise, referred to the converter input, an
estimate from .noise (ngspice has no periodic noise, its devices are silent in transient). Each
input is a top plate: an array lumped as two 1.09 pF cap_cmim halves a side with ladse_cdac's wire
estimates, a ladse_bootsw top switch in hold, VCM through 1 kOhm; the bottom plates driven through
10 Ohm; CLK from a kit NOR2 with 1 ns edges; the SR latch as load. The first evaluation after the
operating point is used; every run halts once the outputs split. Three parts, added in power at
the comparator input:
1. Window. The top plates start at +A0 = 0.5 mV. The late input step is applied as the current it
   makes in the pair, gm x 10 mV (gm from an AC run of the stage-1 replica at mid-window), injected
   into DP/DN against the decision: a gate step moves D at once through the pair's gate-to-drain
   transcapacitance (ct1_ff, 10 to 18 fF) by about the whole window's signal. Integration starts
   when the precharge lets go (t_start, the falling D common mode extrapolated back to its peak);
   a step at t_start must flip the decision, one at XP crossing VDD/2 must not; 12 steps of
   bisection give t_trig, the latest step that still flips (20x A0: about 95 % of the input's
   weight is taken by then). Tint = t_trig - t_start.
2. Stage 1: .noise on ladse_comp_s1 biased at mid-window (CLK = CLKD = VDD, inputs at the top
   plates' common mode, DP and DN held at their common mode by sources whose currents are the
   output). The output current noise over gm is S1, weighted with sinc^2(pi f Tint) from 1 MHz up
   (slower noise is an offset common to the 15 repeats): sig_s1. sig_s1_white_mv and sigma_fl_mv
   (from 1 kHz) are checks.
3. Reset kT/C of DP/DN: 2 kT / C_D, over A1^2. A1 = (DP - DN)/(INP - INN) at t_trig from the runs
   at +A0 and -A0 (their difference, so the drawn cell's own offset drops out; half their sum is
   stage1_offset_mv). C_D = I_D / (-dV(DN)/dt) at mid-window (the replica's pair current over the
   node's slope in the transient: every capacitance on D, stage-2 gates included); outside 1.5 to
   12 fF the run fails.
4. Stage 2: .noise on ladse_comp_s2 with DP = DN and XP, XN at their common modes at t_trig,
   CLKB = 0; S2 referred to the D difference at 100 MHz, over T2, the time XP/XN's common mode takes
   from 2 % to 25 % of VDD: sig_s2^2 = S2 / (2 T2) / A1^2.
5. Attenuation: a 1 mV bottom-plate step of A0's sign at mid-window; atten is the top plates'
   change over the bottom plates', 0.3 ns after the step.
sigma_mv = sqrt(sig_s1^2 + sig_reset^2 + sig_s2^2); sigma_lsb = sigma_mv / atten / (VREF/512 in
mV). The replicas' stages come from the schematic file; signoff supplies X1's ladse_comp, extracted
where drawn, so the drawing's wiring enters through the transient figures (C_D, A1, Tint, T2,
atten). A start at or before the clock edge fails the run. Also printed: tstart_ns, ttrig_ns,
tint_ns, t2_ns, a1, cd_ff, gm1_us, id_op_ua, en1_nv_rthz, en2_nv_rthz, vd_mid, vd_trig, vx_trig.

**comp_offset.sp**: the comparator alone: CLK from a kit NOR2 of the 6.4 MHz clock, each input
through 100 kOhm with 2.2 pF (kickback shows), the SR latch as load. Each step runs two cycles from
the operating point at a DC differential and reads CMP after the second decision; 11 steps of
bisection over +-50 mV leave 0.05 mV. offset_mv is the input at which CMP flips (positive: needs
V(INP) > V(INN)); run with --samples 30 for the spread.

**comp_tran.sp**: the comparator with the same surroundings at +0.2 mV and then -0.2 mV: tdec_p_ns,
tdec_n_ns (CLK to OUTP or OUTN at VDD/2, second evaluation), tx_ns, cmp_pos, cmp_neg, e_fj (energy
from the comparator's own supply over one cycle), outp_end_reset, dp_end_reset.

**bootsw_ron.sp**: on-resistance of the main switch in track against VIN from 0 to 1.0 V in 0.1 V
steps: VOUT forced 5 mV above VIN, Ron = 5 mV / I(VOUT) 500 ns into the track, after the boot
capacitor charged in hold; VG carries the macro's 11 legs; TRK from a kit buffer with 1 ns edges.
Prints ron_max_ohm, ron_vin0_ohm, ron_vin1_ohm, vgs_min_v.

**bootsw_top.sp**: the switch as a top-plate switch: VIN = VCM (0.5 V) through 1 kOhm, VOUT a
2.2 pF plate, VG unloaded, TRK high 625 ns. Prints top_settle_err_mv, top_pedestal_mv (left on the
plate as the switch opens, common to P and N), top_vcm_kick_hold_mv, top_vgs_track_v,
top_droop_hold_mv and top_trkd_delay_ns (TRKD's fall after TRK's rise, both at VDD/2; about 0.5 ns
meant).

**bootsw_wake.sp**: the first track after the longest hold against a steady one. The run starts
from the operating point with TRK low (the boot capacitor charged by MN_CB and MP_CT, no clock);
tracks of 625 ns start at 1.0 us, 6.025 and 11.05 us (4.4 us holds: steady state) and 21.675 us
(after a 10 us hold). VIN = 1.0 V through 1 kOhm, VOUT 2.2 pF, the 11 legs on VG; the held plates
start at VIN, so every track starts alike. Prints op_boot_cap_v, pd_current_na (one switch, before
the first track), vgs_first_v, vgs_steady_v, vgs_after_10us_v and their differences in mV, and
vout_first_minus_steady_mv.

**bootsw_leak.sp**: hold leakage from VOUT at DC (TRK low is static): VIN 0 V with VOUT 1.0 V and
the reverse, and the top-plate case (VIN 0.5 V, VOUT 0.5 V +-10 mV and +-250 mV, and VOUT at 0 and
0.1 V: leak_top_at0_pa and leak_top_at100mv_pa, the model's lk_i0 and lk_v); also the switch's
supply current in hold. A 2.2 pF plate drifts 1.82 mV/nA over 4 us.

**cdac_drift.sp**: the array alone on ideal sources (B9 0.5 to 1.0 V and B8 0.5 to 0 V at 10 ns,
the rest at 0 V), the top plate on 1 TOhm to 0.5 V; drift_uv_300ns is its change from 100 to
400 ns. Physically about 0: the kit's cap_cmim puts 55 mOhm in series with each unit, and the 1024
stiff branches make ngspice lose charge on the floating node at every time step (-4.7 uV with
gear, -36 uV with trap, more with a finer step; none with the resistor at 10 Ohm or removed,
checked outside the kit). It scales with the number of steps (docs/failures.md).

**drv_ron.sp**: DC on-resistances of every group's driver. Legs with EN low, SIN at 0.5 and
1.0 V, VG at SIN + VDD, BOT 10 mV above SIN: each leg's Ron and tau = Ron x C_group with C_group =
units x (2.13 + 0.65) fF + 6 fF, and tau_spread, the max over min tau at one input level (equal
tracking wants about 1). Reference devices with EN high: D = 1 with BOT 10 mV below VREF (rp_bK),
D = 0 with BOT at 10 mV (rn_bK); rp9_ohm, rn9_ohm, rp_rn_ratio_b9, _max, _min (matched impedance
wants about 1).

**drv_settle.sp**: the P array with its 11 drivers through one conversion's steps (cycle 156.25 ns):
track until t0 (VG high, EN low: BOT = SIN = 0.5 V), VG low at t0, EN high a cycle later with the
MSB test code, then one SAR step a cycle towards 0111111111 (the MSB tried and dropped while B8 is
tried: the largest step), one LSB-repeat cycle, EN low, VG high a cycle later. The code before EN
rises is the last conversion's, 0111111111, so the drivers meet a code change and EN at one edge.
The top plate is held at VCM through an NMOS that opens a cycle before VG falls, loaded with
30 fF and 10 fF (est.: comparator input, top switch) besides the array's own 50 fF; VREF through
50 Ohm; D from sources with 1 ns edges; the N side's drivers as 20 fF on ENB and 8 fF on EN (est.).
Prints settle_ns (B9 within 0.2 mV, worst of the EN-on step and the MSB's 1 to 0 step; 60 ns at
slow_cold), settle_en_ns, settle_msb_ns, settle_ns_bK and settle_groups_ns, top_err_uv and
top_err_lsb (the top plate 78 ns after each code step against 1 ns before the next; it includes
cdac_drift's artefact, about 12 uV/us at tt), lsb_top_uv, top_par_pct, qref_fc, eref_fj, evdd_fj,
iref_hold_na and crowbar_ua (the peak of min(|I_P|, |I_N|) over the run and the drivers).

**logic and reset (command benches, python/ladse/logic_bench.py)**: logic runs
rtl/tb/ladse_logic_tb.sv, ladse_ctrl around model/ladse_afe_model.sv at nominal parameters (no
mismatch, offset, kick or memory; kT/C on; sigma 0.55 LSB at the converter input), checked cycle by
cycle against the timing table and the tables of python/ladse/table.py: 1024 conversions over the
full scale in every table and SIGMA_SEL timing, 13 at each end of the range a table, and PD and
RST_N cut in every cycle; prints failures, checks, conversions. reset runs rtl/tb/ladse_reset_tb.sv:
from power-up, with RST_N held low in one copy and PD high in the other, it counts unknown output
bits 1 ns after every clock edge and at every change: unknown_outputs, samples. Both compile with
iverilog -g2012 and run with vvp; a log that does not reach the bench's last line fails.

**static (command bench, python/ladse/modelbench.py static)**: the whole converter on transistors
converts six DC inputs at bin centres (codes 10, 200, 400, 624, 824, 1014: (c - 511.5) LSB, both
halves and both ends, never 0 V), one a conversion (benches/static.sp, composed with the corner's
models and the cells signoff gives); each is judged against the DC source voltage, so a sampling
error counts, and the measurement above prints max_error_lsb with the trust counts. The bench then
runs comp_noise (the attenuation), cdac_weights and comp_kick at the same corner, and the model
with its noise off (kT/C, comparator noise, offset and memory at zero) at the same six inputs:
model_diff_lsb is the worst |model plain code - transistor plain code|.

**comp_kick.sp**: the comparator's threshold at the MSB test code (1000000000) and at its reverse
(0111111111), the two codes whose bottom plates differ most, in ladse_fe2, nominal; each trial a
conversion's front part from a hold, decided at falling 6 and read from OUTP/OUTN; bisection over
+-4 mV (8 steps), then the reverse over +-2 mV about it (7 steps). Prints thr_msb_mv, thr_rev_mv
(at the converter input) and kick_lsb = |difference| in LSB.

**comp_memory.sp**: the threshold of the first LSB repeat after a SAR-like history of large "above"
residues (thresholds -500, -250, -125 mV: all ones) and after "below" ones (all zeros), and of the
15th repeat, in ladse_fe as in a conversion, nominal; bisection over +-2 mV (8 steps), then over
+-0.25 mV (5 steps). Prints thr1_above_mv, thr1_below_mv, mem_shift_abs_mv, drift_abs_mv and
wrong_decisions (decisions against the input's sign where it is 1 LSB or more from the step's
threshold).

**cdac_weights.sp**: both arrays as in the macro (two ladse_cdac); an AC run at 1 MHz with each
group's bottom plate (B0..B9 and the dummy) on its own source and the top plates at AC ground gives
each group's capacitance, C = Im(I) / (2 pi f): c_p0_ff .. c_nd_ff. Under a mismatch header (a
sample's seed) each unit instance takes its own cap_cmim draw.

**model (command bench, python/ladse/modelbench.py model)**: the real-number model
(model/ladse_afe_model.sv) around the same ladse_ctrl in Icarus, its parameters from block runs
that the bench makes at its corner through the corner's header and the cells signoff gives:
comp_noise (sigma and the attenuation at the corner; sigma again at 27 C, 1.2 V of the same
process, which picks SIGMA_SEL by the rule below), cdac_weights (the groups), comp_kick,
comp_memory and bootsw_leak. The model's equations: at TRK_TOP's fall each side samples its input with kT/C noise
sqrt(kT/C_total) at the corner's temperature; with the drivers on, V_top = VCM + sum C_i (V_bot,i -
V_sampled) / C_total, C_total the groups plus the top-plate parasitic C_array (1/atten - 1); the P
side takes the code, the N side its complement (P dummy at VSS, N dummy at VREF); at each falling
edge with the comparator enabled, CMP = 1 when V_topN - V_topP exceeds offset + kick (+-1/2 by the P
MSB group's level) + memory (+-1/2 by the last decision) + a fresh Gaussian draw of sigma
(sigma_lsb x atten x VREF/512 at the comparator input); kick and memory from the thresholds that
comp_kick and comp_memory measure, times the attenuation. While the drivers hold a code, a plate
below VCM takes lk_i0 exp(-V_top / lk_v) through its off top-plate switch, V_top held from one code
change to the next; lk_i0 is bootsw_leak's leak into a plate at 0 V and lk_v = 0.1 V / ln(leak at
0 V / leak at 0.1 V) (fast_hot 17.1 nA and 39.1 mV, tt 67 pA, slow_cold 0.02 pA): it compresses
the ends of the range at hot corners (docs/failures.md, V-7). The static and model benches
print lk_i0_na and lk_v_mv. At zero input, for comparator offsets
of -1 to +1 LSB in 0.25 LSB steps, 4000 conversions each: noise_lsb is the worst rms of DOUT/8,
noise_gain_db the worst 20 log10(rms of RAW + 1/2 over rms of DOUT/8). It also prints sigma_lsb,
sigma27_lsb, sigma_sel, rule_holds, atten, and the comparator's figures from the decks it ran
(kick_lsb, mem_shift_abs_mv, drift_abs_mv, wrong_decisions), which the comparator's rows judge,
and sndr_full_db (the sine below at nominal capacitors with kick and memory in).

**sndr (command bench, python/ladse/modelbench.py sndr)**: one mismatch sample a run (signoff runs
10 fixed-seed samples a corner): cdac_weights with the sample's draws, comp_noise on the corner's
nominal devices (its 0.5 mV input and search assume a comparator without offset; under a sample's
mismatch it stopped or read another sigma), sigma at 27 C, 1.2 V for SIGMA_SEL; then the model
converts a -1 dBFS coherent sine (4096 conversions, 1031 cycles) and sndr_db is 10 log10 of the
signal bins' power over every other bin but DC, from DOUT/8 (plain_sndr_db from RAW + 1/2). The
model runs here without kick and memory (their block runs at 30 corner-samples would take about
40 CPU-minutes); the model bench's sndr_full_db has both in.

**flow (command bench, flow/flow.sh)**: the logic (rtl/ladse_ctrl.sv, ladse_cg.sv, ladse_table.sv
with SYNTHESIS: the clock gates map to sg13g2_lgcp_1) through the stock OpenROAD flow on
ihp-sg13g2 (flow/config.mk: slow and fast corners, plain fill cells only, a fixed seed, 140 x 140 um
die); OpenSTA then times the routed block with its parasitics at the slow and at the fast Liberty,
one corner loaded at a time, with a 5 % derate (flow/sta.tcl). Prints violations (router DRC and
antenna), setup_slack_ns and hold_slack_ns (worst of both corners), and the routed block's leakage
and power at the typical Liberty (activity from 20 conversions of the RTL's activity bench run on
the routed netlist) beside the synthesis figures that the pd and power benches add.

## Setting SIGMA_SEL

SIGMA_SEL[1:0] picks the table of posterior means for a comparator sigma of 0.45, 0.55, 0.65 or
0.75 LSB (00 to 11). It is static: production sets it once per part from the comparator's noise at
27 C and 1.2 V of the part's process, and holds it over supply and temperature. The rule
(python/ladse/sar.py, sigma_sel_for; its data python/ladse/sigma_rule.py, generated by `make rule`
from docs/sigma_points.txt) takes each table's window of actual sigma, where the worst output noise
over comparator offsets of -1 to +1 LSB is at most 0.40 LSB and the gain at least 5 dB (ideal SAR
with kT/C, 0.01 LSB grid: docs/estimator_map.txt), and the process's span of sigma(T, V) /
sigma(27 C, 1.2 V) over -40 to 125 C and 1.08 to 1.32 V, and picks the table with the widest
margin; where no table holds the whole span it names the nearest one and says so.

| Table (SIGMA_SEL) | Window of actual sigma (LSB) |
|---|---|
| 0.45 (00) | 0.42 to 0.61 |
| 0.55 (01) | 0.41 to 0.79 |
| 0.65 (10) | 0.56 to 0.81 |
| 0.75 (11) | 0.66 to 0.90 |

For the drawn comparator (`make sigma-span`, extracted ladse_comp and ladse_bootsw, comp_noise,
estimate from .noise, 2026-12-24; docs/sigma_points.txt): sigma at 27 C, 1.2 V is 0.516 (tt),
0.493 (ss) and 0.538 LSB (ff); the spans are x0.733 to x1.438 (tt), x0.706 to x1.443 (ss) and
x0.749 to x1.348 (ff), wider than any window, so the rule gives SIGMA_SEL = 01 for all three
processes and flags each: at the cold, high-supply end sigma falls to 0.348 LSB (ss, -40 C,
1.32 V), under every window. Use SIGMA_SEL = 01 with this comparator.

## Results

Every row of the specification and the project's own rows, from the CI run named above each table
(`bash .ci/run` in a clean clone): its worst figure over the corners (and samples), its limit and
margin, and what it is simulated on. Written by `python3 -m ladse.results --datasheet`, not typed.

<!-- rows:begin -->
Configuration ladse_fe, bash .ci/run (make check: the unit tests, make layout, signoff run signoff/ladse_fe.toml, then signoff run signoff/ladse.toml) on commit 365a162, 2026-12-24, in a clean clone with an empty HOME, 1632 s on 8 cores, 147 CPU-minutes; verdict PASS.

| Row | Limit | Worst figure | At | Margin | Simulated on | State |
|---|---|---|---|---|---|---|
| offset | at most 5 mV | 4.918 mV | tt | +0.0818 mV | transistors: comparator and switches extracted, drivers schematic | met |

Configuration ladse, bash .ci/run (make check: the unit tests, make layout, signoff run signoff/ladse_fe.toml, then signoff run signoff/ladse.toml) on commit 365a162, 2026-12-24, in a clean clone with an empty HOME, 1632 s on 8 cores, 147 CPU-minutes; verdict OPEN.

| Row | Limit | Worst figure | At | Margin | Simulated on | State |
|---|---|---|---|---|---|---|
| static_error | at most 2 LSB | 1 LSB | fast_hot | +1 LSB | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| noise | at most 0.4 LSB | 0.3765 LSB | fast_hot | +0.0235 LSB | model (parameters from block runs: comparator and switches extracted, arrays and drivers schematic) | met |
| noise_gain | at least 5 dB | 5.376 dB | slow_cold | +0.376 dB | model (parameters from block runs: comparator and switches extracted, arrays and drivers schematic) | met |
| sndr | at least 56 dB | 60.18 dB | fast_hot | +4.18 dB | model (parameters from block runs: comparator and switches extracted, arrays and drivers schematic) | met |
| offset | at most 5 mV | 5.546 mV | fast_hot | -0.546 mV | transistors: comparator and switches extracted, drivers schematic | not met |
| pd_current | at most 100 nA | 49.9 nA | tt | +50.1 nA | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| wakeup | at most 2 LSB | 0 LSB | tt | +2 LSB | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| power | at most 30 uW | 13.13 uW | tt | +16.9 uW | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| convert_tt | at most 2 LSB | 0.65 LSB | tt | +1.35 LSB | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| convert | at most 2 LSB | 0.65 LSB | tt | +1.35 LSB | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| agreement | at most 1 LSB | 1 LSB | fast_hot | +0 LSB | model against transistors | met |
| logic_bench | at most 0 | 0 | tt | +0 | RTL around the model (Icarus) | met |
| logic_reset | at most 0 | 0 | tt | +0 | RTL (Icarus) | met |
| flow_violations | at most 0 | 0 | tt | +0 | routed netlist (OpenROAD, OpenSTA) | met |
| flow_setup | at least 0 ns | 19.42 ns | tt | +19.4 ns | routed netlist (OpenROAD, OpenSTA) | met |
| flow_hold | at least 0 ns | 0.0535 ns | tt | +0.0535 ns | routed netlist (OpenROAD, OpenSTA) | met |
| convert_held | at most 1 LSB | 0.01972 LSB | fast_hot | +0.98 LSB | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| dout_agrees_convert | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| dout_agrees_static | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| wakeup_false_drdy | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| convert_bad_decisions | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| convert_repeat_misses | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| static_bad_decisions | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| static_repeat_misses | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| wakeup_bad_decisions | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| wakeup_repeat_misses | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| power_bad_decisions | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| power_repeat_misses | at most 0 | 0 | tt | +0 | transistors: comparator and switches extracted, arrays and drivers schematic | met |
| comp_sigma_low | at least 0.45 LSB | 0.4255 LSB | slow_cold | -0.0245 LSB | transistors (block decks run by the model bench): comparator and switches extracted, drivers schematic | not met |
| comp_sigma_high | at most 0.75 LSB | 0.6391 LSB | fast_hot | +0.111 LSB | transistors (block decks run by the model bench): comparator and switches extracted, drivers schematic | met |
| comp_memory | at most 0.1 mV | 0.2109 mV | fast_hot | -0.111 mV | transistors (block decks run by the model bench): comparator and switches extracted, drivers schematic | not met |
| comp_drift | at most 0.1 mV | 0.007812 mV | tt | +0.0922 mV | transistors (block decks run by the model bench): comparator and switches extracted, drivers schematic | met |
| comp_wrong_decisions | at most 0 | 0 | tt | +0 | transistors (block decks run by the model bench): comparator and switches extracted, drivers schematic | met |
| comp_kick | at most 0.1 LSB | 0.264 LSB | fast_hot | -0.164 LSB | transistors (block decks run by the model bench): comparator and switches extracted, drivers schematic | not met |
<!-- rows:end -->

The offset row also fails at ff, 125 C, 1.08 V (fast transistors, hot, low supply), where stage 1's
gain is lowest; CI's three corners do not include it.

## Routed logic

The logic through the stock OpenROAD flow on ihp-sg13g2 (flow bench in the CI runs on 7f725aa and 0db6aca, the same figures):
377 cells and 512 plain fill cells (no decap cells) on a 140 x 140 um die, a 100 um core, 57 % used;
no routing violation (router DRC, antenna). OpenSTA on the routed block with the flow's extracted
parasitics and a 5 % derate, one Liberty corner at a time: worst setup slack +19.42 ns (slow) and
+19.76 ns (fast), worst hold slack +0.206 ns (slow) and +0.054 ns (fast); the worst setup path is
the 20 ns bound on the RST_N assertion, every clocked path has over 60 ns. The router skipped the
kit's LEF58 via-enclosure rules (DRT-0349), so the zero violations do not cover them, and the kit's
KLayout DRC was not run on the routed GDS; slow and fast share the one RC rule set the platform has.

| Logic at the typical Liberty | Routed | Synthesis (added by the pd and power rows) |
|---|---|---|
| power, 20 conversions of activity (uW) | 14.72 | 11.26 |
| leakage (nA) | 55.2 | 43.3 |
| cells | 377 (+ 512 fill) | 252 |

The routed power is over the architecture's 12 uW line for the logic (the clock tree: 0.39 to
3.42 uW for the clock group); with it the power row would be about 16.6 uW (limit 30) and the
power-down current about 61.7 nA (limit 100).

## Plots

Made by `make plots` (python/ladse/plots.py); each names the bench run whose parameters it used.

- docs/ladse_noise_hist.png: output at zero input, plain code against estimated (model, tt).
- docs/ladse_spectrum.png: the -1 dBFS spectrum of DOUT/8 (model, tt, one sample's capacitor draws).
- docs/ladse_inl_dnl.png: DNL and INL of the plain code from a ramp of 64 inputs a code (model,
  noise off, the same sample's draws).
- docs/ladse_estimator_map.png: worst noise and gain against the comparator's sigma for the four
  tables (ideal SAR with kT/C; docs/estimator_map.txt).
- docs/ladse_comp.png, docs/ladse_bootsw.png: the drawn comparator and switch (`make layout-png`).
