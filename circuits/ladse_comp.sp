* ladse_comp: double-tail dynamic comparator (Schinkel type) for the Ladse SAR ADC, IHP SG13G2 lv.
* Pins: INP INN  comparator inputs (capacitor-array top plates, CM 0.5 V, floating 2.2 pF each)
*       CLK      high = evaluate, low = reset (from a kit NOR2: chip clock low -> evaluate)
*       OUTP OUTN both LOW in reset; OUTP goes high if V(INP) > V(INN), else OUTN (drive an SR latch)
*       VDD VSS  1.08..1.32 V
* Stage 1 (ladse_comp_s1 below): NMOS pair, clocked NMOS tail, PMOS precharge of DP/DN. At 0.5 V CM an
*   NMOS pair keeps 0.15 V over VT at ss -40 C (a PMOS pair at 1.08 V sits in weak inversion there).
*   The precharge opens ~0.5 ns after the tail closes (CLKD, a slow inverter): the long pair's channel
*   charge is then drawn from VDD, not from the few-fF DP/DN nodes (else DP/DN overshoot VDD by 0.5 V).
* Stage 2: latch with clocked PMOS tail; MR3/MR4 (gates on DP/DN) hold the latch nodes low in reset
*   and release the side whose D falls first. Sized for offset: its mismatch over the first stage's gain
*   (about 6) is the larger part of the offset.
* Output: two small inverters a side isolate the latch nodes from the SR latch (its state-dependent
*   input capacitance would otherwise be a memory of the previous decision).
.subckt ladse_comp INP INN CLK OUTP OUTN VDD VSS
* ---- clocks
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    $ CLKB drives the stage-2 tail and CLKD (~6 fF)
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    $ edge of ~0.1 ns is plenty
XMDP CLKD CLKB VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1     $ weak pull-up: precharge opens ~0.5 ns after the tail turns on
XMDN CLKD CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ fast pull-down: precharge back on at once in reset
* ---- stage 1 (own subcircuit so that the noise bench runs .noise on the very same devices)
XS1 INP INN CLK CLKD DP DN VDD VSS ladse_comp_s1
* ---- stage 2 (latch nodes XP/XN start low; the side whose D falls first is released first and rises)
XMT2 T2  CLKB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1       $ weak tail (~10 uA): latch triggers late, when D has fallen ~0.5 V (stage-1 gain ~6)
XMP3 XN  XP  T2  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1      $ latch PMOS: L=0.3u for matching (sigma VT ~5 mV)
XMP4 XP  XN  T2  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1      $ same
XMN3 XN  XP  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1      $ latch NMOS: sigma VT ~10 mV, divided by stage-1 gain
XMN4 XP  XN  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1      $ same
XMR3 XN  DP  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1      $ D-sensing device: 0.25 um2 (7.8 mV) vs its ~3 fF load on D (noise)
XMR4 XP  DN  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1      $ same
* ---- output buffers (XP high -> OUTP high)
XMB1P YP  XP  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    $ small: ~0.5 fF on the latch node, same on both sides
XMB1N YP  XP  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2P OUTP YP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1    $ drives one NOR2 input (~2 fF) in < 0.3 ns
XMB2N OUTP YP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3P YN  XN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB3N YN  XN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB4P OUTN YN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB4N OUTN YN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* ---- estimated wiring (compact core)
XCW3 XP VSS cparasitic c=0.5f
XCW4 XN VSS cparasitic c=0.5f
.ends

* Stage 1 of ladse_comp: clocked NMOS pair, DP/DN precharged to VDD while CLKD is low.
.subckt ladse_comp_s1 INP INN CLK CLKD DP DN VDD VSS
XMT  S   CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1      $ tail: S falls in ~0.5 ns (channel charge spread in time), then < 20 mV drop
XM1  DN  INP S   VSS sg13_lv_nmos w=0.7u l=8u ng=1        $ pair: 5.6 um2 -> 2.3 mV pair offset; Vov ~0.25 V (strong inversion, gm/Id ~7)
XM2  DP  INN S   VSS sg13_lv_nmos w=0.7u l=8u ng=1        $ same; its drain-bulk charge (~2 fF) is most of the D capacitance
XMR1 DN  CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    $ precharge: sinks the pair's channel charge while CLKD is late
XMR2 DP  CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    $ same
XCW1 DP VSS cparasitic c=0.3f                             $ estimated wiring
XCW2 DN VSS cparasitic c=0.3f
.ends
