#!/bin/sh
# Capacitance at SP of the built vtc_source netlist with and without its junction areas (`make build` first).
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$root/build/netlist/vtc_source.spice" "$work/with_junctions.spice"
sed -E 's/ (AD|AS|PD|PS)=[^ ]+//g; s/vtc_source/vtc_source_bare/g' "$root/build/netlist/vtc_source.spice" > "$work/without_junctions.spice"
sed "s|{PDK_ROOT}|$PDK_ROOT|" "$here/junction_sp.sp" > "$work/junction_sp.sp"
(cd "$work" && OMP_NUM_THREADS=1 ngspice -b junction_sp.sp > junction_sp.log 2>&1)
{ echo "# written by studies/junction_sp.sh from build/netlist/vtc_source.spice at tt, 27 C"
  grep '^point' "$work/junction_sp.log" | cut -d' ' -f2-; } | tee "$here/junction_sp.txt"
