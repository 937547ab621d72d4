set bench_script [file join [file dirname [file normalize [info script]]] bench.tcl]
if {![file readable $bench_script]} {
    puts stderr "nres_bench: missing $bench_script"
    exit 1
}
source $bench_script
set program nres_bench

set cell arkos_nres
set pins {v1 vgnd vbn_a vbp_a vcp_a vcn_a vbn_b vbp_b vcp_b vcn_b vdd vss}
set halves {a arkos_ota_a b arkos_ota_b}

# ramp of v1 about vgnd, V: 4 E at the hot corners (E 83.3 mV measured on
# OTA A) is 333 mV, and the outer slope is read at 2.5 E inside the ramp
set span 0.35

# the ramp rises at 2 mV a sample from 10 samples before the window, because
# the step of the capacitive current at its corner spoils the slope of the
# first samples
set ramp [format {pwl(0 0 0.9m %s 4.5m %s)} [number [expr {-$span - 0.02}]] [number $span]]

# a slope that moves by less than this fraction of its value at vgnd
# has no breakpoint
set least_change 0.1
set least_text "[expr {round($least_change * 100)}] %"

# E settles when a pass moves it by less than this, V
set settled 0.05e-3
set most_passes 12

# NAME in V, where level first reaches one half on the way from k0 to
# the end of the ramp, interpolated between the samples either side
proc crossing {name step missing} {
    if {$step > 0} {
        set map {FURTHER {k < n - 1} NEXT {k + 1}}
    } else {
        set map {FURTHER {k > 0} NEXT {k - 1}}
    }
    string map [list {*}$map NAME $name MISSING $missing] {let k = k0
let found = 0
while FURTHER
  let j = NEXT
  if level[j] >= 0.5
    let found = 1
    break
  end
  let k = j
end
if found
  let NAME = vin[k] + (0.5 - level[k]) * (vin[j] - vin[k]) / (level[j] - level[k])
else
  MISSING
end}
}

# the slope of v1 at a point: vector g interpolated at vin = POINT, found
# from k0 in the direction of step; the caller has checked that the point
# lies on the ramp
proc slope_at {name point step} {
    if {$step > 0} {
        set map {BEFORE < NEXT {k + 1}}
    } else {
        set map {BEFORE > NEXT {k - 1}}
    }
    string map [list {*}$map NAME $name POINT $point] {let k = k0
while vin[NEXT] BEFORE POINT
  let k = NEXT
end
let j = NEXT
let NAME = g[k] + (POINT - vin[k]) * (g[j] - g[k]) / (vin[j] - vin[k])}
}

proc finite {name reason} {
    string map [list NAME $name FAILED [fatal $name $reason]] {if not (NAME - NAME = 0)
  FAILED
end}
}

# the slope must leave its value at vgnd by least_change of it towards the
# reference, or the side has no breakpoint
proc changes {name change reason} {
    string map [list NAME $name CHANGE $change LEAST $::least_change FAILED [fatal $name $reason]] {if not (abs(CHANGE) >= LEAST * abs(slope_inner))
  FAILED
end}
}

