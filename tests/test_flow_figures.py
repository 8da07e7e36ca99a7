"""Known-answer tests of the sequencer's flow figures"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_route_violations_known_answer():
    assert figures.route_violations((CASES / "flow_route.json").read_text()) == 7


@pytest.mark.parametrize("text", [
    "",
    "Number of violations = 0",
    json.dumps({"detailedroute__route__wirelength": 2891}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": 0.5}),
])
def test_route_violations_garbled(text):
    with pytest.raises(ValueError):
        figures.route_violations(text)


def test_slacks_known_answer():
    setup, hold = figures.worst_slacks((CASES / "flow_timing.rpt").read_text())
    assert setup == pytest.approx(23.4773, abs=1e-6)
    assert hold == pytest.approx(-0.0421, abs=1e-6)


def test_slacks_in_either_order():
    text = (CASES / "flow_timing.rpt").read_text()
    lines = text.splitlines()
    swapped = "\n".join(lines[:-2] + [lines[-1], lines[-2]]) + "\n"
    assert figures.worst_slacks(swapped) == figures.worst_slacks(text)
    assert figures.worst_slacks("worst slack min 1.5\nworst slack max 2.5\n") == (2.5, 1.5)
    assert figures.worst_slacks("worst slack max 1.5\nworst slack min 2.5\n") == (1.5, 2.5)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 23.4773\n",
    "worst slack min 0.08\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack min 0.1ns\n",
])
def test_slacks_garbled(text):
    with pytest.raises(ValueError):
        figures.worst_slacks(text)


def test_slacks_unconstrained():
    with pytest.raises(ValueError):
        figures.worst_slacks((CASES / "flow_timing_unconstrained.rpt").read_text())
