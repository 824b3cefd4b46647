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

# Write the routed block as CDL
echo "flow: netlist" >&2
cell_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
models=$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice
cdl=$results/6_final.cdl
for file in "$results/6_final.odb" "$cell_spice" "$models"; do
    [ -f "$file" ] || fail "missing $file"
done
RESULTS_DIR=$results CELL_SPICE=$cell_spice CDL_FILE=$cdl openroad -no_init -exit "$flow_dir/netlist.tcl" \
    > "$work/netlist.log" 2>&1 || fail "writing the CDL failed, see $work/netlist.log"
[ -s "$cdl" ] || fail "no CDL in $cdl"
cells=$(awk '$1 == "cells" && $2 == "=" { print $3 }' "$work/netlist.log")
[ -n "$cells" ] || fail "cannot read the cell count from $work/netlist.log"

# Simulate the standby current, each corner at its own supply and temperature
standby=$(python3 "$flow_dir/standby.py" --netlist "$cdl" --cells "$cell_spice" --models "$models" \
    --folder "$work/standby" --corner ss_cold ss 1.6 0 --corner tt tt 1.8 25 --corner ff_hot ff 2.0 70) \
    || fail "standby simulation failed, see $work/standby"
[ "$(echo "$standby" | grep -c '^standby_[a-z_]*_na = [0-9]')" -eq 3 ] || fail "cannot read three standby currents"
figures+=$'\n'"$standby"
figures+=$'\n'"cells = $cells"$'\n'"$area"

echo "$figures"
