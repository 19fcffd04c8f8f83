#!/bin/sh
# Counter place and route
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
orfs=$work/orfs
results=$orfs/results/sky130hd/nevtik_counter/base
reports=$orfs/reports/sky130hd/nevtik_counter/base
logs=$orfs/logs/sky130hd/nevtik_counter/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Check the tools and the kit
for tool in make yosys openroad; do
    command -v $tool > /dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# Start from an empty work folder, so no earlier result is read
rm -rf "$orfs" "$work"/figures_*.txt "$work"/report_*.log

# Run the stock flow from the work folder, so nothing lands in the kit or the project
echo "flow: ORFS on sky130hd in $orfs"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NEVTIK_ROOT="$root" \
        NUM_CORES=2 finish > "$work/orfs.log" 2>&1); then
    tail -n 30 "$work/orfs.log"
    echo "flow: ORFS failed, log in $work/orfs.log" >&2
    exit 1
fi
echo "flow: ORFS done in $(( $(date +%s) - start )) s"

# Check the routed results
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# Time the routed layout at each corner alone, then its power at typical
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
    name=${corner%%:*}
    echo "flow: reading the routed layout at the $name corner"
    if ! NEVTIK_ROOT="$root" NEVTIK_OUT="$work/figures_$name.txt" NEVTIK_RESULTS="$results" \
            NEVTIK_LIBERTY="$lib/sky130_fd_sc_hd__${corner#*:}.lib" \
            openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report_$name.log" 2>&1; then
        tail -n 20 "$work/report_$name.log"
        echo "flow: the $name report failed" >&2
        exit 1
    fi
done

# Print the worst of the corners with the router's violations
python3 "$root/flow/figures.py" "$work" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"
