# Constraints of the LMS logic

set bit_period 0.8

# Count the divider from the counter's stages
set divider [expr {2 * [llength [get_cells johnson*]]}]
set update_period [expr {$divider * $bit_period}]

# Bit clock
create_clock -name clk -period $bit_period [get_ports clk]

# Walk back from a snapshot register through buffers and inverters to the update clock's gate
proc update_clock_gate {pin} {
    while {1} {
        set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
        if {[llength $inputs] > 1} {
            return $driver
        }
        set pin [lindex $inputs 0]
    }
}
set gate_output [update_clock_gate [lindex [get_pins {current$*/CLK}] 0]]
set gate [get_cells -of_objects $gate_output]

# Update clock on the gate after the divider
# On the register itself, the tree would start there and carry the counter's feedback. On a clock inverter,
# the flow's inverter cloning removes the pin and the tree builder crashes. The counter's last stage switches
# on falling bit-clock edges, the even edges of clk. Synthesis may build the gate as a nand2, whose output is
# the update clock inverted, so the accumulators then launch on its rising edge.
set edges [list 2 [expr {$divider + 2}] [expr {2 * $divider + 2}] [expr {3 * $divider + 2}]]
if {[string match *nand* [get_property $gate ref_name]]} {
    set edges [lrange $edges 1 3]
    set accumulate {}
} else {
    set edges [lrange $edges 0 2]
    set accumulate -clock_fall
}
create_generated_clock -name update_clock -source [get_ports clk] -edges $edges $gate_output
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Only the counter's first stage changes as it leaves reset, so a release just after the first falling edge
# starts the count one bit later and nothing else. Recovery is checked against the second falling edge.
set released [get_cells {release_sync[1]*}]
set_multicycle_path 2 -setup -from $released -to [get_cells johnson*]
set_multicycle_path 1 -hold -from $released -to [get_cells johnson*]

# The gate holds the update clock low in reset, and the clock first rises half an update period after the
# release. The update registers' reset is bounded by half that time and has no removal check.
set_max_delay [expr {$update_period / 4}] -ignore_clock_latency -from $released -to [get_clocks update_clock]
set_false_path -hold -from $released -to [get_clocks update_clock]

# Clock slew within the flops' minimum pulse width
set_max_transition 0.15 -clock_path [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Slicer decisions and error signs from flops on the bit clock
source /opt/signoff/sdc.tcl
set slicer [at_mean_arrival clk]
set_input_delay {*}$slicer -max 0.40 [get_ports {d e}]
set_input_delay {*}$slicer -min 0.10 [get_ports {d e}]

# DAC codes, due half an update period after the accumulators step
set dac [at_mean_arrival update_clock]
set_output_delay {*}$dac {*}$accumulate -max [expr {$update_period / 2}] [all_outputs]
set_output_delay {*}$dac {*}$accumulate -min 0 [all_outputs]

# Asynchronous reset
set_max_delay $bit_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
