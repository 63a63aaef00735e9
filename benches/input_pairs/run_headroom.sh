#!/usr/bin/env bash
set -euo pipefail

deck=$(cd "$(dirname "$0")" && pwd)/headroom.sp
sizes=${SIZES:-cells/preamp/sizes.toml}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
export OMP_WAIT_POLICY=passive

# input device of the accepted sizes
read -r width length fingers < <(python3 - "$sizes" <<'PYTHON'
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    device = tomllib.load(handle)["input"]
print(device["width_um"], device["length_um"], device["fingers"])
PYTHON
) || { echo "cannot read [input] of $sizes" >&2; exit 1; }
kit=$PDK_ROOT/$PDK/libs.tech/ngspice

conditions=(
    "tt mos_tt 3.3 27"
    "ss_hot mos_ss 2.97 85"
    "ss_cold mos_ss 2.97 -40"
    "ff_cold mos_ff 3.63 -40"
    "ff_hot mos_ff 2.97 85"
)

figures=(
    vdd_v vref_v drain_v
    vs_source_bulk_v vs_vdd_bulk_v
    vsg_source_bulk_v vsg_vdd_bulk_v
    headroom_source_bulk_v headroom_vdd_bulk_v
    gm_id gm_id_vdd_bulk
    vsd_v vsd_vdd_bulk_v
    vsdsat_v vsdsat_vdd_bulk_v
    drain_current_a drain_current_vdd_bulk_a
    drain_current_error drain_current_error_vdd_bulk
)

number='^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'

fail() {
    echo "$1" >&2
    [[ -f ${2:-} ]] && tail -n 20 "$2" >&2
    exit 1
}

run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
cp "$kit/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

declare -A value
names=()
for condition in "${conditions[@]}"; do
    read -r name corner vdd temperature <<< "$condition"
    names+=("$name")
    netlist=$run/$name.sp
    log=$run/$name.log

    sed -e "s/^\.lib cornerMOShv\.lib .*/.lib cornerMOShv.lib $corner/" \
        -e "s/^\.param vdd_v = .*/.param vdd_v = $vdd/" \
        -e "s/^\.temp .*/.temp $temperature/" \
        -e "s/^\.param width = .*/.param width = ${width}u length = ${length}u fingers = $fingers/" "$deck" > "$netlist"
    for line in ".lib cornerMOShv.lib $corner" ".param vdd_v = $vdd" ".temp $temperature" \
            ".param width = ${width}u length = ${length}u fingers = $fingers"; do
        grep -qxF "$line" "$netlist" || fail "$name: could not set '$line' in the deck"
    done

    (cd "$run" && ngspice -b "$name.sp" > "$log" 2>&1) || fail "$name: ngspice failed" "$log"
    grep -qx "drain_current_check = pass" "$log" || fail "$name: drain current check did not pass" "$log"
    grep -q "Doing analysis at TEMP = $temperature\.0* " "$log" || fail "$name: analysis not at $temperature C" "$log"

    for figure in "${figures[@]}"; do
        found=$(sed -n "s/^$figure = //p" "$log")
        [[ $(wc -l <<< "$found") -eq 1 && $found =~ $number ]] || fail "$name: no number for $figure" "$log"
        value[$name,$figure]=$found
    done
    awk -v a="${value[$name,vdd_v]}" -v b="$vdd" 'BEGIN { exit !(a == b) }' \
        || fail "$name: deck ran at vdd ${value[$name,vdd_v]}, not $vdd" "$log"
done

printf "%-28s" figure
printf "%12s" "${names[@]}"
printf "\n%-28s" corner
for condition in "${conditions[@]}"; do read -r _ corner _ <<< "$condition"; printf "%12s" "$corner"; done
printf "\n%-28s" temperature_c
for condition in "${conditions[@]}"; do read -r _ _ _ temperature <<< "$condition"; printf "%12s" "$temperature"; done
printf "\n"
for figure in "${figures[@]}"; do
    printf "%-28s" "$figure"
    for name in "${names[@]}"; do
        printf "%12.5g" "${value[$name,$figure]}"
    done
    printf "\n"
done
