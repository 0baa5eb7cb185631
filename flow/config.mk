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

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port budgets count from the mean clock arrival, so timing is repaired after the SDC is
# read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DINQA_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(DINQA_ROOT)/flow/corners.tcl

# port buffers on the user's pins alone; the resizer's own choice would be the delay cell
# clkdlybuf4s15_1
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export PRE_GLOBAL_PLACE_TCL = $(DINQA_ROOT)/flow/ports.tcl
export POST_GLOBAL_PLACE_TCL = $(DINQA_ROOT)/flow/ports_released.tcl

# CLK reaches its ten sinks through one clkbuf_2, which CTS finds in place and leaves. The stock
# flow builds an H-tree of clkbuf_4 on CLK and a tree behind every gate with CLK at an input, all
# of it drawing VDDD in every cycle.
export DINQA_CLOCK_ROOT = sky130_fd_sc_hd__clkbuf_2
export PRE_CTS_TCL = $(DINQA_ROOT)/flow/clock_root.tcl
export CTS_ARGS = -clk_nets CLK -no_insertion_delay -dont_use_dummy_load -buf_list $(DINQA_CLOCK_ROOT)
