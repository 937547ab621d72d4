set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cell [file tail $here]
source [file join $root scripts ota_layout.tcl]

# nets of the OTA ports; a port missing here is refused
set otas {
    arkos_ota_a {inp v1 inn vgnd out v1 vbn vbn_a vbp vbp_a vcp vcp_a vcn vcn_a vdd vdd vss vss}
    arkos_ota_b {inp v1 inn vgnd out v1 vbn vbn_b vbp vbp_b vcp vcp_b vcn vcn_b vdd vdd vss vss}
}

# bus tracks under both OTAs from the top down; a bias track is split
# between the OTAs, so that each half carries the pin of one OTA
set tracks {
    v1 {v1} vgnd {vgnd}
    vbn {vbn_a vbn_b} vbp {vbp_a vbp_b} vcp {vcp_a vcp_b} vcn {vcn_a vcn_b}
    vdd {vdd} vss {vss}
}
set supplies {vdd vss}

# lengths in um
set track 0.26
set via_extend 0.03
set drop_pitch 0.6
set cell_clear 1.2
set side_gap 1.0
set bus_gap 1.0
set rail_width 0.5
set supply_width 1.0
set rail_space 0.4
set edge 0.4

proc drop_lines {pins x} {
    set lines [dict create]
    foreach pin $pins {
        dict set lines $pin [arkos::snap $x]
        set x [expr {$x + $::drop_pitch}]
    }
    return $lines
}

proc rect_paint {layer rect} {
    arkos::paint_rect $layer [arkos::snapped $rect]
}

proc via {x y} {
    rect_paint via1 [arkos::centered $x $y $::track $::track]
}

proc port_label {net rect} {
    lassign [arkos::snapped $rect] x0 y0 x1 y1
    box values [arkos::um $x0] [arkos::um $y0] [arkos::um $x1] [arkos::um $y1]
    label $net c metal2
}

