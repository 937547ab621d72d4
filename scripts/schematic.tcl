set root [file dirname [file dirname [file normalize [info script]]]]
set cells {arkos_ota_a arkos_ota_b arkos_ota_r arkos_ota_g}
set header {v {xschem version=3.4.7 file_version=1.2}}

# one instance name per branch, terminals in the order d g s b (p m b for
# the degeneration chain); s1 and s2 merge into s when there is no degen
set circuit {
    pair   {kind nfet branches {M1 {d1 inp s1 vss} M2 {d2 inn s2 vss}}}
    tail   {kind nfet branches {M3 {s1 vbn vss vss} M4 {s2 vbn vss vss}}}
    degen  {kind res branches {R1 {s1 s2 vss}}}
    source {kind pfet branches {M5 {d1 vbp vdd vdd} M6 {d2 vbp vdd vdd}}}
    pcasc  {kind pfet branches {M7 {f1 vcp d1 vdd} M8 {out vcp d2 vdd}}}
    ncasc  {kind nfet branches {M9 {f1 vcn m1 vss} M10 {out vcn m2 vss}}}
    mirror {kind nfet branches {M11 {m1 f1 vss vss} M12 {m2 f1 vss vss}}}
}
set required {pair tail source pcasc ncasc mirror}
set ports {
    inp ipin inn ipin out opin vbn ipin vbp ipin vcp ipin vcn ipin vdd iopin vss iopin
}
set suffixes {a b c d e f g h i j k l m n o p q r s t u v w x y z}

# drawing place of each group
set places {
    source {column 0 row 0}
    pair   {column 0 row 1}
    degen  {column 0 row 2}
    tail   {column 0 row 3}
    pcasc  {column 1 row 0}
    ncasc  {column 1 row 1}
    mirror {column 1 row 3}
}
set pitch 260
set row_pitch 300
set stub 20

proc fail {message} {
    puts stderr "schematic: $message"
    exit 1
}

proc number {value} {
    set text [format %.3f $value]
    regsub {\.?0+$} $text {} text
    return $text
}

proc on_grid {value step} {
    expr {abs($value / $step - round($value / $step)) < 1e-6}
}

proc kit_symbols {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr]
    if {![file isdirectory $folder]} {
        error "no kit symbols in $folder"
    }
    return $folder
}

# pin centres of a kit symbol, by pin name
proc symbol_pins {device} {
    set path [file join [kit_symbols] $device.sym]
    if {![file readable $path]} {
        error "no kit symbol for $device ($path)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\w+)} $line -> x0 y0 x1 y1 name]} {
            dict set pins $name [list [number [expr {($x0 + $x1) / 2.0}]] [number [expr {($y0 + $y1) / 2.0}]]]
        }
    }
    return $pins
}

proc read_sizes {path} {
    if {![file readable $path]} {
        error "missing sizes file $path"
    }
    set reader [interp create]
    try {
        $reader eval [list source $path]
        if {![$reader eval {info exists sizes}]} {
            error "$path does not set sizes"
        }
        set sizes [$reader eval {set sizes}]
    } on error message {
        error "cannot read $path: $message"
    } finally {
        interp delete $reader
    }
    return $sizes
}

