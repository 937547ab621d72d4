source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set degenerated {
    pair   {device nfet_05v0_nvt w 10 l 2 units 2}
    tail   {device nfet_01v8_lvt w 2 l 4 units 2}
    source {device pfet_01v8_lvt w 4 l 2 units 2}
    pcasc  {device pfet_01v8_lvt w 4 l 1 units 1}
    ncasc  {device nfet_01v8_lvt w 2 l 1 units 1}
    mirror {device nfet_01v8_lvt w 2 l 4 units 2}
    degen  {device res_xhigh_po_0p35 w 0.35 l 24 units 2}
}
set plain [dict remove $degenerated degen]
set ports {inn inp out vbn vbp vcn vcp vdd vss}

# devices whose terminals are not all on one net, as sorted "name {nodes}"
# entries, and the list of node names that Magic found
proc ota_devices {sizes} {
    fresh ota
    set ota [arkos::ota -sizes $sizes]
    set working {}
    set nodes {}
    foreach device [extract_devices] {
        lappend nodes {*}[dict get $device nodes]
        if {[llength [lsort -unique [dict get $device nodes]]] == 1} {
            continue
        }
        set terminals [dict get $device nodes]
        if {[string match *res* [dict get $device name]]} {
            set terminals [lrange $terminals 1 2]
        }
        lappend working [list [dict get $device name] [lindex $terminals 0] [lsort [lrange $terminals 1 2]]]
    }
    list $ota [lsort $working] [lsort -unique $nodes]
}

test ota-ports "every port is labelled" -body {
    lassign [ota_devices $degenerated] ota working nodes
    list [lsort [dict keys [dict get $ota ports]]] [lmap port $::ports {expr {$port in $nodes}}]
} -result [list $ports {1 1 1 1 1 1 1 1 1}]

test ota-devices-degenerated "unit devices of the degenerated OTA with their gates" -body {
    lassign [ota_devices $degenerated] ota working nodes
    lsort [lmap device $working {
        lassign $device name gate ends
        list [string map {sky130_fd_pr__ {}} $name] [expr {[string match a_* $gate] ? "internal" : $gate}]
    }]
} -result [lsort {
    {nfet_05v0_nvt inp} {nfet_05v0_nvt inp} {nfet_05v0_nvt inn} {nfet_05v0_nvt inn}
    {nfet_01v8_lvt vbn} {nfet_01v8_lvt vbn} {nfet_01v8_lvt vbn} {nfet_01v8_lvt vbn}
    {pfet_01v8_lvt vbp} {pfet_01v8_lvt vbp} {pfet_01v8_lvt vbp} {pfet_01v8_lvt vbp}
    {pfet_01v8_lvt vcp} {pfet_01v8_lvt vcp} {nfet_01v8_lvt vcn} {nfet_01v8_lvt vcn}
    {nfet_01v8_lvt internal} {nfet_01v8_lvt internal} {nfet_01v8_lvt internal} {nfet_01v8_lvt internal}
    {res_xhigh_po_0p35 internal} {res_xhigh_po_0p35 internal}
}]

# inp inn d1 d2 s1 s2, the node between the resistor units, vbn vss vbp vdd
# vcp f1 out vcn m1 m2: a short would merge two of them, an open split one
test ota-nets-degenerated "the working devices of the degenerated OTA meet on 17 nets" -body {
    lassign [ota_devices $degenerated] ota working nodes
    set nets {}
    foreach device $working {
        lappend nets {*}[lindex $device 1] {*}[lindex $device 2]
    }
    llength [lsort -unique $nets]
} -result 17

test ota-nets-plain "the working devices of the plain OTA meet on 15 nets" -body {
    lassign [ota_devices $plain] ota working nodes
    set nets {}
    foreach device $working {
        lappend nets {*}[lindex $device 1] {*}[lindex $device 2]
    }
    llength [lsort -unique $nets]
} -result 15

