# ------------------------------------------------------------------
# lef_cuts.py   Via1 and Via2 cuts of a cell into its LEF
# ------------------------------------------------------------------
# Magic 8.3.629 writes no cut layers in a LEF, so the router cannot see
# the cell's own vias. Magic's lines are kept unchanged and the cuts of
# the GDS are inserted among them.

import argparse
import os
import re
import sys
from decimal import Decimal, InvalidOperation

import klayout.db as db

from tech_lef import KitError, layer_blocks, layer_type, read_text

CUT_LAYERS = ("Via1", "Via2")
KIT        = "ihp-sg13g2"
LAYER_MAP  = ("libs.tech", "klayout", "tech", "sg13g2.map")
TECH_LEF   = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
DIGITS     = 3        # decimals of Magic's LEF coordinates


class CutError(KitError):
    pass


# ------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------
def tech_layers(path):
    """Layers of the technology LEF with their types, bottom first."""
    return [[name, layer_type(statements)] for name, statements in layer_blocks(path)]


def cut_neighbours(layers, cut, path):
    names = [name for name, _ in layers]
    if cut not in names:
        raise CutError(f"{path} has no layer {cut}")
    index = names.index(cut)
    if layers[index][1] != "CUT":
        raise CutError(f"{cut} is not a cut layer in {path}")
    below = [name for name, kind in layers[:index] if kind == "ROUTING"]
    above = [name for name, kind in layers[index + 1:] if kind == "ROUTING"]
    if not below or not above:
        raise CutError(f"{cut} has no routing layer below and above it in {path}")
    return below[-1], above[0]


def gds_layer(path, name):
    found = set()
    for line in read_text(path, "layer map").splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == name and "VIA" in words[1].split(","):
            found.add((int(words[2]), int(words[3])))
    if len(found) != 1:
        raise CutError(f"{path} gives {len(found)} GDS layers for {name} VIA, not one")
    return found.pop()


def kit_cuts(pdk_root):
    kit = os.path.join(pdk_root, KIT)
    map_path = os.path.join(kit, *LAYER_MAP)
    lef_path = os.path.join(kit, *TECH_LEF)
    layers = tech_layers(lef_path)
    order = {name: index for index, (name, _) in enumerate(layers)}
    cuts = []
    for name in CUT_LAYERS:
        below, above = cut_neighbours(layers, name, lef_path)
        cuts.append({"name": name, "gds": gds_layer(map_path, name),
                     "metals": (below, above)})
    return cuts, order


# ------------------------------------------------------------------
# Magic's LEF
# ------------------------------------------------------------------
def to_dbu(text, dbu, where):
    try:
        value = Decimal(text) / dbu
    except InvalidOperation:
        raise CutError(f"{where}: '{text}' is not a number")
    if not value.is_finite():
        raise CutError(f"{where}: '{text}' is not a number")
    if value != value.to_integral_value():
        raise CutError(f"{where}: {text} is off the {dbu} um grid")
    return int(value)


def parse_lef(path, cell, dbu):
    """Ports and OBS of the cell, with the line numbers of their layers."""
    lines = read_text(path, "LEF").splitlines()
    blocks = []
    macro = None
    pin = None
    block = None
    layer = None
    macro_end = None
    library_end = False

    for number, line in enumerate(lines):
        where = f"{path}:{number + 1}"
        words = line.split()
        if not words or words[0] == "#":
            continue
        if library_end:
            raise CutError(f"{where}: text after END LIBRARY")

        if block is not None:
            if words == ["END"]:
                block["end"] = number
                blocks.append(block)
                block = layer = None
            elif len(words) == 3 and words[0] == "LAYER" and words[2] == ";":
                layer = words[1]
                block["layers"].append((layer, number))
            elif len(words) == 6 and words[0] == "RECT" and words[5] == ";":
                if layer is None:
                    raise CutError(f"{where}: RECT before any LAYER")
                box = [to_dbu(word, dbu, where) for word in words[1:5]]
                if box[0] >= box[2] or box[1] >= box[3]:
                    raise CutError(f"{where}: RECT has no area")
                block["rects"].setdefault(layer, []).append(db.Box(*box))
            else:
                raise CutError(f"{where}: unexpected '{line.strip()}'")
            continue

        if macro is None:
            if words[0] == "MACRO":
                if words[1:] != [cell]:
                    raise CutError(f"{where}: MACRO {' '.join(words[1:])}, not {cell}")
                macro = cell
            elif words == ["END", "LIBRARY"]:
                raise CutError(f"{where}: END LIBRARY before MACRO {cell}")
            elif not line.rstrip().endswith(";"):
                raise CutError(f"{where}: unexpected '{line.strip()}'")
            continue

        if macro_end is not None:
            if words == ["END", "LIBRARY"]:
                library_end = True
                continue
            raise CutError(f"{where}: unexpected '{line.strip()}'")

        if pin is not None:
            if words == ["PORT"]:
                block = {"pin": pin, "layers": [], "rects": {}}
                layer = None
            elif words == ["END", pin]:
                pin = None
            elif not line.rstrip().endswith(";"):
                raise CutError(f"{where}: unexpected '{line.strip()}'")
        elif words[0] == "PIN" and len(words) == 2:
            pin = words[1]
        elif words == ["OBS"]:
            block = {"pin": None, "layers": [], "rects": {}}
            layer = None
        elif words == ["END", cell]:
            macro_end = number
        elif not line.rstrip().endswith(";"):
            raise CutError(f"{where}: unexpected '{line.strip()}'")

    if macro is None:
        raise CutError(f"{path} has no MACRO {cell}")
    if block is not None or pin is not None or macro_end is None:
        raise CutError(f"{path} ends inside MACRO {cell}")
    if not library_end:
        raise CutError(f"{path} has no END LIBRARY")
    return lines, blocks, macro_end


