export DESIGN_NAME = linebank_seq
export PLATFORM = ihp-sg13g2

# sources
export LINEBANK_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(LINEBANK_FLOW)/../rtl/linebank_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LINEBANK_FLOW)/linebank_seq.sdc

# the platform takes abc's period from a number after -period in the SDC, which this one lacks
export ABC_CLOCK_PERIOD_IN_PS = 20000

# the flow unsets SDC_FILE after synthesis, and the constraints are read again once the tree is built
export LINEBANK_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cells' grid, so they follow the technology's pitches
export MAKE_TRACKS = $(LINEBANK_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LINEBANK_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the port budgets count from the built tree's mean arrival, so timing is repaired only after the
# constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LINEBANK_FLOW)/post_cts.tcl

# a decap's devices would be in the layout but not in the written netlist
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
