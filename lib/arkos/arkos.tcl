namespace eval arkos {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable home [file dirname [file normalize [info script]]]

    # magic internal unit with the kit's "scalegrid 1 2"
    variable grid 0.005

    # drawing rules in um, beyond those the kit generators apply
    variable rule [dict create \
        track 0.26 \
        track_pitch 0.40 \
        via_extend 0.03 \
        stub_space 0.14 \
        row_gap 0.30 \
        ring_gap 0.60 \
        nwell_tap 0.18 \
        hvi_grow 0.185 \
        res_space 0.50]

    # devices the package draws; gate and contact are magic layer names
    variable devices [dict create \
        nfet_01v8_lvt {kind nmos gate nfetlvt diff ndiff contact ndc oxide thin diff_space 0.27} \
        nfet_05v0_nvt {kind nmos gate mvnnfet diff mvndiff contact mvndc oxide thick diff_space 0.30} \
        pfet_01v8_lvt {kind pmos gate pfetlvt diff pdiff contact pdc oxide thin diff_space 0.27} \
        res_xhigh_po_0p35 {kind resistor body xpres contact xpc}]

    # units wider than these put diffusion more than 15 um from the guard
    # ring (latch-up rules LU.2 and LU.3), in one row or between two rows.
    variable max_w 20.0
    variable max_w_two_rows 10.0
    variable max_l 30.0
}

foreach part {params geometry units diffpair mirror guardring resistor ota} {
    source [file join $arkos::home $part.tcl]
}
unset part

package provide arkos 0.1
