# ============================================================================
# report.tcl -- sign-off figures of the routed sequencer
# ============================================================================

set results $::env(SEQ_RESULTS)
set reports $::env(SEQ_REPORTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The typical corner is timed for the co-simulation's delays only.
define_corners slow fast typical
read_liberty -corner slow    $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast    $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $results/6_final.spef

proc figure { name value } {
    puts [format "%s = %.4f" $name $value]
}

proc count { name value } {
    puts [format "%s = %d" $name $value]
}

# Worst slack of one path group at one corner, in ns
proc worst { group corner min_max } {
    set ends [find_timing_paths -path_delay $min_max -corner $corner \
                  -path_group [list $group] -group_path_count 1]
    if { [llength $ends] == 0 } {
        error "report: no $min_max path in group '$group' at $corner"
    }
    return [expr {[sta::PathEnd_slack [lindex $ends 0]] * 1e9}]
}

proc latest { to corner } {
    set ends [find_timing_paths -path_delay max -corner $corner -to $to \
                  -group_path_count 1 -endpoint_path_count 1]
    set arrival 0
    foreach path_end $ends {
        set arrival [expr {max($arrival, [sta::PathEnd_data_arrival_time $path_end] * 1e9)}]
    }
    return $arrival
}

proc earliest { to corner } {
    set ends [find_timing_paths -path_delay min -corner $corner -to $to \
                  -group_path_count 100 -endpoint_path_count 1]
    if { [llength $ends] == 0 } {
        error "report: no min path to $to at $corner"
    }
    set arrival 1e9
    foreach path_end $ends {
        set arrival [expr {min($arrival, [sta::PathEnd_data_arrival_time $path_end] * 1e9)}]
    }
    return $arrival
}

# Clock and derate
figure period_ns  [expr {[get_property [get_clocks clk] period]}]
figure derate_pct $derate_pct

# Gate enables
# The kit's clock gate holds its own setup and hold arcs, so each enable must
# show up among the clock group's endpoints.
foreach gate {wle_gate sae_gate} {
    foreach min_max {max min} {
        if { [llength [find_timing_paths -path_delay $min_max -to [get_pins $gate/GATE]]] == 0 } {
            error "report: $gate/GATE has no $min_max check"
        }
    }
}

# Slack at each corner
# Setup counts the sae delay. Recovery and removal are the release of rst_n.
set setup_all    1e9
set hold_all     1e9
set recovery_all 1e9
set removal_all  1e9
foreach {corner tag} {slow ss fast ff} {
    set setup [expr {min([worst clk $corner max], [worst "path delay" $corner max])}]
    set hold  [worst clk $corner min]
    set recovery [worst asynchronous $corner max]
    set removal  [worst asynchronous $corner min]
    figure setup_slack_${tag}_ns    $setup
    figure hold_slack_${tag}_ns     $hold
    figure recovery_slack_${tag}_ns $recovery
    figure removal_slack_${tag}_ns  $removal
    set setup_all    [expr {min($setup_all, $setup)}]
    set hold_all     [expr {min($hold_all, $hold)}]
    set recovery_all [expr {min($recovery_all, $recovery)}]
    set removal_all  [expr {min($removal_all, $removal)}]
}

# Worst figures for the rows
# The release of rst_n is a setup and hold check of its own kind, so the
# worst recovery and removal slack are folded into the setup and hold rows.
figure recovery_slack_ns $recovery_all
figure removal_slack_ns  $removal_all
figure setup_slack_ns    [expr {min($setup_all, $recovery_all)}]
figure hold_slack_ns     [expr {min($hold_all, $removal_all)}]

# Clock to pins
# The benches take the gate enable at its flip-flop's output, since the
# routed wire from there on is in the generated sae path.
figure clk_to_sae_ss_ns [latest [get_ports sae] slow]
figure clk_to_wle_ss_ns [latest [get_ports wle] slow]
figure clk_to_out_ss_ns [latest $control_outputs slow]
foreach {corner tag} {slow ss typical tt fast ff} {
    foreach pin {dpre_b ddis wde blpre_b} {
        figure clk_to_${pin}_${tag}_ns [latest [get_ports $pin] $corner]
    }
    figure clk_to_a_${tag}_ns [latest [get_ports {a[*]}] $corner]
    figure clk_to_d_${tag}_ns [latest [get_ports {d[*]}] $corner]
}

# Reset pin
# rst_n is a false path, so it must reach only the synchroniser, through
# at most its port buffer.
set reset_loads [get_pins -of_objects [get_nets rst_n] -filter "direction == input"]
if { [llength $reset_loads] == 1 && [get_property [lindex $reset_loads 0] lib_pin_name] == "A" } {
    set port_buffer [get_cells -of_objects [lindex $reset_loads 0]]
    set buffer_out  [get_pins -of_objects $port_buffer -filter "direction == output"]
    set reset_loads [get_pins -of_objects [get_nets -of_objects $buffer_out] -filter "direction == input"]
}
foreach pin $reset_loads {
    if { ![regexp {^sequencer\.(reset_first_n|core_reset_n)\$.*/RESET_B$} [get_full_name $pin]] } {
        error "report: rst_n reaches [get_full_name $pin] outside the synchroniser"
    }
}
count reset_pin_loads [llength $reset_loads]

# The removal exception must reach exactly the 20 request registers.
if { [llength $request_resets] != 20 } {
    error "report: the request reset exception covers [llength $request_resets] pins, not 20"
}
foreach gate {wle sae} {
    set enable_net [get_nets -of_objects [get_pins ${gate}_gate/GATE]]
    set enable_pin [get_pins -of_objects $enable_net -filter "direction == output"]
    foreach {corner tag} {slow ss typical tt fast ff} {
        set enable_end [lindex [find_timing_paths -path_delay max -corner $corner -to [get_pins ${gate}_gate/GATE]] 0]
        set enable_arrival ""
        foreach point [get_property $enable_end points] {
            if { [get_full_name [get_property $point pin]] == [get_full_name $enable_pin] } {
                set enable_arrival [get_property $point arrival]
            }
        }
        if { $enable_arrival == "" } {
            error "report: no arrival at [get_full_name $enable_pin] at $corner"
        }
        figure clk_to_${gate}_en_${tag}_ns $enable_arrival
    }
}

# Address against the decoder phases
# a leaves at the sampling edge, where ddis rises in fast mode, and must
# reach its pins after ddis and settle before dpre_b falls one slot later.
set after_all  1e9
set before_all 1e9
foreach {corner tag} {slow ss fast ff} {
    set after  [expr {[earliest [get_ports {a[*]}] $corner] - [latest [get_ports ddis] $corner]}]
    set before [expr {$period_ns + [earliest [get_ports dpre_b] $corner] - [latest [get_ports {a[*]}] $corner]}]
    figure a_after_ddis_${tag}_ns $after
    figure a_before_dpre_${tag}_ns $before
    set after_all  [expr {min($after_all, $after)}]
    set before_all [expr {min($before_all, $before)}]
}
figure a_after_ddis_ns  $after_all
figure a_before_dpre_ns $before_all

# Routing
set drc_report $reports/5_route_drc.rpt
if { ![file exists $drc_report] } {
    error "report: $drc_report is missing"
}
set handle [open $drc_report]
set route_violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
count route_violations $route_violations
count antenna_violations [check_antennas]

# Area and leakage
set block [ord::get_db_block]
set die   [$block getDieArea]
set dbu   [$block getDbUnitsPerMicron]
figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [$master isEndCap] } { continue }
    if { [string match *tapvpwrvgnd* [$master getName]] } { continue }
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
figure cell_area_um2 $cell_area
set power [sta::design_power [sta::find_scene fast]]
figure leakage_ff_uw [expr {[lindex $power 2] * 1e6}]

