# ORFS configuration of tousar_sar on sky130hd (run through flow/run.sh)

FLOW_SOURCE  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
KIT_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tousar_sar
export PLATFORM    = sky130hd

# The flow takes the synthesised netlist of make logic in place of its own synthesis, and
# the benches simulate the routed netlist that it writes from it.
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/tousar_sar.sv
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/tousar_sar.v
export SDC_FILE            = $(FLOW_SOURCE)/tousar_sar.sdc

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(FLOW_SOURCE)/pins.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_SOURCE)/global_place.tcl

# The ports stay as the benches simulate them, with the registers that drive UP, DN and
# SAMPLE right at the analog blocks' inputs and CMP loading only its own gates.
export DONT_BUFFER_PORTS = 1

# Magic's full rules find licon.8a errors in the kit's buf_16 layout, which hold repair
# chose once, and the macro carries every cell of the routed block
export DONT_USE_CELLS += sky130_fd_sc_hd__buf_16

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the built tree, so timing is repaired after CTS by our own step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export TOUSAR_SDC = $(SDC_FILE)

# A gated clock of one or two flip-flops is left without a tree
export PRE_CTS_TCL = $(FLOW_SOURCE)/pre_cts.tcl

# The stock tree of clkbuf_16 with latency-balancing delay buffers drew about 12 uW at tt
# (report_power), twice the logic's budget, and its delay buffers made CLK reach the CLKC
# gate after SAMPLE had fallen. Small buffers without balancing draw about 2 uW.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -no_insertion_delay -dont_use_dummy_load
