"""Known-answer tests of the finger merge of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def merged(schematic=()):
    lines = (CASES / "fingers.spice").read_text().splitlines()
    result, dropped = merge_fingers.merge(lines, schematic)
    print(f"merged into {len(result)} lines, {dropped} dropped")
    return result, dropped


def device(result, drain, source):
    found = [line for line in result if line.startswith(("XM", "XE")) and {line.split()[1], line.split()[3]} == {drain, source}]
    assert len(found) == 1
    return found[0], dict(word.split("=") for word in found[0].split() if "=" in word)


def test_parallel_fingers_become_one_device():
    result, _ = merged()
    _, joined = device(result, "D", "S")
    assert joined["ng"] == "3"
    assert float(joined["w"]) == pytest.approx(6e-6)


def test_mirrored_finger_swaps_its_areas():
    result, _ = merged()
    line, joined = device(result, "D", "S")
    drain = line.split()[1]
    drain_area = 3e-12 if drain == "D" else 6e-12
    assert float(joined["ad"]) == pytest.approx(drain_area)
    assert float(joined["ad"]) + float(joined["as"]) == pytest.approx(9e-12)


def test_dummies_dropped_and_others_kept():
    result, dropped = merged()
    assert dropped == 2
    assert any(line.startswith("Cw0") for line in result)
    assert sum(1 for line in result if line.startswith(("XM", "XE"))) == 2


def test_joined_device_takes_the_schematic_name():
    schematic = (CASES / "fingers_schematic.spice").read_text().splitlines()
    result, _ = merged(schematic)
    line, _ = device(result, "D", "S")
    assert line.split()[0] == "XM7"


def test_device_of_another_width_keeps_its_own_name():
    schematic = (CASES / "fingers_schematic.spice").read_text().splitlines()
    result, _ = merged(schematic)
    line, _ = device(result, "G", "S")
    assert line.split()[0].startswith("XE")


def test_two_schematic_matches_name_neither():
    schematic = (CASES / "fingers_schematic.spice").read_text().splitlines()
    twin = [line.replace("XM7", "XM9") for line in schematic if line.startswith("XM7")]
    result, _ = merged(schematic + twin)
    line, _ = device(result, "D", "S")
    assert line.split()[0].startswith("XE")


def test_bipolar_gets_selft_off():
    result, _ = merged()
    assert any("npn13g2" in line and line.endswith("selft=0") for line in result)


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos w=2x l=0.5u ad=1p as=1p pd=1u ps=1u"])


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(Path(merge_fingers.__file__)), str(tmp_path / "absent.spice"),
                           str(CASES / "fingers_schematic.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
