proc arkos::size_tag {value} {
    string map {. p} [format %.2f $value]
}

# draw one generator device in a cell of its own and measure it. Every
# rectangle is given relative to the reference point, the centre of the gate
# (or of the resistor body), which is where the unit is placed.
proc arkos::unit_cell {name draw measure} {
    variable unit_cache
    if {[info exists unit_cache($name)] && [cellname list exists $name] ne "0"} {
        return $unit_cache($name)
    }
    set parent [cellname list self]
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    uplevel 1 $draw
    select top cell
    set bbox [lmap value [select bbox] {expr {$value * $arkos::grid}}]
    select clear
    set unit [uplevel 1 [list apply [list {bbox} $measure ::arkos] $bbox]]
    load $parent
    set unit_cache($name) $unit
    return $unit
}

proc arkos::relative {rect x y} {
    arkos::snapped [arkos::shift $rect [expr {-$x}] [expr {-$y}]]
}

proc arkos::mos_unit {device w l} {
    set name "arkos_${device}_w[arkos::size_tag $w]_l[arkos::size_tag $l]"
    set info [dict get $arkos::devices $device]
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
             diffcov 100 polycov 100 viasrc 100 viadrn 100 viagate 100 full_metal 1]]
    arkos::unit_cell $name [list sky130::sky130_fd_pr__${device}_draw $parameters] [format {
        set info {%s}
        set all {-100 -100 100 100}
        set gate [arkos::layer_bbox [dict get $info gate] $all]
        lassign $gate x0 y0 x1 y1
        set x [arkos::snap [expr {($x0 + $x1) / 2.0}]]
        set y [arkos::snap [expr {($y0 + $y1) / 2.0}]]
        set drain_contact [arkos::layer_bbox [dict get $info contact] [list -100 -100 $x 100]]
        set source_contact [arkos::layer_bbox [dict get $info contact] [list $x -100 100 100]]
        set diff [arkos::union [arkos::layer_bbox [dict get $info diff] $all] \
            [arkos::union $drain_contact $source_contact]]
        lassign $diff dx0 dy0 dx1 dy1
        set drain [arkos::layer_bbox m1 [list -100 $dy0 $x0 $dy1]]
        set source [arkos::layer_bbox m1 [list $x1 $dy0 100 $dy1]]
        set pad [arkos::layer_bbox m1 [list -100 [expr {$dy1 + 0.01}] 100 100]]
        foreach part {drain source pad} {
            if {[set $part] eq ""} {
                error "arkos: the kit generator drew no metal1 $part for %s"
            }
        }
        dict create cell [cellname list self] reference [list $x $y] \
            bbox [arkos::relative $bbox $x $y] gate [arkos::relative $gate $x $y] \
            diff [arkos::relative $diff $x $y] drain [arkos::relative $drain $x $y] \
            source [arkos::relative $source $x $y] pad [arkos::relative $pad $x $y] \
            device %s kind [dict get $info kind] w %s l %s
    } $info $device $device $w $l]
}

proc arkos::res_unit {device w l} {
    set name "arkos_${device}_l[arkos::size_tag $l]"
    set info [dict get $arkos::devices $device]
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [dict create w $w l $l nx 1 m 1 guard 0 full_metal 1 vias 1]]
    arkos::unit_cell $name [list sky130::sky130_fd_pr__${device}_draw $parameters] [format {
        set info {%s}
        set body [arkos::layer_bbox [dict get $info body] {-100 -100 100 100}]
        lassign $body x0 y0 x1 y1
        set x [arkos::snap [expr {($x0 + $x1) / 2.0}]]
        set y [arkos::snap [expr {($y0 + $y1) / 2.0}]]
        set top [arkos::layer_bbox m1 [list -100 $y1 100 100]]
        set bottom [arkos::layer_bbox m1 [list -100 -100 100 $y0]]
        if {$top eq "" || $bottom eq ""} {
            error "arkos: the kit generator drew no metal1 end contact for %s"
        }
        dict create cell [cellname list self] reference [list $x $y] \
            bbox [arkos::relative $bbox $x $y] body [arkos::relative $body $x $y] \
            top [arkos::relative $top $x $y] bottom [arkos::relative $bottom $x $y] \
            device %s kind resistor w %s l %s
    } $info $device $device $w $l]
}

