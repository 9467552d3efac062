# ============================================================================
# macro_pins.tcl -- swadec pin loads on the sequencer outputs
# ============================================================================

# Pin capacitance
# The charge of the larger full-swing edge into the macro, divided by the
# swing, at ss (1.62 V, -40 C), from tb/pin_load.sp (make pin_load at
# commit b998708, schematic macro with the decoder extracted). The d pins
# are 16 copies of d0's column. sae is the larger of its idle and
# split-bitline pulses.
array set ::macro_pin_ff {
    blpre_b  44.6
    wde      34.3
    sae     128.2
    wle       4.6
    dpre_b    1.6
    ddis      1.6
    a[0]     10.8
    a[1]     11.2
    a[2]      6.4
    a[3]      6.3
    d         2.9
}

# Route to the macro
# The outputs leave on all four sides of the sequencer's 81.5 um die, so
# each is taken to run 100 um to its macro pin, about one side of the die
# and the gap to the macro, at the rate of the macro's own wire estimates.
# A longer route must be timed again.
set ::macro_wire_um        100
set ::macro_wire_ff_per_um 0.2

# Load of one output port, in pF
proc macro_load_pf { port } {
    set pin [get_full_name $port]
    if { [string match {d\[*\]} $pin] } {
        set pin d
    }
    if { ![info exists ::macro_pin_ff($pin)] } {
        error "macro_pins: no pin capacitance for $pin"
    }
    return [expr {($::macro_pin_ff($pin) + $::macro_wire_um * $::macro_wire_ff_per_um) / 1000.0}]
}
