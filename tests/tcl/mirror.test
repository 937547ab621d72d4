source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc mirror_devices {arguments} {
    fresh mirror
    set mirror [arkos::mirror {*}$arguments]
    foreach terminal [dict keys $mirror] {
        if {$terminal ni {bbox units}} {
            label_pin $terminal [dict get $mirror $terminal]
        }
    }
    extract_devices
}

# unit devices per branch, in the order of the ratio
proc branch_counts {devices branches} {
    set counts {}
    for {set i 0} {$i < $branches} {incr i} {
        lappend counts [llength [devices_on $devices drain$i]]
    }
    return $counts
}

foreach {ratio rows} {{1 2} 1 {2 1} 1 {1 3} 1 {3 1} 1 {2 2} 1 {1 2 3} 1 {3 2 1} 1 {2 6} 2 {6 2} 2 {5 3} 2} {
    test mirror-count-[join $ratio _]-rows$rows "ratio {$ratio} in $rows rows gives that many units per branch" -body {
        set devices [mirror_devices [list -device nfet_01v8_lvt -w 0.5 -l 0.5 -ratio $ratio -dummies 1 -rows $rows]]
        branch_counts $devices [llength $ratio]
    } -result $ratio
}

test mirror-terminals "every unit has the common gate and source" -body {
    set devices [mirror_devices {-device pfet_01v8_lvt -w 1 -l 0.5 -ratio {2 1} -dummies 1}]
    lsort -unique [lmap device $devices {
        if {[dict get $device nodes] eq {dummy dummy dummy}} continue
        list [lindex [dict get $device nodes] 0] [lsort [lrange [dict get $device nodes] 1 2]]
    }]
} -result {{gate {drain0 source}} {gate {drain1 source}}}

foreach {ratio rows} {{1 2} 1 {2 1} 1 {2 2} 1 {4 4} 2 {2 6} 2} {
    test mirror-centroid-[join $ratio _]-rows$rows "branches of ratio {$ratio} share their centroid" -body {
        set devices [mirror_devices [list -device nfet_01v8_lvt -w 0.5 -l 0.5 -ratio $ratio -dummies 1 -rows $rows]]
        set first [centroid [devices_on $devices drain0]]
        set second [centroid [devices_on $devices drain1]]
        expr {abs([lindex $first 0] - [lindex $second 0]) < 0.01 && abs([lindex $first 1] - [lindex $second 1]) < 0.01}
    } -result 1
}

test mirror-dummies "one dummy at each end of each row" -body {
    set devices [mirror_devices {-device nfet_01v8_lvt -w 0.5 -l 0.5 -ratio {4 4} -dummies 1 -rows 2}]
    llength [lmap device $devices {
        if {[dict get $device nodes] ne {dummy dummy dummy}} continue
        set device
    }]
} -result 4

test mirror-auto-rows "more than 8 units go into two rows" -body {
    fresh mirror
    set mirror [arkos::mirror -device nfet_01v8_lvt -w 0.5 -l 0.5 -ratio {5 5} -dummies 0]
    llength [lsort -unique [lmap unit [concat {*}[dict values [dict get $mirror units]]] {lindex $unit 1}]]
} -result 2

cleanupTests