proc arkos::add_unique {listvar value} {
    upvar 1 $listvar items
    if {$value ni $items} {
        lappend items $value
    }
}

proc arkos::centre_x {rect} {
    expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}
}

# rows of unit devices, all turned the same way, each row with its gate
# tracks above and its source and drain tracks below. Metal1 stubs run from
# the contacts to metal2 tracks; a net with tracks in several places is
# joined by a metal1 jumper beyond the row ends. Units labelled "dummy" have
# gate, drain and source on net "dummy".
proc arkos::plan_array {unit rows nets} {
    dict set nets dummy {g dummy d dummy s dummy}
    set track [dict get $arkos::rule track]
    set half [expr {$track / 2.0}]
    set track_pitch [dict get $arkos::rule track_pitch]
    set extend [dict get $arkos::rule via_extend]
    set space [dict get $arkos::rule stub_space]
    set info [dict get $arkos::devices [dict get $unit device]]

    set body [dict get $unit bbox]
    set diff [dict get $unit diff]
    set drain [dict get $unit drain]
    set source [dict get $unit source]
    set pad [dict get $unit pad]
    set drain_x [arkos::snap [arkos::centre_x $drain]]
    set source_x [arkos::snap [arkos::centre_x $source]]

    set column_pitch [arkos::ceil_grid [expr {max([arkos::width_of $diff] + [dict get $info diff_space], \
        $source_x - $drain_x + $track + $space)}]]

    # tracks per row
    set row_tracks {}
    foreach row $rows {
        set gates {}
        set channel {}
        foreach label $row {
            arkos::add_unique gates [dict get $nets $label g]
            arkos::add_unique channel [dict get $nets $label d]
            arkos::add_unique channel [dict get $nets $label s]
        }
        lappend row_tracks [list [lsort -dictionary $gates] [lsort -dictionary $channel]]
    }

    # rows from the top down, y is the gate centre
    set gate_base [expr {[lindex $pad 3] + $space + $half + 0.05}]
    set channel_base [expr {min([lindex $drain 1], [lindex $source 1]) - $space - $half - 0.05}]
    set row_y {}
    set y 0.0
    set previous_bottom ""
    foreach tracks $row_tracks {
        lassign $tracks gates channel
        set top [lindex $body 3]
        if {[llength $gates]} {
            set top [expr {max($top, $gate_base + $track_pitch * ([llength $gates] - 1) + $half)}]
        }
        set bottom [expr {min([lindex $body 1], $channel_base - $track_pitch * ([llength $channel] - 1) - $half)}]
        if {$previous_bottom ne ""} {
            set y [arkos::snap [expr {$previous_bottom - [dict get $arkos::rule row_gap] - $top}]]
        }
        lappend row_y $y
        set previous_bottom [expr {$y + $bottom}]
    }

    # track positions
    set tracks [dict create]
    set places {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lassign [lindex $row_tracks $r] gates channel
        set y [lindex $row_y $r]
        set k 0
        foreach net $gates {
            set ty [arkos::snap [expr {$y + $gate_base + $track_pitch * $k}]]
            dict set places $r gate $net $ty
            dict lappend tracks $net $ty
            incr k
        }
        set k 0
        foreach net $channel {
            set ty [arkos::snap [expr {$y + $channel_base - $track_pitch * $k}]]
            dict set places $r channel $net $ty
            dict lappend tracks $net $ty
            incr k
        }
    }

    set plan [arkos::plan_new]
    set units [dict create]

    # units, stubs and their vias
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set y [lindex $row_y $r]
        set row [lindex $rows $r]
        for {set c 0} {$c < [llength $row]} {incr c} {
            set x [arkos::snap [expr {$c * $column_pitch}]]
            set label [lindex $row $c]
            arkos::plan_cell plan $unit $x $y

            if {$label ne "dummy"} {
                dict lappend units $label [list $x $y]
            }

            set ty [dict get $places $r gate [dict get $nets $label g]]
            arkos::plan_paint plan m1 [arkos::rect [expr {$x - $half}] [expr {$y + [lindex $pad 1]}] \
                [expr {$x + $half}] [expr {$ty + $half + $extend}]]
            arkos::plan_via plan $x $ty

            foreach {terminal tx} [list d [expr {$x + $drain_x}] s [expr {$x + $source_x}]] {
                set rect [dict get $unit [expr {$terminal eq "d" ? "drain" : "source"}]]
                set ty [dict get $places $r channel [dict get $nets $label $terminal]]
                set reach [expr {min([lindex $rect 1] + $track, [lindex $rect 3])}]
                arkos::plan_paint plan m1 [arkos::rect [expr {$tx - $half}] [expr {$ty - $half - $extend}] \
                    [expr {$tx + $half}] [expr {$y + $reach}]]
                arkos::plan_via plan $tx $ty
            }
        }
    }

    # jumpers beyond the row ends, alternating sides
    set columns [tcl::mathfunc::max {*}[lmap row $rows {llength $row}]]
    set last_x [expr {($columns - 1) * $column_pitch}]
    set left_edge [expr {min($drain_x - $half, [lindex $pad 0])}]
    set right_edge [expr {$last_x + max($source_x + $half, [lindex $pad 2])}]
    set left $left_edge
    set right $right_edge
    set side 0
    set counts {0 0}
    foreach net [lsort -dictionary [dict keys $tracks]] {
        set ys [lsort -real -unique [dict get $tracks $net]]
        if {[llength $ys] < 2} {
            continue
        }
        set index [lindex $counts $side]
        lset counts $side [expr {$index + 1}]
        if {$side == 0} {
            set jx [arkos::snap [expr {$left_edge - $space - $half - $track_pitch * $index}]]
            set left [expr {min($left, $jx - $half)}]
        } else {
            set jx [arkos::snap [expr {$right_edge + $space + $half + $track_pitch * $index}]]
            set right [expr {max($right, $jx + $half)}]
        }
        arkos::plan_paint plan m1 [arkos::rect [expr {$jx - $half}] [expr {[lindex $ys 0] - $half - $extend}] \
            [expr {$jx + $half}] [expr {[lindex $ys end] + $half + $extend}]]
        foreach ty $ys {
            arkos::plan_via plan $jx $ty
        }
        set side [expr {1 - $side}]
    }

    # tracks over the full width, so that the caller can leave on either side
    set pins [dict create]
    set all_tracks [dict create]
    dict for {net ys} $tracks {
        foreach ty [lsort -real -decreasing -unique $ys] {
            set rect [arkos::snapped [list [expr {$left - $extend}] [expr {$ty - $half}] \
                [expr {$right + $extend}] [expr {$ty + $half}]]]
            arkos::plan_paint plan m2 $rect
            dict lappend all_tracks $net [list m2 {*}$rect]
            if {![dict exists $pins $net]} {
                dict set pins $net [list m2 {*}$rect]
            }
        }
    }

    # one well over a pmos array, so that rows never leave a narrow well gap
    if {[dict get $info kind] eq "pmos"} {
        set well ""
        foreach cell [dict get $plan cells] {
            set well [arkos::union $well [lindex $cell 4]]
        }
        arkos::plan_paint plan nwell $well
    }

    dict create plan $plan pins $pins units $units tracks $all_tracks pitch $column_pitch
}
