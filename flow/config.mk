# rx_logic through the stock ORFS flow for ASAP7
export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

export VERILOG_FILES = $(MOORI_ROOT)/rtl/rx_prbs_pkg.sv $(MOORI_ROOT)/rtl/rx_checker.sv \
                       $(MOORI_ROOT)/rtl/rx_cdr.sv \
                       $(MOORI_ROOT)/rtl/rx_train.sv $(MOORI_ROOT)/rtl/rx_regs.sv \
                       $(MOORI_ROOT)/rtl/rx_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MOORI_ROOT)/flow/rx_logic.sdc

# Synthesis maps at the slow corner; timing repair sees both
export CORNER = WC
export CORNERS = slow fast

export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# The flow reads ABC's delay target from the SDC's first period, which here is a Tcl variable.
# The word domain holds nearly all the logic, so ABC aims at its period.
export ABC_CLOCK_PERIOD_IN_PS = 2000

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# A site of space beside each cell, two while placing, cut the router's pin access from about
# a minute to seconds
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export FASTROUTE_TCL = $(MOORI_ROOT)/flow/fastroute.tcl

# Hold is repaired 10 ps past zero, so that the sign-off corners run one at a time keep it
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 5

# The tree changes the capture latency that the port budgets count on, so the SDC is read again
# once the tree exists and only then is timing repaired
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(MOORI_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(MOORI_ROOT)/flow/post_cts.tcl
export MOORI_SDC = $(SDC_FILE)

# Stage reports and the IR-drop analysis are left out to keep the flow short. The flow script
# times the routed layout itself, one corner at a time.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
