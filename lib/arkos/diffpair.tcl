proc arkos::diffpair {args} {
    set command arkos::diffpair
    set options [arkos::diffpair_options $command $args]
    arkos::edit_cell $command
    arkos::emit [arkos::plan_diffpair $options] [dict get $options origin]
}

proc arkos::diffpair_options {command arguments} {
    set options [arkos::options $command {
        {device {device nmos pmos}}
        {w length}
        {l length}
        {units {even 2 16}}
        {dummies {count 0 4}}
        {source {choice shared split}}
        {origin point {0 0}}
    } $arguments]
    arkos::check_size $command [dict get $options device] [dict get $options w] [dict get $options l] 2
    return $options
}

# side A and side B take every column once each over the two rows, and each
# row holds as many A units as B units, so both centroids sit at the array
# centre. That needs an even count per side.
proc arkos::diffpair_rows {units} {
    set upper {}
    for {set i 0} {$i < $units} {incr i} {
        lappend upper [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}]
    }
    set lower [lmap label $upper {expr {$label eq "A" ? "B" : "A"}}]
    list $upper $lower
}

proc arkos::plan_diffpair {options} {
    dict with options {}
    set rows [lmap row [arkos::diffpair_rows $units] {
        concat [lrepeat $dummies dummy] $row [lrepeat $dummies dummy]
    }]
    if {$source eq "shared"} {
        set nets {A {g a_gate d a_drain s source} B {g b_gate d b_drain s source}}
    } else {
        set nets {A {g a_gate d a_drain s a_source} B {g b_gate d b_drain s b_source}}
    }
    set array [arkos::plan_array [arkos::mos_unit $device $w $l] $rows $nets]
    if {$source eq "shared"} {
        set pins [dict get $array pins]
        dict set pins a_source [dict get $pins source]
        dict set pins b_source [dict get $pins source]
        dict unset pins source
        dict set array pins $pins
    }
    return $array
}
