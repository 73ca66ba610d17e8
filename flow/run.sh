#!/usr/bin/env bash
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$flow/../build/flow}")
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
fail() { echo "run.sh: $*" >&2; exit 1; }

mkdir -p "$work" && cd "$work"
rm -rf {logs,objects,reports,results}/sky130hd/afe_ctrl   # every run from the RTL
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="${NUM_CORES:-1}" >flow.log 2>&1 || fail "the flow failed; see $work/flow.log"

results=$work/results/sky130hd/afe_ctrl/base
odb=$results/6_final.odb spef=$results/6_final.spef
drc=$work/reports/sky130hd/afe_ctrl/base/5_route_drc.rpt route=$work/logs/sky130hd/afe_ctrl/base/5_2_route.json
for f in "$odb" "$spef" "$route"; do [[ -s $f ]] || fail "missing $f"; done
[[ -f $drc ]] || fail "missing $drc"   # empty when the router left nothing

measure() {  # CHECK LIB ANTENNA: one corner a session
    AFE_ODB=$odb AFE_SPEF=$spef AFE_SDC=$flow/afe_ctrl.sdc AFE_CHECK=$1 AFE_LIB=$lib/$2 AFE_ANTENNA=$3 \
        openroad -no_init -no_splash -threads 1 -exit "$flow/measure.tcl" >"measure_$1.log" 2>&1 \
        || fail "openroad failed; see $work/measure_$1.log"
}
measure setup sky130_fd_sc_hd__ss_100C_1v60.lib 1
measure hold sky130_fd_sc_hd__ff_n40C_1v95.lib 0

number() {  # KEY LOG: the value after 'AFE KEY', which must be a finite number
    local v
    v=$(awk -v k="$1" '$1 == "AFE" && $2 == k { print $3 }' "$2")
    [[ $v =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no number for $1 in $2: '$v'"
    awk -v x="$v" 'BEGIN { exit !(x > -1e6 && x < 1e6) }' || fail "$1 = $v: no path timed"
    echo "$v"
}
setup=$(number setup_slack_ns measure_setup.log)
hold=$(number hold_slack_ns measure_hold.log)
antenna=$(number antenna_violations measure_setup.log)
# the detailed router's DRC errors left, from its metrics, which must agree with its report
drt=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$route") \
    || fail "no detailedroute__route__drc_errors in $route"
[[ $drt -eq $(grep -c '^violation type' "$drc" || true) ]] || fail "$route and $drc disagree"

echo "violations = $((drt + antenna))"
printf 'setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n' "$setup" "$hold"
