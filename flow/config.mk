FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = channel_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps with the typical Liberty file, where the cells are about twice as fast as at the slow corner that
# the flow closes, so it is given half the period.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Wide OR and NOR gates, and the gates that put three or four p-channel devices in series, take 0.7 to 1.2 ns
# at the slow corner, where ABC, which sees only the typical corner, takes them for fast ones.
export DONT_USE_CELLS += sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* \
  sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__nor3_* sky130_fd_sc_hd__nor3b_* \
  sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* sky130_fd_sc_hd__o41ai_* \
  sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__a2111o_* sky130_fd_sc_hd__o311ai_* \
  sky130_fd_sc_hd__o311a_* sky130_fd_sc_hd__maj3_*

# Adders mapped onto the kit's full-adder cells form ripple chains of about 1 ns a bit at the slow corner, which
# repair cannot shorten, so they are left to ABC.
export ADDER_MAP_FILE :=

# CORNERS
# The stock flow repairs only the corners that it is given, so both extremes go in.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair aims 0.2 ns above the setup limit, which routing took back in earlier runs.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# A site of space beside each cell eases routing on met1, where the detailed router's first pass leaves most of
# its violations. With it the rows are about 40 % full, which leaves room for the buffers that repair adds after
# global routing. At 35 % utilisation the global router met a congested cell there.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Pins on the right edge met the supply grid's met3 there, in spacing violations that the detailed router could
# not clear, so that edge takes no pins, and the pins stand at least 4 um apart.
export PLACE_PINS_ARGS = -min_distance 4 -exclude right:*

# CLOCK TREE
# The tree runs at 250 MHz through every event, so it is built of small buffers and without the dummy loads
# that balance it, which drew about a third of the clock power.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# ROUTING
# The global router has found every pin's access already, so the detailed router reuses it.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 1 -verbose 1