proc check_group {path group kind entry} {
    if {[catch {dict size $entry}] || [lsort [dict keys $entry]] ne {device l units w}} {
        error "$path: $group must hold exactly device, w, l and units, got \"$entry\""
    }
    set device [dict get $entry device]
    foreach key {w l} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0 || ![on_grid $value 0.01]} {
            error "$path: $group $key must be a positive length in um on the 0.01 um grid, got \"$value\""
        }
    }
    set units [dict get $entry units]
    if {![string is entier -strict $units] || $units < 1 || $units > [llength $::suffixes]} {
        error "$path: $group units must be an integer from 1 to [llength $::suffixes], got \"$units\""
    }
    switch -- $kind {
        nfet - pfet {
            if {![string match ${kind}_* $device]} {
                error "$path: $group needs a $kind device, got \"$device\""
            }
            set expected {B D G S}
        }
        res {
            if {![regexp {^res_x?high_po_(\d+)p(\d+)$} $device -> whole fraction]} {
                error "$path: $group needs a res_high_po or res_xhigh_po device, got \"$device\""
            }
            if {abs([dict get $entry w] - "$whole.$fraction") > 1e-6} {
                error "$path: $group w must be $whole.$fraction for $device, got [dict get $entry w]"
            }
            set expected {B M P}
        }
    }
    set pins [symbol_pins $device]
    if {[lsort [dict keys $pins]] ne $expected} {
        error "kit symbol $device has pins [dict keys $pins], expected $expected"
    }
    dict create device $device w [number [dict get $entry w]] l [number [dict get $entry l]] \
        units [expr {int($units)}] pins $pins
}

proc check_sizes {path sizes} {
    if {[catch {dict size $sizes}]} {
        error "$path: sizes is not a dict"
    }
    foreach group [dict keys $sizes] {
        if {![dict exists $::circuit $group]} {
            error "$path: unknown group \"$group\" (known: [join [dict keys $::circuit] {, }])"
        }
    }
    foreach group $::required {
        if {![dict exists $sizes $group]} {
            error "$path: missing group $group"
        }
    }
    set checked [dict create]
    dict for {group entry} $sizes {
        set kind [dict get $::circuit $group kind]
        dict set checked $group [check_group $path $group $kind $entry]
    }
    return $checked
}

# schematic text
proc text_object {text x y size} {
    return "T {$text} $x $y 0 0 $size $size {}"
}

proc wire {x0 y0 x1 y1 net} {
    return "N $x0 $y0 $x1 $y1 {lab=$net}"
}

proc label {x y rotation flip net} {
    return "C {lab_pin.sym} $x $y $rotation $flip {name=l_${net}_[incr ::label_count] lab=$net}"
}

# pin stub and label; side labels point away from the device, labels on
# vertical stubs read to the right, and stubs to the right are longer to
# clear the kit symbols' size texts
proc terminal {x y dx dy net} {
    set length [expr {$dx > 0 ? 3 * $::stub : $::stub}]
    set x1 [expr {$x + $dx * $length}]
    set y1 [expr {$y + $dy * $length}]
    set flip [expr {$dx < 0 ? 0 : 1}]
    return [list [wire $x $y $x1 $y1 $net] [label $x1 $y1 0 $flip $net]]
}

proc mos_instance {entry name x y} {
    set device [dict get $entry device]
    return [join [list \
        "C {sky130_fd_pr/$device.sym} $x $y 0 0 \{name=$name" \
        "L=[dict get $entry l]" \
        "W=[dict get $entry w]" \
        "nf=1" \
        "mult=1" \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        "sa=0 sb=0 sd=0" \
        "model=$device" \
        "spiceprefix=X\}"] \n]
}

proc res_instance {entry name x y} {
    set device [dict get $entry device]
    return [join [list \
        "C {sky130_fd_pr/$device.sym} $x $y 0 0 \{name=$name" \
        "W=[dict get $entry w]" \
        "L=[dict get $entry l]" \
        "mult=1" \
        "model=$device" \
        "spiceprefix=X\}"] \n]
}

proc draw_device {kind entry name nets x y} {
    set pins [dict get $entry pins]
    if {$kind eq "res"} {
        set lines [list [res_instance $entry $name $x $y]]
        set order {P M B}
    } else {
        set lines [list [mos_instance $entry $name $x $y]]
        set order {D G S B}
    }
    foreach pin $order net $nets {
        lassign [dict get $pins $pin] px py
        # stubs leave top and bottom pins vertically, side pins sideways
        if {$py != 0} {
            set direction [list 0 [expr {$py < 0 ? -1 : 1}]]
        } else {
            set direction [list [expr {$px < 0 ? -1 : 1}] 0]
        }
        lappend lines {*}[terminal [expr {$x + $px}] [expr {$y + $py}] {*}$direction $net]
    }
    return $lines
}

