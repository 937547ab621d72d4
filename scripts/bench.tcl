set root [file dirname [file dirname [file normalize [info script]]]]

set program bench
set common [file join $root scripts common.tcl]
if {![file readable $common]} {
    puts stderr "$program: missing $common"
    exit 1
}
source $common

set benches {ota_a ota_b ota_r ota_g}
set bias_keys {tail fold margin_p margin_n}

# res_xhigh_po_0p35, ohm per um of length: an ngspice op at tt and 27 C
# with the combined library reads 184.2 kohm on 25 um (the margin resistors
# of OTA B, R and G are 8.7 to 25.3 um long). On the 100 um sense resistor
# it reads 737.4 kohm, so the sensed ratio is 0.9991 at tt.
set resistance_per_um 7367.0

# sense resistor of the margin currents, um
set sense_length 100

# vgnd replica: native unit diode over a resistor. Its current goes as the
# absolute temperature to the power 0.8 rather than 1, because a fully PTAT
# margin left the cold corners short below vgnd and the hot ones above it.
set replica {device nfet_05v0_nvt w 10 l 2 resistor 108.6 current 0.5u power 0.8}

# pins of the xschem device sources
set source_pins {p {0 -30} m {0 30}}

# ngspice lines that stop the run on a figure that cannot be measured;
# ngspice exits with the status that quit gives
proc fatal {name reason} {
    return "echo 'error: $name not measured, $reason'\n  quit 1"
}

# k0, the first sample of the rising ramp of vector within half a step of
# 0 V, so the sample at 0 V
proc origin {vector name} {
    string map [list VECTOR $vector MISSING [fatal $name "the ramp does not pass 0 V"]] {let n = length(VECTOR)
let half = (VECTOR[1] - VECTOR[0]) / 2
let k0 = 0
while k0 < n - 1
  if VECTOR[k0] >= -half
    break
  end
  let k0 = k0 + 1
end
if half <= 0 | abs(VECTOR[k0]) > half
  MISSING
end}
}

# the input vin in mV where vector first reaches limit on the way from k0
# to the end of the ramp (step 1 up, -1 down), interpolated between the
# samples either side; missing runs when it never does
proc edge {name vector limit step missing} {
    if {$step > 0} {
        set map {FURTHER {k < n - 1} NEXT {k + 1}}
    } else {
        set map {FURTHER {k > 0} NEXT {k - 1}}
    }
    string map [list {*}$map NAME $name VECTOR $vector LIMIT $limit MISSING $missing] {let k = k0
let found = 0
while FURTHER
  let j = NEXT
  if VECTOR[j] >= LIMIT
    let found = 1
    break
  end
  let k = j
end
if found
  let NAME = (vin[k] + (LIMIT - VECTOR[k]) * (vin[j] - vin[k]) / (VECTOR[j] - VECTOR[k])) * 1e3
  print NAME
else
  MISSING
end}
}

# no specification row judges the half-slope points, and the degenerated
# OTAs may compress only beyond the ramp, so those two print a note and go on
proc unmeasured {name reason} {
    return "echo 'not measured: $name, $reason'"
}

# a range side beyond the ramp is longer than any side measured inside it,
# so it is noted and stands as a large value that range_mv never picks
proc beyond {name value reason} {
    return "[unmeasured $name $reason]\n  let $name = $value"
}

# capacitance in fF from the imaginary part of an admittance at the ac
# frequency; x - x is 0 only for a finite x
proc capacitance {name admittance reason} {
    string map [list NAME $name ADMITTANCE $admittance FAILED [fatal $name $reason]] {let NAME = imag(ADMITTANCE) / (2 * pi * real(frequency)) * 1e15
if not ((NAME > 0) & (NAME - NAME = 0))
  FAILED
end}
}

