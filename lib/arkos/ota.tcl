namespace eval arkos {
    variable ota_roles [dict create \
        pair {nmos} tail {nmos} source {pmos} pcasc {pmos} ncasc {nmos} mirror {nmos} degen {resistor}]
    variable ota_ring_width 0.5
    variable ota_group_gap 1.2
    variable ota_part_gap 1.7
    variable ota_channel_clear 0.6
}

proc arkos::ota {args} {
    set command arkos::ota
    set options [arkos::options $command {
        {sizes dict}
        {origin point {0 0}}
    } $args]
    set sizes [arkos::ota_sizes $command [dict get $options sizes]]
    arkos::edit_cell $command

    set layout [arkos::plan_ota $sizes]
    lassign [dict get $layout bbox] x0 y0
    lassign [dict get $options origin] x y
    set dx [arkos::snap [expr {$x - $x0}]]
    set dy [arkos::snap [expr {$y - $y0}]]
    set boxes [dict create]
    set bars [dict create]
    dict for {name ring} [dict get $layout rings] {
        dict set boxes $name [arkos::snapped [arkos::shift [dict get $ring box] $dx $dy]]
        dict set bars $name [lmap y [dict get $ring bars] {arkos::snap [expr {$y + $dy}]}]
    }
    set oxide [dict get $arkos::devices [dict get $sizes pair device] oxide]
    set width $arkos::ota_ring_width

    # guard rings, one call each
    arkos::guardring -box [dict get $boxes pair] -type p -width $width -net vss -oxide $oxide
    arkos::guardring -box [dict get $boxes tail] -type p -width $width -net vss
    if {[dict exists $boxes degen]} {
        arkos::guardring -box [dict get $boxes degen] -type p -width $width -net vss
    }
    arkos::guardring -box [dict get $boxes nmos] -type p -width $width -net vss -bars [dict get $bars nmos]
    arkos::guardring -box [dict get $boxes pmos] -type n -width $width -net vdd -bars [dict get $bars pmos]

    # devices and wiring
    arkos::render [dict get $layout plan] $dx $dy

    set bbox [arkos::snapped [arkos::shift [dict get $layout bbox] $dx $dy]]
    set ports [dict create]
    dict for {name rect} [dict get $layout ports] {
        dict set ports $name [list [lindex $rect 0] {*}[arkos::snapped [arkos::shift [lrange $rect 1 4] $dx $dy]]]
    }
    set area [expr {[arkos::width_of $bbox] * [arkos::height_of $bbox]}]
    dict create bbox $bbox area [format %.1f $area] ports $ports
}

proc arkos::ota_sizes {command sizes} {
    set roles $arkos::ota_roles
    foreach role {pair tail source pcasc ncasc mirror} {
        if {![dict exists $sizes $role]} {
            error "$command: parameter -sizes has no entry $role"
        }
    }
    set checked [dict create]
    dict for {role entry} $sizes {
        if {![dict exists $roles $role]} {
            error "$command: parameter -sizes has an unknown entry $role (known: [join [dict keys $roles] {, }])"
        }
        if {[catch {dict size $entry}]} {
            error "$command: parameter -sizes entry $role expects a dict such as {device D w W l L units N}, got \"$entry\""
        }
        set units {count 1 16}
        if {$role eq "pair"} {
            set units {even 2 16}
        }
        set arguments {}
        dict for {key value} $entry {
            lappend arguments -$key $value
        }
        set where "$command: -sizes entry $role"
        set values [arkos::options $where [list \
            [list device [list device {*}[dict get $roles $role]]] \
            {w length} {l length} [list units $units]] $arguments]
        arkos::check_size $where [dict get $values device] [dict get $values w] [dict get $values l] \
            [expr {$role eq "pair" ? 2 : 1}]
        dict set checked $role $values
    }
    return $checked
}

# ABBA pattern of count units per side in one row
proc arkos::ota_row {count first second} {
    set row {}
    foreach label [lindex [arkos::diffpair_rows [expr {2 * $count}]] 0] {
        lappend row [expr {$label eq "A" ? $first : $second}]
    }
    return $row
}

