export DESIGN_NAME = dinqa_ctrl
export PLATFORM = sky130hd
export PDK_ROOT ?= /opt/pdk

# The flow places the netlist that the transistor benches simulate, so the DAC drivers and the
# word-line decoder keep the cover that the synthesis script gives them.
export SYNTH_NETLIST_FILES = $(DINQA_ROOT)/build/dinqa_ctrl.v
export SDC_FILE = $(DINQA_ROOT)/flow/dinqa_ctrl.sdc
export DINQA_SDC = $(SDC_FILE)

# the kit's nearest to the project's ss and ff corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# The port buffers double the cell area; at 40 % detailed placement failed in CTS.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port budgets count from the mean clock arrival, so timing is repaired after the SDC is
# read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DINQA_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(DINQA_ROOT)/flow/corners.tcl

# The resizer's own choice of port buffer here is the delay cell clkdlybuf4s15_1, which puts
# about 0.5 ns at ss on CLKC, inside the comparator's half period.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# The stock tree balances the nets behind the clock gate and the latch NORs against the
# registers with chains of clkbuf_16, which made CLKC late against the SAR latches that DEC
# must meet. One tree without balancing or dummy loads, of clkbuf_4.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -buf_list sky130_fd_sc_hd__clkbuf_4
