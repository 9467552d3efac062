# ============================================================================
# swadec_seq.sdc -- timing constraints of the routed sequencer
# ============================================================================

current_design swadec_seq_top

set period_ns      2.0
set derate_pct     5
set input_max_ns   0.8
set input_min_ns   0.2
set output_max_ns  0.0
set sae_max_ns     1.0
set wle_max_ns     1.0

# Clock
create_clock -name clk -period $period_ns [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_4 -pin X [get_ports clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  [expr {1.0 + $derate_pct / 100.0}]

# Inputs
# The inputs are taken to leave registers of the host on the same clock: a
# kit flip-flop's clock-to-output at ss bounds the late arrival and at ff
# the early one.
set data_inputs [get_ports {rst_n req we mode addr[*] din[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay -max $input_max_ns -clock clk $data_inputs
set_input_delay -min $input_min_ns -clock clk $data_inputs

# Reset release
# rst_n clears only the reset synchroniser's flip-flops, whose release may
# come at any time and is resolved over two edges, so its recovery and
# removal are not timed. The synchroniser's outputs are timed as usual.
set_false_path -from [get_ports rst_n]

# Release of the request registers
# Their clock gates take core_reset_n into the enable, so no request register
# is clocked at the edge that releases it, and removal against that edge is
# no constraint. Recovery before the next edge stays timed.
set request_resets [get_pins -quiet -regexp {sequencer\.(a|d|request_address|request_data)\[[0-9]+\]\$.*/RESET_B}]
if { [llength $request_resets] > 0 } {
    set_false_path -hold -to $request_resets
}

# Outputs to the macro
# Every control must settle inside the slot that its edge opens. The macro
# has no pin buffers, so each output drives the macro's own pin and its
# route there (macro_pins.tcl).
source [file join [file dirname $::env(SEQ_SDC)] macro_pins.tcl]
foreach port [all_outputs] {
    set_load [macro_load_pf $port] $port
}
set control_outputs [get_ports {a[*] dpre_b ddis wde blpre_b d[*]}]
set_output_delay -max $output_max_ns -clock clk $control_outputs
set_output_delay -min 0 -clock clk $control_outputs

# Address and data pins
# a leaves at the sampling edge, one slot ahead of slot 0, behind the request
# gate's insertion delay so that it follows ddis, and must settle before
# dpre_b one slot later (seq_flow prints both margins). d is not used before
# wde in slot 1. Both are therefore timed over two slots.
set request_outputs [get_ports {a[*] d[*]}]
set_multicycle_path -setup 2 -to $request_outputs
set_multicycle_path -hold 1 -to $request_outputs

# Word-line and sense enables
# wle and sae are gated clocks themselves.
set_max_delay $sae_max_ns -from [get_ports clk] -to [get_ports sae]
set_max_delay $wle_max_ns -from [get_ports clk] -to [get_ports wle]
