# magic batch drivers of the cell layout scripts: each draws its cell and
# writes build/layout/CELL.gds and CELL.mag; a failure exits 1 with the trace

proc read_cell_sizes {path} {
    source $path
    return $sizes
}

# draw is run at global level with the arkos package loaded, and must leave
# the cell to be written as the edit cell
proc write_layout {root cell draw} {
    lappend ::auto_path [file join $root lib]
    if {[catch {
        package require arkos
        uplevel #0 $draw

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

proc draw_ota {folder cell} {
    set sizes [read_cell_sizes [file join $folder sizes.tcl]]
    cellname create $cell
    load $cell
    set ota [arkos::ota -sizes $sizes]
    puts "$cell: [join [dict get $ota bbox]] um, [dict get $ota area] um2"
}

proc write_ota {folder} {
    set cell [file tail $folder]
    write_layout [file dirname [file dirname $folder]] $cell [list draw_ota $folder $cell]
}