# two matched branches in one row, or in two when one row would be much
# wider than the input pair
proc arkos::ota_mirror {size reach} {
    dict with size {}
    set options [dict create device $device w $w l $l ratio [list $units $units] dummies 1 rows 1]
    set mirror [arkos::plan_mirror $options]
    set wide [expr {[arkos::width_of [arkos::plan_bbox [dict get $mirror plan]]] > 1.3 * $reach}]
    if {$units > 1 && $wide && $w <= $arkos::max_w_two_rows} {
        dict set options rows 2
        set mirror [arkos::plan_mirror $options]
    }
    return $mirror
}

proc arkos::identity {names} {
    set map [dict create]
    foreach name $names {
        dict set map $name $name
    }
    return $map
}

proc arkos::plan_ota {sizes} {
    set split [dict exists $sizes degen]
    set s1 [expr {$split ? "s1" : "s"}]
    set s2 [expr {$split ? "s2" : "s"}]

    # parts of each group, groups from the top down
    set groups {}
    if {$split} {
        dict with sizes degen {
            set degen [arkos::plan_resistor [dict create device $device w $w l $l units $units \
                orient horizontal]]
        }
        lappend groups degen [dict create net vss parts [list \
            [list $degen [dict create a s1 b s2]]]]
    }

    dict with sizes pair {
        set pair [arkos::plan_diffpair [dict create device $device w $w l $l units $units \
            dummies 1 source [expr {$split ? "split" : "shared"}]]]
    }
    set reach [arkos::width_of [arkos::plan_bbox [dict get $pair plan]]]

    set tail [arkos::ota_mirror [dict get $sizes tail] $reach]
    lappend groups tail [dict create net vss parts [list \
        [list $tail [dict create gate vbn source vss drain0 $s1 drain1 $s2 dummy vss]]]]

    lappend groups pair [dict create net vss parts [list \
        [list $pair [dict create a_gate inp b_gate inn a_drain d1 b_drain d2 \
            a_source $s1 b_source $s2 dummy vss]]]]

    set source [arkos::ota_mirror [dict get $sizes source] $reach]
    dict with sizes pcasc {
        set pcasc [arkos::plan_array [arkos::mos_unit $device $w $l] \
            [list [arkos::ota_row $units M7 M8]] \
            {M7 {g vcp d f1 s d1} M8 {g vcp d out s d2}}]
    }
    lappend groups pmos [dict create net vdd parts [list \
        [list $source [dict create gate vbp source vdd drain0 d1 drain1 d2 dummy vdd]] \
        [list $pcasc [arkos::identity {vcp f1 out d1 d2}]]]]

    dict with sizes ncasc {
        set ncasc [arkos::plan_array [arkos::mos_unit $device $w $l] \
            [list [arkos::ota_row $units M9 M10]] \
            {M9 {g vcn d f1 s m1} M10 {g vcn d out s m2}}]
    }
    set mirror [arkos::ota_mirror [dict get $sizes mirror] $reach]
    lappend groups nmos [dict create net vss parts [list \
        [list $ncasc [arkos::identity {vcn f1 out m1 m2}]] \
        [list $mirror [dict create gate f1 source vss drain0 m1 drain1 m2 dummy vss]]]]

    # stack parts inside each group, then groups under each other
    set plan [arkos::plan_new]
    set rings [dict create]
    set ring_geometry [dict create]
    set terminals {}
    set bbox ""
    set keep_bottom ""
    set width $arkos::ota_ring_width
    foreach {name group} $groups {
        set placed {}
        set content ""
        set bars {}
        set top 0.0
        foreach part [dict get $group parts] {
            lassign $part primitive map
            set part_box [arkos::plan_bbox [dict get $primitive plan]]
            set dx [arkos::snap [expr {-([lindex $part_box 0] + [lindex $part_box 2]) / 2.0}]]
            set dy [arkos::snap [expr {$top - [lindex $part_box 3]}]]
            lappend placed [list $primitive $map $dx $dy]
            set content [arkos::union $content [arkos::shift $part_box $dx $dy]]
            set top [arkos::snap [expr {$top - [arkos::height_of $part_box] - $arkos::ota_part_gap}]]
            lappend bars [arkos::snap [expr {$top + $arkos::ota_part_gap / 2.0}]]
        }
        set bars [lrange $bars 0 end-1]

        set type [expr {$name eq "pmos" ? "n" : "p"}]
        set oxide thin
        if {$name eq "pair"} {
            set oxide [dict get $arkos::devices [dict get $sizes pair device] oxide]
        }
        set ring [arkos::plan_guardring [dict create box [arkos::snapped $content] type $type width $width \
            net [dict get $group net] oxide $oxide gap [dict get $arkos::rule ring_gap] bars $bars]]
        set keep [dict get $ring bbox]
        if {$oxide eq "thick"} {
            set keep [arkos::grow $keep [dict get $arkos::rule hvi_grow]]
        }

        set gy 0.0
        if {$keep_bottom ne ""} {
            set gy [arkos::snap [expr {$keep_bottom - $arkos::ota_group_gap - [lindex $keep 3]}]]
        }
        set keep_bottom [expr {[lindex $keep 1] + $gy}]
        set bbox [arkos::union $bbox [arkos::shift $keep 0 $gy]]
        set bars [lmap y $bars {arkos::snap [expr {$y + $gy}]}]
        dict set rings $name [dict create box [arkos::snapped [arkos::shift $content 0 $gy]] bars $bars]
        set ring [arkos::plan_guardring [dict create box [dict get $rings $name box] type $type width $width \
            net [dict get $group net] oxide $oxide gap [dict get $arkos::rule ring_gap] bars $bars]]
        dict set ring_geometry $name $ring

        foreach item $placed {
            lassign $item primitive map dx dy
            set dy [expr {$dy + $gy}]
            arkos::plan_merge plan [dict get $primitive plan] $dx $dy
            set pins [arkos::placed $primitive $dx $dy]
            dict for {terminal net} $map {
                lappend terminals [list $name $net [dict get $pins $terminal]]
            }
        }
    }

    set layout [arkos::plan_routes plan $terminals $ring_geometry $bbox]
    dict set layout rings $rings
    return $layout
}

