# ----------------------------------------------------------------------------
# area.py : macro area from the drawn core and the periphery's devices
# ----------------------------------------------------------------------------

"""Estimate the macro's area.

The array is taken from the drawn core: each of the 16 word rows is one
ml_core followed by 14 cells at the drawn cell pitch, on the drawn row pitch,
and the replica row holds two cells more (its core's two and 16 replica
cells), which sets the array's width. The periphery is not drawn, so each of its transistors
is counted at the drawn sense amplifier's area per device, or at the drawn
sense amplifier's area per unit of gate area where that is larger, kit cells
at their LEF size and resistor bodies twice over. The logic is counted at
the cell area that synthesis gives.
"""

import argparse
import glob
import os
import re
import sys

from . import flatten

WORD_ROWS = 16
ROWS = WORD_ROWS + 1
COLUMNS = 16
CORE_COLUMNS = 2

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rhigh", "rppd", "rsil")
MIM = ("cap_cmim",)

LAYOUT_LINE = re.compile(
    r"^ml_core: ([0-9.]+) x ([0-9.]+) um, sense amplifier ([0-9.]+) um, cell ([0-9.]+) um$"
)

# macro blocks outside the array; the logic is added from synthesis
PERIPHERY = (
    "search_ctrl", "laen_buffer", "cal_window", "ml_bias", "replica_cell",
    "sl_driver", "wl_decoder", "bl_driver", "prio_enc",
)


class AreaError(ValueError):
    pass


def micrometres(text):
    """A SPICE length in um: a bare number is in metres."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([un]?)", text.lower())
    if not match:
        raise AreaError(f"size {text} is no SPICE length")
    value = float(match.group(1))
    scale = {"u": 1.0, "n": 1e-3, "": 1e6}[match.group(2)]
    return value * scale


def parameters(words):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        found[key.lower()] = value
    return found


def layout_figures(text):
    """Core width, row pitch, sense amplifier width and cell pitch, um."""
    for line in text.splitlines():
        match = LAYOUT_LINE.match(line.strip())
        if match:
            return tuple(float(value) for value in match.groups())
    raise AreaError("no ml_core line in the layout log")


def kit_cell_areas(lef_text):
    areas = {}
    name = None
    for line in lef_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            name = words[1]
        elif name and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[name] = float(words[1]) * float(words[3].rstrip(";"))
    if not areas:
        raise AreaError("no cell sizes in the LEF")
    return areas


def instances(name, library):
    """Cell, body area (w times l, um2) and copies of each instance in NAME."""
    if name not in library:
        raise AreaError(f"no subcircuit {name}")
    for words in library[name][1]:
        if words[0][0].lower() != "x":
            continue
        _, _, cell, params = flatten.split_instance(words)
        values = parameters(params)
        body = 0.0
        if "w" in values and "l" in values:
            body = micrometres(values["w"]) * micrometres(values["l"])
        yield cell, body, float(values.get("m", "1"))


def contents(name, library, kit):
    """Devices, gate area, resistor area, MIM area and kit-cell area of NAME."""
    total = {"devices": 0, "gate": 0.0, "resistor": 0.0, "mim": 0.0, "kit": 0.0}
    for cell, body, count in instances(name, library):
        if cell in MOS:
            total["devices"] += count
            total["gate"] += count * body
        elif cell in RESISTORS:
            total["resistor"] += count * body
        elif cell in MIM:
            total["mim"] += count * body
        elif cell in kit:
            total["kit"] += count * kit[cell]
        else:
            inner = contents(cell, library, kit)
            for key in total:
                total[key] += count * inner[key]
    return total


def device_area(name, library, kit, per_device, per_gate):
    """Estimated area of a block: each device at least per_device um2."""
    estimate = 0.0
    for cell, body, count in instances(name, library):
        if cell in MOS:
            estimate += count * max(per_device, per_gate * body)
        elif cell in RESISTORS:
            estimate += count * 2 * body
        elif cell in kit:
            estimate += count * kit[cell]
        elif cell not in MIM:
            estimate += count * device_area(cell, library, kit, per_device, per_gate)
    return estimate


def instance_counts(name, library):
    counts = {}
    for words in library[name][1]:
        if words[0][0].lower() == "x":
            cell = flatten.split_instance(words)[2]
            counts[cell] = counts.get(cell, 0) + 1
    return counts


def estimate(library, kit, layout, logic_area):
    core_width, pitch, sense_width, cell_width = layout
    sense = contents("ml_sense", library, kit)
    per_device = sense_width * pitch / sense["devices"]
    per_gate = sense_width * pitch / sense["gate"]

    replica_width = core_width + COLUMNS * cell_width
    array = {"width": replica_width, "height": ROWS * pitch}
    array["area"] = array["width"] * array["height"]

    counts = instance_counts("canmatch_analog", library)
    blocks = []
    for block in PERIPHERY:
        number = counts.get(block, 0)
        if number == 0:
            raise AreaError(f"canmatch_analog has no {block}")
        area = number * device_area(block, library, kit, per_device, per_gate)
        blocks.append((block, number, area))
    mim = contents("ml_bias", library, kit)["mim"]
    periphery = sum(area for _, _, area in blocks) + logic_area
    return {
        "per_device": per_device,
        "per_gate": per_gate,
        "array": array,
        "blocks": blocks,
        "logic": logic_area,
        "mim": mim,
        "total": array["area"] + periphery,
    }


def report(result):
    array = result["array"]
    lines = [
        f"drawn sense amplifier: {result['per_device']:.2f} um2 a device, "
        f"{result['per_gate']:.1f} um2 per um2 of gate",
        f"array (16 words and the replica row): {array['width']:.2f} x {array['height']:.2f} um"
        f" = {array['area']:.0f} um2",
    ]
    for block, number, area in result["blocks"]:
        lines.append(f"{block} x{number}: {area:.0f} um2")
    lines.append(f"cal_search logic: {result['logic']:.0f} um2")
    lines.append(f"clamp bias MIM over the array: {result['mim']:.0f} um2")
    lines.append(f"macro estimate: {result['total']:.0f} um2")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout-log", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--logic-area", type=float, required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    library = {}
    try:
        for path in args.netlists:
            with open(path) as handle:
                library.update(flatten.subcircuits(handle.read()))
        with open(args.lef) as handle:
            kit = kit_cell_areas(handle.read())
        with open(args.layout_log) as handle:
            layout = layout_figures(handle.read())
        result = estimate(library, kit, layout, args.logic_area)
    except (AreaError, flatten.NetlistError, OSError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
