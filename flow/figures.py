"""Figures of the sequencer's flow reports"""

import json
import math
import re

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


def route_violations(text):
    """Violations after detailed routing, from the route step's metrics (JSON)."""
    metrics = json.loads(text)
    if ROUTE_METRIC not in metrics:
        raise ValueError(f"no {ROUTE_METRIC} in the route metrics")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{ROUTE_METRIC} is not a count: {value!r}")
    return value


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise ValueError(f"worst slack {kind} printed twice")
        slack = float(value)
        if not math.isfinite(slack):
            raise ValueError(f"worst slack {kind} is {value}, so no path is constrained")
        found[kind] = slack
    missing = {"max", "min"} - set(found)
    if missing:
        raise ValueError(f"no worst slack {' or '.join(sorted(missing))} in the report")
    return found["max"], found["min"]