# ------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------
def read_cuts(path, cell, cuts):
    if not os.path.isfile(path):
        raise CutError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CutError(f"cannot read GDS {path}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise CutError(f"{path} has no cell {cell}")

    boxes = {}
    for cut in cuts:
        found = []
        index = layout.find_layer(*cut["gds"])
        if index is not None:
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                polygon = shapes.shape().polygon
                if polygon is None:
                    raise CutError(f"{path}: {cut['name']} holds a shape that is no rectangle")
                polygon = polygon.transformed(shapes.trans())
                if not polygon.is_box():
                    raise CutError(f"{path}: {cut['name']} shape {polygon} is no rectangle")
                found.append(polygon.bbox())
                shapes.next()
        boxes[cut["name"]] = found
    return layout.dbu, boxes


# ------------------------------------------------------------------
# Cuts to ports
# ------------------------------------------------------------------
def owner(box, cut, ports, where):
    """The port whose metal covers the cut, or None for OBS."""
    piece = db.Region(box)
    covering = []
    touched = {}
    for port in ports:
        for metal in cut["metals"]:
            metal_region = db.Region()
            for rect in port["rects"].get(metal, []):
                metal_region.insert(rect)
            if (piece & metal_region).is_empty():
                continue
            touched.setdefault(port["pin"], metal)
            if (piece - metal_region).is_empty() and port not in covering:
                covering.append(port)

    if len(touched) > 1:
        raise CutError(f"{where} joins the metal of pins {' and '.join(sorted(touched))}")
    if covering:
        return covering[0]
    if touched:
        (pin, metal), = touched.items()
        raise CutError(f"{where} crosses the edge of pin {pin}'s {metal}")
    return None


def place(value, dbu):
    exact = Decimal(value) * dbu
    written = exact.quantize(Decimal(1).scaleb(-DIGITS))
    if written != exact:
        raise CutError(f"{exact} um cannot be written with {DIGITS} decimals")
    return str(written)


def cut_lines(names, found, indent, dbu):
    lines = []
    for name in names:
        lines.append(f"{indent[0]}LAYER {name} ;")
        for box in sorted(found[name], key=lambda b: (-b.top, b.left, b.bottom, b.right)):
            corners = " ".join(place(value, dbu)
                               for value in (box.left, box.bottom, box.right, box.top))
            lines.append(f"{indent[1]}RECT {corners} ;")
    return lines


def merge(path, lines, blocks, macro_end, cuts, order, boxes, dbu):
    for block in blocks:
        for name, number in block["layers"]:
            if name not in order:
                raise CutError(f"{path}:{number + 1}: layer {name} is not in the kit")
            if name in CUT_LAYERS:
                raise CutError(f"{path}:{number + 1}: Magic's LEF already holds {name}")

    ports = [block for block in blocks if block["pin"] is not None]
    placed = {}
    for cut in cuts:
        for box in boxes[cut["name"]]:
            where = (f"{cut['name']} cut at ({place(box.left, dbu)}, "
                     f"{place(box.bottom, dbu)})")
            port = owner(box, cut, ports, where)
            key = id(port) if port is not None else None
            placed.setdefault(key, {}).setdefault(cut["name"], []).append(box)

    # Each cut layer goes in front of the first layer above it, so a block
    # stays in the kit's order, bottom first.
    inserts = {}
    for block in blocks:
        found = placed.pop(id(block) if block["pin"] is not None else None, {})
        if not found:
            continue
        indent = ("      ", "        ")
        if block["layers"]:
            margin = re.match(r"\s*", lines[block["layers"][0][1]]).group(0)
            indent = (margin, margin + "  ")
        for name in sorted(found, key=order.get):
            ahead = [number for layer, number in block["layers"] if order[layer] > order[name]]
            at = ahead[0] if ahead else block["end"]
            inserts.setdefault(at, []).extend(cut_lines([name], found, indent, dbu))

    if None in placed:
        found = placed.pop(None)
        names = sorted(found, key=order.get)
        block_lines = ["  OBS"] + cut_lines(names, found, ("      ", "        "), dbu) + ["  END"]
        inserts.setdefault(macro_end, []).extend(block_lines)

    merged = []
    for number, line in enumerate(lines):
        merged.extend(inserts.get(number, []))
        merged.append(line)
    return "\n".join(merged) + "\n"


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(prog="lef_cuts.py")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    try:
        pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise CutError("PDK_ROOT is not set")
        cuts, order = kit_cuts(pdk_root)
        dbu, boxes = read_cuts(arguments.gds, arguments.cell, cuts)
        dbu = Decimal(repr(dbu))
        lines, blocks, macro_end = parse_lef(arguments.lef, arguments.cell, dbu)
        text = merge(arguments.lef, lines, blocks, macro_end, cuts, order, boxes, dbu)
    except KitError as error:
        print(f"lef_cuts: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
