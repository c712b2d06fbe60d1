#!/bin/sh
# Stock ORFS flow of the March C- controller, with its slack and route figures
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# OpenMP threads that spin while they wait starve the working thread on a busy
# machine: beside one ngspice run, global placement took 21 s of wall time and
# 140 s of CPU instead of 1 s.
export OMP_WAIT_POLICY=PASSIVE

fail() {
    echo "$1" >&2
    exit 1
}

# Every run starts afresh, since make tracks no change in config.mk or the Tcl files.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

# flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "flow failed, see $work/flow.log"
fi
results=$work/results/sky130hd/march_bist/base
logs=$work/logs/sky130hd/march_bist/base

# route violations
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.json"

# slack, one corner at a time
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
slacks=
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib rc=max ;;
        fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
    esac
    log=$work/timing_$corner.log
    if ! FLEST_LIB=$lib FLEST_RULES=$rules.$rc.calibre FLEST_ODB=$results/6_final.odb \
        FLEST_SDC=$root/flow/constraint.sdc FLEST_SPEF=$work/6_final_$corner.spef \
        openroad -no_init -exit "$root/flow/timing.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at $corner failed, see $log"
    fi
    line=$(sed -n 's/^slack \(-*[0-9.]* -*[0-9.]*\)$/\1/p' "$log")
    [ -n "$line" ] || fail "no slack in $log"
    slacks="$slacks $line"
done

echo "$slacks" | awk -v violations="$violations" 'NF == 4 {
    setup = $1 < $3 ? $1 : $3
    hold = $2 < $4 ? $2 : $4
    printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\nroute_violations = %d\n", setup, hold, violations
    ok = 1
} END { exit !ok }' || fail "slack figures incomplete: $slacks"
