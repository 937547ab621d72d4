source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# magic types of tap, tap contact, local interconnect and metal1 per ring kind
set layers {
    p,thin {tap {psubdiff psubdiffcont} contact {psubdiffcont}
        li {locali psubdiffcont viali} m1 {metal1 viali}}
    p,thick {tap {mvpsubdiff mvpsubdiffcont} contact {mvpsubdiffcont}
        li {locali mvpsubdiffcont viali} m1 {metal1 viali}}
    n,thin {tap {nsubdiff nsubdiffcont} contact {nsubdiffcont}
        li {locali nsubdiffcont viali} m1 {metal1 viali}}
}

# the box is 6 um by 4 um, its centre 3 um 2 um is 600 400 in internal units
set box {0 0 6 4}

proc ring_topology {types} {
    topology [saved_rects $types] 600 400
}

foreach {kind net} {p,thin vss p,thick vss n,thin vdd} {
    lassign [split $kind ,] type oxide
    foreach part {tap contact li m1} {
        test guardring-closed-$type-$oxide-$part "$type ring ($oxide oxide): $part forms one closed loop" -body {
            fresh ring
            arkos::guardring -box $box -type $type -width 0.5 -net $net -oxide $oxide
            ring_topology [dict get $layers $kind $part]
        } -result {pieces 1 enclosed 1 covered 0}
    }

    test guardring-label-$type-$oxide "$type ring ($oxide oxide): metal1 carries the net label" -body {
        fresh ring
        arkos::guardring -box $box -type $type -width 0.5 -net $net -oxide $oxide
        set path [file join [scratch] [cellname list self].mag]
        save $path
        set channel [open $path]
        set text [read $channel]
        close $channel
        regexp -line "^rlabel metal1 .* $net\$" $text
    } -result 1
}

test guardring-nwell "the n ring sits in one well that covers the box" -body {
    fresh ring
    arkos::guardring -box $box -type n -width 0.5 -net vdd
    ring_topology nwell
} -result {pieces 1 enclosed 0 covered 1}

test guardring-no-well "a p ring draws no well" -body {
    fresh ring
    arkos::guardring -box $box -type p -width 0.5 -net vss
    llength [saved_rects nwell]
} -result 0

test guardring-clearance "the tap starts the gap away from the box" -body {
    fresh ring
    dict get [arkos::guardring -box $box -type p -width 0.5 -net vss -gap 0.8] inner
} -result {-0.800 -0.800 6.800 4.800}

test guardring-bar "a bar splits the ring into two closed loops" -body {
    fresh ring
    arkos::guardring -box $box -type p -width 0.5 -net vss -bars {2}
    set rects [saved_rects {psubdiff psubdiffcont}]
    list [topology $rects 600 200] [topology $rects 600 600] [topology $rects 600 400]
} -result {{pieces 1 enclosed 1 covered 0} {pieces 1 enclosed 1 covered 0} {pieces 1 enclosed 0 covered 1}}

test guardring-bar-metal "the bar carries contacts and metal1 joined to the ring" -body {
    fresh ring
    arkos::guardring -box $box -type n -width 0.5 -net vdd -bars {2}
    list [topology [saved_rects {nsubdiffcont}] 600 200] [topology [saved_rects {metal1 viali}] 600 600]
} -result {{pieces 1 enclosed 1 covered 0} {pieces 1 enclosed 1 covered 0}}

# the topology check must see a ring with a cut in it as open
test guardring-cut "a ring cut through one side is found open" -body {
    fresh ring
    arkos::guardring -box $box -type p -width 0.5 -net vss
    box values 2.9um -2um 3.1um 0um
    erase *
    ring_topology {psubdiff psubdiffcont}
} -result {pieces 1 enclosed 0 covered 0}

cleanupTests
