source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# draws a pair, labels its terminals and gives the extracted devices
proc pair_devices {source arguments} {
    fresh pair
    set pair [arkos::diffpair {*}$arguments -source $source]
    foreach {terminal text} {a_gate ga b_gate gb a_drain da b_drain db dummy dummy} {
        label_pin $text [dict get $pair $terminal]
    }
    if {$source eq "split"} {
        label_pin sa [dict get $pair a_source]
        label_pin sb [dict get $pair b_source]
    } else {
        label_pin s [dict get $pair a_source]
    }
    extract_devices
}

proc same_point {first second} {
    expr {abs([lindex $first 0] - [lindex $second 0]) < 0.01 && abs([lindex $first 1] - [lindex $second 1]) < 0.01}
}

foreach units {2 4 6 8 10 12 14 16} {
    test diffpair-centroid-$units "side A and side B share their centroid with $units units a side" -body {
        set devices [pair_devices split [list -device nfet_01v8_lvt -w 0.5 -l 0.5 -units $units -dummies 1]]
        set a [devices_on $devices da]
        set b [devices_on $devices db]
        list [llength $a] [llength $b] [same_point [centroid $a] [centroid $b]]
    } -result [list $units $units 1]
}

test diffpair-centroid-native "the native thick-oxide pair of the OTAs keeps its centroid" -body {
    set devices [pair_devices split {-device nfet_05v0_nvt -w 10 -l 2 -units 2 -dummies 1}]
    set a [devices_on $devices da]
    set b [devices_on $devices db]
    list [llength $a] [llength $b] [same_point [centroid $a] [centroid $b]] [dict get [lindex $a 0] name]
} -result {2 2 1 sky130_fd_pr__nfet_05v0_nvt}

test diffpair-terminals-split "each side has its own gate, drain and source" -body {
    set devices [pair_devices split {-device nfet_01v8_lvt -w 0.5 -l 0.5 -units 4 -dummies 1}]
    lsort -unique [lmap device [concat [devices_on $devices da] [devices_on $devices db]] {
        lsort [dict get $device nodes]
    }]
} -result {{da ga sa} {db gb sb}}

test diffpair-terminals-shared "both sides share one source" -body {
    set devices [pair_devices shared {-device nfet_01v8_lvt -w 0.5 -l 0.5 -units 2 -dummies 1}]
    lsort -unique [lmap device [concat [devices_on $devices da] [devices_on $devices db]] {
        lsort [dict get $device nodes]
    }]
} -result {{da ga s} {db gb s}}

test diffpair-dummies "dummies sit at both ends of both rows, all terminals on the dummy net" -body {
    set devices [pair_devices split {-device nfet_01v8_lvt -w 0.5 -l 0.5 -units 4 -dummies 2}]
    set dummies [lmap device $devices {
        if {[lsort -unique [dict get $device nodes]] ne "dummy"} continue
        set device
    }]
    list [llength $devices] [llength $dummies]
} -result {16 8}

test diffpair-rows "upper row ABBA, lower row BAAB" -body {
    arkos::diffpair_rows 4
} -result {{A B B A} {B A A B}}

cleanupTests
