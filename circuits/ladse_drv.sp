* ladse_drv: bottom-plate driver of one CDAC group (one per group and side, 22 in the macro).
* Pins: BOT  the group's bottom plate
*       SIN  common input node after the bootstrapped main switch (VINP or VINN side)
*       VG   bootstrapped gate: VIN+VDD while tracking, 0 in hold
*       D    code bit (1: BOT to VREF, 0: BOT to VSS) from a kit buffer
*       EN   driver enable (low: tracking, both reference devices off) from a kit buffer
*       VREF reference rail (1.0 V), source of the P reference device
*       VDD, VSS supply of the gate logic; VSS is also the N reference device's source
* EN low : PG = VDD, NG = 0 (both reference devices off); BOT follows SIN through the
*          sampling leg while VG is high.
* EN high: D = 1 -> PMOS on (BOT = VREF); D = 0 -> NMOS on (BOT = VSS).
* Break-before-make: PG may fall only when NG is low (NGB high), NG may rise only when
*   PG is high (PGB low); each detection inverter is skewed so it switches only when
*   the device it watches is well off (see below).  No crowbar path VREF -> VSS.
*
* Parameters (per group; all W scale by parameter, no m=):
*   wp, ngp : P reference device width and fingers
*   wn, ngn : N reference device width and fingers
*   ws, ls, ngs : sampling leg width, length and fingers
* Defaults are the MSB group's (B9, 512 units, 1.09 pF + 0.34 pF wire).
* Sizes used for the groups (C = units x (2.13 fF + 0.65 fF wire) + 6 fF route;
* tau = leg Ron x C at tt, SIN = 0.5 V, from bench drv_ron):
*   group units  wp     wn     ws     ls      tau (ps)
*   B9    512    2u     1u     4u     0.13u   253
*   B8    256    1u     0.5u   2u     0.13u   269
*   B7    128    0.5u   0.3u   1.1u   0.13u   261
*   B6     64    0.3u   0.3u   0.6u   0.13u   259
*   B5     32    0.3u   0.3u   0.3u   0.13u   270
*   B4     16    0.3u   0.3u   0.15u  0.2u    255
*   B3      8    0.3u   0.3u   0.15u  0.37u   250
*   B2      4    0.3u   0.3u   0.15u  0.64u   255
*   B1      2    0.3u   0.3u   0.15u  0.95u   252
*   B0, BD  1    0.3u   0.3u   0.15u  1.3u    260
*   (the narrow legs gain at slow_cold: spread 1.7 there, all tau <= 0.46 ns, far
*   below the main switch's ~4 ns, which sets the tracking time)
* Reference devices: the kit's lv PMOS at |Vgs| = VREF = 1.0 V is 2.8 kOhm x um and
*   the lv NMOS at Vgs = 1.08 V is 0.86 kOhm x um (ss, -40 C, 10 mV across).  The MSB
*   group (~1.0-1.4 pF effective) must reach 0.2 mV of a 1 V step in 60 ns (8.5 tau,
*   tau <= 7 ns, R <= ~5 kOhm): wp = 2u (1.44 kOhm at slow_cold, 1.27 k at tt) and
*   wn = 1u (0.86 / 0.70 kOhm) leave ~3x margin for the saturated start and the
*   logic delay.  Smaller groups scale W with their units down to 0.3 um (their
*   settling is then far faster).
* Sampling leg: lv NMOS at Vgs = VDD; the MSB's 4u/0.13u is 177 Ohm (SIN 0.5 V) and
*   195 Ohm (SIN 1.0 V) at tt, 220 / 257 Ohm at slow_cold.  Every group's W/L follows
*   its C so that Ron x C is the same (equal tracking time constants); below 0.3u,
*   W stays at the 0.15u minimum and L grows instead (calibrated in drv_ron: narrow
*   devices are stronger than W/L predicts).  Gate load on VG per side: sum W x L
*   = 1.75 um2 (sum W 8.9 um), about 25-30 fF with overlaps: the bootstrap's load.

.subckt ladse_drv BOT SIN VG D EN VREF VDD VSS
+ wp=2u ngp=1 wn=1u ngn=1 ws=4u ls=0.13u ngs=1

* --- reference devices ---
* P: source and n-well at VREF (no body effect; BOT never exceeds VREF, so the
*    drain junction stays reverse biased); gate PG swings 0..VDD, so with PG = VDD
*    its Vgs = +0.1..0.3 V: firmly off.
XMP BOT PG VREF VREF sg13_lv_pmos w={wp} l=0.13u ng={ngp}
* N: source at VSS, gate NG 0..VDD.
XMN BOT NG VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}

* --- sampling leg: SIN -> BOT while VG is high (gate VIN+VDD: Vgs = VDD) ---
XMS BOT VG SIN VSS sg13_lv_nmos w={ws} l={ls} ng={ngs}

* --- gate logic, supplied from VDD (minimum-area logic, same for every group) ---
* ENB = not EN
XIEP ENB EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XIEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* PG = NAND3(EN, D, NGB): low (P on) only for EN = D = 1 with NG already low.
* Pull-down: three 0.6u in series drive the 2u PMOS gate (~5 fF) in ~0.1 ns;
* NGB's device next to the output since it arrives last on a make.
XPG1 PG EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPG2 PG D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPG3 PG NGB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XNG3 PG NGB na1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNG2 na1 D na2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNG1 na2 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* NG = NOR3(ENB, D, PGB): high (N on) only for EN = 1, D = 0 with PG already high.
* Pull-up: three 0.9u PMOS in series (~0.3u equivalent) for the 1u NMOS gate (~2.5 fF);
* PGB's device next to the output since it arrives last on a make.
XPN1 np1 ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XPN2 np2 D np1 VDD sg13_lv_pmos w=0.9u l=0.13u
XPN3 NG PGB np2 VDD sg13_lv_pmos w=0.9u l=0.13u
XNN1 NG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNN2 NG D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNN3 NG PGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* PGB = not PG, skewed high (strong P, weak long N): PGB falls, and so lets NG rise,
*   only once PG is near VDD, i.e. the P device (source at VREF = 1.0 V) is off.
XIPP PGB PG VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIPN PGB PG VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* NGB = not NG, skewed low (strong N, weak long P): NGB rises, and so lets PG fall,
*   only once NG is near 0, i.e. the N device is off.
XINP NGB NG VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XINN NGB NG VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ladse_drv
