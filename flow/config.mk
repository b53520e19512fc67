# ORFS configuration of one logic block, BLOCK, read from the project at PROJECT_ROOT
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = $(BLOCK)
export DESIGN_NICKNAME = $(BLOCK)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/$(BLOCK).sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/$(BLOCK).sdc
export BLOCK_SDC = $(SDC_FILE)

# The SDC names its period through a variable, which the flow's own search misses
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Yosys would otherwise put a buffer between each kept trim multiplexer and its pin
export SYNTH_INSBUF = 0

export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the tree, so the repair after it runs in POST_CTS_TCL
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/dont_touch.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# rst_n gates rds_ctrl's clock ahead of the budgets' reference pin, where report_checks -from never
# ends. flow/sta.tcl reports the timing instead.
export SKIP_REPORT_METRICS = 1

export OR_SEED = 1
