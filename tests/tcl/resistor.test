source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# walk from node a through the resistors to node b. Gives the number of
# resistors on the way, or the reason why the walk is not one series chain.
proc chain_length {devices} {
    set node a
    set left $devices
    set steps 0
    while {$node ne "b"} {
        set next {}
        set rest {}
        foreach device $left {
            if {$node in [lrange [dict get $device nodes] 1 2]} {
                lappend next $device
            } else {
                lappend rest $device
            }
        }
        if {[llength $next] != 1} {
            return "node $node meets [llength $next] resistors"
        }
        set ends [lrange [dict get [lindex $next 0] nodes] 1 2]
        set node [lindex $ends [expr {[lindex $ends 0] eq $node}]]
        set left $rest
        incr steps
    }
    if {[llength $left]} {
        return "[llength $left] resistors off the chain"
    }
    return $steps
}

foreach orient {vertical horizontal} {
    foreach units {1 2 3 4 7} {
        test resistor-chain-$orient-$units "$units $orient units form one series chain from a to b" -body {
            fresh resistor
            set resistor [arkos::resistor -device res_xhigh_po_0p35 -w 0.35 -l 2 -units $units -orient $orient]
            label_pin a [dict get $resistor a]
            label_pin b [dict get $resistor b]
            chain_length [extract_devices]
        } -result $units
    }
}

# magic reports the body, 0.16 um shorter than l, in units of 0.005 um
test resistor-length "every unit is the kit device with the length asked for" -body {
    fresh resistor
    set resistor [arkos::resistor -device res_xhigh_po_0p35 -w 0.35 -l 12 -units 3 -orient horizontal]
    lsort -unique [lmap device [extract_devices] {
        list [dict get $device name] [dict get $device parameters l]
    }]
} -result {{sky130_fd_pr__res_xhigh_po_0p35 2368}}

cleanupTests
