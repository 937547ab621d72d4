#!/bin/sh
# usage: scripts/netlist.sh [CELL | benches/NAME.sch] ...
# cells go to build/netlist/CELL.spice as a .subckt, benches to build/benches/NAME.spice
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cells="arkos_ota_a arkos_ota_b arkos_ota_r arkos_ota_g arkos_nres"

# ports, generator and own cells that each cell's netlist carries
cell_ports() {
    case $1 in
        arkos_nres) echo "v1 vgnd vbn_a vbp_a vcp_a vcn_a vbn_b vbp_b vcp_b vcn_b vdd vss" ;;
        *) echo "inp inn out vbn vbp vcp vcn vdd vss" ;;
    esac
}
check_generated() {
    case $1 in
        arkos_nres) tclsh "$root/scripts/nres.tcl" -check ;;
        *) tclsh "$root/scripts/schematic.tcl" -check "$1" ;;
    esac
}
children() {
    case $1 in
        arkos_nres) echo "arkos_ota_a arkos_ota_b" ;;
    esac
}

# a failed netlist is removed, so nothing downstream reads it
output=
fail() {
    echo "netlist: $*" >&2
    [ -z "$output" ] || rm -f "$output"
    exit 1
}

if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" ]; then
    fail "PDK_ROOT does not point at a kit with sky130A/libs.tech/xschem/xschemrc"
fi

# xschem keeps its own state under HOME, which may be a new empty folder
mkdir -p "${HOME:?HOME is not set}/.xschem"

# xschem exits 0 on most errors, so its log and output are checked instead
run_xschem() {
    schematic=$1 folder=$2 file=$3 subckt=$4
    [ -f "$schematic" ] || fail "missing schematic $schematic"
    head -n 1 "$schematic" | grep -q '^v {xschem version=' || fail "$schematic: garbled, not an xschem schematic"
    mkdir -p "$folder"
    output=$folder/$file
    rm -f "$output"
    log="$folder/${file%.spice}.log"
    if ! xschem -n -s -q -x --rcfile "$root/xschemrc" \
        --tcl "set undo_type memory; set top_is_subckt $subckt" \
        -o "$folder" -N "$file" "$schematic" >"$log" 2>&1; then
        cat "$log" >&2
        fail "xschem failed on $schematic"
    fi
    if grep -qi 'error\|not found\|warning\|cannot\|unable' "$log"; then
        cat "$log" >&2
        fail "xschem reported problems on $schematic (log in $log)"
    fi
    [ -s "$folder/$file" ] || fail "xschem wrote no netlist for $schematic"
    if grep -q 'IS MISSING' "$folder/$file"; then
        grep 'IS MISSING' "$folder/$file" >&2
        fail "$schematic: a symbol was not found"
    fi
    grep -Eq '^[A-Za-z]' "$folder/$file" || fail "$schematic: netlist holds no devices"
}

# every pin is labelled, so a net xschem had to name means an open pin
check_open() {
    if grep -Eq '(^| )net[0-9]+( |$)' "$1"; then
        fail "$1: unlabelled net (open pin)"
    fi
}

check_cell() {
    cell=$1 netlist=$2 ports=$(cell_ports "$1")
    header=$(grep -i '^\.subckt' "$netlist" || true)
    [ "$header" = ".subckt $cell $ports" ] || fail "$netlist: expected '.subckt $cell $ports', got '$header'"
    grep -q '^\.ends' "$netlist" || fail "$netlist: no .ends"
    check_open "$netlist"
    # units are separate instances, never multiplied
    if grep -Eiq '(^| )(m|mult|nf)=([02-9]|1[0-9])' "$netlist"; then
        fail "$netlist: a device with m, mult or nf other than 1"
    fi
}

[ $# -gt 0 ] || set -- $cells

for item in "$@"; do
    case $item in
        *.sch)
            name=$(basename "$item" .sch)
            case $item in /*) schematic=$item ;; *) schematic=$root/$item ;; esac
            run_xschem "$schematic" "$root/build/benches" "$name.spice" 0
            check_open "$root/build/benches/$name.spice"
            output=
            echo "wrote build/benches/$name.spice"
            ;;
        *)
            check_generated "$item" || fail "$item: schematic out of date, run its generator"
            run_xschem "$root/cells/$item/$item.sch" "$root/build/netlist" "$item.spice" 1
            check_cell "$item" "$root/build/netlist/$item.spice"

            # the symbols of own cells stop xschem from descending, so their
            # netlists follow the top and the file holds every subcircuit
            for child in $(children "$item"); do
                [ -s "$root/build/netlist/$child.spice" ] || fail "$item: build/netlist/$child.spice is missing"
                cat "$root/build/netlist/$child.spice" >> "$output"
            done
            output=
            echo "wrote build/netlist/$item.spice"
            ;;
    esac
done
