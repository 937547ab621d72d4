source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set valid {
    arkos::diffpair {-device nfet_01v8_lvt -w 1 -l 0.5 -units 2 -dummies 1 -source split}
    arkos::mirror {-device nfet_01v8_lvt -w 1 -l 0.5 -ratio {1 2} -dummies 1}
    arkos::guardring {-box {0 0 5 5} -type p -width 0.5 -net vss}
    arkos::resistor {-device res_xhigh_po_0p35 -w 0.35 -l 2 -units 2}
}

proc with {arguments key value} {
    dict set arguments -$key $value
    return $arguments
}

proc without {arguments key} {
    dict unset arguments -$key
    return $arguments
}

# "pass" or the error message of one call in a fresh cell
proc outcome {command arguments} {
    fresh params
    set message [failure [list $command {*}$arguments]]
    expr {$message eq "no error" ? "pass" : $message}
}

dict for {command arguments} $valid {
    set name [namespace tail $command]

    test params-$name-valid "$name draws with valid parameters" -body {
        outcome $command $arguments
    } -result pass

    foreach {key value} $arguments {
        set key [string range $key 1 end]
        test params-$name-missing-$key "$name without -$key fails and names it" -body {
            outcome $command [without $arguments $key]
        } -match glob -result "$command: missing parameter -$key"
    }

    test params-$name-unknown "$name with an unknown parameter fails and names it" -body {
        outcome $command [concat $arguments {-colour red}]
    } -match glob -result "$command: unknown parameter -colour *"

    test params-$name-no-value "$name with a name and no value fails" -body {
        outcome $command [lrange $arguments 0 end-1]
    } -match glob -result "$command: parameter [lindex $arguments end-1] has no value"

    test params-$name-stray "$name with a word in place of a name fails" -body {
        outcome $command [concat {stray} $arguments]
    } -match glob -result "$command: expected a parameter name *, got \"stray\""

    test params-$name-twice "$name with a parameter given twice fails" -body {
        outcome $command [concat $arguments [lrange $arguments 0 1]]
    } -match glob -result "$command: parameter [lindex $arguments 0] given twice"
}

