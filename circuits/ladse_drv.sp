* ladse_drv: bottom-plate driver of one CDAC group (one per group and side, 20 in the macro).
* ladse_drv_out: its output stage alone (P and N reference devices, sampling leg), which the
* macro also uses, with no gate logic, for each dummy unit: the code never moves a dummy (P dummy
* at VSS, N dummy at VREF whenever EN is high), so its gates come straight from the side's shared
* enable nets or a rail (P dummy: PG = VDD, NG = EN; N dummy: PG = ENB, NG = VSS), sizes as B0's;
* the unused device stays so that the dummy's plate carries B0's junctions.
* Pins: BOT  the group's bottom plate
*       SIN  common input node after the bootstrapped main switch (VINP or VINN side)
*       VG   bootstrapped gate: VIN+VDD while tracking, 0 in hold
*       D    code bit (1: BOT to VREF, 0: BOT to VSS): the logic's pin (P side) or a kit
*            inverter (N side, the complement)
*       PG, NG  (ladse_drv_out) the reference devices' gates
*       EN   driver enable (low: tracking, both reference devices off), ENB its complement;
*            both shared by all 22 drivers (two kit inverters in circuits/ladse.sp)
*       VREF reference rail (1.0 V), source of the P reference device
*       VDD, VSS supply of the gate logic; VSS is also the N reference device's source
* EN low : PG = VDD, NG = 0 (both reference devices off); BOT follows SIN through the
*          sampling leg while VG is high.
* EN high: D = 1 -> PG = 0, P on (BOT = VREF); D = 0 -> NG = VDD, N on (BOT = VSS).
*
* Gate logic: 6 transistors, two 3-device gates with the enable brought in on a source.
*   PG = NAND(EN, D): pull-ups PMOS(D) and PMOS(EN) from VDD; pull-down NMOS(D) to ENB.
*   NG = NOR(ENB, D): pull-up PMOS(D) from EN; pull-downs NMOS(D) and NMOS(ENB) to VSS.
*   Every state is driven to a full rail (no pass device leaves a gate at a threshold
*   from its level): EN = 0 holds PG at VDD through PMOS(EN) and NG at 0 through NMOS(ENB).
* Break-before-make without detection inverters: each gate is skewed so the reference
*   device it drives turns off fast and on slowly.  PG: strong pull-up (P off), weak long
*   pull-down (P on); NG: strong pull-down (N off), weak long pull-up (N on).  On a code
*   change both gates see the same D edge: the turn-off is quick (est. about 0.05 ns) and the
*   other gate moves slowly (est. 0.3 to 1 ns), and the skewed ratios put PG's switching
*   point high in D's swing and NG's low, so the order holds for slow D edges too (drv_settle
*   drives the P side's D with 1 ns edges).  At EN on, D may change at the same edge (the SAR register is reloaded then);
*   the weak on-paths keep a short overlap of EN with the old D from moving a gate far.
*   drv_settle prints the peak current through both reference devices at once (crowbar):
*   0.2 / 0.1 / 5 nA at tt / slow_cold / fast_hot, leakage level.
*
* Parameters (per group; no m=):
*   wp : P reference device width      wn : N reference device width
*   ws, ls : sampling leg width and length
* Defaults are the MSB group's (B9, 512 units, 1.09 pF + 0.34 pF wire).
* Reference devices, matched impedance (design review R-4): the comparator's tail kick
*   pulls both top plates down together; each bottom plate follows through its driver's
*   on-resistance, one side on the P to VREF, the other on the N to VSS (the N array holds
*   the complement).  Equal Rp and Rn per group make the two bottom plates move alike, so
*   the kick stays common mode.  The kit's lv PMOS at |Vgs| = VREF = 1.0 V is about
*   2.5 kOhm x um at tt (2.8 at ss -40 C) and the lv NMOS at Vgs = VDD about 0.70 kOhm x um
*   (0.86 at ss, 1.08 V, -40 C), so wn is about 0.28 wp; narrow NMOS are stronger than W
*   predicts, so each wn is set from drv_ron (rp_bK, rn_bK), not from the ratio alone.
* Settling (architecture, section 3): the MSB group (~1.0-1.4 pF effective) must reach
*   0.2 mV of a 1 V step in 60 ns at slow_cold: 8.5 tau, tau <= 7 ns, R <= ~5 kOhm;
*   wp = 2u (1.27 kOhm at tt, 1.44 k at slow_cold) and wn = 0.65u (1.13 / 1.40 kOhm) settle
*   the MSB in 18.4 / 25.0 / 14.8 ns at tt / slow_cold / fast_hot (drv_settle; B8 20.0 / 26.6
*   / 15.4 ns), against 60.  Smaller groups halve W with their
*   units down to wn = 0.15u (the minimum width), where their settling is far faster; there
*   the narrow NMOS is 2.9 kOhm at tt (W alone predicts 4.7), so wp = 0.75u matches it.
* Rp/Rn over the corners: the NMOS loses more than the PMOS from slow_cold to fast_hot (drv_ron
*   with wn = 0.58u / wp = 0.8u: B9 0.90 / 1.00 / 0.77, B7..B0 0.97 / 1.05 / 0.76 at slow_cold /
*   tt / fast_hot), so wn is set about 12 % above the tt match to centre the spread.
*   group units  wp     wn     ws     ls      leg tau (ps, tt, SIN 0.5 V)
*   B9    512    2u     0.65u  4u     0.13u   253
*   B8    256    1u     0.33u  2u     0.13u   269
*   B7    128    0.75u  0.15u  1.1u   0.13u   261
*   B6     64    0.75u  0.15u  0.6u   0.13u   259
*   B5     32    0.75u  0.15u  0.3u   0.13u   270
*   B4     16    0.75u  0.15u  0.15u  0.2u    255
*   B3      8    0.75u  0.15u  0.15u  0.37u   250
*   B2      4    0.75u  0.15u  0.15u  0.64u   255
*   B1      2    0.75u  0.15u  0.15u  0.95u   252
*   B0, BD  1    0.75u  0.15u  0.15u  1.3u    260
* Sampling leg: lv NMOS at Vgs = VDD; the MSB's 4u/0.13u is 177 Ohm (SIN 0.5 V) and
*   195 Ohm (SIN 1.0 V) at tt, 220 / 257 Ohm at slow_cold.  Every group's W/L follows
*   its C so that Ron x C is the same (equal tracking time constants); below 0.3u,
*   W stays at the 0.15u minimum and L grows instead (calibrated in drv_ron: narrow
*   devices are stronger than W/L predicts).  Gate load on VG per side: sum W x L
*   = 1.75 um2 (sum W 8.9 um), about 25-30 fF with overlaps: the bootstrap's load.

.subckt ladse_drv_out BOT SIN VG PG NG VREF VSS
+ wp=2u wn=0.65u ws=4u ls=0.13u
* P: source and n-well at VREF (no body effect; BOT never exceeds VREF, so the
*    drain junction stays reverse biased); gate PG swings 0..VDD, so with PG = VDD
*    its Vgs = +0.1..0.3 V: firmly off.
XMP BOT PG VREF VREF sg13_lv_pmos w={wp} l=0.13u ng=1
* N: source at VSS, gate NG 0..VDD.
XMN BOT NG VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
* sampling leg: SIN -> BOT while VG is high (gate VIN+VDD: Vgs = VDD)
XMS BOT VG SIN VSS sg13_lv_nmos w={ws} l={ls} ng=1
.ends ladse_drv_out

.subckt ladse_drv BOT SIN VG D EN ENB VREF VDD VSS
+ wp=2u wn=0.65u ws=4u ls=0.13u

* --- reference devices and sampling leg ---
XO BOT SIN VG PG NG VREF VSS ladse_drv_out wp={wp} wn={wn} ws={ws} ls={ls}

* --- PG = NAND(EN, D), skewed: P off fast, on slowly ---
* strong pull-up: 0.6u PMOS (est. ~4 kOhm) lifts the MSB's PG (~5 fF) past VREF - |Vtp| in
*   a few tens of ps, so the P device is off before NG (weak pull-up below) has moved
XPGD PG D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* hold: PG at VDD while EN is low (tracking); minimum device, no speed needed
XPGE PG EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* weak pull-down to ENB: 0.15u/0.5u (est. ~25 kOhm against the pull-up's ~4 kOhm) puts
*   the switching point high and PG's fall after NG is down
XPGN PG D ENB VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* --- NG = NOR(ENB, D), skewed: N off fast, on slowly ---
* strong pull-down: 0.3u NMOS (est. ~2.5 kOhm) takes NG (MSB: ~1.5 fF) below Vtn in tens of ps
XNGD NG D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* hold: NG at 0 while EN is low; minimum device
XNGE NG ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* weak pull-up from EN: 0.15u/0.5u PMOS (est. ~80 kOhm) puts the switching point low and
*   NG's rise after PG is up
XNGP NG D EN VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
.ends ladse_drv
