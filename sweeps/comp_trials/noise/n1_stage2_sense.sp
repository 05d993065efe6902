* ladse_comp double-tail comparator
.subckt ladse_comp INP INN CLK OUTP OUTN VREF PD VDD VSS
* make the clocks
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    $ drives the stage-2 tail and CLKD, ~6 fF
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    $ ~0.1 ns edge is plenty
XMDP CLKD CLKB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1     $ weak: precharge opens ~0.5 ns after the tail; 1 um (was 2) for CLKD's drawn 2 fF
XMDN CLKD CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ fast: precharge back on at once in reset
* stage 1 and stage 2, each its own subcircuit: comp_noise runs .noise on these very devices
XS1 INP INN CLK CLKD DP DN VREF PD VDD VSS ladse_comp_s1
XS2 DP DN CLKB XP XN VDD VSS ladse_comp_s2
* buffer the latch nodes from the SR latch (XP high -> OUTP high)
XMB1P YP  XP  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    $ small: ~0.5 fF on the latch node, same both sides
XMB1N YP  XP  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2P OUTP YP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1    $ one NOR2 input (~2 fF) in < 0.3 ns
XMB2N OUTP YP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3P YN  XN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB3N YN  XN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB4P OUTN YN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB4N OUTN YN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* ladse_comp_s1 stage 1: NMOS pair, DP/DN precharged while CLKD is low, tail limited by a mirror
.subckt ladse_comp_s1 INP INN CLK CLKD DP DN VREF PD VDD VSS
* bias the limiter: I_R set by a long NMOS at Vgs = VREF, which falls toward hot (mobility)
XMEP EN  PD  VREF VREF sg13_lv_pmos w=0.15u l=0.13u ng=1  $ EN = VREF while PD is low; off in power-down
XMEN EN  PD  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB1 VP  VP  VREF VREF sg13_lv_pmos w=0.3u l=1u ng=1      $ diode for the copy into VB
* set I_R: 0.15u/60u drawn as six 10 um devices in series (one gate), ~0.26 uA at tt, 0.21 to 0.40 over corners and -40..125 C
XMB2A VP  EN  R1  VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB2B R1  EN  R2  VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB2C R2  EN  R3  VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB2D R3  EN  R4  VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB2E R4  EN  R5  VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB2F R5  EN  VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB3 VB  VP  VREF VREF sg13_lv_pmos w=0.3u l=1u ng=1      $ 1:1 copy
XMB4 VB  VB  VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1        $ diode
XMBD VB  PD  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1    $ VB to VSS in power-down
XCB  VB  VSS cap_cmim w=11u l=11u                        $ ~180 fF holds VB against the tail's kick (8u: 20 mV p-p at fast_hot)
* limit the tail: switch on top, so the limiter's drain N stays near VSS in both phases
XMT  S   CLK N   VSS sg13_lv_nmos w=0.6u l=0.5u ng=1      $ switch: half the drop of 0.3u at slow_cold
XML  N   VB  VSS VSS sg13_lv_nmos w=4.5u l=1u ng=1        $ 15 of the diode: pair 2.4 uA at fast_hot, 2.36 at slow_cold; triode
XMK  N   G   VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1      $ switch for the first ~1 ns: S slews at once
XMGP G   CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1     $ G high in reset
XMGN G   CLK VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1       $ weak: G falls ~1 ns after CLK
* integrate
XM1  DN  INP S   VSS sg13_lv_nmos w=1u l=6u ng=1          $ 6 um2: 2.2 mV pair offset by the cards
XM2  DP  INN S   VSS sg13_lv_nmos w=1u l=6u ng=1          $ same; gm/Id 5 to 10 over corners, ~0.7 fF on D
XMR1 DN  CLKD VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1    $ precharge: narrowest; 4x length for its clamp's mismatch (stage-2 trial c5)
XMR2 DP  CLKD VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1    $ same
.ends

* ladse_comp_s2 stage 2: latch with a clocked PMOS tail, released by the D that falls first
.subckt ladse_comp_s2 DP DN CLKB XP XN VDD VSS
XMT2 T2  CLKB VDD VDD sg13_lv_pmos w=0.45u l=0.5u ng=1    $ 3x the W/L of 0.3u/1u: trigger at a higher D (c5)
XMP3 XN  XP  T2  VDD sg13_lv_pmos w=0.6u l=1.2u ng=1      $ latch: 4x area, about twice the overdrive: ~1/4 of its offset at D (c5)
XMP4 XP  XN  T2  VDD sg13_lv_pmos w=0.6u l=1.2u ng=1      $ same
XMN3 XN  XP  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMN4 XP  XN  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMR3 XN  DP  VSS VSS sg13_lv_nmos w=0.2u l=0.4u ng=1      $ D sense: 0.2u for half the gate on D and a trigger ~0.07 V higher; 0.08 um2, 0.4u for ~0.3 fF less
XMR4 XP  DN  VSS VSS sg13_lv_nmos w=0.2u l=0.4u ng=1      $ same
.ends