# instances of one group: branch by branch, unit by unit; the degeneration
# units form one series chain from the first net to the second
proc group_instances {group entry degenerated} {
    set units [dict get $entry units]
    set instances {}
    dict for {base nets} [dict get $::circuit $group branches] {
        if {!$degenerated} {
            set nets [string map {s1 s s2 s} $nets]
        }
        for {set k 0} {$k < $units} {incr k} {
            set name $base[lindex $::suffixes $k]
            if {$group eq "degen"} {
                lassign $nets first last body
                set top [expr {$k == 0 ? $first : "degen$k"}]
                set bottom [expr {$k == $units - 1 ? $last : "degen[expr {$k + 1}]"}]
                lappend instances $name [list $top $bottom $body]
            } else {
                lappend instances $name $nets
            }
        }
    }
    return $instances
}

proc schematic_text {cell sizes} {
    set ::label_count 0
    set degenerated [dict exists $sizes degen]
    set lines [list $::header {G {}} {K {}} {V {}} {S {}} {E {}}]
    lappend lines [text_object "generated by scripts/schematic.tcl from cells/$cell/sizes.tcl, edits are overwritten" -400 -420 0.4]

    # ports
    set y -300
    foreach {port kind} $::ports {
        lappend lines "C {$kind.sym} -400 $y 0 0 {name=p_$port lab=$port}"
        incr y 40
    }

    # column widths from the widest group in each column
    set widths {0 0}
    dict for {group place} $::places {
        if {![dict exists $sizes $group]} {
            continue
        }
        set count [expr {[dict get $sizes $group units] * [dict size [dict get $::circuit $group branches]]}]
        set column [dict get $place column]
        lset widths $column [expr {max([lindex $widths $column], $count)}]
    }
    set column_x [list 0 [expr {([lindex $widths 0] + 1) * $::pitch}]]

    foreach group [dict keys $::circuit] {
        if {![dict exists $sizes $group]} {
            continue
        }
        set place [dict get $::places $group]
        set entry [dict get $sizes $group]
        set kind [dict get $::circuit $group kind]
        set x [expr {[lindex $column_x [dict get $place column]] + 40}]
        set y [expr {[dict get $place row] * $::row_pitch - 200}]
        lappend lines [text_object "$group ([dict get $entry device])" [expr {$x - 60}] [expr {$y - 100}] 0.3]
        foreach {name nets} [group_instances $group $entry $degenerated] {
            lappend lines {*}[draw_device $kind $entry $name $nets $x $y]
            incr x $::pitch
        }
    }
    return "[join $lines \n]\n"
}

proc generate {cell} {
    set folder [file join $::root cells $cell]
    set path [file join $folder sizes.tcl]
    set sizes [check_sizes $path [read_sizes $path]]
    return [schematic_text $cell $sizes]
}

# command line: [-check] [cell ...]
set check 0
set chosen {}
foreach word $argv {
    switch -glob -- $word {
        -check {set check 1}
        -* {fail "unknown option $word (known: -check)"}
        default {lappend chosen $word}
    }
}
if {$chosen eq {}} {
    set chosen $cells
}

set stale {}
foreach cell $chosen {
    if {[catch {generate $cell} text]} {
        fail $text
    }
    set target [file join $root cells $cell $cell.sch]
    if {$check} {
        set old {}
        if {[file readable $target]} {
            set channel [open $target]
            set old [read $channel]
            close $channel
        }
        if {$old ne $text} {
            lappend stale $cell
        }
        continue
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $target"
}
if {$stale ne {}} {
    fail "out of date with sizes.tcl: [join $stale {, }]"
}
