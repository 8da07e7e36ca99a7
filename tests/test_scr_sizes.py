"""Known-answer tests of the SCR sizes read from a drawn layout"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import scr_sizes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "scr_schematic.spice").read_text().splitlines()


def draw(layout, name, w=20.0, la=1.0, lk=1.4, lnw=3.2, space=0.7, side=1, turned=False, drop=None):
    """An SCR cell in um, N-well edge at y = 0, N-well above it (side 1) or below it (-1)."""
    cell = layout.create_cell(name)
    enclosure = (space / 2)

    def box(layer, y1, y2, x1=0.0, x2=w):
        if layer == drop:
            return
        y1, y2 = sorted((side * y1, side * y2))
        shape = db.DBox(x1, y1, x2, y2) if not turned else db.DBox(y1, x1, y2, x2)
        cell.shapes(layout.layer(*layer)).insert(shape)

    box(scr_sizes.NWELL, 0.0, lnw, -enclosure, w + enclosure)
    box(scr_sizes.ACTIV, enclosure, enclosure + la)
    box(scr_sizes.PSD, enclosure - 0.1, enclosure + la + 0.1)
    box(scr_sizes.ACTIV, enclosure + la + 0.5, lnw - 0.3)
    box(scr_sizes.ACTIV, -enclosure - lk, -enclosure)
    box(scr_sizes.ACTIV, -enclosure - lk - 0.5, -enclosure - lk - 1.1)
    box(scr_sizes.PSD, -enclosure - lk - 0.4, -enclosure - lk - 1.2)
    return cell


def layout_with(**kwargs):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, "scr_a", **kwargs)
    return layout


def check(sizes, w=20.0, la=1.0, lk=1.4, lnw=3.2, space=0.7):
    print("measured", {key: round(value * 1e6, 4) for key, value in sizes.items()})
    assert sizes["w"] == pytest.approx(w * 1e-6)
    assert sizes["la"] == pytest.approx(la * 1e-6)
    assert sizes["lk"] == pytest.approx(lk * 1e-6)
    assert sizes["lnw"] == pytest.approx(lnw * 1e-6)
    assert sizes["space"] == pytest.approx(space * 1e-6)


def test_stripes_along_x():
    check(scr_sizes.measure(layout_with(), "scr_a"))


def test_stripes_along_y():
    check(scr_sizes.measure(layout_with(turned=True), "scr_a"))


def test_well_below_the_cathode():
    check(scr_sizes.measure(layout_with(side=-1), "scr_a"))


def test_anode_and_cathode_widths_are_not_swapped():
    sizes = scr_sizes.measure(layout_with(la=0.8, lk=2.0), "scr_a")
    check(sizes, la=0.8, lk=2.0)


@pytest.mark.parametrize("layer", [scr_sizes.NWELL, scr_sizes.PSD])
def test_missing_layer_fails(layer):
    with pytest.raises(scr_sizes.SizeError) as error:
        scr_sizes.measure(layout_with(drop=layer), "scr_a")
    print("refused:", error.value)


def test_missing_cell_fails():
    with pytest.raises(scr_sizes.SizeError):
        scr_sizes.measure(layout_with(), "scr_b")


def test_netlist_takes_drawn_sizes_and_schematic_nodes():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, "forward", w=50.0, la=1.2, lk=1.2, lnw=3.0, space=0.62)
    draw(layout, "reverse", w=30.0, la=1.2, lk=1.2, lnw=3.0, space=0.62, side=-1)
    lines = scr_sizes.scr_netlist(SCHEMATIC, layout, {"Nscr": "forward", "Nrev": "reverse"})
    print("\n".join(lines))
    assert lines[1] == ".subckt leaf_scr PAD VDD VSS WELL"
    assert "Nscr PAD VDD VSS VSS scr_pad w=50u la=1.2u lk=1.2u lnw=3u" in lines
    assert "Nrev VSS WELL VSS PAD scr_pad w=30u la=1.2u lk=1.2u lnw=3u" in lines
    assert lines[-1] == ".ends leaf_scr"


def test_drawing_half_the_width_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, "forward", w=25.0, la=1.2, lk=1.2, lnw=3.0)
    draw(layout, "reverse", w=30.0, la=1.2, lk=1.2, lnw=3.0, side=-1)
    with pytest.raises(scr_sizes.SizeError) as error:
        scr_sizes.scr_netlist(SCHEMATIC, layout, {"Nscr": "forward", "Nrev": "reverse"})
    print("refused:", error.value)
    assert "Nscr w" in str(error.value)


def test_schematic_without_lnw_fails():
    garbled = [line.replace(" lnw=3u", "") for line in SCHEMATIC]
    with pytest.raises(scr_sizes.SizeError):
        scr_sizes.schematic_scrs(garbled)


def test_garbled_layout_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "scr_sizes.py"), str(garbled),
                             str(CASES / "scr_schematic.spice"), str(tmp_path / "out.spice"), "Nscr=forward"],
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_drawn_clamp_leaf_matches_its_schematic():
    """The stand-in for LVS of the SCRs, which signoff refuses as ideal elements."""
    gds = ROOT / "build" / "layout" / "xo_clampleaf.gds"
    netlist = ROOT / "build" / "netlist" / "xo_clampleaf.spice"
    missing = [str(path) for path in (gds, netlist) if not path.exists()]
    assert not missing, f"build the leaf first (make layout netlist): {', '.join(missing)}"
    layout = db.Layout()
    layout.read(str(gds))
    lines = scr_sizes.scr_netlist(netlist.read_text().splitlines(), layout,
                                  {"Nscr": "scr_forward", "Nrev": "scr_reverse"})
    print("\n".join(lines))
    assert any(line.startswith("Nscr PAD VDD VSS VSS scr_pad w=50u") for line in lines)
    assert any(line.startswith("Nrev VSS WELL VSS PAD scr_pad w=30u") for line in lines)
