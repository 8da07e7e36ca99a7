#!/usr/bin/env python3
"""Merge the finger devices of an extracted netlist"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
BIPOLAR = ("npn13g2",)
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    found = NUMBER.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parse_device(line):
    """Nodes, model and parameters of a subcircuit device line."""
    words = line.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nodes, model = words[1:split - 1], words[split - 1]
    parameters = {}
    for word in words[split:]:
        key, _, text = word.partition("=")
        parameters[key.lower()] = text
    return words[0], nodes, model, parameters


def schematic_devices(lines):
    """Name, model, nets and sizes of each MOS in a schematic netlist."""
    devices = []
    for line in lines:
        if not line.startswith(("X", "x")):
            continue
        name, nodes, model, parameters = parse_device(line)
        if model not in MOS or len(nodes) != 4:
            continue
        drain, gate, source, bulk = (node.lower() for node in nodes)
        devices.append((name, model, frozenset((drain, source)), gate, bulk,
                        value(parameters["l"]), value(parameters["w"])))
    return devices


def schematic_name(devices, model, drain, gate, source, bulk, length, width):
    """The schematic's name for a joined device, or None unless exactly one matches."""
    found = [device[0] for device in devices
             if device[1:5] == (model, frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower())
             and abs(device[5] - length) <= 1e-3 * length and abs(device[6] - width) <= 1e-2 * width]
    return found[0] if len(found) == 1 else None


def merge(lines, schematic=()):
    """The netlist with parallel equal fingers joined and dead devices dropped.

    Fingers of one MOS (same model, length, finger width, gate, bulk and the
    same pair of drain and source nets) become one device with ng fingers and
    the summed junction areas, which is how the schematic describes it. A MOS
    or resistor whose terminals all sit on one net carries nothing and is
    dropped. Bipolar trigger devices keep the schematic's selft = 0. A joined
    device takes the name of the one schematic device with its model, nets
    and size, so that benches can probe it by that name; any other is named
    XE and its index.
    """
    kept, groups, order = [], {}, []
    dropped = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            kept.append(line)
            continue
        name, nodes, model, parameters = parse_device(line)
        if model in RESISTORS and len(set(nodes)) == 1:
            dropped += 1
            continue
        if model.lower() in BIPOLAR:
            # The schematic turns self-heating off in these trigger devices, which
            # carry nanoamperes in use and stall the time step through the
            # kit's thermal node
            kept.append(line if "selft=" in line.lower() else f"{line} selft=0")
            continue
        if model not in MOS:
            kept.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{name}: {len(nodes)} nodes on a MOS")
        drain, gate, source, bulk = nodes
        if len({drain, gate, source, bulk}) == 1:
            dropped += 1
            continue
        if int(value(parameters.get("ng", "1"))) != 1 or parameters.get("m", "1") != "1":
            raise NetlistError(f"{name}: already has fingers or a multiplier")
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters.get("as", "0"), parameters.get("ad", "0")
            parameters["pd"], parameters["ps"] = parameters.get("ps", "0"), parameters.get("pd", "0")
        key = (model, drain, gate, source, bulk, parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(parameters)

    devices = schematic_devices(schematic)
    result, names = [], set()
    for item in kept:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, drain, gate, source, bulk, length, width = item
        fingers = groups[item]
        count = len(fingers)
        sums = {key: sum(value(finger.get(key, "0")) for finger in fingers) for key in AREAS}
        total = count * value(width)
        name = schematic_name(devices, model, drain, gate, source, bulk, value(length), total)
        if name is None or name in names:
            name = f"XE{order.index(item)}"
        names.add(name)
        result.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} ng={count} "
            + " ".join(f"{key}={sums[key]:.6g}" for key in AREAS)
            + f" pre_layout={fingers[0].get('pre_layout', '0')}"
        )
    return result, dropped


def main(argv):
    if len(argv) != 4:
        raise NetlistError("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice")
    with open(argv[1]) as stream:
        lines = stream.read().splitlines()
    with open(argv[2]) as stream:
        schematic = stream.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{argv[1]}: no .subckt line")
    before = sum(1 for line in lines if line.split()[-1:] and any(model in line for model in MOS))
    result, dropped = merge(lines, schematic)
    after = sum(1 for line in result if any(model in line for model in MOS))
    named = sum(1 for line in result if line.startswith("XM"))
    with open(argv[3], "w") as stream:
        stream.write(f"* Generated by layout/merge_fingers.py from {argv[1]}\n")
        stream.write("\n".join(result) + "\n")
    print(f"{argv[3]}: {before} MOS fingers became {after} devices, {named} named as in the schematic, "
          f"{dropped} dead devices dropped")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        print(f"merge error: {error}", file=sys.stderr)
        sys.exit(1)