set control [join [list {.control
op
let idd_ua = i(vmeas) * 1e6
let vgnd_v = v(vgnd)
print idd_ua vgnd_v

* slow ramps stand in for dc sweeps, because in the kit's hspice mode
* every dc point fell back to gmin stepping, which left some mismatch
* samples on a false solution with internal nodes near -0.8 V
* output held at vgnd
tran 10u 5m 1m 10u
linearize
let vin = v(inp) - v(vgnd)} \
    [origin vin gm_us] \
    {let io = i(vo)
let g = deriv(io) / deriv(vin)
if g[k0] <= 0} \
    "  [fatal gm_us {output current does not rise with the input at 0 V}]" \
    {end
let gm_us = g[k0] * 1e6
print gm_us
set gm0 = "$&gm_us"
let drop = 1 - g / g[k0]} \
    [edge e_pos_mv drop 0.5 1 [unmeasured e_pos_mv "slope stays above half of its value at 0 V up to the end of the ramp"]] \
    [edge e_neg_mv drop 0.5 -1 [unmeasured e_neg_mv "slope stays above half of its value at 0 V down to the end of the ramp"]] \
    {let k = 0
let found = 0
while k < n - 1
  if io[k] * io[k + 1] <= 0
    let found = 1
    break
  end
  let k = k + 1
end
if found
  let offset_mv = (vin[k] - io[k] * (vin[k + 1] - vin[k]) / (io[k + 1] - io[k])) * 1e3
  print offset_mv
else} \
    "  [fatal offset_mv {output current does not cross zero on the ramp}]" \
    {end

* output following the input
alterparam tr=1
reset
tran 10u 5m 1m 10u
linearize
let vin = v(inp) - v(vgnd)} \
    [origin vin range_mv] \
    {let gtrack = deriv(i(vo)) / deriv(vin)
if gtrack[k0] <= 0} \
    "  [fatal range_mv {output current does not rise with the input at 0 V}]" \
    {end
let err = abs(gtrack / gtrack[k0] - 1)} \
    [edge range_pos_mv err 0.05 1 [beyond range_pos_mv 1e6 "slope error stays below 5 % up to the end of the ramp"]] \
    [edge range_neg_mv err 0.05 -1 [beyond range_neg_mv -1e6 "slope error stays below 5 % down to the end of the ramp"]] \
    {let range_mv = range_pos_mv
if -range_neg_mv < range_mv
  let range_mv = -range_neg_mv
end
if range_mv > 1e5} \
    "  [fatal range_mv {slope error stays below 5 % over the whole ramp}]" \
    {end
print range_mv

* output conductance, inputs at vgnd
alterparam tr=0
alterparam sx=0
alterparam so=1
reset
tran 10u 5m 1m 10u
linearize
let vout = v(out) - v(ob)} \
    [origin vout gain] \
    {let gout = -deriv(i(vo)) / deriv(vout)
if gout[k0] <= 0} \
    "  [fatal gain {output conductance at 0 V is not positive}]" \
    {end
let gain = $gm0 * 1e-6 / gout[k0]
print gain

ac lin 1 100k 100k
let phase_mrad = phase(i(vo)) * 1e3
print phase_mrad

* input capacitance, output at vgnd. The replica lets vgnd, and with it
* inn and the output, follow the drive by 3 to 8 %, so the input current
* is taken over v(inp) and not over the 1 V across vx
let yin = -i(vx) / v(inp)} \
    [capacitance cin_ff yin {imaginary part of the input admittance at 100 kHz is not positive and finite}] \
    {print cin_ff

* output capacitance and conductance, input drive off
alter vx acmag=0
alter vo acmag=1
ac lin 1 100k 100k
let yout = -i(vo) / v(out)} \
    [capacitance cout_ff yout {imaginary part of the output admittance at 100 kHz is not positive and finite}] \
    {let gout_ns = real(yout) * 1e9
print cout_ff gout_ns
.endc}] \n]

