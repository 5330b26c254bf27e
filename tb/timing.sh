#!/usr/bin/env bash
# wall time of extracted line runs at tt, the basis of the CI budget
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/timing
rm -rf "$out"
mkdir -p "$out"
signoff extract signoff/towl.toml towl_line > "$out/extract.txt"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/.spiceinit"

for deck in line_setting line_series; do
    {
        echo "$deck at tt on the extracted towl_line"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
        echo ".include $PWD/build/extracted/towl_line.spice"
        echo ".include $PWD/build/bench/towl_bench.spice"
        cat "tb/timing/$deck.sp"
    } > "$out/$deck.sp"
    start=$(date +%s.%N)
    (cd "$out" && ngspice -b "$deck.sp" > "$deck.out" 2>&1)
    end=$(date +%s.%N)
    if ! grep -Eq '^delay += +[0-9]' "$out/$deck.out"; then
        echo "timing: $deck gave no delay (see $out/$deck.out)" >&2
        exit 1
    fi
    grep -E '^(delay|width) ' "$out/$deck.out" | awk -v deck="$deck" '{print deck "." $1 " = " $3}'
    awk -v deck="$deck" -v start="$start" -v end="$end" 'BEGIN {printf "%s.seconds = %.1f\n", deck, end - start}'
done
