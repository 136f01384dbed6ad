#!/usr/bin/env bash
# Self-test controller through the OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?bist_flow: set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$(realpath "${1:-$root/rtl/sonde_bist.sv}")
work=${SIGNOFF_DIR:-$root/build/bist_flow}
cores=${NUM_CORES:-$(nproc)}
platform=$FLOW_HOME/platforms/ihp-sg13g2
started=$(date +%s)

[[ -f $rtl ]] || { echo "bist_flow: $rtl is missing" >&2; exit 1; }
for tool in openroad yosys klayout make; do
    command -v "$tool" > /dev/null || { echo "bist_flow: $tool is missing" >&2; exit 1; }
done

# Start from empty work folders so that no earlier run's report is read
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/figures"
mkdir -p "$work/figures"
results=$work/results/ihp-sg13g2/sonde_bist/base

# Abc hangs under a long TMPDIR
export TMPDIR=/tmp
flow=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" BIST_RTL="$rtl" NUM_CORES="$cores")

# Run the flow step by step
echo "bist_flow: $rtl on $cores cores in $work"
for step in synth floorplan place cts route finish; do
    echo "bist_flow: $step"
    if ! "${flow[@]}" "$step" >> "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        echo "bist_flow: $step failed (log: $work/flow.log)" >&2
        exit 1
    fi
done
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || { echo "bist_flow: the flow left no $file" >&2; exit 1; }
done

# Time each corner alone, then check routing and antennas
report() {
    BIST_CORNER=$1 BIST_LIBERTY=${2:-} BIST_RESULTS=$results BIST_SDC=$root/flow/constraint.sdc \
    BIST_FIGURES=$work/figures/$1.txt BIST_DRC_REPORT=$work/figures/drc.rpt \
    BIST_ANTENNA_REPORT=$work/figures/antenna.rpt \
        openroad -no_init -no_splash -exit "$root/flow/bist_report.tcl" > "$work/figures/$1.log" 2>&1 || {
        tail -n 20 "$work/figures/$1.log" >&2
        echo "bist_flow: the $1 report failed (log: $work/figures/$1.log)" >&2
        exit 1
    }
}
echo "bist_flow: timing at slow and fast, routing checks"
report slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
report fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
report route

# Print the worst of both corners and the final design's figures
value() {
    local found
    found=$(awk -v name="$2" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ { print $3 }' "$work/figures/$1.txt")
    [[ $(wc -w <<< "$found") -eq 1 ]] || { echo "bist_flow: no $2 in the $1 figures" >&2; exit 1; }
    echo "$found"
}
slow_setup=$(value slow setup_slack_ns)
slow_hold=$(value slow hold_slack_ns)
fast_setup=$(value fast setup_slack_ns)
fast_hold=$(value fast hold_slack_ns)
echo "bist_flow: slow corner setup $slow_setup ns, hold $slow_hold ns"
echo "bist_flow: fast corner setup $fast_setup ns, hold $fast_hold ns"
drc=$(value route drc_violations)
antennas=$(value route antenna_violations)
violations=$(value route route_violations)
cells=$(value route cell_count)
area=$(value route area_um2)
echo "bist_flow: $drc routing and $antennas antenna violations"
echo "setup_slack_ns = $(awk -v a="$slow_setup" -v b="$fast_setup" 'BEGIN { print (a < b ? a : b) }')"
echo "hold_slack_ns = $(awk -v a="$slow_hold" -v b="$fast_hold" 'BEGIN { print (a < b ? a : b) }')"
echo "route_violations = $violations"
echo "cell_count = $cells"
echo "area_um2 = $area"
echo "bist_flow: wall time $(( $(date +%s) - started )) s"
