proc arkos::guardring {args} {
    set command arkos::guardring
    set options [arkos::guardring_options $command $args]
    arkos::edit_cell $command
    set ring [arkos::plan_guardring $options]
    arkos::render [dict get $ring plan] 0 0
    dict unset ring plan
    return $ring
}

proc arkos::guardring_options {command arguments} {
    set options [arkos::options $command {
        {box box}
        {type {choice p n}}
        {width length}
        {net net}
        {oxide {choice thin thick} thin}
        {gap length 0.6}
        {bars list {}}
    } $arguments]
    dict with options {}
    if {$width < 0.41 - 1e-9} {
        error [format "%s: parameter -width is %g um, below 0.41 um (a tap contact with its enclosure)" $command $width]
    }
    if {$width > 5.0 + 1e-9} {
        error [format "%s: parameter -width is %g um, above 5 um" $command $width]
    }
    if {$gap < 0.3 - 1e-9} {
        error [format "%s: parameter -gap is %g um, below 0.3 um" $command $gap]
    }
    if {$type eq "n" && $oxide eq "thick"} {
        error "$command: parameter -oxide thick is only drawn for -type p"
    }

    # a bar and its gap on both sides must fit between the box edges and
    # between neighbouring bars
    foreach y $bars {
        if {![arkos::is_number $y] || ![arkos::on_grid $y $arkos::grid]} {
            arkos::garbled $command -bars "a list of y positions in um on the $arkos::grid um grid" $bars
        }
    }
    lassign $box x0 y0 x1 y1
    set low $y0
    foreach y [lsort -real $bars] {
        if {$y - $width / 2.0 - $gap < $low + $gap - 1e-9} {
            error "$command: parameter -bars puts a bar at $y um, closer than [format %g [expr {2 * $gap + $width / 2.0}]] um to the box edge or to the bar below"
        }
        set low [expr {$y + $width / 2.0}]
    }
    if {[llength $bars] && $y1 - $gap < $low + $gap - 1e-9} {
        error "$command: parameter -bars puts a bar at $y um, closer than [format %g [expr {2 * $gap + $width / 2.0}]] um to the box edge"
    }
    return $options
}

proc arkos::ring_sides {inner outer} {
    lassign $inner ix0 iy0 ix1 iy1
    lassign $outer ox0 oy0 ox1 oy1
    dict create \
        top [list $ox0 $iy1 $ox1 $oy1] \
        bottom [list $ox0 $oy0 $ox1 $iy0] \
        left [list $ox0 $iy0 $ix0 $iy1] \
        right [list $ix1 $iy0 $ox1 $iy1]
}

# tap, local interconnect and metal1 each form one closed loop, and so does
# the contact strip along the middle of the tap. A bar crosses the ring at
# each y of -bars with the same layers, so that a tall group keeps every
# diffusion near a tap.
proc arkos::plan_guardring {options} {
    set bars {}
    dict with options {}
    set layers [dict create \
        p,thin {psd psc} p,thick {mvpsd mvpsc} n,thin {nsd nsc}]
    lassign [dict get $layers $type,$oxide] tap contact

    set inner [arkos::snapped [arkos::grow $box $gap]]
    set outer [arkos::snapped [arkos::grow $inner $width]]
    set middle [expr {$gap + $width / 2.0}]
    set contact_inner [arkos::snapped [arkos::grow $box [expr {$middle - 0.085}]]]
    set contact_outer [arkos::snapped [arkos::grow $box [expr {$middle + 0.085}]]]

    set plan [arkos::plan_new]
    set sides [arkos::ring_sides $inner $outer]
    dict for {side rect} $sides {
        arkos::plan_paint plan $tap $rect
        arkos::plan_paint plan li $rect
    }
    dict for {side rect} [arkos::ring_sides $contact_inner $contact_outer] {
        arkos::plan_paint plan $contact $rect
        arkos::plan_paint plan mcon $rect
    }
    dict for {side rect} $sides {
        arkos::plan_paint plan m1 $rect
    }
    lassign $inner ix0 iy0 ix1 iy1
    lassign $contact_inner cx0 cy0 cx1 cy1
    foreach y $bars {
        set bar [arkos::snapped [list $ix0 [expr {$y - $width / 2.0}] $ix1 [expr {$y + $width / 2.0}]]]
        set strip [arkos::snapped [list $cx0 [expr {$y - 0.085}] $cx1 [expr {$y + 0.085}]]]
        arkos::plan_paint plan $tap $bar
        arkos::plan_paint plan li $bar
        arkos::plan_paint plan $contact $strip
        arkos::plan_paint plan mcon $strip
        arkos::plan_paint plan m1 $bar
    }

    set bbox $outer
    if {$type eq "n"} {
        set bbox [arkos::snapped [arkos::grow $outer [dict get $arkos::rule nwell_tap]]]
        arkos::plan_paint plan nwell $bbox
    }

    lassign [dict get $sides top] x0 y0 x1 y1
    set centre [expr {($x0 + $x1) / 2.0}]
    arkos::plan_label plan $net m1 [list [expr {$centre - 0.1}] $y0 [expr {$centre + 0.1}] $y1]

    set result [dict create plan $plan bbox $bbox inner $inner outer $outer net $net type $type oxide $oxide]
    dict for {side rect} $sides {
        dict set result $side [list m1 {*}$rect]
    }
    return $result
}
