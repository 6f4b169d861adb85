# Timing repair after the clock tree

set ::clock_tree_built 1
source $::env(LMS_SDC_FILE)

# Delay the snapshot registers' data by hand until they hold at the slow corner
# There the divider, its gate and its tree put the update clock about 0.75 ns behind the bit clock at the
# capture register, so the snapshot would take the next shift. The flow's two-corner session gives the fast
# corner the slow corner's latency up to the divider, so its own hold repair chases misses that a session with
# one corner does not show, and gives up.
proc snapshot_hold {pin} {
    get_property [find_timing_paths -path_delay min -corner slow -to $pin] slack
}
foreach pin [get_pins {later$*/D current$*/D earlier$*/D error$*/D}] {
    for {set count 0} {$count < 3 && [snapshot_hold $pin] < 0.1} {incr count} {
        set buffer [insert_buffer -buffer_cell sg13g2_dlygate4sd1_1 -load_pins $pin \
            -buffer_name snapshot_delay -net_name snapshot_data]
        set_dont_touch $buffer
        estimate_parasitics -placement
    }
    puts "[get_full_name $pin]: $count delay cells, slow hold [format %.3f [snapshot_hold $pin]] ns"
}

repair_timing_helper
detailed_placement
