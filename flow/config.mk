# ==== config.mk ===================================================================================
# stock OpenROAD flow settings of the converter's logic
# ==================================================================================================

export DESIGN_NAME     = sadc_logic
export DESIGN_NICKNAME = sadc_logic
export PLATFORM        = sky130hd

# ---- sources -------------------------------------------------------------------------------------
export VERILOG_FILES      = $(SADC_ROOT)/rtl/sadc_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SADC_ROOT)/flow/sadc_logic.sdc

# ---- clock ---------------------------------------------------------------------------------------
# the SDC reads SADC_PERIOD_NS too; ABC maps for the same clock, in ps
export SADC_PERIOD_NS         ?= 62.5
export ABC_CLOCK_PERIOD_IN_PS  = $(shell awk 'BEGIN {print $(SADC_PERIOD_NS) * 1000}')

# ---- corners -------------------------------------------------------------------------------------
# ss at -40 C and 1.60 V is the comparator's worst corner too; ff at -40 C and 1.95 V is the
# fastest view inside the supply range.
HD_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement ---------------------------------------------------------------------
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# Ports leave through buf_2, the output stage that the analog benches assume. The stock choice
# was clkdlybuf4s15_1, whose 0.42 ns edge at 20 fF is twice as slow.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ---- clock tree ----------------------------------------------------------------------------------
# The stock clkbuf_16 tree took half of the logic's power for 48 sinks.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# ---- timing repair -------------------------------------------------------------------------------
# The tree is built with the SDC's port budgets still ideal, so the repair after it runs in the
# post-CTS hook, once the SDC has been read again against the built tree.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SADC_ROOT)/flow/post_cts.tcl
export SADC_SDC               = $(SDC_FILE)
export TNS_END_PERCENT        = 100

# ---- machine -------------------------------------------------------------------------------------
export NUM_CORES = 2
