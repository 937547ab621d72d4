proc arkos::resistor {args} {
    set command arkos::resistor
    set options [arkos::resistor_options $command $args]
    arkos::edit_cell $command
    arkos::emit [arkos::plan_resistor $options] [dict get $options origin]
}

proc arkos::resistor_options {command arguments} {
    set options [arkos::options $command {
        {device {device resistor}}
        {w length}
        {l length}
        {units {count 1 16}}
        {orient {choice vertical horizontal} vertical}
        {origin point {0 0}}
    } $arguments]
    arkos::check_size $command [dict get $options device] [dict get $options w] [dict get $options l]
    return $options
}

# the chain starts at the first end of unit 0 (terminal a) and each link
# joins two neighbours at their second ends, then at their first ends, and so
# on. Vertical units stand side by side with ends at the bottom (first) and
# top (second); horizontal units lie one under the other with ends at the
# left (first) and right (second).
proc arkos::plan_resistor {options} {
    dict with options {}
    set unit [arkos::res_unit $device $w $l]
    set track [dict get $arkos::rule track]
    set half [expr {$track / 2.0}]
    set extend [dict get $arkos::rule via_extend]
    set space [dict get $arkos::rule stub_space]
    set spacing [dict get $arkos::rule res_space]

    if {$orient eq "vertical"} {
        set turn 0
        set bbox [dict get $unit bbox]
        set pitch [arkos::ceil_grid [expr {[arkos::width_of $bbox] + $spacing}]]
        set step_x $pitch
        set step_y 0.0
        set ends [list [dict get $unit bottom] [dict get $unit top]]
    } else {
        set turn 90
        set bbox [arkos::turn [dict get $unit bbox]]
        set pitch [arkos::ceil_grid [expr {[arkos::height_of $bbox] + $spacing}]]
        set step_x 0.0
        set step_y [expr {-$pitch}]
        set ends [lsort -real -index 0 [list [arkos::turn [dict get $unit bottom]] [arkos::turn [dict get $unit top]]]]
    }

    set plan [arkos::plan_new]
    set centres {}
    for {set i 0} {$i < $units} {incr i} {
        set x [arkos::snap [expr {$i * $step_x}]]
        set y [arkos::snap [expr {$i * $step_y}]]
        arkos::plan_cell plan $unit $x $y $turn
        lappend centres [list $x $y]
    }

    # links across the outer end of both contacts
    for {set i 0} {$i < $units - 1} {incr i} {
        set end [expr {$i % 2}]
        set contact [lindex $ends [expr {1 - $end}]]
        lassign [arkos::union [arkos::shift $contact [expr {$i * $step_x}] [expr {$i * $step_y}]] \
            [arkos::shift $contact [expr {($i + 1) * $step_x}] [expr {($i + 1) * $step_y}]]] x0 y0 x1 y1
        if {$orient eq "vertical"} {
            if {$end} {
                set y1 [expr {$y0 + $track}]
            } else {
                set y0 [expr {$y1 - $track}]
            }
        } elseif {$end} {
            set x1 [expr {$x0 + $track}]
        } else {
            set x0 [expr {$x1 - $track}]
        }
        arkos::plan_paint plan m1 [list $x0 $y0 $x1 $y1]
    }

    # terminal contacts and the side their tracks lie on
    set last [expr {$units - 1}]
    set free [expr {$units % 2}]
    set terminals [list \
        a [lindex $ends 0] [expr {$orient eq "vertical" ? "below" : "above"}] \
        b [arkos::shift [lindex $ends $free] [expr {$last * $step_x}] [expr {$last * $step_y}]] \
          [expr {$orient eq "horizontal" || !$free ? "below" : "above"}]]

    lassign [arkos::plan_bbox $plan] ex0 ey0 ex1 ey1
    set below [expr {$ey0 - $space - $half}]
    set above [expr {$ey1 + $space + $half}]
    set pins [dict create]
    foreach {name contact side} $terminals {
        lassign $contact cx0 cy0 cx1 cy1
        set x [arkos::snap [expr {($cx0 + $cx1) / 2.0}]]
        if {$side eq "above"} {
            set ty [arkos::snap $above]
            set stub [list [expr {$x - $half}] [expr {max($cy0, $cy1 - $track)}] [expr {$x + $half}] [expr {$ty + $half + $extend}]]
        } else {
            set ty [arkos::snap $below]
            set below [expr {$below - [dict get $arkos::rule track_pitch]}]
            set stub [list [expr {$x - $half}] [expr {$ty - $half - $extend}] [expr {$x + $half}] [expr {min($cy1, $cy0 + $track)}]]
        }
        arkos::plan_paint plan m1 $stub
        arkos::plan_via plan $x $ty
        dict set pins $name [list m2 {*}[arkos::snapped [list [expr {$ex0 - $extend}] [expr {$ty - $half}] \
            [expr {$ex1 + $extend}] [expr {$ty + $half}]]]]
    }
    dict for {name pin} $pins {
        arkos::plan_paint plan m2 [lrange $pin 1 4]
    }

    dict create plan $plan pins $pins units [dict create R $centres]
}
