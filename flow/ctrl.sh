#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
run="$(mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" && pwd)"
work="$run/orfs"
cells="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Make would take an earlier run's stages as done.
rm -rf "$work"
mkdir -p "$work/home"

# The tools keep their settings in HOME, which stays inside the run folder.
export HOME="$work/home"
export NUM_CORES=2

# The stock flow would otherwise read its settings with /usr/bin/python3, whatever python3 CI set up.
export PYTHON_EXE="${PYTHON_EXE:-$(command -v python3)}"

# POST-CTS HOOK
# The port delays follow the built tree, so the SDC is read again before the repair that the stock
# CTS step was told to skip.
cat > "$run/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
read_sdc $::env(HOULA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# TIMING SESSION
# One corner a session, on the flow's own OpenRCX extraction (the platform's nominal rules) at both.
# The SPEF is read before the SDC, so the mean clock arrival sees the wires.
cat > "$run/sta.tcl" <<'EOF'
read_db $::env(HOULA_ODB)
read_liberty $::env(HOULA_LIB)
read_spef $::env(HOULA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(HOULA_SDC)
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
EOF

# LAYOUT CHECKS
# The router's own rules are checked again on the final database, which has its fill cells.
cat > "$run/checks.tcl" <<'EOF'
read_db $::env(HOULA_ODB)
check_antennas -verbose
drt::check_drc -output_file $::env(HOULA_DRC)
puts "drc check written"
EOF

# FLOW
# Make runs in the work folder, so nothing lands in FLOW_HOME or the source tree.
flow() {
    make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
        POST_CTS_TCL="$run/post_cts.tcl" HOULA_SDC="$root/flow/ctrl.sdc" "$@"
}
start=$(date +%s)
if ! flow finish > "$run/flow.log" 2>&1; then
    tail -40 "$run/flow.log" >&2
    echo "flow: the stock flow failed, see $run/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

results="$work/results/sky130hd/ctrl/base"
finish="$work/logs/sky130hd/ctrl/base/6_report.json"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$finish"; do
    [ -f "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# TIMING AT EACH CORNER
# The flow repairs at the slow and fast corners only, so the cold end of the slow range is timed too.
for corner in slow fast cold; do
    case $corner in
        slow) lib="$cells/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
        fast) lib="$cells/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
        cold) lib="$cells/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
    esac
    if ! HOULA_ODB="$results/6_final.odb" HOULA_SPEF="$results/6_final.spef" HOULA_LIB="$lib" \
         HOULA_SDC="$root/flow/ctrl.sdc" openroad -exit -no_init -threads "$NUM_CORES" "$run/sta.tcl" \
         > "$run/timing_$corner.rpt" 2>&1; then
        echo "flow: timing at the $corner corner failed, see $run/timing_$corner.rpt" >&2
        exit 1
    fi
done

rm -f "$run/drc.rpt"
if ! HOULA_ODB="$results/6_final.odb" HOULA_DRC="$run/drc.rpt" \
     openroad -exit -no_init -threads "$NUM_CORES" "$run/checks.tcl" > "$run/checks.log" 2>&1; then
    echo "flow: layout checks failed, see $run/checks.log" >&2
    exit 1
fi

python3 "$root/flow/report.py" --slow "$run/timing_slow.rpt" --fast "$run/timing_fast.rpt" \
    --cold "$run/timing_cold.rpt" --drc "$run/drc.rpt" --checks "$run/checks.log" \
    --finish "$finish"
