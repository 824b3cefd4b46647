#!/usr/bin/env bash
# cedwake qualifier flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_dir=$root/flow
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

design=sky130hd/cedwake_qual
results=$work/results/$design/base
logs=$work/logs/$design/base
log=$work/flow.log
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Start from an empty flow tree
rm -rf "$work/results/$design" "$work/logs/$design" "$work/reports/$design" "$work/objects/$design"
: > "$log"

# Run the stages
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage" >&2
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=1 \
            "$stage" >> "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "$stage failed, see $log"
    fi
done

# Read routing and antenna violations
echo "flow: metrics" >&2
figures=$(python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'EOF'
import json
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))
violations = route["detailedroute__route__drc_errors"] + route["detailedroute__antenna__violating__nets"]
print(f"violations = {violations}")
print(f"area_um2 = {final['finish__design__core__area']:.1f}")
EOF
) || fail "cannot read the route or final metrics"
area=$(echo "$figures" | grep '^area_um2 = ')
figures=$(echo "$figures" | grep '^violations = ')

# Time the final design at both corners
echo "flow: timing" >&2
SLOW_LIB=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    RESULTS_DIR=$results openroad -no_init -exit "$flow_dir/final_timing.tcl" > "$work/final_timing.log" 2>&1 \
    || fail "final timing failed, see $work/final_timing.log"
timing=$(grep -E '^(setup|hold)_slack_(slow|fast)_ns = ' "$work/final_timing.log") || true
[ "$(echo "$timing" | grep -c ' = -\?[0-9]')" -eq 4 ] || fail "cannot read four slacks from $work/final_timing.log"
echo "$timing" >&2
for check in setup hold; do
    worst=$(echo "$timing" | awk -v check="$check" '$1 ~ "^" check "_" { if (n++ == 0 || $3 < worst) worst = $3 } END { print worst }')
    # An unconstrained check reads as a huge slack, which must not pass
    awk -v slack="$worst" 'BEGIN { exit !(slack > -1e6 && slack < 1e6) }' || fail "$check slack $worst is not a path"
    figures+=$'\n'"${check}_slack_ns = $worst"
done

# Read leakage at five Liberty files. The kit has no 0 C or 70 C file, so the macro's slow, cold corner and its
# fast, hot corner are each bracketed by the -40 C and 100 C files at their supply.
for corner in ss_n40C_1v60:ss_n40c ss_100C_1v60:ss_100c tt_025C_1v80:tt_25c ff_n40C_1v95:ff_n40c \
        ff_100C_1v95:ff_100c; do
    lib=$lib_dir/sky130_fd_sc_hd__${corner%%:*}.lib
    name=${corner##*:}
    echo "flow: leakage $name" >&2
    LEAKAGE_LIB=$lib RESULTS_DIR=$results sta -no_init -exit "$flow_dir/leakage.tcl" > "$work/leakage_$name.log" 2>&1 \
        || fail "leakage at $name failed, see $work/leakage_$name.log"
    supply=$(sed -n 's/^ *voltage_map *( *"VPWR" *, *\([0-9.]*\) *) *;.*/\1/p' "$lib" | head -n 1)
    leakage=$(awk '$1 == "Total" && NF >= 5 { print $4 }' "$work/leakage_$name.log")
    cells=$(awk '$1 == "cells" && $2 == "=" { print $3 }' "$work/leakage_$name.log")
    [ -n "$supply" ] && [ -n "$leakage" ] && [ -n "$cells" ] || fail "cannot read leakage at $name"
    figures+=$'\n'"leakage_${name}_na = $(awk -v watts="$leakage" -v volts="$supply" 'BEGIN { printf "%.3f", watts / volts * 1e9 }')"
done
figures+=$'\n'"cells = $cells"$'\n'"$area"

echo "$figures"
