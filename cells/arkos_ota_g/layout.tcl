set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cell [file tail $here]
lappend auto_path [file join $root lib]

if {[catch {
    package require arkos
    source [file join $here sizes.tcl]
    cellname create $cell
    load $cell
    set ota [arkos::ota -sizes $sizes]
    puts "$cell: [join [dict get $ota bbox]] um, [dict get $ota area] um2"

    set folder [file join $root build layout]
    file mkdir $folder
    gds write [file join $folder $cell.gds]
    save [file join $folder $cell.mag]
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