# every metal2 terminal track leaves its group sideways: to a metal1 channel
# line beside the groups, to the cell edge for a port, or onto the group's
# own ring for the ring's net.
proc arkos::plan_routes {planvar terminals rings bbox} {
    upvar 1 $planvar plan
    set track [dict get $arkos::rule track]
    set half [expr {$track / 2.0}]
    set extend [dict get $arkos::rule via_extend]
    set pitch [dict get $arkos::rule track_pitch]

    set channel_left {m1 f1 s1 s d1 vss}
    set channel_right {m2 out s2 d2}
    set port_left {inp vbn vbp}
    set port_right {inn vcp vcn}

    set used [lsort -unique [lmap terminal $terminals {lindex $terminal 1}]]
    set left_x [lindex $bbox 0]
    set right_x [lindex $bbox 2]
    dict for {name ring} $rings {
        set left_x [expr {min($left_x, [lindex [dict get $ring outer] 0])}]
        set right_x [expr {max($right_x, [lindex [dict get $ring outer] 2])}]
    }
    set lines [dict create]
    set k 0
    foreach net $channel_left {
        if {$net in $used} {
            dict set lines $net [arkos::snap [expr {$left_x - $arkos::ota_channel_clear - $half - $pitch * $k}]]
            incr k
        }
    }
    set left_edge [expr {$left_x - $arkos::ota_channel_clear - $pitch * $k - 0.3}]
    set k 0
    foreach net $channel_right {
        if {$net in $used} {
            dict set lines $net [arkos::snap [expr {$right_x + $arkos::ota_channel_clear + $half + $pitch * $k}]]
            incr k
        }
    }
    set right_edge [expr {$right_x + $arkos::ota_channel_clear + $pitch * $k + 0.3}]

    set ports [dict create]
    set line_ys [dict create]
    set done {}
    foreach terminal $terminals {
        lassign $terminal group net pin
        lassign $pin layer x0 y0 x1 y1
        set y [arkos::snap [expr {($y0 + $y1) / 2.0}]]
        if {[list $net $y] in $done} {
            continue
        }
        lappend done [list $net $y]
        set ring [dict get $rings $group]

        if {[dict exists $lines $net]} {
            set x [dict get $lines $net]
            if {$net in $channel_left} {
                arkos::plan_paint plan m2 [list [expr {$x - $half - $extend}] $y0 $x0 $y1]
            } else {
                arkos::plan_paint plan m2 [list $x1 $y0 [expr {$x + $half + $extend}] $y1]
            }
            arkos::plan_via plan $x $y
            dict lappend line_ys $net $y
        } elseif {$net in $port_left} {
            arkos::plan_paint plan m2 [list $left_edge $y0 $x0 $y1]
            set label [list $left_edge $y0 [expr {$left_edge + $track}] $y1]
            arkos::plan_label plan $net m2 $label
            dict set ports $net [list m2 {*}$label]
        } elseif {$net in $port_right} {
            arkos::plan_paint plan m2 [list $x1 $y0 $right_edge $y1]
            set label [list [expr {$right_edge - $track}] $y0 $right_edge $y1]
            arkos::plan_label plan $net m2 $label
            dict set ports $net [list m2 {*}$label]
        } elseif {$net eq [dict get $ring net]} {
            lassign [dict get $ring left] layer rx0 ry0 rx1 ry1
            arkos::plan_via plan [expr {($rx0 + $rx1) / 2.0}] $y

            # the first supply track also carries the port label, so that the
            # port stays when a ring is missing
            if {[dict exists $ports $net]} {
                arkos::plan_paint plan m2 [list $rx0 $y0 $x0 $y1]
            } else {
                arkos::plan_paint plan m2 [list $left_edge $y0 $x0 $y1]
                set label [list $left_edge $y0 [expr {$left_edge + $track}] $y1]
                arkos::plan_label plan $net m2 $label
                dict set ports $net [list m2 {*}$label]
            }
        } else {
            error "arkos::ota: no route for net $net of group $group"
        }
    }

    # substrate rings to the vss line
    if {[dict exists $lines vss]} {
        set x [dict get $lines vss]
        dict for {group ring} $rings {
            if {[dict get $ring type] ne "p"} {
                continue
            }
            lassign [dict get $ring left] layer rx0 ry0 rx1 ry1
            lassign [dict get $ring bottom] layer bx0 by0 bx1 by1
            set y [expr {($by0 + $by1) / 2.0}]
            set rx [expr {($rx0 + $rx1) / 2.0}]
            arkos::plan_paint plan m2 [list [expr {$x - $half - $extend}] [expr {$y - $half}] \
                [expr {$rx + $half + $extend}] [expr {$y + $half}]]
            arkos::plan_via plan $rx $y
            arkos::plan_via plan $x $y
            dict lappend line_ys vss $y
        }
    }

    # channel lines
    dict for {net x} $lines {
        set ys [lsort -real [dict get $line_ys $net]]
        set rect [list [expr {$x - $half}] [expr {[lindex $ys 0] - $half - $extend}] \
            [expr {$x + $half}] [expr {[lindex $ys end] + $half + $extend}]]
        arkos::plan_paint plan m1 $rect
        if {$net in {out vss}} {
            set middle [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
            set label [list [lindex $rect 0] [expr {$middle - $half}] [lindex $rect 2] [expr {$middle + $half}]]
            arkos::plan_label plan $net m1 $label
            dict set ports $net [list m1 {*}$label]
        }
    }

    set bbox [arkos::union $bbox [arkos::plan_bbox $plan]]
    set bbox [arkos::union $bbox [list $left_edge [lindex $bbox 1] $right_edge [lindex $bbox 3]]]
    dict create plan $plan bbox [arkos::snapped $bbox] ports $ports
}
