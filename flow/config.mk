FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_control.sv $(PROJECT_DIR)/rtl/decimator.sv
export SDC_FILE = $(FLOW_DIR)/sar_control.sdc

# the stock flow unsets SDC_FILE before the hook after the clock tree
export SAR_CONTROL_SDC = $(FLOW_DIR)/sar_control.sdc

# slow at the specification's low supply and cold end, fast at its high supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Only the two clock gates are on clk, so trees are built for the gated clocks alone and the port
# drives those two pins. Left to itself, CTS balanced the trees with about a dozen buffers on
# clk, which drew 4.9 uW while parked. The trees hold at most 34 sinks at 2 MHz, and clkbuf_16
# buffers drew 0.45 uW each, so the trees are built from clkbuf_2 and clkbuf_4.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
	-buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4" -root_buf sky130_fd_sc_hd__clkbuf_4 \
	-clk_nets "gated_clk search_clk code_clk average_clk"

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export OR_SEED = 1
