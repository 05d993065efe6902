* Test data: circuits/ladse_comp.sp as of the drawn second cut (commit f5d7adc), copied for tests/test_offset_parts.py
* ladse_comp double-tail comparator
.subckt ladse_comp INP INN CLK OUTP OUTN VDD VSS
* make the clocks
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    $ drives the stage-2 tail and CLKD, ~6 fF
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    $ ~0.1 ns edge is plenty
XMDP CLKD CLKB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1     $ weak: precharge opens ~0.5 ns after the tail; 1 um (was 2) for CLKD's drawn 2 fF
XMDN CLKD CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ fast: precharge back on at once in reset
* stage 1 and stage 2, each its own subcircuit: comp_noise runs .noise on these very devices
XS1 INP INN CLK CLKD DP DN VDD VSS ladse_comp_s1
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

* ladse_comp_s1 stage 1: NMOS pair, DP/DN precharged while CLKD is low
.subckt ladse_comp_s1 INP INN CLK CLKD DP DN VDD VSS
XMT  S   CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1      $ tail: S falls in ~0.5 ns, then < 20 mV drop
XM1  DN  INP S   VSS sg13_lv_nmos w=1u l=6u ng=1          $ 6 um2: 2.2 mV pair offset by the cards
XM2  DP  INN S   VSS sg13_lv_nmos w=1u l=6u ng=1          $ same; gm/Id 5 to 10 over corners, ~0.7 fF on D
XMR1 DN  CLKD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ precharge: least drain on D
XMR2 DP  CLKD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ same
.ends

* ladse_comp_s2 stage 2: latch with a clocked PMOS tail, released by the D that falls first
.subckt ladse_comp_s2 DP DN CLKB XP XN VDD VSS
XMT2 T2  CLKB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1       $ weak tail, ~10 uA: triggers once D has fallen ~0.6-0.9 V
XMP3 XN  XP  T2  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1      $ latch
XMP4 XP  XN  T2  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMN3 XN  XP  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMN4 XP  XN  VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XMR3 XN  DP  VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1      $ D sense: 0.2 um2, 12 mV / A1 against ~2 fF on D
XMR4 XP  DN  VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1      $ same
.ends
