"""The flow bench's figures, read from a run of the kit's stock OpenROAD flow (ORFS) on lira_seq.

    python3 tools/flow_report.py WORK [--platform ihp-sg13g2] [--design lira_seq] [--variant base]

WORK is the run's WORK_HOME (flow/run.sh). Read: the detailed router's metrics (logs/.../5_2_route.json,
detailedroute__route__drc_errors) and its DRC report (reports/.../5_route_drc.rpt, one 'violation type:'
line a violation: the two must agree); the final report's metrics (logs/.../6_report.json: the worst
setup and hold slack and their totals over both corners, the slew, capacitance and fanout violations)
and its text (reports/.../6_finish.rpt: 'worst slack max', which must agree with the metric, and paths
timed at both corners, slow and fast, or the run did not load both).

Figures: route_violations, setup_slack_ns, hold_slack_ns, setup_tns_ns, hold_tns_ns, drv_violations
(max slew, capacitance and fanout together). A missing file, key or line, a value that is not a number,
or reports that disagree exit 2.
"""

import argparse
import json
import math
import os
import re
import sys

import wrdata
from wrdata import MeasureError

CORNERS = ("slow", "fast")


def metrics(path, keys):
    """{key: float} from an ORFS metrics file; each key must be there as a finite number."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    out = {}
    for key in keys:
        if key not in data:
            raise MeasureError(f"{path}: no metric {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: {key} = {value!r} is not a number")
        out[key] = float(value)
    return out


def read_text(path):
    """A report's text; an unreadable file is an error."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None


def drc_violations(path):
    """The detailed router's DRC report: its count of 'violation type:' lines (an empty file is 0)."""
    text = read_text(path)
    return sum(1 for line in text.splitlines() if line.strip().lower().startswith("violation type:"))


def finish_report(path):
    """(worst setup slack in ns, corners named by the timed paths) from ORFS's 6_finish.rpt."""
    text = read_text(path)
    found = re.findall(r"^worst slack max\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines 'worst slack max', one expected")
    try:
        worst = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: worst slack max {found[0]!r} is not a number") from None
    corners = set(re.findall(r"^Corner:\s+(\S+)\s*$", text, re.MULTILINE))
    return worst, corners


def figures(work, platform="ihp-sg13g2", design="lira_seq", variant="base"):
    logs = os.path.join(work, "logs", platform, design, variant)
    reports = os.path.join(work, "reports", platform, design, variant)
    route = metrics(os.path.join(logs, "5_2_route.json"), ["detailedroute__route__drc_errors"])
    drc = drc_violations(os.path.join(reports, "5_route_drc.rpt"))
    if drc != route["detailedroute__route__drc_errors"]:
        raise MeasureError(f"the DRC report lists {drc} violations, the router's metric "
                           f"{route['detailedroute__route__drc_errors']:g}")
    keys = ["finish__timing__setup__ws", "finish__timing__hold__ws", "finish__timing__setup__tns",
            "finish__timing__hold__tns", "finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout"]
    final = metrics(os.path.join(logs, "6_report.json"), keys)
    worst, corners = finish_report(os.path.join(reports, "6_finish.rpt"))
    # the report prints two decimals
    if abs(worst - final["finish__timing__setup__ws"]) > 0.0051:
        raise MeasureError(f"6_finish.rpt's worst slack max {worst:g} ns against the metric "
                           f"{final['finish__timing__setup__ws']:g} ns")
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise MeasureError(f"6_finish.rpt times no path at corner {', '.join(missing)} (corners {sorted(corners)})")
    return {
        "route_violations": int(route["detailedroute__route__drc_errors"]),
        "setup_slack_ns": final["finish__timing__setup__ws"],
        "hold_slack_ns": final["finish__timing__hold__ws"],
        "setup_tns_ns": final["finish__timing__setup__tns"],
        "hold_tns_ns": final["finish__timing__hold__tns"],
        "drv_violations": int(final["finish__timing__drv__max_slew"] + final["finish__timing__drv__max_cap"]
                              + final["finish__timing__drv__max_fanout"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="the ORFS run's WORK_HOME")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="lira_seq")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)
    return figures(args.work, args.platform, args.design, args.variant)


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
