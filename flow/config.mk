# Canlume logic flow configuration
# CANLUME_ROOT is set by flow/run_flow.py.
export DESIGN_NAME = canlume_logic
export DESIGN_NICKNAME = canlume_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(CANLUME_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CANLUME_ROOT)/flow/constraint.sdc

# Synthesis period for ABC, the fb clock's
# The flow reads it from the SDC's first -period, which names a Tcl variable there and gave ABC 0 ps.
export ABC_CLOCK_PERIOD_IN_PS = 5500

# Both sign-off corners of the kit's cells, repaired together
export CORNERS = slow fast

# A small block: the power ring wants a core of 100 um or more
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold repaired with margin, since the flow and the report see both corners in one session
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(CANLUME_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CANLUME_ROOT)/flow/fastroute.tcl

# Fill cells alone: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One seed, for a run that repeats
export OR_SEED = 1
