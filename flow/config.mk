export DESIGN_NAME = wilrom_seq
export PLATFORM    = sky130hd

SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT     := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))

# sources
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/wilrom_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc

# the flow erases SDC_FILE after synthesis, and the hook after the tree reads the SDC again
export SEQ_SDC_FILE = $(SDC_FILE)

# the stock period parser reads only literal numbers from the SDC, and abc takes picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# library corners
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# the ports face the boundary cells next to the macro, so they get no buffers of their own
export DONT_BUFFER_PORTS = 1

# no pins on the right edge, where the last met4 power strap's met3 via pads stop 0.5 um short of the die edge
export PLACE_PINS_ARGS = -exclude right:*

# clock trees for 1 MHz on the gated clocks alone: CLK reaches only the first clock gate's latch and AND gate,
# so no buffer toggles in sleep, and the registers of each gated clock form one cluster behind small buffers
export CTS_ARGS = -clk_nets {gated_clk capture_clk} -sink_clustering_enable -sink_clustering_size 40 \
  -sink_clustering_max_diameter 200 -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load -repair_clock_nets

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# port delays count from the mean clock arrival, which exists only once the tree is built, so the
# stock repair after the tree is replaced by the hook, which reads the SDC again and then repairs
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl

# slack of each corner
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/corner_slack.tcl
