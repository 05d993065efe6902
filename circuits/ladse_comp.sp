* ladse_comp: double-tail dynamic comparator for the Ladse SAR ADC, IHP SG13G2 lv.
* Pins: INP INN  comparator inputs (capacitor-array top plates, CM 0.5 V, floating 2.2 pF each)
*       CLK      high = evaluate, low = reset (from a kit NOR2: chip clock low -> evaluate)
*       OUTP OUTN both LOW in reset; OUTP goes high if V(INP) > V(INN), else OUTN (drive an SR latch)
*       VDD VSS  1.08..1.32 V
* Deliberately noisy (Ladse architecture, section 3): sigma = 0.55 LSB at the converter input at tt.
* To first order sigma^2 = 4kT gamma/(A1 C_D) + 2kT/(A1^2 C_D), A1 = (gm/Id) x dV_trig the stage-1
* gain at the latch trigger, C_D the stage-1 output node; stage 2's offset is its pair figure / A1.
* benches/comp_noise.sp (schematic, estimate from .noise): A1 6.3 / 6.4 / 5.4 and C_D 4.1 / 4.2 /
* 4.3 fF at slow_cold / tt / fast_hot.
* Stage 1 (ladse_comp_s1 below): NMOS pair, clocked NMOS tail, PMOS precharge of DP/DN. At 0.5 V CM an
*   NMOS pair keeps 0.15 V over VT at ss -40 C (a PMOS pair at 1.08 V sits in weak inversion there).
*   The precharge opens ~0.5 ns after the tail closes (CLKD, a slow inverter): the pair's channel
*   charge is then drawn from VDD, not from the few-fF DP/DN nodes.
* Stage 2 (ladse_comp_s2 below): latch with clocked PMOS tail; MR3/MR4 (gates on DP/DN) hold the latch
*   nodes low and release the side whose D falls first. It triggers when D has fallen to about VTn,
*   a fall that grows with VDD and as VTn drops: A1 is largest at fast_hot, against sigma's rise with
*   kT and with the pair's falling gm/Id there (a PMOS-input stage 2, tried, does the opposite).
* Output: two small inverters a side isolate the latch nodes from the SR latch (its state-dependent
*   input capacitance would otherwise be a memory of the previous decision).
.subckt ladse_comp INP INN CLK OUTP OUTN VDD VSS
* ---- clocks
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    $ CLKB drives the stage-2 tail and CLKD (~6 fF)
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    $ edge of ~0.1 ns is plenty
XMDP CLKD CLKB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1     $ weak pull-up: precharge opens ~0.5 ns after the tail turns on;
*                                                           1 um (was 2) for CLKD's drawn wiring (2.0 fF in the sixth cut):
*                                                           extracted, CLKD crosses VDD/2 0.61 ns after CLK at slow_cold
*                                                           (the unwired 2 um device: 0.55 ns)
XMDN CLKD CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ fast pull-down: precharge back on at once in reset
* ---- stage 1 (own subcircuit so that the noise bench runs .noise on the very same devices)
XS1 INP INN CLK CLKD DP DN VDD VSS ladse_comp_s1
* ---- stage 2 (own subcircuit: the noise bench runs .noise on its very devices too)
XS2 DP DN CLKB XP XN VDD VSS ladse_comp_s2
* ---- output buffers (XP high -> OUTP high)
XMB1P YP  XP  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    $ small: ~0.5 fF on the latch node, same on both sides
XMB1N YP  XP  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2P OUTP YP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1    $ drives one NOR2 input (~2 fF) in < 0.3 ns
XMB2N OUTP YP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3P YN  XN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB3N YN  XN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB4P OUTN YN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB4N OUTN YN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* Stage 1 of ladse_comp: clocked NMOS pair, DP/DN precharged to VDD while CLKD is low.
.subckt ladse_comp_s1 INP INN CLK CLKD DP DN VDD VSS
XMT  S   CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1      $ tail: S falls in ~0.5 ns (channel charge spread in time), then < 20 mV drop
XM1  DN  INP S   VSS sg13_lv_nmos w=1u l=6u ng=1          $ pair: 6 um2 -> 2.2 mV by the cards (5.5 mV um); at 0.5u/7u 30 samples gave ~8 mV um
XM2  DP  INN S   VSS sg13_lv_nmos w=1u l=6u ng=1          $ same; Vgs ~0.49 V, gm/Id 5 to 10 over corners; drain ~0.7 fF of C_D
XMR1 DN  CLKD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ precharge: minimum drain on C_D; sinks the pair's channel charge while CLKD is late
XMR2 DP  CLKD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ same
.ends

* Stage 2 of ladse_comp: latch with a clocked PMOS tail; MR3/MR4 (gates on DP/DN) hold XP/XN low in reset
* and release the side whose D falls first (XP high when DN falls first). It triggers when D has fallen
* to about VTn: the fall grows with VDD and as VTn drops, so A1 is largest at fast_hot, where gm/Id is
* lowest and kT highest: the trigger works against sigma's drift over corners.
.subckt ladse_comp_s2 DP DN CLKB XP XN VDD VSS
XMT2 T2  CLKB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1       $ weak tail (~10 uA): latch triggers late, when D has fallen ~0.6-0.9 V (A1 5.4-6.4)
XMP3 XN  XP  T2  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1      $ latch PMOS
XMP4 XP  XN  T2  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1      $ same
XMN3 XN  XP  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1      $ latch NMOS
XMN4 XP  XN  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1      $ same
XMR3 XN  DP  VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1      $ D-sensing device: 0.2 um2 (12 mV pair offset, / A1 ~6) against its ~2 fF on D (noise)
XMR4 XP  DN  VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1      $ same
.ends
