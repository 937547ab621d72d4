package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[file join $root lib] ni $auto_path} {
    lappend auto_path [file join $root lib]
}
package require arkos

# a new empty edit cell
proc fresh {name} {
    variable fresh_count
    incr fresh_count
    set cell ${name}_$fresh_count
    cellname create $cell
    load $cell
    return $cell
}

proc label_pin {text pin} {
    lassign $pin layer x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $text c $layer
}

proc scratch {} {
    set folder [file join [tcltest::temporaryDirectory] magic]
    file mkdir $folder
    return $folder
}

# devices of the edit cell as Magic extracts them: kind, name, position and
# parameters in internal units, and the nodes of gate (or body) and of the two
# other terminals.
proc extract_devices {} {
    set cell [cellname list self]
    set here [pwd]
    cd [scratch]
    try {
        extract no all
        extract all
        set channel [open $cell.ext]
        set text [read $channel]
        close $channel
    } finally {
        cd $here
    }
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} {
            continue
        }
        set words [lrange $line 7 end]
        set parameters {}
        while {[string match *=* [lindex $words 0]]} {
            lappend parameters {*}[split [lindex $words 0] =]
            set words [lrange $words 1 end]
        }
        set nodes {}
        foreach {node length attributes} [lrange $words 1 end] {
            lappend nodes $node
        }
        lappend devices [dict create kind [lindex $line 1] name [lindex $line 2] \
            x [lindex $line 3] y [lindex $line 4] parameters $parameters nodes $nodes]
    }
    return $devices
}

proc devices_on {devices node} {
    lmap device $devices {
        if {$node ni [lrange [dict get $device nodes] 1 2]} continue
        set device
    }
}

proc centroid {devices} {
    set x 0.0
    set y 0.0
    foreach device $devices {
        set x [expr {$x + [dict get $device x]}]
        set y [expr {$y + [dict get $device y]}]
    }
    set count [llength $devices]
    list [expr {$x / $count}] [expr {$y / $count}]
}

# rectangles of the given magic types as saved in the .mag file of the edit
# cell, in internal units
proc saved_rects {types} {
    set cell [cellname list self]
    set path [file join [scratch] $cell.mag]
    save $path
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rects {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current in $types && [string match "rect *" $line]} {
            lappend rects [lrange $line 1 4]
        }
    }
    return $rects
}

# topology of a set of rectangles on a compressed grid: how many 4-connected
# pieces they form, whether they cover the point x y (internal units), and
# whether that point lies in a hole that they close off from the outside.
proc topology {rects x y} {
    set xs [list $x]
    set ys [list $y]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 10}] {*}$xs [expr {[lindex $xs end] + 10}]]
    set ys [list [expr {[lindex $ys 0] - 10}] {*}$ys [expr {[lindex $ys end] + 10}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # cell i j is filled when its centre lies in a rectangle
    array set filled {}
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set filled($i,$j) 0
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                    set filled($i,$j) 1
                    break
                }
            }
        }
    }

    # empty cells reached from the border
    array set seen {}
    set queue {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend queue [list $i 0] [list $i [expr {$rows - 1}]]
    }
    for {set j 0} {$j < $rows} {incr j} {
        lappend queue [list 0 $j] [list [expr {$columns - 1}] $j]
    }
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows} continue
        if {[info exists seen($i,$j)] || $filled($i,$j)} continue
        set seen($i,$j) 1
        lappend queue [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] \
            [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]
    }
    set pi [lsearch -exact $xs $x]
    set pj [lsearch -exact $ys $y]
    set covered $filled($pi,$pj)
    set enclosed [expr {!$covered && ![info exists seen($pi,$pj)]}]

    # pieces of filled cells
    array unset seen
    set pieces 0
    foreach key [array names filled] {
        if {!$filled($key) || [info exists seen($key)]} continue
        incr pieces
        set queue [list [split $key ,]]
        while {[llength $queue]} {
            set queue [lassign $queue cell]
            lassign $cell i j
            if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows} continue
            if {[info exists seen($i,$j)] || !$filled($i,$j)} continue
            set seen($i,$j) 1
            lappend queue [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] \
                [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]
        }
    }
    dict create pieces $pieces enclosed $enclosed covered $covered
}

# the error message of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}
