package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# under tclsh the suite runs again inside magic, which holds the kit's
# device generators, and the exit status of magic is passed on.
if {[info commands ::magic::cellname] eq ""} {
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "all.tcl: PDK_ROOT is not set"
        exit 1
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} {
        puts stderr "all.tcl: no magic startup file $rc"
        exit 1
    }
    set env(ARKOS_TCLTEST) $argv
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [info script] \
        < /dev/null >@ stdout 2>@ stderr} result options]
    if {$status == 0} {
        exit 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        exit [lindex $code 2]
    }
    puts stderr "all.tcl: magic did not run: $result"
    exit 1
}

# magic drops the clock command, which tcltest needs for its time stamps
if {[info commands ::clock] eq ""} {
    namespace ensemble create -command ::clock -map {
        add ::tcl::clock::add clicks ::tcl::clock::clicks format ::tcl::clock::format
        microseconds ::tcl::clock::microseconds milliseconds ::tcl::clock::milliseconds
        scan ::tcl::clock::scan seconds ::tcl::clock::seconds
    }
}

set options {}
if {[info exists env(ARKOS_TCLTEST)]} {
    set options $env(ARKOS_TCLTEST)
}
if {[catch {
    set scratch [file join $root build tcltest]
    file mkdir $scratch
    tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$options
    set failed [tcltest::runAllTests]
} message]} {
    puts stderr "all.tcl: $message"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
