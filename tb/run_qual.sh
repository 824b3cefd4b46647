#!/usr/bin/env bash
# cedwake qualifier benches

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-build/qual}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)
cd "$root" || exit 1

# Compile both benches
echo "qual: compiling the model bench and the reset test into $out" >&2
iverilog -g2012 -o "$out/cedwake_qual_tb.vvp" \
    tb/cedwake_qual_tb.sv rtl/cedwake_qual.sv model/cedwake_osc.sv || {
    echo "qual: the model bench did not compile" >&2
    exit 1
}
iverilog -g2012 -o "$out/cedwake_qual_reset_tb.vvp" \
    tb/cedwake_qual_reset_tb.sv rtl/cedwake_qual.sv || {
    echo "qual: the reset test did not compile" >&2
    exit 1
}

# Run one bench, copy its progress to stderr and print its figure line
run() {
    local bench=$1
    local figure=$2
    local log="$out/$bench.log"
    local lines

    echo "qual: running $bench" >&2
    vvp -n "$out/$bench.vvp" 2>&1 | tee "$log" | grep -v "^$figure = " >&2
    if [ "${PIPESTATUS[0]}" -ne 0 ]; then
        echo "qual: $bench failed to run" >&2
        return 1
    fi

    lines=$(grep -E "^$figure = [0-9]+$" "$log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "qual: $bench printed no single $figure line" >&2
        return 1
    fi
    printf '%s\n' "$lines"
}

# Print the figures only when both benches gave one
failures=$(run cedwake_qual_tb failures) || exit 1
unknowns=$(run cedwake_qual_reset_tb unknown_outputs) || exit 1

# Report the cases that no row judges: outputs without a power-on reset, and stops with osc held high
outside=$(grep -E "^unknown_outputs_without_reset = [0-9]+$" "$out/cedwake_qual_reset_tb.log") || {
    echo "qual: the reset test printed no unknown_outputs_without_reset line" >&2
    exit 1
}
late=$(grep -E "^late_stops_osc_held_high = [0-9]+$" "$out/cedwake_qual_tb.log") || {
    echo "qual: the model bench printed no late_stops_osc_held_high line" >&2
    exit 1
}
printf '%s\n%s\n%s\n%s\n' "$failures" "$unknowns" "$outside" "$late"