report_checks -path_delay max -corner slow -fields {slew cap fanout} -digits 3 -group_path_count 3 > $reports/seq_setup_ss.rpt
report_checks -path_delay min -corner fast -digits 3 -group_path_count 3 > $reports/seq_hold_ff.rpt
report_checks -path_delay min -corner slow -digits 3 -group_path_count 3 > $reports/seq_hold_ss.rpt

# Slack with the macro's pin loads
# Every output again carries its macro pin and route (macro_pins.tcl),
# whatever load the constraints gave it, so loads set too light show here.
# OpenSTA keeps the port load that it found when it reduced the parasitics,
# so the SPEF is read again after the loads change.
source [file join [file dirname $::env(SEQ_SDC)] macro_pins.tcl]
foreach port [all_outputs] {
    set_load [macro_load_pf $port] $port
}
read_spef $results/6_final.spef
set setup_pins 1e9
set hold_pins  1e9
foreach corner {slow fast} {
    set setup_pins [expr {min($setup_pins, [worst clk $corner max], [worst "path delay" $corner max],
                              [worst asynchronous $corner max])}]
    set hold_pins  [expr {min($hold_pins, [worst clk $corner min], [worst asynchronous $corner min])}]
}
figure setup_slack_pin_load_ns $setup_pins
figure hold_slack_pin_load_ns  $hold_pins
