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
set stub 20

# messages start with the name that the sourcing script sets in program
proc fail {message} {
    puts stderr "$::program: $message"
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

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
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

# pin centres of a symbol file, by pin name
proc pin_centres {path} {
    set pins [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\w+)} $line -> x0 y0 x1 y1 name]} {
            dict set pins $name [list [number [expr {($x0 + $x1) / 2.0}]] [number [expr {($y0 + $y1) / 2.0}]]]
        }
    }
    return $pins
}

proc symbol_pins {device} {
    set path [file join [kit_symbols] $device.sym]
    if {![file readable $path]} {
        error "no kit symbol for $device ($path)"
    }
    pin_centres $path
}

# a variable of a sizes file, read in its own interpreter
proc read_table {path name} {
    if {![file readable $path]} {
        error "missing sizes file $path"
    }
    set reader [interp create]
    try {
        $reader eval [list source $path]
        if {![$reader eval [list info exists $name]]} {
            error "$path does not set $name"
        }
        set value [$reader eval [list set $name]]
    } on error message {
        error "cannot read $path: $message"
    } finally {
        interp delete $reader
    }
    return $value
}

proc read_sizes {path} {
    read_table $path sizes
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

# command line [-check] [name ...]: each script defines generate, the
# text of a name, and target, the file that holds it
proc generate_files {arguments names} {
    set check 0
    set chosen {}
    foreach word $arguments {
        switch -glob -- $word {
            -check {set check 1}
            -* {fail "unknown option $word (known: -check)"}
            default {lappend chosen $word}
        }
    }
    if {$chosen eq {}} {
        set chosen $names
    }

    set stale {}
    foreach name $chosen {
        if {[catch {generate $name} text]} {
            fail $text
        }
        set path [target $name]
        if {$check} {
            set old {}
            if {[file readable $path]} {
                set old [read_text $path]
            }
            if {$old ne $text} {
                lappend stale $name
            }
            continue
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "wrote $path"
    }
    if {$stale ne {}} {
        fail "out of date with sizes.tcl: [join $stale {, }]"
    }
}
