proc arkos::options {command spec arguments} {
    set known [dict create]
    foreach entry $spec {
        dict set known [lindex $entry 0] $entry
    }
    set names [join [lmap entry $spec {string cat - [lindex $entry 0]}] {, }]

    set values [dict create]
    set count [llength $arguments]
    for {set i 0} {$i < $count} {incr i 2} {
        set key [lindex $arguments $i]
        if {![string match -* $key]} {
            error "$command: expected a parameter name such as -[lindex $spec 0 0], got \"$key\""
        }
        set name [string range $key 1 end]
        if {![dict exists $known $name]} {
            error "$command: unknown parameter $key (known: $names)"
        }
        if {$i + 1 >= $count} {
            error "$command: parameter $key has no value"
        }
        if {[dict exists $values $name]} {
            error "$command: parameter $key given twice"
        }
        set kind [lindex [dict get $known $name] 1]
        dict set values $name [arkos::check $command $key $kind [lindex $arguments $i+1]]
    }

    foreach entry $spec {
        lassign $entry name kind default
        if {[dict exists $values $name]} {
            continue
        }
        if {[llength $entry] < 3} {
            error "$command: missing parameter -$name"
        }
        dict set values $name $default
    }
    return $values
}

proc arkos::garbled {command key expected value} {
    error "$command: parameter $key expects $expected, got \"$value\""
}

proc arkos::on_grid {value step} {
    expr {abs($value / $step - round($value / $step)) < 1e-6}
}

proc arkos::is_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

proc arkos::check {command key kind value} {
    set rest [lrange $kind 1 end]
    switch -- [lindex $kind 0] {
        length {
            if {![arkos::is_number $value] || $value <= 0 || ![arkos::on_grid $value 0.01]} {
                arkos::garbled $command $key "a positive length in um on the 0.01 um grid" $value
            }
            return [expr {double($value)}]
        }
        count {
            lassign $rest low high
            if {![string is entier -strict $value] || $value < $low || $value > $high} {
                arkos::garbled $command $key "an integer from $low to $high" $value
            }
            return [expr {int($value)}]
        }
        even {
            lassign $rest low high
            if {![string is entier -strict $value] || $value < $low || $value > $high || $value % 2} {
                arkos::garbled $command $key "an even integer from $low to $high" $value
            }
            return [expr {int($value)}]
        }
        choice {
            if {$value ni $rest} {
                arkos::garbled $command $key "one of [join $rest |]" $value
            }
            return $value
        }
        point {
            if {[llength $value] != 2} {
                arkos::garbled $command $key "a point {x y} in um" $value
            }
            foreach coordinate $value {
                if {![arkos::is_number $coordinate] || ![arkos::on_grid $coordinate $arkos::grid]} {
                    arkos::garbled $command $key "a point {x y} in um on the $arkos::grid um grid" $value
                }
            }
            return [lmap coordinate $value {expr {double($coordinate)}}]
        }
        box {
            if {[llength $value] != 4} {
                arkos::garbled $command $key "a box {llx lly urx ury} in um" $value
            }
            foreach coordinate $value {
                if {![arkos::is_number $coordinate] || ![arkos::on_grid $coordinate $arkos::grid]} {
                    arkos::garbled $command $key "a box {llx lly urx ury} in um on the $arkos::grid um grid" $value
                }
            }
            lassign $value llx lly urx ury
            if {$urx <= $llx || $ury <= $lly} {
                arkos::garbled $command $key "a box {llx lly urx ury} with llx < urx and lly < ury" $value
            }
            return [lmap coordinate $value {expr {double($coordinate)}}]
        }
        ratio {
            lassign $rest most
            if {[llength $value] < 1 || [llength $value] > 8} {
                arkos::garbled $command $key "a list of 1 to 8 unit counts such as {1 2}" $value
            }
            foreach count $value {
                if {![string is entier -strict $count] || $count < 1 || $count > $most} {
                    arkos::garbled $command $key "a list of unit counts from 1 to $most" $value
                }
            }
            return [lmap count $value {expr {int($count)}}]
        }
        net {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                arkos::garbled $command $key "a net name (a letter, then letters, digits, underscore)" $value
            }
            return $value
        }
        device {
            set device [regsub {^sky130_fd_pr__} $value {}]
            set allowed [dict keys [dict filter $arkos::devices script {name info} {
                expr {[dict get $info kind] in $rest}
            }]]
            if {$device ni $allowed} {
                arkos::garbled $command $key "one of [join $allowed {, }]" $value
            }
            if {[info commands ::sky130::sky130_fd_pr__${device}_draw] eq ""} {
                error "$command: parameter $key names $device, but the kit generator sky130::sky130_fd_pr__${device}_draw is not loaded"
            }
            return $device
        }
        list {
            if {[catch {llength $value}]} {
                arkos::garbled $command $key "a list" $value
            }
            return $value
        }
        dict {
            if {[catch {dict size $value}]} {
                arkos::garbled $command $key "a dict" $value
            }
            return $value
        }
        default {
            error "arkos::check: no such parameter kind [lindex $kind 0]"
        }
    }
}

# w and l against the kit generator's limits for the device, and against
# the width that one or two rows of units allow
proc arkos::check_size {command device w l {rows 1}} {
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    set wmin [dict get $defaults wmin]
    set lmin [dict get $defaults lmin]
    set wmax [expr {$rows == 2 ? $arkos::max_w_two_rows : $arkos::max_w}]
    if {[dict exists $defaults wmax]} {
        set wmax [expr {min($wmax, [dict get $defaults wmax])}]
    }
    if {$w < $wmin - 1e-9} {
        error [format "%s: parameter -w is %g um, below the %s minimum of %g um" $command $w $device $wmin]
    }
    if {$w > $wmax + 1e-9} {
        set where [expr {$rows == 2 ? "in two rows" : "for $device"}]
        error [format "%s: parameter -w is %g um, above the maximum of %g um %s" $command $w $wmax $where]
    }
    if {$l < $lmin - 1e-9} {
        error [format "%s: parameter -l is %g um, below the %s minimum of %g um" $command $l $device $lmin]
    }

    # the generator draws a body of l - 0.16, which must not be narrower than w
    if {[dict get $arkos::devices $device kind] eq "resistor" && $l < $w + 0.16 - 1e-9} {
        error [format "%s: parameter -l is %g um, below %g um, where the drawn body would be shorter than it is wide" \
            $command $l [expr {$w + 0.16}]]
    }
    if {$l > $arkos::max_l + 1e-9} {
        error [format "%s: parameter -l is %g um, above the maximum of %g um" $command $l $arkos::max_l]
    }
}

proc arkos::edit_cell {command} {
    set cell [cellname list self]
    if {$cell eq "" || $cell eq "(UNNAMED)"} {
        error "$command: no edit cell, create or load a named cell first"
    }
    return $cell
}
