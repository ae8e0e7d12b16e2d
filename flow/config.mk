export DESIGN_NAME     = kusnap_cal
export DESIGN_NICKNAME = kusnap_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(KUSNAP_ROOT)/rtl/kusnap_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KUSNAP_ROOT)/flow/constraint.sdc
export KUSNAP_SDC         = $(SDC_FILE)

# the sdc gives the period through a variable, which abc does not read
export ABC_CLOCK_PERIOD_IN_PS = 31250

# radio domain at 1.8 V +/- 10 %: slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
# spread within the same die: at 0.55 detailed routing took 9 of the flow's 13 minutes clearing a few
# lingering violations, at 0.45 the whole flow takes about 6
export PLACE_DENSITY    = 0.45

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# port budgets need the built tree, so timing is repaired after the sdc is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KUSNAP_ROOT)/flow/post_cts.tcl
