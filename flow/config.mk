# column_fsm through the stock ihp-sg13g2 flow, started by flow/flow.sh
export DESIGN_NAME = column_fsm
export DESIGN_NICKNAME = column_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MOORBUS_ROOT)/rtl/column_fsm.sv
export SDC_FILE = $(MOORBUS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Outputs leave from their joining gate without a port buffer, which would
# take 0.18 ns of the 1 ns output budget at slow
export BUFFER_PORTS_ARGS = -inputs

# The power grid stops on a smaller core (PDN-0185)
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.30

# Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