set control [join [list {.control
op
let idd_ua = i(vmeas) * 1e6
let vgnd_v = v(vgnd)
print idd_ua vgnd_v

* a slow ramp stands in for a dc sweep, as in the OTA benches
tran 10u 4.5m 1m 10u
linearize
let vin = v(v1) - v(vgnd)} \
    [origin vin slope_inner] \
    {let g = -deriv(i(vi)) / deriv(vin) * 1e6
let slope_inner = g[k0]} \
    [finite slope_inner {slope at vgnd is not finite}] \
    {print slope_inner

* first pass: the mean of the inner slope and the slope at half the
* ramp. OTA B leaves its range near the ends of the ramp at the cold
* corners and in mismatch samples, where the slope turns down or rises
* towards zero, so the ends are not used.
let reach = FIRST} \
    [slope_at outer_pos reach 1] \
    [slope_at outer_neg -reach -1] \
    {let change = outer_pos - slope_inner} \
    [changes e_pos_mv change "slope at FIRST V differs from its value at vgnd by less than $least_text of it"] \
    {let level = (g - slope_inner) / change} \
    [crossing e_pos 1 [fatal e_pos_mv "slope does not reach the mean of its values at vgnd and at FIRST V"]] \
    {let change = outer_neg - slope_inner} \
    [changes e_neg_mv change "slope at -FIRST V differs from its value at vgnd by less than $least_text of it"] \
    {let level = (g - slope_inner) / change} \
    [crossing e_neg -1 [fatal e_neg_mv "slope does not reach the mean of its values at vgnd and at -FIRST V"]] \
    {let estimate_pos_mv = e_pos * 1e3
let estimate_neg_mv = e_neg * 1e3
print estimate_pos_mv estimate_neg_mv

* outer slope at plus and minus 2.5 E of the last estimate, and the
* breakpoints at the mean of the inner and outer slopes, until E settles
let passes = 0
let moved = 1
while moved
  if passes >= MOST} \
    "  [fatal e_pos_mv {E does not settle within MOST passes}]" \
    {end
let e_half = (e_pos - e_neg) / 2
let reach = 2.5 * e_half
if reach > vin[n - 1] | -reach < vin[0]} \
    "  [fatal slope_outer {2.5 E lies beyond the ramp}]" \
    {end} \
    [slope_at outer_pos reach 1] \
    [slope_at outer_neg -reach -1] \
    {let slope_outer = (outer_pos + outer_neg) / 2} \
    [finite slope_outer {slope at 2.5 E is not finite}] \
    {let change = slope_outer - slope_inner} \
    [changes e_pos_mv change "outer slope differs from the inner slope by less than $least_text of it"] \
    {let level = (g - slope_inner) / change} \
    [crossing e_pos 1 [fatal e_pos_mv "slope does not reach the mean of the inner and outer slopes up to the end of the ramp"]] \
    [crossing e_neg -1 [fatal e_neg_mv "slope does not reach the mean of the inner and outer slopes down to the end of the ramp"]] \
    {let moved = abs((e_pos - e_neg) / 2 - e_half) >= SETTLED
let passes = passes + 1
end
let e_pos_mv = e_pos * 1e3
let e_neg_mv = e_neg * 1e3
let asym_mv = e_pos_mv + e_neg_mv
print passes slope_outer e_pos_mv e_neg_mv asym_mv

* capacitance on v1 with vgnd at ac ground. The drive follows vgnd, which
* the cell moves through the replica, so the admittance is taken over
* v1 - vgnd and that motion does not read as capacitance.
ac lin 1 100k 100k
let yv1 = -i(vi) / (v(v1) - v(vgnd))} \
    [capacitance c_v1_ff yv1 {imaginary part of the admittance of v1 at 100 kHz is not positive and finite}] \
    {print c_v1_ff
.endc}] \n]
set control [string map [list MOST $most_passes SETTLED $settled FIRST [number [expr {$span / 2}]]] $control]

proc nres_pins {} {
    set path [file join $::root cells $::cell $::cell.sym]
    if {![file readable $path]} {
        error "missing cell symbol $path"
    }
    set found [pin_centres $path]
    if {[dict keys $found] ne $::pins} {
        error "$path: pins [dict keys $found], expected $::pins"
    }
    return $found
}

# tail and source diodes, cascode gates; the margin currents follow the
# sensed resistance and temperature as in the OTA benches
proc bias_lines {half sizes bias path y} {
    set tail [dict get $sizes tail]
    set source [dict get $sizes source]
    set ncasc [dict get $sizes ncasc]
    set pcasc [dict get $sizes pcasc]
    set fold [dict get $bias fold]
    set ncasc_length [margin_length $path margin_n [dict get $bias margin_n] [expr {$fold / [dict get $ncasc units]}]]
    set pcasc_length [margin_length $path margin_p [dict get $bias margin_p] [expr {$fold / [dict get $pcasc units]}]]
    set itail itail_$half
    set ifold ifold_$half

    set lines [list [text_object "bias pins of OTA [string toupper $half] at nominal currents" -1200 [expr {$y - 100}] 0.3]]
    lappend lines {*}[fet nfet_01v8_lvt bn_$half [list vbn_$half vbn_$half 0 0] [dict get $tail l] [dict get $tail w] -1160 $y]
    lappend lines {*}[ideal isource Ibn_$half [list vdd vbn_$half] [format {value="\{%s / %d\}"} $itail [dict get $tail units]] -900 $y]
    lappend lines {*}[fet pfet_01v8_lvt bp_$half [list vbp_$half vbp_$half vdd vdd] [dict get $source l] [dict get $source w] -700 $y]
    lappend lines {*}[ideal isource Ibp_$half [list vbp_$half 0] [format {value="\{(%s + %s) / %d\}"} $itail $ifold [dict get $source units]] -440 $y]

    set y [expr {$y + 200}]
    lappend lines {*}[fet nfet_01v8_lvt cn_$half [list vcn_$half vcn_$half rcn_$half 0] [dict get $ncasc l] [dict get $ncasc w] -1160 $y]
    lappend lines {*}[resistor rcn_$half [list rcn_$half 0 0] $ncasc_length -900 $y]
    lappend lines {*}[ideal asrc Bcn_$half [list vdd vcn_$half] [format {function="I=\{%s / %d\} * ratio * rsense * (0 - i(vrs))"} $ifold [dict get $ncasc units]] -700 $y]
    lappend lines {*}[fet pfet_01v8_lvt cp_$half [list vcp_$half vcp_$half rcp_$half vdd] [dict get $pcasc l] [dict get $pcasc w] -520 $y]
    lappend lines {*}[resistor rcp_$half [list vdd rcp_$half 0] $pcasc_length -260 $y]
    lappend lines {*}[ideal asrc Bcp_$half [list vcp_$half 0] [format {function="I=\{%s / %d\} * ratio * rsense * (0 - i(vrs))"} $ifold [dict get $pcasc units]] -60 $y]
    return $lines
}

