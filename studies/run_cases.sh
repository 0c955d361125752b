#!/bin/sh
# Runs the second-review case decks with the kit under $PDK_ROOT and prints their figures.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
python=${PYTHON:-python3}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

run() {
  sed "s|{PDK_ROOT}|$PDK_ROOT|" "$here/$1.sp" > "$work/$1.sp"
  (cd "$work" && OMP_NUM_THREADS=1 ngspice -b "$1.sp" > "$1.log" 2>&1)
  grep '^point' "$work/$1.log" | cut -d' ' -f2- > "$here/$1.txt"
}

# two ngspice processes at a time
run cases_common_mode &
long=$!
run cases_cdac
run cases_bias
wait "$long"

"$python" "$here/cases_post.py" "$here" | tee "$here/cases_figures.txt"