# garbled values and values just past a limit: command, parameter, value,
# and "pass" or the glob pattern of the error
set cases {
    arkos::diffpair device nokit_fet {*parameter -device expects one of *, got "nokit_fet"}
    arkos::diffpair device res_xhigh_po_0p35 {*parameter -device expects one of *}
    arkos::diffpair w abc {*parameter -w expects a positive length*}
    arkos::diffpair w -1 {*parameter -w expects a positive length*}
    arkos::diffpair w 0 {*parameter -w expects a positive length*}
    arkos::diffpair w 1.005 {*parameter -w expects * 0.01 um grid*}
    arkos::diffpair w 0.42 pass
    arkos::diffpair w 0.41 {*parameter -w is 0.41 um, below *0.42 um}
    arkos::diffpair w 10 pass
    arkos::diffpair w 10.01 {*parameter -w is 10.01 um, above the maximum of 10 um in two rows}
    arkos::diffpair l 0.15 pass
    arkos::diffpair l 0.14 {*parameter -l is 0.14 um, below *0.15 um}
    arkos::diffpair l 30 pass
    arkos::diffpair l 30.01 {*parameter -l is 30.01 um, above *30 um}
    arkos::diffpair l nan {*parameter -l expects a positive length*}
    arkos::diffpair units abc {*parameter -units expects an even integer from 2 to 16*}
    arkos::diffpair units 1 {*parameter -units expects an even integer from 2 to 16*}
    arkos::diffpair units 3 {*parameter -units expects an even integer from 2 to 16*}
    arkos::diffpair units 16 pass
    arkos::diffpair units 18 {*parameter -units expects an even integer from 2 to 16*}
    arkos::diffpair dummies -1 {*parameter -dummies expects an integer from 0 to 4*}
    arkos::diffpair dummies 0 pass
    arkos::diffpair dummies 4 pass
    arkos::diffpair dummies 5 {*parameter -dummies expects an integer from 0 to 4*}
    arkos::diffpair source both {*parameter -source expects one of shared|split*}
    arkos::diffpair origin {1} {*parameter -origin expects a point*}
    arkos::diffpair origin {1 x} {*parameter -origin expects a point*}
    arkos::mirror device nokit_fet {*parameter -device expects one of *, got "nokit_fet"}
    arkos::mirror device pfet_01v8_lvt pass
    arkos::mirror l 0.34 pass
    arkos::mirror w 20 pass
    arkos::mirror w 20.01 {*parameter -w is 20.01 um, above the maximum of 20 um for nfet_01v8_lvt}
    arkos::mirror ratio {} {*parameter -ratio expects a list of 1 to 8 unit counts*}
    arkos::mirror ratio {1 x} {*parameter -ratio expects a list of unit counts from 1 to 16*}
    arkos::mirror ratio {1 0} {*parameter -ratio expects a list of unit counts from 1 to 16*}
    arkos::mirror ratio {1 16} pass
    arkos::mirror ratio {1 17} {*parameter -ratio expects a list of unit counts from 1 to 16*}
    arkos::mirror ratio {1 1 1 1 1 1 1 1} pass
    arkos::mirror ratio {1 1 1 1 1 1 1 1 1} {*parameter -ratio expects a list of 1 to 8 unit counts*}
    arkos::mirror ratio {16 16} pass
    arkos::mirror ratio {16 16 1} {*parameter -ratio has 33 units in all, more than 32}
    arkos::mirror rows 3 {*parameter -rows expects one of auto|1|2*}
    arkos::mirror dummies 5 {*parameter -dummies expects an integer from 0 to 4*}
    arkos::guardring box {0 0 5} {*parameter -box expects a box*}
    arkos::guardring box {5 5 0 0} {*parameter -box expects a box * with llx < urx and lly < ury*}
    arkos::guardring box {0 0 a 5} {*parameter -box expects a box*}
    arkos::guardring box {0 0 5.001 5} {*parameter -box expects a box * grid*}
    arkos::guardring type q {*parameter -type expects one of p|n*}
    arkos::guardring width abc {*parameter -width expects a positive length*}
    arkos::guardring width 0.41 pass
    arkos::guardring width 0.4 {*parameter -width is 0.4 um, below 0.41 um*}
    arkos::guardring width 5 pass
    arkos::guardring width 5.01 {*parameter -width is 5.01 um, above 5 um}
    arkos::guardring net 1vss {*parameter -net expects a net name*}
    arkos::guardring net {v ss} {*parameter -net expects a net name*}
    arkos::guardring gap 0.3 pass
    arkos::guardring gap 0.29 {*parameter -gap is 0.29 um, below 0.3 um}
    arkos::guardring oxide medium {*parameter -oxide expects one of thin|thick*}
    arkos::guardring bars {2.5} pass
    arkos::guardring bars {1.45} pass
    arkos::guardring bars {1.44} {*parameter -bars puts a bar at 1.44 um, closer than 1.45 um to the box edge or to the bar below}
    arkos::guardring bars {3.55} pass
    arkos::guardring bars {3.56} {*parameter -bars puts a bar at 3.56 um, closer than 1.45 um to the box edge}
    arkos::guardring bars {1.5 3.5} pass
    arkos::guardring bars {1.5 2.9} {*parameter -bars puts a bar at 2.9 um, closer than 1.45 um to the box edge or to the bar below}
    arkos::guardring bars {x} {*parameter -bars expects a list of y positions*}
    arkos::guardring bars {2.501} {*parameter -bars expects a list of y positions*}
    arkos::resistor device nokit_fet {*parameter -device expects one of res_xhigh_po_0p35, got "nokit_fet"}
    arkos::resistor device nfet_01v8_lvt {*parameter -device expects one of res_xhigh_po_0p35*}
    arkos::resistor w 0.36 {*parameter -w is 0.36 um, above the maximum of 0.35 um for res_xhigh_po_0p35}
    arkos::resistor w 0.34 {*parameter -w is 0.34 um, below *0.35 um}
    arkos::resistor l 0.51 pass
    arkos::resistor l 0.5 {*parameter -l is 0.5 um, below 0.51 um*}
    arkos::resistor l 30.01 {*parameter -l is 30.01 um, above *}
    arkos::resistor units 0 {*parameter -units expects an integer from 1 to 16*}
    arkos::resistor units 1 pass
    arkos::resistor units 16 pass
    arkos::resistor units 17 {*parameter -units expects an integer from 1 to 16*}
    arkos::resistor orient diagonal {*parameter -orient expects one of vertical|horizontal*}
}
set index 0
foreach {command key value expected} $cases {
    set name [namespace tail $command]
    incr index
    test params-$name-$key-[incr count($name,$key)] "$name -$key {$value}: $expected" -body {
        outcome $command [with [dict get $valid $command] $key $value]
    } -match glob -result [expr {$expected eq "pass" ? "pass" : "$command: $expected"}]
}

test params-thick-n-ring "a thick-oxide n ring is refused" -body {
    outcome arkos::guardring {-box {0 0 5 5} -type n -width 0.5 -net vdd -oxide thick}
} -result {arkos::guardring: parameter -oxide thick is only drawn for -type p}

test params-rows-wide "two rows of a mirror take units up to 10 um wide" -body {
    list [outcome arkos::mirror {-device nfet_01v8_lvt -w 10 -l 0.5 -ratio {2 2} -dummies 1 -rows 2}] \
        [outcome arkos::mirror {-device nfet_01v8_lvt -w 10.01 -l 0.5 -ratio {2 2} -dummies 1 -rows 2}]
} -result {pass {arkos::mirror: parameter -w is 10.01 um, above the maximum of 10 um in two rows}}

test params-rows-odd "two rows need an even unit total" -body {
    outcome arkos::mirror {-device nfet_01v8_lvt -w 1 -l 0.5 -ratio {1 2} -dummies 1 -rows 2}
} -result {arkos::mirror: parameter -rows 2 needs an even number of units, the ratio 1 2 has 3}

test params-no-cell "drawing without an edit cell fails" -body {
    load
    failure {arkos::guardring -box {0 0 5 5} -type p -width 0.5 -net vss}
} -result {arkos::guardring: no edit cell, create or load a named cell first}

cleanupTests
