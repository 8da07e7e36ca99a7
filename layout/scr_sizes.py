#!/usr/bin/env python3
"""SCR sizes read from the drawn clamp leaf"""

import sys

import klayout.db as db

import merge_fingers

# SG13G2 GDS layers
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Agreement asked of drawn and schematic sizes, as signoff's LVS asks of devices
TOLERANCE = 0.01

SIZES = ("w", "la", "lk", "lnw")


class SizeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    try:
        return merge_fingers.value(text)
    except merge_fingers.NetlistError as error:
        raise SizeError(str(error)) from None


def one_box(region, what, cell):
    """The single rectangle of a region, in um."""
    region = region.merged()
    if region.count() != 1 or not region.is_box():
        raise SizeError(f"{cell}: expected one rectangular {what}, found {region.count()} shapes")
    return region.bbox()


def measure(layout, cell_name):
    """w, la, lk and lnw of one SCR cell, with its anode-to-cathode space, in metres.

    The anode is the P+ Activ inside the N-well, the N-well tap the N+ Activ
    inside it, the cathode the N+ Activ outside it and the substrate tap the
    P+ Activ outside it. Each must be one stripe, all four along the same
    axis, and the cathode must face the anode across the N-well's edge.
    """
    cell = layout.cell(cell_name)
    if cell is None:
        raise SizeError(f"no cell {cell_name} in the layout")

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.find_layer(*layer))) if layout.find_layer(*layer) is not None else db.Region()

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    pieces = {
        "anode": (activ & nwell) & psd,
        "N-well tap": (activ & nwell) - psd,
        "cathode": (activ - nwell) - psd,
        "substrate tap": (activ - nwell) & psd,
    }
    boxes = {name: one_box(piece, name, cell_name) for name, piece in pieces.items()}
    well = one_box(nwell, "N-well", cell_name)
    anode, cathode = boxes["anode"], boxes["cathode"]

    # Stripes run along the anode's long side
    along_x = anode.width() >= anode.height()

    def length(box):
        return box.width() if along_x else box.height()

    def span(box):
        return (box.bottom, box.top) if along_x else (box.left, box.right)

    for name, box in boxes.items():
        if length(box) < span(box)[1] - span(box)[0]:
            raise SizeError(f"{cell_name}: the {name} does not run along the anode")
    if abs(length(cathode) - length(anode)) > TOLERANCE * length(anode):
        raise SizeError(f"{cell_name}: cathode {length(cathode)} and anode {length(anode)} differ in length")

    # Cathode beside the N-well edge that the anode faces
    well_low, well_high = span(well)
    if span(cathode)[1] <= well_low:
        space = span(anode)[0] - span(cathode)[1]
    elif span(cathode)[0] >= well_high:
        space = span(cathode)[0] - span(anode)[1]
    else:
        raise SizeError(f"{cell_name}: the cathode lies beside the N-well, not across its edge from the anode")

    unit = layout.dbu * 1e-6
    return {
        "w": length(anode) * unit,
        "la": (span(anode)[1] - span(anode)[0]) * unit,
        "lk": (span(cathode)[1] - span(cathode)[0]) * unit,
        "lnw": (well_high - well_low) * unit,
        "space": space * unit,
    }


def schematic_scrs(lines, model="scr_pad"):
    """Name, nodes, model and sizes of each SCR instance in a netlist."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Nn" or model not in words:
            continue
        at = words.index(model)
        if at != 5:
            raise SizeError(f"{words[0]}: an SCR needs four nodes")
        parameters = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
        missing = [key for key in SIZES if key not in parameters]
        if missing:
            raise SizeError(f"{words[0]}: no {', '.join(missing)}")
        found[words[0]] = (words[1:5], {key: value(parameters[key]) for key in SIZES})
    return found


def compare(name, drawn, schematic):
    """Sizes that differ between the drawing and the schematic, as text."""
    return [f"{name} {key}: drawn {drawn[key] * 1e6:.4g} um, schematic {schematic[key] * 1e6:.4g} um"
            for key in SIZES if abs(drawn[key] - schematic[key]) > TOLERANCE * schematic[key]]


def ports(lines):
    """Name and ports of the netlist's one subcircuit."""
    found = [line.split()[1:] for line in lines if line.lower().startswith(".subckt")]
    if len(found) != 1:
        raise SizeError(f"the schematic needs exactly one .subckt, found {len(found)}")
    return found[0][0], [port for port in found[0][1:] if "=" not in port]


def scr_netlist(schematic, layout, cells):
    """A subcircuit with each schematic SCR at its drawn size, on the leaf's ports.

    Every SCR of the schematic must have its cell, and every size must agree
    with the drawing within TOLERANCE, or nothing is written.
    """
    leaf, nets = ports(schematic)
    scrs = schematic_scrs(schematic)
    if set(scrs) != set(cells):
        raise SizeError(f"schematic SCRs {sorted(scrs)} against drawn cells for {sorted(cells)}")
    lines, problems = [], []
    for name, cell in cells.items():
        nodes, sizes = scrs[name]
        outside = [node for node in nodes if node not in nets]
        if outside:
            raise SizeError(f"{name}: {', '.join(outside)} is no port of {leaf}")
        drawn = measure(layout, cell)
        print(f"{name} in {cell}: w {drawn['w'] * 1e6:.4g} um, la {drawn['la'] * 1e6:.4g} um, "
              f"lk {drawn['lk'] * 1e6:.4g} um, lnw {drawn['lnw'] * 1e6:.4g} um, anode to cathode {drawn['space'] * 1e6:.4g} um")
        problems += compare(name, drawn, sizes)
        lines.append(f"{name} {' '.join(nodes)} scr_pad " + " ".join(f"{key}={drawn[key] * 1e6:.6g}u" for key in SIZES))
    if problems:
        raise SizeError("drawn SCRs differ from the schematic: " + "; ".join(problems))
    return [f"* SCRs of {leaf} at their drawn sizes, from layout/scr_sizes.py",
            f".subckt {leaf}_scr {' '.join(nets)}"] + lines + [f".ends {leaf}_scr"]


def main(argv):
    if len(argv) < 5:
        raise SizeError("usage: scr_sizes.py LAYOUT.gds SCHEMATIC.spice OUT.spice INSTANCE=CELL ...")
    layout = db.Layout()
    layout.read(argv[1])
    cells = dict(pair.split("=", 1) for pair in argv[4:])
    with open(argv[2]) as stream:
        schematic = stream.read().splitlines()
    result = scr_netlist(schematic, layout, cells)
    with open(argv[3], "w") as stream:
        stream.write("\n".join(result) + "\n")
    print(f"{argv[3]}: {len(cells)} SCRs at their drawn sizes")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SizeError, OSError, RuntimeError) as error:
        print(f"scr size error: {error}", file=sys.stderr)
        sys.exit(1)
