# magic batch driver shared by the OTA cells: draws the cell from its sizes
# and writes build/layout/CELL.gds and CELL.mag; a failure exits 1 with the trace
proc write_ota {folder} {
    set root [file dirname [file dirname $folder]]
    set cell [file tail $folder]
    lappend ::auto_path [file join $root lib]

    if {[catch {
        package require arkos
        source [file join $folder sizes.tcl]
        cellname create $cell
        load $cell
        set ota [arkos::ota -sizes $sizes]
        puts "$cell: [join [dict get $ota bbox]] um, [dict get $ota area] um2"

        set output [file join $root build layout]
        file mkdir $output
        gds write [file join $output $cell.gds]
        save [file join $output $cell.mag]
    } message]} {
        puts stderr "$cell: $message\n$::errorInfo"
        exit 1
    }
    quit -noprompt
}
