proc arkos::snap {value} {
    format %.3f [expr {round($value / $arkos::grid) * $arkos::grid}]
}

# round up to the 0.01 um grid, so that halves stay on the magic grid
proc arkos::ceil_grid {value} {
    format %.3f [expr {ceil($value / 0.01 - 1e-6) * 0.01}]
}

proc arkos::um {value} {
    return "[arkos::snap $value]um"
}

proc arkos::rect {x0 y0 x1 y1} {
    list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc arkos::centered {x y width height} {
    list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc arkos::grow {rect amount} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]
}

proc arkos::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc arkos::union {first second} {
    if {$first eq ""} {
        return $second
    }
    if {$second eq ""} {
        return $first
    }
    lassign $first a0 b0 a1 b1
    lassign $second c0 d0 c1 d1
    list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]
}

proc arkos::snapped {rect} {
    lmap value $rect {arkos::snap $value}
}

proc arkos::width_of {rect} {
    expr {[lindex $rect 2] - [lindex $rect 0]}
}

proc arkos::height_of {rect} {
    expr {[lindex $rect 3] - [lindex $rect 1]}
}

proc arkos::paint_rect {layer rect} {
    lassign $rect x0 y0 x1 y1
    box values [arkos::um $x0] [arkos::um $y0] [arkos::um $x1] [arkos::um $y1]
    paint $layer
}

# a selection bounding box in um, or "" when nothing of the layer is there
proc arkos::layer_bbox {layer area} {
    lassign $area x0 y0 x1 y1
    select clear
    box values [arkos::um $x0] [arkos::um $y0] [arkos::um $x1] [arkos::um $y1]
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "" || [arkos::width_of $found] <= 0} {
        return ""
    }
    lmap value $found {expr {$value * $arkos::grid}}
}

# a plan holds unit instances, shapes, vias and labels in local coordinates,
# so that a primitive can be measured before it is placed. Vias are painted
# last, over the metal of both layers, and always 0.26 um square on the grid.

proc arkos::plan_new {} {
    dict create cells {} shapes {} vias {} labels {}
}

proc arkos::plan_paint {planvar layer rect} {
    upvar 1 $planvar plan
    dict lappend plan shapes [list $layer $rect]
}

# place a unit cell so that its reference point lands on x y, turned by 0 or
# 90 degrees clockwise
proc arkos::plan_cell {planvar unit x y {orient 0}} {
    upvar 1 $planvar plan
    set bbox [dict get $unit bbox]
    if {$orient == 90} {
        set bbox [arkos::turn $bbox]
    }
    dict lappend plan cells [list [dict get $unit cell] [dict get $unit reference] $x $y \
        [arkos::shift $bbox $x $y] $orient]
}

# a rectangle turned by 90 degrees clockwise about the origin
proc arkos::turn {rect} {
    lassign $rect x0 y0 x1 y1
    list $y0 [expr {-$x1}] $y1 [expr {-$x0}]
}

proc arkos::plan_via {planvar x y} {
    upvar 1 $planvar plan
    dict lappend plan vias [list [arkos::snap $x] [arkos::snap $y]]
}

proc arkos::plan_label {planvar text layer rect} {
    upvar 1 $planvar plan
    dict lappend plan labels [list $text $layer $rect]
}

proc arkos::plan_merge {planvar other dx dy} {
    upvar 1 $planvar plan
    foreach cell [dict get $other cells] {
        lassign $cell name reference x y bbox orient
        dict lappend plan cells [list $name $reference [expr {$x + $dx}] [expr {$y + $dy}] \
            [arkos::shift $bbox $dx $dy] $orient]
    }
    foreach shape [dict get $other shapes] {
        lassign $shape layer rect
        dict lappend plan shapes [list $layer [arkos::shift $rect $dx $dy]]
    }
    foreach via [dict get $other vias] {
        lassign $via x y
        dict lappend plan vias [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    foreach label [dict get $other labels] {
        lassign $label text layer rect
        dict lappend plan labels [list $text $layer [arkos::shift $rect $dx $dy]]
    }
}

proc arkos::plan_bbox {plan} {
    set bbox ""
    foreach cell [dict get $plan cells] {
        set bbox [arkos::union $bbox [lindex $cell 4]]
    }
    foreach shape [dict get $plan shapes] {
        set bbox [arkos::union $bbox [lindex $shape 1]]
    }
    set half [expr {[dict get $arkos::rule track] / 2.0}]
    foreach via [dict get $plan vias] {
        lassign $via x y
        set bbox [arkos::union $bbox [arkos::centered $x $y [expr {2 * $half}] [expr {2 * $half}]]]
    }
    return $bbox
}

# unit instances are flattened in place, so every primitive leaves flat paint
proc arkos::render {plan dx dy} {
    foreach cell [dict get $plan cells] {
        lassign $cell name reference x y bbox orient
        lassign $reference rx ry
        select clear
        set instance [getcell $name $orient child [arkos::um $rx] [arkos::um $ry] \
            parent [arkos::um [expr {$x + $dx}]] [arkos::um [expr {$y + $dy}]]]
        select clear
        select cell $instance
        flatten -doinplace
        select clear
    }
    foreach shape [dict get $plan shapes] {
        lassign $shape layer rect
        arkos::paint_rect $layer [arkos::shift $rect $dx $dy]
    }
    set size [dict get $arkos::rule track]
    foreach via [dict get $plan vias] {
        lassign $via x y
        arkos::paint_rect via1 [arkos::centered [expr {$x + $dx}] [expr {$y + $dy}] $size $size]
    }
    foreach label [dict get $plan labels] {
        lassign $label text layer rect
        lassign [arkos::shift $rect $dx $dy] x0 y0 x1 y1
        box values [arkos::um $x0] [arkos::um $y0] [arkos::um $x1] [arkos::um $y1]
        label $text c $layer
    }
}

proc arkos::offset_pins {pins dx dy} {
    set moved [dict create]
    dict for {name value} $pins {
        set layer [lindex $value 0]
        dict set moved $name [list $layer {*}[arkos::snapped [arkos::shift [lrange $value 1 4] $dx $dy]]]
    }
    return $moved
}

# place a planned primitive with its bounding box lower left at origin and
# give its terminals, bounding box and unit positions in the edit cell
proc arkos::emit {primitive origin} {
    set plan [dict get $primitive plan]
    set bbox [arkos::plan_bbox $plan]
    lassign $origin x y
    set dx [arkos::snap [expr {$x - [lindex $bbox 0]}]]
    set dy [arkos::snap [expr {$y - [lindex $bbox 1]}]]
    arkos::render $plan $dx $dy
    arkos::placed $primitive $dx $dy
}

# the result of a primitive moved by dx dy, without drawing it
proc arkos::placed {primitive dx dy} {
    set bbox [arkos::plan_bbox [dict get $primitive plan]]
    set result [arkos::offset_pins [dict get $primitive pins] $dx $dy]
    dict set result bbox [arkos::snapped [arkos::shift $bbox $dx $dy]]
    set units [dict create]
    dict for {label centres} [dict get $primitive units] {
        dict set units $label [lmap centre $centres {
            lassign $centre cx cy
            list [arkos::snap [expr {$cx + $dx}]] [arkos::snap [expr {$cy + $dy}]]
        }]
    }
    dict set result units $units
    return $result
}
