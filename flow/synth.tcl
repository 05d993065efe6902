# Synthesis of the conversion control to the kit's standard cells (yosys -c), for OpenSTA's power and
# leakage figures in the pd and power benches. Environment: LIB (typical Liberty), OUT (netlist).
# The clock gates map to the kit's sg13g2_lgcp_1 (rtl/ladse_cg.sv under SYNTHESIS).
yosys -import
set lib $::env(LIB)
read_liberty -lib $lib
read_slang -DSYNTHESIS rtl/ladse_ctrl.sv rtl/ladse_cg.sv rtl/ladse_table.sv --top ladse_ctrl
synth -top ladse_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUT)
