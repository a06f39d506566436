#!/usr/bin/env bash
# The flow bench (signoff/lira.toml, rows flow_route, flow_setup, flow_hold): lira_seq through the kit's
# stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2), synthesis to routing and the final
# reports, with flow/config.mk (CORNERS = slow fast) and flow/lira_seq.sdc (a 5% derate), one thread,
# in $SIGNOFF_DIR (or the folder given). tools/flow_report.py prints the figures from the flow's reports;
# a failed step, a missing report or a figure not found exits non-zero. Nothing here is committed.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${1:-${SIGNOFF_DIR:?flow/run.sh: give a folder, or run under signoff}}")
: "${FLOW_HOME:?flow/run.sh: FLOW_HOME (the ORFS flow) is not set}"
work="$out/orfs"
rm -rf "$work"
mkdir -p "$out"
start=$SECONDS
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" LIRA_TOP="$root" WORK_HOME="$work" \
     NUM_CORES=1 finish >"$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log" >&2
  echo "flow/run.sh: the ORFS flow failed (its log: $out/flow.log)" >&2
  exit 2
fi
echo "flow: ORFS synthesis to final reports in $((SECONDS - start)) s on one thread"
python3 "$root/tools/flow_report.py" "$work" --platform ihp-sg13g2 --design lira_seq
