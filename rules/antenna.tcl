# magic batch script: ARKOS_LAYOUT names the GDS file, ARKOS_TOP its top cell
# (default the file's name); exit 0 clean, 1 violations, 2 cannot run
proc finish {status message} {
    puts $message
    exit $status
}

if {![info exists env(ARKOS_LAYOUT)] || $env(ARKOS_LAYOUT) eq ""} {
    finish 2 "antenna: error: ARKOS_LAYOUT is not set"
}
set layout [file normalize $env(ARKOS_LAYOUT)]
if {![file isfile $layout]} {
    finish 2 "antenna: error: layout file not found: $layout"
}
set top [file rootname [file tail $layout]]
if {[info exists env(ARKOS_TOP)] && $env(ARKOS_TOP) ne ""} {
    set top $env(ARKOS_TOP)
}

# extraction writes .ext files into the working folder
set scratch [file join [pwd] build antenna $top]
if {[info exists env(ARKOS_SCRATCH)] && $env(ARKOS_SCRATCH) ne ""} {
    set scratch [file normalize $env(ARKOS_SCRATCH)]
}
file mkdir $scratch
cd $scratch

# magic reads a truncated stream without an error, so the record chain is
# walked first and must end in ENDLIB
proc complete_stream {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set last {}
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucuc length type datatype
        if {$length < 4 || $length % 2} {
            return 0
        }
        set last $type
        incr offset $length
    }
    expr {$offset == $size && $last == 4}
}

if {![complete_stream $layout]} {
    finish 2 "antenna: error: cannot read $layout: not a complete GDS stream"
}
if {[catch {gds read $layout} message]} {
    finish 2 "antenna: error: cannot read $layout: $message"
}
if {$top ni [cellname list allcells]} {
    finish 2 "antenna: error: top cell $top not found in $layout"
}

if {[catch {
    load $top
    select top cell
    extract do local
    extract all
    # extraction leaves its own feedback, so only what antennacheck adds is counted
    feedback clear
    antennacheck
    set violations [feedback count]
} message]} {
    finish 2 "antenna: error: $top: $message"
}
if {$violations > 0} {
    finish 1 "antenna: FAIL $top ($violations feedback areas)"
}
finish 0 "antenna: PASS $top"
