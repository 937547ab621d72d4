proc arkos::mirror {args} {
    set command arkos::mirror
    set options [arkos::mirror_options $command $args]
    arkos::edit_cell $command
    arkos::emit [arkos::plan_mirror $options] [dict get $options origin]
}

proc arkos::mirror_options {command arguments} {
    set options [arkos::options $command {
        {device {device nmos pmos}}
        {w length}
        {l length}
        {ratio {ratio 16}}
        {dummies {count 0 4}}
        {rows {choice auto 1 2} auto}
        {origin point {0 0}}
    } $arguments]
    dict with options {}
    set total [tcl::mathop::+ {*}$ratio]
    if {$total > 32} {
        error "$command: parameter -ratio has $total units in all, more than 32"
    }
    if {$rows eq "auto"} {
        set rows [expr {$total > 8 && $total % 2 == 0 && $w <= $arkos::max_w_two_rows ? 2 : 1}]
        dict set options rows $rows
    }
    if {$rows == 2 && $total % 2} {
        error "$command: parameter -rows 2 needs an even number of units, the ratio $ratio has $total"
    }
    arkos::check_size $command $device $w $l $rows
    return $options
}

# slots are taken in pairs that are point images of each other about the
# array centre, so every whole pair of a branch keeps its centroid there.
# an odd unit takes the centre slot when there is one; two odd units share
# the innermost free pair.
proc arkos::mirror_grid {ratio rows} {
    set total [tcl::mathop::+ {*}$ratio]
    set columns [expr {$total / $rows}]
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]

    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set image [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            if {$r * $columns + $c > [lindex $image 0] * $columns + [lindex $image 1]} {
                continue
            }
            set distance [expr {hypot($c - $centre_x, 2.0 * ($r - $centre_y))}]
            lappend pairs [list $distance $c [list $r $c] $image]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

    set odd {}
    set whole {}
    for {set i 0} {$i < [llength $ratio]} {incr i} {
        if {[lindex $ratio $i] % 2} {
            lappend odd $i
        }
        for {set k 0} {$k < [lindex $ratio $i] / 2} {incr k} {
            lappend whole [list [expr {($k + 0.5) / ([lindex $ratio $i] / 2)}] $i]
        }
    }
    set whole [lmap item [lsort -real -index 0 [lsort -integer -index 1 $whole]] {lindex $item 1}]

    set grid [lrepeat $rows [lrepeat $columns {}]]
    set remaining {}
    foreach pair $pairs {
        lassign $pair distance column slot image
        if {$slot eq $image && [llength $odd]} {
            lset grid {*}$slot [lindex $odd 0]
            set odd [lrange $odd 1 end]
        } elseif {$slot ne $image && [llength $odd] >= 2} {
            lset grid {*}$slot [lindex $odd 0]
            lset grid {*}$image [lindex $odd 1]
            set odd [lrange $odd 2 end]
        } else {
            lappend remaining $pair
        }
    }

    # whole pairs from the outside in, spread so that branches interleave
    set remaining [lsort -integer -index 1 $remaining]
    foreach pair $remaining branch $whole {
        lassign $pair distance column slot image
        lset grid {*}$slot $branch
        lset grid {*}$image $branch
    }
    return $grid
}

proc arkos::plan_mirror {options} {
    dict with options {}
    set grid [arkos::mirror_grid $ratio $rows]
    set nets [dict create]
    for {set i 0} {$i < [llength $ratio]} {incr i} {
        dict set nets $i [dict create g gate d drain$i s source]
    }
    set rows [lmap row $grid {concat [lrepeat $dummies dummy] $row [lrepeat $dummies dummy]}]
    arkos::plan_array [arkos::mos_unit $device $w $l] $rows $nets
}