# inputs
proc check_bias {path bias} {
    if {[catch {dict size $bias}]} {
        error "$path: bias is not a dict"
    }
    foreach key [dict keys $bias] {
        if {$key ni $::bias_keys} {
            error "$path: unknown bias key \"$key\" (known: [join $::bias_keys {, }])"
        }
    }
    foreach key $::bias_keys {
        if {![dict exists $bias $key]} {
            error "$path: missing bias key $key"
        }
        set value [dict get $bias $key]
        set unit [expr {[string match margin_* $key] ? "V" : "A"}]
        if {![regexp {^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "$path: bias $key must be a positive number in $unit, got \"$value\""
        }
    }
    return $bias
}

# cell symbol pins, in netlist order
proc cell_pins {cell} {
    set path [file join $::root cells $cell $cell.sym]
    if {![file readable $path]} {
        error "missing cell symbol $path"
    }
    set pins [pin_centres $path]
    set expected [dict keys $::ports]
    if {[dict keys $pins] ne $expected} {
        error "$path: pins [dict keys $pins], expected $expected"
    }
    return $pins
}

# resistor length that drops a margin at a current, on the 0.1 um grid
proc margin_length {path key margin current} {
    set length [format %.1f [expr {$margin / $current / $::resistance_per_um}]]
    if {$length <= 0} {
        error "$path: bias $key of $margin V gives a resistor shorter than 0.05 um"
    }
    return $length
}

# schematic text
proc escape {text} {
    string map [list \\ \\\\ \" \\\" \{ \\\{ \} \\\}] $text
}

# stubs leave a pin away from the symbol's centre, along the longer offset
proc stub_direction {x y} {
    if {abs($y) > abs($x)} {
        return [list 0 [expr {$y < 0 ? -1 : 1}]]
    }
    list [expr {$x < 0 ? -1 : 1}] 0
}

# instance line, then a stub and label on each pin; nets are given in
# the symbol's pin order, which is the order of the netlist
proc draw {instance pins order nets x y} {
    set lines [list $instance]
    foreach pin $order net $nets {
        lassign [dict get $pins $pin] px py
        lappend lines {*}[terminal [expr {$x + $px}] [expr {$y + $py}] {*}[stub_direction $px $py] $net]
    }
    return $lines
}

# the kit's format would add diffusion areas and squares that differ from
# the model's defaults, so the bias devices name L, W and nf alone
proc fet {device name nets l w x y} {
    set instance [join [list \
        "C {sky130_fd_pr/$device.sym} $x $y 0 0 \{name=$name" \
        "L=$l" \
        "W=$w" \
        "nf=1" \
        "mult=1" \
        "model=$device" \
        "spiceprefix=X" \
        "format=\"@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf\"\}"] \n]
    set pins [symbol_pins $device]
    draw $instance $pins [dict keys $pins] $nets $x $y
}

proc resistor {name nets l x y} {
    set device res_xhigh_po_0p35
    set instance [join [list \
        "C {sky130_fd_pr/$device.sym} $x $y 0 0 \{name=$name" \
        "W=0.35" \
        "L=$l" \
        "mult=1" \
        "model=$device" \
        "spiceprefix=X\}"] \n]
    set pins [symbol_pins $device]
    draw $instance $pins [dict keys $pins] $nets $x $y
}

proc ideal {symbol name nets attributes x y} {
    draw "C {$symbol.sym} $x $y 0 0 \{name=$name $attributes\}" $::source_pins {p m} $nets $x $y
}

proc bench_text {bench cell sizes bias} {
    set ::label_count 0
    set path cells/$cell/sizes.tcl
    set tail [dict get $sizes tail]
    set source [dict get $sizes source]
    set ncasc [dict get $sizes ncasc]
    set pcasc [dict get $sizes pcasc]
    set fold [dict get $bias fold]
    set ncasc_length [margin_length $path margin_n [dict get $bias margin_n] [expr {$fold / [dict get $ncasc units]}]]
    set pcasc_length [margin_length $path margin_p [dict get $bias margin_p] [expr {$fold / [dict get $pcasc units]}]]
    set title "** $bench: transconductance, linear range, gain, offset, current, phase and capacitances of $cell"

    set lines [list $::header {G {}} {K {}} {V {}} {S {}} {E {}}]
    lappend lines [text_object "generated by scripts/bench.tcl from cells/$cell/sizes.tcl, edits are overwritten" -1200 -860 0.4]
    lappend lines "C {code_shown.sym} -1200 -800 0 0 {name=title only_toplevel=true place=header value=\"[escape $title]\"}"

    # device under test
    set instance "C {$cell/$cell.sym} 600 -260 0 0 {name=xdut}"
    lappend lines {*}[draw $instance [cell_pins $cell] [dict keys $::ports] \
        {inp vgnd out vbn vbp vcp vcn vdd_dut 0} 600 -260]

    set y -560
    lappend lines [text_object supply -1200 [expr {$y - 100}] 0.3]
    lappend lines {*}[ideal vsource Vdd {vdd 0} {value="\{vdd\}" savecurrent=false} -1140 $y]
    lappend lines {*}[ideal vsource Vmeas {vdd vdd_dut} {value=0 savecurrent=false} -920 $y]

    set y -260
    lappend lines [text_object "bias pins at nominal currents" -1200 [expr {$y - 100}] 0.3]
    lappend lines {*}[fet nfet_01v8_lvt bn {vbn vbn 0 0} [dict get $tail l] [dict get $tail w] -1160 $y]
    lappend lines {*}[ideal isource Ibn {vdd vbn} [format {value="\{itail / %d\}"} [dict get $tail units]] -900 $y]
    lappend lines {*}[fet pfet_01v8_lvt bp {vbp vbp vdd vdd} [dict get $source l] [dict get $source w] -700 $y]
    lappend lines {*}[ideal isource Ibp {vbp 0} [format {value="\{(itail + ifold) / %d\}"} [dict get $source units]] -440 $y]

    # the bias cell makes its currents from a poly resistor, so each margin
    # current here goes as the absolute temperature over a sensed resistance,
    # and the margins, current times resistance, keep out of the resistor corner
    set y -120
    lappend lines [text_object "sensed poly resistance, nominal at tt and 27 C" -1200 [expr {$y - 60}] 0.3]
    lappend lines {*}[ideal vsource Vrs {rs 0} {value=1 savecurrent=false} -1140 $y]
    lappend lines {*}[resistor rs {rs 0 0} $::sense_length -900 $y]

    set y 40
    lappend lines [text_object "cascode gates, margins from a current that follows temperature as the bias cell will" \
        -1200 [expr {$y - 100}] 0.3]
    lappend lines {*}[fet nfet_01v8_lvt cn {vcn vcn rcn 0} [dict get $ncasc l] [dict get $ncasc w] -1160 $y]
    lappend lines {*}[resistor rcn {rcn 0 0} $ncasc_length -900 $y]
    lappend lines {*}[ideal asrc Bcn {vdd vcn} [format {function="I=\{ifold / %d\} * ratio * rsense * (0 - i(vrs))"} [dict get $ncasc units]] -700 $y]
    lappend lines {*}[fet pfet_01v8_lvt cp {vcp vcp rcp vdd} [dict get $pcasc l] [dict get $pcasc w] -520 $y]
    lappend lines {*}[resistor rcp {vdd rcp 0} $pcasc_length -260 $y]
    lappend lines {*}[ideal asrc Bcp {vcp 0} [format {function="I=\{ifold / %d\} * ratio * rsense * (0 - i(vrs))"} [dict get $pcasc units]] -60 $y]

    set y 340
    lappend lines [text_object "vgnd replica: native gate-source voltage plus tail headroom and margin" \
        -1200 [expr {$y - 100}] 0.3]
    dict with ::replica {
        lappend lines {*}[fet $device rn {vgnd vgnd rr 0} $l $w -1160 $y]
        lappend lines {*}[resistor rr {rr 0 0} $resistor -900 $y]
        lappend lines {*}[ideal asrc Brn {vdd vgnd} "function=\"I=$current * rratio * rsense * (0 - i(vrs))\"" -700 $y]
    }

    # the output source is the template's behavioural E source, so it uses
    # the two-pin asrc symbol rather than the four-pin vcvs
    set y 640
    lappend lines [text_object "input and output drive" -1200 [expr {$y - 100}] 0.3]
    lappend lines {*}[ideal vsource Vx {inp vgnd} {value="dc 0 ac 1 pwl(0 0 1m \{-0.4 * sx\} 5m \{0.4 * sx\})" savecurrent=false} -1140 $y]
    lappend lines {*}[ideal asrc Eo {ob 0} "function=\"[escape {vol='v(vgnd) + tr * (v(inp) - v(vgnd))'}]\"" -920 $y]
    lappend lines {*}[ideal vsource Vo {out ob} {value="dc 0 ac 0 pwl(0 0 1m \{-0.01 * so\} 5m \{0.01 * so\})" savecurrent=false} -700 $y]

    # models and analyses; make sim and signoff set vdd after this line
    lappend lines "C {sky130_fd_pr/corner.sym} 1000 -860 0 0 {name=CORNER only_toplevel=true corner=tt}"
    set code [join [list \
        ".param vdd=1.2" \
        ".param itail=[dict get $bias tail] ifold=$fold tpow=1" \
        ".param ratio='pow((temper + 273.15) / 300.15, tpow)'" \
        ".param rratio='pow((temper + 273.15) / 300.15, [dict get $::replica power])'" \
        ".param tr=0 sx=1 so=0" \
        ".param rsense=[format %.6g [expr {$::resistance_per_um * $::sense_length}]]" \
        "" \
        $::control] \n]
    lappend lines "C {code_shown.sym} 1000 -640 0 0 {name=control only_toplevel=true value=\"[escape $code]\"}"
    return "[join $lines \n]\n"
}

proc generate {bench} {
    set cell arkos_$bench
    set path [file join $::root cells $cell sizes.tcl]
    set sizes [check_sizes $path [read_sizes $path]]
    set bias [check_bias $path [read_table $path bias]]
    return [bench_text $bench $cell $sizes $bias]
}

proc target {bench} {
    file join $::root benches $bench.sch
}

# other generators source this file for its procs and run their own names
if {[file normalize [info script]] eq [file normalize $argv0]} {
    generate_files $argv $benches
}
