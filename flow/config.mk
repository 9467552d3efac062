# ============================================================================
# config.mk -- stock sky130hd flow settings for swadec_seq
# ============================================================================

export DESIGN_NAME     = swadec_seq_top
export DESIGN_NICKNAME = swadec_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/swadec_clock_gate.sv $(SEQ_ROOT)/rtl/swadec_seq.sv \
                            $(SEQ_ROOT)/rtl/swadec_seq_top.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/swadec_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The kit's set flip-flops take 1.4 to 1.7 ns from clock to output at ss,
# against 0.85 ns for a reset flip-flop, so registers that reset high are
# mapped to reset flip-flops with inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 \
                         sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 \
                         sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
                         sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Ports
# The outputs get no port buffers, because one adds 0.3 ns at ss to every
# clock-to-output. The resizer still buffers blpre_b and wde, whose macro
# loads a dfrtp_1 drives too slowly. The inputs keep their buffers, which
# hold needs at ss behind the 0.8 ns tree.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree
# The 56 flip-flops on the tree sit in 70 um and cluster under clkbuf_16
# leaves, which keeps the insertion delay to two buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -root_buf sky130_fd_sc_hd__clkbuf_16 \
                  -buf_list sky130_fd_sc_hd__clkbuf_16 \
                  -sink_clustering_size 100 -sink_clustering_max_diameter 100

# Timing repair
# The tree is built without repair and without the four clock gates. The
# hooks below put the wle and sae gates on the clock pin and the request
# gates on a leaf of the tree before setup and hold are repaired at both
# corners. The margins cover the move from estimated to routed wires.
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SEQ_SDC                = $(SEQ_ROOT)/flow/swadec_seq.sdc
export PRE_FLOORPLAN_TCL      = $(SEQ_ROOT)/flow/keep_gates.tcl
export PRE_CTS_TCL            = $(SEQ_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/post_cts.tcl
