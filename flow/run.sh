#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
scratch=$work/make
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# CLEAN START
# ORFS does not rebuild a stage when the configuration changes, and every run
# therefore starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/report"
mkdir -p "$work/report" "$scratch"
start=$(date +%s)
echo "flow run of $(date -u '+%Y-%m-%d %H:%M:%S') UTC on commit $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo none)"
{ git -C "$root" status --porcelain -- flow rtl mk 2>/dev/null || true; } | sed 's/^/uncommitted: /'

# ORFS
# make runs from the scratch folder, which keeps the files that the tools leave in
# their working folder out of FLOW_HOME.
cd "$scratch"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish
echo "flow took $(($(date +%s) - start)) s"

# REPORT
openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
  > "$work/report/report.log" 2>&1 || { tail -30 "$work/report/report.log" >&2; exit 1; }
cat "$work/report/report.log"
echo "flow and report took $(($(date +%s) - start)) s"
