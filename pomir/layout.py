"""Path resistance, wiring capacitance and the picture of the drawn mirror."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parents[1]

# Magic's names in the tech file for the layers and cuts that the paths use
SHEETS = {"m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4", "m5": "allm5"}
CUTS = {"via1": ("m2c", "VIA1"), "via2": ("m3c", "VIA2"), "via3": ("via3", "VIA3"), "via4": ("via4", "VIA4")}
# The star plate is metal4 under metal5, joined by via4 over its whole area.
STACKS = {"m4m5": ("m4", "m5")}


class LayoutError(Exception):
    """A missing or unreadable tool, file or value."""


def tech_file():
    try:
        return kit.kit_file("libs.tech/magic/sky130A.tech", "Magic tech file")
    except kit.SetupError as error:
        raise LayoutError(str(error)) from None


def kit_values(path):
    """Sheet resistance (Ohm/sq), cut resistance (Ohm) and cut geometry (um) from Magic's tech file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"can't read the tech file {path}: {error}") from None
    extract = re.search(r"^extract\b(.*?)^end\b", text, re.S | re.M)
    cifoutput = re.search(r"^cifoutput\b(.*?)^end\b", text, re.S | re.M)
    if not extract or not cifoutput:
        raise LayoutError(f"{path} has no extract or cifoutput section")

    sheets = {}
    for layer, name in SHEETS.items():
        found = re.search(rf"^\s*resist\s+\({name}\)/\w+\s+([\d.]+)", extract[1], re.M)
        if not found:
            raise LayoutError(f"{path} gives no sheet resistance for {name}")
        sheets[layer] = float(found[1]) / 1000.0

    cuts = {}
    for via, (name, cif) in CUTS.items():
        found = re.search(rf"^\s*contact\s+(?:\S+,)*{name}(?:,\S+)*\s+([\d.]+)", extract[1], re.M)
        geometry = re.search(rf"^\s*layer\s+{cif}\s.*?\n(?:.*\n)*?\s*squares(?:-grid)?\s+(\d+)\s+(\d+)\s+(\d+)",
                             cifoutput[1], re.M)
        if not found or not geometry:
            raise LayoutError(f"{path} gives no resistance or cut size for {via}")
        border, size, spacing = (int(value) / 1000.0 for value in geometry.groups())
        cuts[via] = {"ohm": float(found[1]) / 1000.0, "border": border, "size": size, "spacing": spacing}
    return {"sheets": sheets, "cuts": cuts}


def cut_count(cut, width, height):
    """Cuts that Magic's squares-grid rule places in a via area."""
    def along(length):
        return max(0, math.floor((length - 2 * cut["border"] + cut["spacing"]) / (cut["size"] + cut["spacing"]) + 1e-9))
    return along(width) * along(height)


def sheet(kit, layer):
    if layer in STACKS:
        return 1.0 / sum(1.0 / kit["sheets"][part] for part in STACKS[layer])
    if layer not in kit["sheets"]:
        raise LayoutError(f"no sheet resistance for layer {layer}")
    return kit["sheets"][layer]


def wire_ohm(kit, layer, x1, y1, x2, y2, width):
    """A straight strap, counted along its centre line."""
    if width <= 0:
        raise LayoutError(f"a {layer} strap has width {width}")
    return sheet(kit, layer) * (abs(x2 - x1) + abs(y2 - y1)) / width


def via_ohm(kit, via, x1, y1, x2, y2):
    if via not in kit["cuts"]:
        raise LayoutError(f"unknown via {via}")
    cut = kit["cuts"][via]
    count = cut_count(cut, abs(x2 - x1), abs(y2 - y1))
    if count == 0:
        raise LayoutError(f"a {via} area of {abs(x2 - x1):g} x {abs(y2 - y1):g} um holds no cut")
    return cut["ohm"] / count


