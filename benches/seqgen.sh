#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."

work=${SIGNOFF_DIR:-}
if [[ -z $work ]]; then
    mkdir -p build
    work=$(mktemp -d build/seqgen.XXXXXX)
fi
mkdir -p "$work"
log=$work/seqgen.log

iverilog -g2012 -s seqgen_tb -o "$work/seqgen.vvp" rtl/seqgen.sv benches/seqgen_tb.sv
vvp -n "$work/seqgen.vvp" > "$log"

# each figure once, as a whole number
for name in failures unknown_outputs; do
    value=$(sed -n "s/^$name = //p" "$log")
    if [[ ! $value =~ ^[0-9]+$ ]]; then
        echo "seqgen: no single whole-number '$name' line in $log" >&2
        exit 1
    fi
    echo "$name = $value"
done
