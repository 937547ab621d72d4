#!/bin/sh
# usage: scripts/operating_point.sh [-tail CURRENT] [-source CURRENT] [CELL ...]
# loads build/netlist/CELL.spice in ngspice with the combined tt models and
# runs an operating point; vbn and vbp come from diodes of one tail unit and
# one source unit fed the given currents (2u and 3u unless told)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cells="arkos_ota_a arkos_ota_b arkos_ota_r arkos_ota_g"
folder=$root/build/operating_point

fail() {
    echo "operating_point: $*" >&2
    exit 1
}

tail_current=2u
source_current=3u
while [ $# -gt 0 ]; do
    case $1 in
        -tail) [ $# -ge 2 ] || fail "-tail needs a current"; tail_current=$2; shift 2 ;;
        -source) [ $# -ge 2 ] || fail "-source needs a current"; source_current=$2; shift 2 ;;
        -*) fail "unknown option $1 (known: -tail, -source)" ;;
        *) break ;;
    esac
done
for current in "$tail_current" "$source_current"; do
    echo "$current" | grep -Eq '^[0-9]+(\.[0-9]+)?[pnu]$' || fail "a current is a number with p, n or u, got '$current'"
done
[ $# -gt 0 ] || set -- $cells

models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$models" ] || fail "no combined models at $models"
mkdir -p "$folder"

for cell in "$@"; do
    netlist=$root/build/netlist/$cell.spice
    sizes=$root/cells/$cell/sizes.tcl
    [ -f "$netlist" ] || fail "missing $netlist, run scripts/netlist.sh $cell"
    [ -f "$sizes" ] || fail "missing $sizes"

    units=$(printf '%s\n' "source {$sizes}" \
        'foreach group {tail source} {puts -nonewline "[dict get $sizes $group w] [dict get $sizes $group l] "}' \
        'puts [dict exists $sizes degen]' | tclsh) || fail "cannot read $sizes"
    read tail_w tail_l source_w source_l degenerated <<EOF
$units
EOF
    if [ "$degenerated" = 1 ]; then
        sources="v(xdut.s1) v(xdut.s2)"
    else
        sources="v(xdut.s)"
    fi

    deck=$folder/$cell.cir
    log=$folder/$cell.log
    cat >"$deck" <<EOF
* operating point of $cell
.lib $models tt
.include $netlist

vdd vdd 0 1.2
ibn vdd vbn $tail_current
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=$tail_l W=$tail_w nf=1
ibp vbp 0 $source_current
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=$source_l W=$source_w nf=1
vcp vcp 0 0.55
vcn vcn 0 0.65
vinp inp 0 0.6
vinn inn 0 0.6
vout out 0 0.6
xdut inp inn out vbn vbp vcp vcn vdd 0 $cell

.control
set num_threads=1
op
print v(vbn) v(vbp) v(xdut.d1) v(xdut.d2) v(xdut.f1) v(xdut.m1) v(xdut.m2) $sources
print i(vout) i(vdd)
.endc
.end
EOF
    if ! ngspice -b "$deck" >"$log" 2>&1; then
        cat "$log" >&2
        fail "$cell: ngspice failed"
    fi
    if grep -Eqi 'error|could not|unknown|no such' "$log"; then
        grep -Ei 'error|could not|unknown|no such' "$log" >&2
        fail "$cell: ngspice reported problems (log in $log)"
    fi
    count=$(grep -Ec '^(v|i)\(.*\) = ' "$log" || true)
    [ "$count" -ge 9 ] || fail "$cell: operating point incomplete (log in $log)"
    echo "$cell (tail diode $tail_current, source diode $source_current):"
    grep -E '^(v|i)\(.*\) = ' "$log" | sed 's/^/  /'
done