def read_paths(path):
    """Pieces of every unit's path and the star plate, as Magic's script wrote them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LayoutError(f"can't read {path}: {error}; run make layout first") from None
    pieces, plates = [], {}
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        try:
            if fields[0] == "plate":
                if len(fields) != 9:
                    raise ValueError
                plates[fields[1]] = dict(zip(("layer", "left", "bottom", "right", "top", "x", "y"),
                                             [fields[2]] + [float(value) for value in fields[3:9]]))
                continue
            unit, path_name, kind, layer = fields[:4]
            numbers = [float(value) for value in fields[4:]]
        except (IndexError, ValueError):
            raise LayoutError(f"{path}:{number}: can't read {line!r}") from None
        expected = {"wire": 5, "via": 4, "star": 2}.get(kind)
        if expected is None or len(numbers) != expected:
            raise LayoutError(f"{path}:{number}: a {kind} piece needs {expected} numbers, not {len(numbers)}")
        pieces.append((unit, path_name, kind, layer, numbers))
    if not pieces:
        raise LayoutError(f"{path} holds no path")
    for _, name, kind, _, _ in pieces:
        if kind == "star" and name not in plates:
            raise LayoutError(f"{path} has landings on the {name} plate but no such plate")
    return pieces, plates


def star_spread(kit, plate, landings):
    """Each landing's drop across the star plate per unit current, with the current leaving at the plate's centre.

    The plate is taken as a sheet whose height carries the current sideways from each landing to the centre,
    and every unit as carrying the same current.
    """
    resistance = sheet(kit, plate["layer"]) / (plate["top"] - plate["bottom"])
    result = {}
    for unit, x in landings.items():
        side = [other for other in landings.values() if (other - plate["x"]) * (x - plate["x"]) > 0]
        beyond = sorted(abs(other - plate["x"]) for other in side)
        distance = abs(x - plate["x"])
        drop = 0.0
        previous = 0.0
        for position in sorted(set(beyond)):
            if position > distance:
                break
            carried = sum(1 for other in beyond if other >= position)
            drop += carried * resistance * (position - previous)
            previous = position
        result[unit] = drop
    return result


def path_resistance(kit, pieces, plates, path_name="source"):
    """{unit: Ohm} of one path for every unit."""
    totals, landings = {}, {}
    for unit, name, kind, layer, numbers in pieces:
        if name != path_name:
            continue
        totals.setdefault(unit, 0.0)
        if kind == "wire":
            totals[unit] += wire_ohm(kit, layer, *numbers)
        elif kind == "via":
            totals[unit] += via_ohm(kit, layer, *numbers)
        else:
            landings[unit] = numbers[0]
    if landings:
        for unit, ohm in star_spread(kit, plates[path_name], landings).items():
            totals[unit] += ohm
    if not totals:
        raise LayoutError(f"no {path_name} path was drawn")
    return totals


def _rectangle(kind, layer, numbers):
    if kind == "wire":
        x1, y1, x2, y2, width = numbers
        half = width / 2.0
        return {layer}, (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    if kind == "via":
        return {"m3", "m4"} if layer == "via3" else {layer}, tuple(numbers)
    return set(), None


def crossings(pieces, spacing=0.3):
    """Pairs of source pieces that touch on one layer although neither follows the other on its path."""
    drawn = []
    for unit, name, kind, layer, numbers in pieces:
        if name != "source":
            continue
        layers, box = _rectangle(kind, layer, numbers)
        if box:
            index = sum(1 for other in drawn if other[0] == unit)
            drawn.append((unit, index, layers, box))
    found = []
    for first in range(len(drawn)):
        for second in range(first + 1, len(drawn)):
            unit_a, index_a, layers_a, a = drawn[first]
            unit_b, index_b, layers_b, b = drawn[second]
            if unit_a == unit_b and (abs(index_a - index_b) < 2 or 0 in (index_a, index_b)):
                continue
            if not layers_a & layers_b:
                continue
            if a[0] < b[2] + spacing and b[0] < a[2] + spacing and a[1] < b[3] + spacing and b[1] < a[3] + spacing:
                found.append((unit_a, index_a, unit_b, index_b))
    return found


def wiring_capacitance(netlist):
    """Total parasitic capacitance in fF, and per net, of an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LayoutError(f"can't read {netlist}: {error}") from None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}
    total, nets = 0.0, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        found = re.fullmatch(r"([\d.eE+-]+)([fpnau]?)F?", words[3], re.I)
        if not found:
            raise LayoutError(f"{netlist}: can't read the capacitor {line!r}")
        farad = float(found[1]) * scale.get(found[2].lower(), 1.0)
        total += farad
        for net in words[1:3]:
            nets[net] = nets.get(net, 0.0) + farad
    return total * 1e15, {net: value * 1e15 for net, value in nets.items()}


def report_paths(paths_file, gm_low=7e-3, gm_high=9e-3):
    kit = kit_values(tech_file())
    pieces, plates = read_paths(paths_file)
    touching = crossings(pieces)
    if touching:
        raise LayoutError(f"source straps touch where they must not, so their lengths are not what was drawn: "
                          f"{', '.join(f'{a} piece {i} and {b} piece {j}' for a, i, b, j in touching[:4])}")
    print("source straps are apart from each other")
    source = path_resistance(kit, pieces, plates)
    spread = max(source.values()) - min(source.values())
    worst_high = max(source, key=source.get)
    worst_low = min(source, key=source.get)
    print(f"source path of {len(source)} units: {min(source.values()):.3f} to {max(source.values()):.3f} Ohm")
    print(f"largest source path difference = {spread:.4f} Ohm ({worst_high} against {worst_low})")
    print(f"ratio error from the source paths = {gm_low * spread * 100:.4f} to {gm_high * spread * 100:.4f} % "
          f"(gm of {gm_low * 1e3:g} to {gm_high * 1e3:g} mS a unit)")
    if any(name == "drain" for _, name, _, _, _ in pieces):
        drain = path_resistance(kit, pieces, plates, "drain")
        print(f"largest drain path difference = {max(drain.values()) - min(drain.values()):.4f} Ohm "
              f"(seen through the cascode)")
    return spread


def render(gds, png, width=600, height=900):
    """A small picture of the layout, drawn by KLayout."""
    try:
        import klayout.lay as lay
    except ImportError:
        raise LayoutError("this Python has no klayout module; run it with $PYTHON_EXE") from None
    if not Path(gds).is_file():
        raise LayoutError(f"no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    try:
        properties = kit.kit_file("libs.tech/klayout/tech/sky130A.lyp", "KLayout layer properties file")
    except kit.SetupError as error:
        raise LayoutError(str(error)) from None
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    pex = commands.add_parser("pex", help="wiring capacitance and path resistance")
    pex.add_argument("--paths", default="build/layout/pomir_mirror_paths.tsv")
    pex.add_argument("--netlist", default="build/extracted/pomir_mirror.spice")
    picture = commands.add_parser("png", help="picture of the layout")
    picture.add_argument("--gds", default="build/layout/pomir_mirror.gds")
    picture.add_argument("--out", default="doc/pomir_mirror_layout.png")
    args = parser.parse_args(argv)
    try:
        if args.command == "pex":
            total, nets = wiring_capacitance(args.netlist)
            print(f"wiring capacitance = {total:.1f} fF")
            for net, value in sorted(nets.items(), key=lambda item: -item[1])[:5]:
                print(f"  {net}: {value:.1f} fF")
            report_paths(args.paths)
        else:
            render(args.gds, args.out)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
