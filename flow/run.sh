#!/usr/bin/env bash
# Stock OpenROAD flow for trim_calibration, then slack and violations.
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
run=${SIGNOFF_DIR:-$(dirname "$flow")/build/flow}
work=$run/orfs

# Yosys's abc hangs on a dumb terminal with a long TMPDIR.
export TMPDIR=/tmp TERM=${TERM:-xterm}
[[ $TERM == dumb ]] && export TERM=xterm
export NUM_CORES=2

fail() { echo "flow: $*" >&2; exit 1; }

for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "FLOW_HOME holds no OpenROAD flow"
[[ -d ${PDK_ROOT:-}/sky130A ]] || fail "PDK_ROOT holds no sky130A"

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$@"
}

# flow
rm -rf "$work"
mkdir -p "$work"
orfs >"$run/flow.log" 2>&1 || { tail -20 "$run/flow.log" >&2; fail "the flow failed, see $run/flow.log"; }

# KLayout's DRC must run on one thread here, so the flow's deck is run from
# a copy that asks for one.
deck=$(orfs -s print-KLAYOUT_DRC_FILE | sed -n 's/^KLAYOUT_DRC_FILE: //p')
[[ -f $deck ]] || fail "the flow names no KLayout DRC deck"
sed 's/^threads([0-9]*)/threads(1)/' "$deck" >"$work/drc.lydrc"
grep -q '^threads(1)' "$work/drc.lydrc" || fail "$deck sets no thread count"
orfs drc KLAYOUT_DRC_FILE="$work/drc.lydrc" >>"$run/flow.log" 2>&1 || fail "KLayout's DRC failed, see $run/flow.log"

results=$work/results/sky130hd/trim_calibration/base
reports=$work/reports/sky130hd/trim_calibration/base
logs=$work/logs/sky130hd/trim_calibration/base
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "$file is missing"
done

# violations
metric() {
  python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))[sys.argv[2]]))' "$logs/5_2_route.json" "$1" \
    || fail "no $1 in 5_2_route.json"
}
drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)
[[ -s $reports/6_drc.lyrdb ]] || fail "KLayout wrote no DRC report"
layout_drc=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)

# slack, one corner a session
setup=()
hold=()
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $liberty ]] || fail "config.mk sets no $variable"
  log=$run/sta_$corner.log
  RESULTS=$results LIBERTY=$liberty SDC=$flow/trim_calibration.sdc \
    openroad -no_init -exit "$flow/report.tcl" >"$log" 2>&1 || fail "OpenSTA failed at $corner, see $log"
  setup+=("$(sed -n 's/^setup = *\([-0-9.]\+\)$/\1/p' "$log")")
  hold+=("$(sed -n 's/^hold = *\([-0-9.]\+\)$/\1/p' "$log")")
  [[ -n ${setup[-1]} && -n ${hold[-1]} ]] || fail "no slack at $corner in $log"
  echo "$corner: setup ${setup[-1]} ns, hold ${hold[-1]} ns"
done

echo "detailed route: $drc DRC, $antenna antenna; KLayout: $layout_drc DRC"
echo "violations = $((drc + antenna + layout_drc))"
printf 'setup_slack_ns = %s\n' "$(printf '%s\n' "${setup[@]}" | sort -g | head -1)"
printf 'hold_slack_ns = %s\n' "$(printf '%s\n' "${hold[@]}" | sort -g | head -1)"
