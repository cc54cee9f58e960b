export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_logic.sv
export SDC_FILE = $(DESIGN_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# maps the platform's OPENROAD_CLKGATE onto sg13g2_lgcp_1; without it the gate passes the clock
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan and placement. a dense block keeps the clock wires short, which are a third of
# the clock tree's power
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# the Liberty fanout limit of 8 binds the clock tree too. on the 147 um die a buffer every
# 100 um still keeps every clock pin within it
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# 8 MHz needs no stronger drive than the smallest buffer
export CTS_BUF_LIST = sg13g2_buf_1
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 42
