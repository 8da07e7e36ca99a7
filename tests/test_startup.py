"""Known-answer tests of the start-up bench's case judgement and worst pick"""

import itertools
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "startup.spice"


def block(title):
    """Lines of the bench's control section from the comment that starts with title to the next blank line."""
    lines = DECK.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.strip().startswith("* " + title))
    end = next(number for number in range(start, len(lines)) if not lines[number].strip() or lines[number].startswith(".endc"))
    return lines[start:end]


def run(tmp_path, control):
    """Figures printed by a stand-alone ngspice run of the control lines."""
    deck = tmp_path / "case.spice"
    deck.write_text("\n".join(["start-up measure test", "V1 a 0 1", "R1 a 0 1k", ".control", "set num_threads=1", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    print(result.stdout[-2000:])
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}


def judged(tmp_path, iref_last, iref_before, op_good=1, op_iref_ua=10.0):
    setup = ["let index = 1", f"let op_good = {op_good}", f"let op_iref_ua = {op_iref_ua}",
             f"let iref_last = {iref_last}", f"let iref_before = {iref_before}"]
    found = run(tmp_path, block("The current has settled") + setup + block("Judge the case") + ["let judged = case_ratio[1]", "print judged"])
    return found["judged"]


def picked(tmp_path, ratios):
    setup = ["let case_ratio = vector(3) * 0"] + [f"let case_ratio[{index}] = {ratio}" for index, ratio in enumerate(ratios)]
    return run(tmp_path, setup + block("Pick the ratio farthest from 1")).get("iref_ratio")


def test_settled_case_gives_its_ratio(tmp_path):
    assert judged(tmp_path, 9.5e-6, 9.5e-6) == pytest.approx(0.95, abs=1e-4)
    assert judged(tmp_path, 21e-6, 21.01e-6) == pytest.approx(2.1, abs=1e-3)


def test_moving_current_reads_zero(tmp_path):
    assert judged(tmp_path, 9.5e-6, 9.6e-6) == 0
    assert judged(tmp_path, 9.6e-6, 9.5e-6) == 0


def test_failed_measure_or_operating_point_reads_zero(tmp_path):
    assert judged(tmp_path, 0, 0) == 0
    assert judged(tmp_path, -9.5e-6, -9.5e-6) == 0
    assert judged(tmp_path, 9.5e-6, 9.5e-6, op_good=0) == 0


@pytest.mark.parametrize("ratios, worst", [((0.93, 1.0, 1.05), 0.93), ((1.08, 0.95, 1.0), 1.08), ((0.0, 1.0, 1.02), 0.0)])
def test_worst_ratio_in_every_order(tmp_path, ratios, worst):
    for order in itertools.permutations(ratios):
        assert picked(tmp_path, order) == pytest.approx(worst, abs=1e-6), order


def test_missing_cases_print_no_ratio(tmp_path):
    assert "iref_ratio" not in run(tmp_path, block("Pick the ratio farthest from 1"))


def judged_vset(tmp_path, vset_last, vset_before, ref_ok_end=1.2, op_vset_good=1, op_vset=0.2):
    setup = ["let index = 1", "let case_vset_ratio = vector(3) * 0", f"let op_vset_good = {op_vset_good}",
             f"let op_vset = {op_vset}", f"let vset_last = {vset_last}", f"let vset_before = {vset_before}",
             f"let ref_ok_end = {ref_ok_end}", "let vdd_end = 1.2"]
    found = run(tmp_path, block("The current has settled") + setup + block("Judge the set voltage")
                + ["let judged = case_vset_ratio[1]", "print judged"])
    return found["judged"]


def picked_vset(tmp_path, ratios):
    setup = ["let case_vset_ratio = vector(3) * 0"] + [f"let case_vset_ratio[{index}] = {ratio}" for index, ratio in enumerate(ratios)]
    return run(tmp_path, setup + block("Pick the set-voltage ratio farthest from 1")).get("vset_ratio")


def test_settled_set_voltage_gives_its_ratio(tmp_path):
    assert judged_vset(tmp_path, 0.19, 0.19) == pytest.approx(0.95, abs=1e-4)
    assert judged_vset(tmp_path, 0.42, 0.4201) == pytest.approx(2.1, abs=1e-3)


def test_moving_set_voltage_reads_zero(tmp_path):
    assert judged_vset(tmp_path, 0.19, 0.192) == 0
    assert judged_vset(tmp_path, 0.192, 0.19) == 0


def test_set_voltage_with_ref_ok_low_or_failed_reads_zero(tmp_path):
    assert judged_vset(tmp_path, 0.19, 0.19, ref_ok_end=0.5) == 0
    assert judged_vset(tmp_path, 0, 0) == 0
    assert judged_vset(tmp_path, -0.19, -0.19) == 0
    assert judged_vset(tmp_path, 0.19, 0.19, op_vset_good=0) == 0


@pytest.mark.parametrize("ratios, worst", [((0.93, 1.0, 1.05), 0.93), ((1.08, 0.95, 1.0), 1.08), ((0.0, 1.0, 1.02), 0.0)])
def test_worst_set_voltage_ratio_in_every_order(tmp_path, ratios, worst):
    for order in itertools.permutations(ratios):
        assert picked_vset(tmp_path, order) == pytest.approx(worst, abs=1e-6), order


def test_missing_cases_print_no_set_voltage_ratio(tmp_path):
    assert "vset_ratio" not in run(tmp_path, block("Pick the set-voltage ratio farthest from 1"))
