# ladse_ctrl through the stock flow (ihp-sg13g2)
export DESIGN_NAME     = ladse_ctrl
export PLATFORM        = ihp-sg13g2
LADSE_ROOT            := $(abspath $(dir $(DESIGN_CONFIG))/..)
LADSE_LIB             := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources: SYNTHESIS maps the clock gates to sg13g2_lgcp_1
export VERILOG_FILES      = $(LADSE_ROOT)/rtl/ladse_ctrl.sv $(LADSE_ROOT)/rtl/ladse_cg.sv \
                            $(LADSE_ROOT)/rtl/ladse_table.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D SYNTHESIS
export SDC_FILE           = $(LADSE_ROOT)/flow/ladse_ctrl.sdc
export ABC_AREA           = 1

# corners: the kit's Liberty (0.1.4), not the platform's older copy (0.1.3)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LADSE_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LADSE_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LADSE_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan: 140 um die, 100 um core 20 um inside it (the power ring needs both)
export DIE_AREA    = 0 0 140 140
export CORE_AREA   = 20 20 120 120
export MAKE_TRACKS = $(LADSE_ROOT)/flow/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2   # buf_8 leaves cost 1.4 uW more at 6.4 MHz

# repair: slow and fast at once (the SDC carries the derate), hold with a small margin
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# route
export FASTROUTE_TCL = $(LADSE_ROOT)/flow/fastroute.tcl
export OR_SEED       = 7

# fill: plain fill cells only; decap cells leak into the power-down budget
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

export NUM_CORES = 2