write_layout $root $cell {
    # both OTAs, drawn as their own cells by the primitive
    set drawn [dict create]
    dict for {ota nets} $otas {
        cellname create $ota
        load $ota
        set result [arkos::ota -sizes [read_cell_sizes [file join $root cells $ota sizes.tcl]]]
        set ports [dict get $result ports]
        if {[lsort [dict keys $ports]] ne [lsort [dict keys $nets]]} {
            error "$ota: ports [dict keys $ports], expected [dict keys $nets]"
        }
        dict set drawn $ota $result
        puts "$ota: [join [dict get $result bbox]] um"
    }

    # m2 edge ports need a drop in the channel beside them, while out and
    # vss are m1 channel lines of the OTA that run down to the bus themselves
    set sides [dict create]
    dict for {ota result} $drawn {
        lassign [dict get $result bbox] bx0 by0 bx1 by1
        dict set sides $ota [dict create left {} right {}]
        dict for {pin port} [dict get $result ports] {
            lassign $port layer x0 y0 x1 y1
            if {$layer eq "m1"} {
                continue
            } elseif {abs($x0 - $bx0) < 1e-6} {
                dict with sides $ota {lappend left $pin}
            } elseif {abs($x1 - $bx1) < 1e-6} {
                dict with sides $ota {lappend right $pin}
            } else {
                error "$ota: port $pin lies on no edge"
            }
        }
    }

    # channel, OTA A, channel, OTA B, channel from left to right; the middle
    # channel holds the drops of A and then those of B
    set half [expr {$track / 2.0}]
    set reach_past [expr {$half + $via_extend}]
    set drops [dict create]
    set origins [dict create]
    set x [expr {$edge + $half}]
    dict for {ota result} $drawn {
        set left [dict get $sides $ota left]
        set right [dict get $sides $ota right]
        dict set drops $ota [drop_lines $left $x]
        set x [expr {$x + $drop_pitch * ([llength $left] - 1) + $half + $cell_clear}]
        dict set origins $ota [arkos::snap $x]
        set x [expr {$x + [arkos::width_of [dict get $result bbox]] + $cell_clear + $half}]
        dict set drops $ota [dict merge [dict get $drops $ota] [drop_lines $right $x]]
        set x [expr {$x + $drop_pitch * ([llength $right] - 1) + $side_gap}]
    }
    set right_edge [arkos::snap [expr {$x - $side_gap + $half + $edge}]]

    # rails, from the top down under the OTAs
    set rails [dict create]
    set y [expr {-$bus_gap}]
    dict for {name nets} $tracks {
        set width [expr {$name in $supplies ? $supply_width : $rail_width}]
        dict set rails $name [list [arkos::snap [expr {$y - $width}]] [arkos::snap $y]]
        set y [expr {$y - $width - $rail_space}]
    }

    # the whole cell moves up so that its lower left corner is the origin
    set lift [arkos::snap [expr {$edge - $y - $rail_space}]]
    dict for {name span} $rails {
        dict set rails $name [lmap value $span {arkos::snap [expr {$value + $lift}]}]
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0

    # OTAs with their lower left corners on the bus side
    dict for {ota result} $drawn {
        getcell $ota child 0 0 parent [arkos::um [dict get $origins $ota]] [arkos::um $lift]
    }

    # ports to the rails
    set reach [dict create]
    dict for {ota nets} $otas {
        set dx [dict get $origins $ota]
        dict for {pin port} [dict get $drawn $ota ports] {
            set net [dict get $nets $pin]
            set name [expr {[dict exists $tracks $net] ? $net : [regsub {_[ab]$} $net {}]}]
            lassign [dict get $rails $name] ry0 ry1
            set ry [expr {($ry0 + $ry1) / 2.0}]
            lassign [arkos::shift [lrange $port 1 4] $dx $lift] x0 y0 x1 y1
            if {[dict exists $drops $ota $pin]} {
                set line [dict get $drops $ota $pin]
                set py [arkos::snap [expr {($y0 + $y1) / 2.0}]]
                if {$line < $x0} {
                    rect_paint m2 [list [expr {$line - $reach_past}] $y0 $x1 $y1]
                } else {
                    rect_paint m2 [list $x0 $y0 [expr {$line + $reach_past}] $y1]
                }
                via $line $py
                rect_paint m1 [list [expr {$line - $half}] [expr {$ry - $reach_past}] \
                    [expr {$line + $half}] [expr {$py + $reach_past}]]
            } else {
                set line [arkos::snap [expr {($x0 + $x1) / 2.0}]]
                rect_paint m1 [list $x0 [expr {$ry - $reach_past}] $x1 $y1]
            }
            via $line $ry
            dict lappend reach $net $line
        }
    }

    # rails end at the cell edge where they carry the port label; a split
    # track runs from its OTA's side to the farthest pin of that OTA
    dict for {name nets} $tracks {
        lassign [dict get $rails $name] ry0 ry1
        foreach net $nets {
            set lines [lsort -real [dict get $reach $net]]
            if {[llength $nets] == 1 || [string match *_a $net]} {
                set x0 0
                set x1 [expr {[llength $nets] == 1 ? $right_edge : [lindex $lines end] + $reach_past}]
                set label [list 0 $ry0 [expr {$ry1 - $ry0}] $ry1]
            } else {
                set x0 [expr {[lindex $lines 0] - $reach_past}]
                set x1 $right_edge
                set label [list [expr {$right_edge - ($ry1 - $ry0)}] $ry0 $right_edge $ry1]
            }
            rect_paint m2 [list $x0 $ry0 $x1 $ry1]
            port_label $net $label
        }
    }

    set top 0
    dict for {ota result} $drawn {
        set top [expr {max($top, [arkos::height_of [dict get $result bbox]] + $lift)}]
    }
    set bbox [arkos::snapped [list 0 0 $right_edge $top]]
    set area [expr {[arkos::width_of $bbox] * [arkos::height_of $bbox]}]
    puts "$cell: [join $bbox] um, [format %.1f $area] um2"
}
