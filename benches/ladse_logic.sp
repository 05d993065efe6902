* ladse_logic ladse_ctrl in d_cosim
.subckt ladse_logic CLK RST_N PD SS1 SS0 CMP TRK_TOP TRK_IN DRV_EN CMP_EN_N
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ O12 O11 O10 O9 O8 O7 O6 O5 O4 O3 O2 O1 O0
+ R9 R8 R7 R6 R5 R4 R3 R2 R1 R0 DRDY
* bridges: 100 ps delays (a flip-flop's clock-to-Q ~150 ps), 200 ps edges, thresholds at VDD/2
.model ladse_lin adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
* before the logic's first event its outputs are unknown: out_undef gives its reset levels
* (CMP_EN_N high, the rest low), so the operating point is the idle state
.model ladse_lout dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p
.model ladse_lout1 dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=200p t_fall=200p
.model ladse_ctrl_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ladse_ctrl.vvp"] delay=100p
AIN [CLK RST_N PD SS1 SS0 CMP] [dclk drst dpd dss1 dss0 dcmp] ladse_lin
ACTL [dclk drst dpd dss1 dss0 dcmp]
+ [dtt dti den dcen dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+  dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 ddrdy] ladse_ctrl_vl
AOUT1 [dcen] [CMP_EN_N] ladse_lout1
AOUT [dtt dti den dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+  dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 ddrdy]
+ [TRK_TOP TRK_IN DRV_EN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+  O12 O11 O10 O9 O8 O7 O6 O5 O4 O3 O2 O1 O0
+  R9 R8 R7 R6 R5 R4 R3 R2 R1 R0 DRDY] ladse_lout
.ends ladse_logic