test ota-devices-plain "without degen the OTA has no resistor" -body {
    lassign [ota_devices $plain] ota working nodes
    llength [lmap device $working {
        if {![string match *res* [lindex $device 0]]} continue
        set device
    }]
} -result 0

test ota-compact "the degenerated OTA stays within 4000 um2" -body {
    fresh ota
    expr {[dict get [arkos::ota -sizes $degenerated] area] < 4000}
} -result 1

test ota-origin "the lower left corner lands on -origin" -body {
    fresh ota
    lrange [dict get [arkos::ota -sizes $plain -origin {10 20}] bbox] 0 1
} -result {10.000 20.000}

set cases [list \
    [dict remove $degenerated pair] {*parameter -sizes has no entry pair} \
    [dict replace $plain colour {device nfet_01v8_lvt w 1 l 1 units 1}] {*parameter -sizes has an unknown entry colour *} \
    [dict replace $plain pair {device nfet_05v0_nvt w}] {*parameter -sizes entry pair expects a dict*} \
    [dict replace $plain pair {device nfet_05v0_nvt l 2 units 2}] {*-sizes entry pair: missing parameter -w} \
    [dict replace $plain pair {device nfet_05v0_nvt w 10 l 2 units 2 colour red}] {*-sizes entry pair: unknown parameter -colour *} \
    [dict replace $plain pair {device nfet_05v0_nvt w ten l 2 units 2}] {*-sizes entry pair: parameter -w expects a positive length*} \
    [dict replace $plain pair {device nokit_fet w 10 l 2 units 2}] {*-sizes entry pair: parameter -device expects one of *, got "nokit_fet"} \
    [dict replace $plain pair {device pfet_01v8_lvt w 10 l 2 units 2}] {*-sizes entry pair: parameter -device expects one of nfet_01v8_lvt, nfet_05v0_nvt, got *} \
    [dict replace $plain pair {device nfet_05v0_nvt w 10 l 2 units 3}] {*-sizes entry pair: parameter -units expects an even integer from 2 to 16*} \
    [dict replace $plain pair {device nfet_05v0_nvt w 10 l 2 units 18}] {*-sizes entry pair: parameter -units expects an even integer from 2 to 16*} \
    [dict replace $plain pair {device nfet_05v0_nvt w 10 l 0.89 units 2}] {*-sizes entry pair: parameter -l is 0.89 um, below *0.9 um} \
    [dict replace $plain tail {device nfet_01v8_lvt w 2 l 4 units 0}] {*-sizes entry tail: parameter -units expects an integer from 1 to 16*} \
    [dict replace $plain tail {device nfet_01v8_lvt w 2 l 4 units 17}] {*-sizes entry tail: parameter -units expects an integer from 1 to 16*} \
    [dict replace $plain source {device nfet_01v8_lvt w 4 l 2 units 2}] {*-sizes entry source: parameter -device expects one of pfet_01v8_lvt, got *} \
    [dict replace $plain source {device pfet_01v8_lvt w 4 l 0.34 units 2}] {*-sizes entry source: parameter -l is 0.34 um, below *0.35 um} \
    [dict replace $plain degen {device nfet_01v8_lvt w 1 l 24 units 2}] {*-sizes entry degen: parameter -device expects one of res_xhigh_po_0p35, got *} \
    [dict replace $plain degen {device res_xhigh_po_0p35 w 0.35 l 24 units -1}] {*-sizes entry degen: parameter -units expects an integer from 1 to 16*} \
]
set index 0
foreach {sizes expected} $cases {
    test ota-sizes-[incr index] "garbled sizes fail: $expected" -body {
        fresh ota
        failure [list arkos::ota -sizes $sizes]
    } -match glob -result "arkos::ota: $expected"
}

test ota-sizes-not-dict "sizes that are no dict fail" -body {
    fresh ota
    failure {arkos::ota -sizes {pair}}
} -match glob -result {arkos::ota: parameter -sizes expects a dict*}

test ota-sizes-missing "no sizes at all fail" -body {
    fresh ota
    failure {arkos::ota}
} -result {arkos::ota: missing parameter -sizes}

cleanupTests