proc nres_text {tables} {
    set ::label_count 0
    set sources [join [lmap {half table} $tables {dict get $table path}] " and "]
    set title "** nres: slopes, breakpoints, asymmetry, capacitance and current of $::cell"

    set lines [list $::header {G {}} {K {}} {V {}} {S {}} {E {}}]
    lappend lines [text_object "generated by scripts/nres_bench.tcl from $sources, edits are overwritten" -1200 -860 0.4]
    lappend lines "C {code_shown.sym} -1200 -800 0 0 {name=title only_toplevel=true value=\"[escape $title]\"}"

    # device under test
    set instance "C {$::cell/$::cell.sym} 600 200 0 0 {name=xdut}"
    lappend lines {*}[draw $instance [nres_pins] $::pins \
        {v1 vgnd vbn_a vbp_a vcp_a vcn_a vbn_b vbp_b vcp_b vcn_b vdd_dut 0} 600 200]

    set y -560
    lappend lines [text_object supply -1200 [expr {$y - 100}] 0.3]
    lappend lines {*}[ideal vsource Vdd {vdd 0} {value="\{vdd\}" savecurrent=false} -1140 $y]
    lappend lines {*}[ideal vsource Vmeas {vdd vdd_dut} {value=0 savecurrent=false} -920 $y]
    lappend lines [text_object "sensed poly resistance, nominal at tt and 27 C" -700 [expr {$y - 100}] 0.3]
    lappend lines {*}[ideal vsource Vrs {rs 0} {value=1 savecurrent=false} -640 $y]
    lappend lines {*}[resistor rs {rs 0 0} $::sense_length -400 $y]

    set y -260
    foreach {half table} $tables {
        lappend lines {*}[bias_lines $half [dict get $table sizes] [dict get $table bias] [dict get $table path] $y]
        incr y 500
    }

    lappend lines [text_object "vgnd replica: native gate-source voltage plus tail headroom and margin" \
        -1200 [expr {$y - 100}] 0.3]
    dict with ::replica {
        lappend lines {*}[fet $device rn {vgnd vgnd rr 0} $l $w -1160 $y]
        lappend lines {*}[resistor rr {rr 0 0} $resistor -900 $y]
        lappend lines {*}[ideal asrc Brn {vdd vgnd} "function=\"I=$current * rratio * rsense * (0 - i(vrs))\"" -700 $y]
    }

    # v1 follows vgnd through a behavioural source from ground, so the
    # current of the cell returns to ground and never loads the replica
    incr y 300
    lappend lines [text_object "drive of v1 about vgnd, current of the cell through Vi" -1200 [expr {$y - 100}] 0.3]
    lappend lines {*}[ideal vsource Vramp {ramp 0} [format {value="dc 0 ac 1 %s" savecurrent=false} $::ramp] -1140 $y]
    lappend lines {*}[ideal asrc Ed {drive 0} "function=\"[escape {vol='v(vgnd) + v(ramp)'}]\"" -920 $y]
    lappend lines {*}[ideal vsource Vi {v1 drive} {value=0 savecurrent=false} -700 $y]

    # models and analyses; make sim and signoff set vdd after this line
    lappend lines "C {sky130_fd_pr/corner.sym} 1000 -860 0 0 {name=CORNER only_toplevel=true corner=tt}"
    set params [list ".param vdd=1.2"]
    foreach {half table} $tables {
        set bias [dict get $table bias]
        lappend params ".param itail_$half=[dict get $bias tail] ifold_$half=[dict get $bias fold]"
    }
    lappend params \
        ".param ratio='(temper + 273.15) / 300.15'" \
        ".param rratio='pow((temper + 273.15) / 300.15, [dict get $::replica power])'" \
        ".param rsense=[format %.6g [expr {$::resistance_per_um * $::sense_length}]]" \
        "" \
        $::control
    lappend lines "C {code_shown.sym} 1000 -640 0 0 {name=control only_toplevel=true value=\"[escape [join $params \n]]\"}"
    return "[join $lines \n]\n"
}

proc generate {bench} {
    set tables {}
    foreach {half ota} $::halves {
        set path cells/$ota/sizes.tcl
        set full [file join $::root $path]
        set sizes [check_sizes $path [read_sizes $full]]
        set bias [check_bias $path [read_table $full bias]]
        lappend tables $half [dict create path $path sizes $sizes bias $bias]
    }
    nres_text $tables
}

proc target {bench} {
    file join $::root benches $bench.sch
}

generate_files $argv nres
