# ------------------------------------------------------------------
# free_tracks.py   free Metal2 and Metal3 tracks over each cell
# ------------------------------------------------------------------
# Coordinates are kept as exact fractions, so a shape at exactly the
# closing distance is judged the same on every machine.

import argparse
import glob
import os
import re
import sys
from fractions import Fraction

from tech_lef import KitError, layer_blocks, layer_type, read_text

KIT         = "ihp-sg13g2"
TECH_LEF    = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
KIT_LEF     = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
MAKE_TRACKS = ("platforms", KIT, "make_tracks.tcl")
KIT_CELL    = "sg13g2_dfrbp_1"
LAYERS      = ("Metal2", "Metal3")
NUMBER      = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class TrackError(KitError):
    pass


def value(text, where):
    if not NUMBER.fullmatch(text):
        raise TrackError(f"{where}: '{text}' is not a number")
    return Fraction(text)


def show(number):
    text = f"{float(number):.4f}"
    while text.endswith("0") and len(text.split(".")[1]) > 2:
        text = text[:-1]
    return text


# ------------------------------------------------------------------
# Technology LEF
# ------------------------------------------------------------------
def spacing_table(words, where):
    """SPACINGTABLE PARALLELRUNLENGTH as run lengths, widths and rows."""
    if words[1:2] != ["PARALLELRUNLENGTH"]:
        raise TrackError(f"{where}: SPACINGTABLE {' '.join(words[1:2])} is not handled")
    rest = words[2:]
    if "WIDTH" not in rest:
        raise TrackError(f"{where}: SPACINGTABLE has no WIDTH row")
    split = rest.index("WIDTH")
    lengths = [value(word, where) for word in rest[:split]]
    if not lengths:
        raise TrackError(f"{where}: SPACINGTABLE has no run length")
    widths = []
    rows = []
    rest = rest[split:]
    while rest:
        row = rest[1:len(lengths) + 2]
        if rest[0] != "WIDTH" or len(row) != len(lengths) + 1:
            raise TrackError(f"{where}: SPACINGTABLE row '{' '.join(rest[:len(lengths) + 2])}'"
                             f" does not hold a width and {len(lengths)} spacings")
        widths.append(value(row[0], where))
        rows.append([value(word, where) for word in row[1:]])
        rest = rest[len(lengths) + 2:]
    return lengths, widths, rows


def read_tech(path):
    routing = {}
    cuts = {}
    order = []
    for name, statements in layer_blocks(path):
        where = f"{path} LAYER {name}"
        kind = layer_type(statements)
        if kind == "ROUTING":
            layer = {"direction": None, "width": None, "spacing": [], "table": None}
            for words in statements:
                if words[0] == "DIRECTION" and len(words) == 2:
                    layer["direction"] = words[1]
                elif words[0] == "WIDTH" and len(words) == 2:
                    layer["width"] = value(words[1], where)
                elif words[0] == "SPACING" and len(words) == 2:
                    layer["spacing"].append(value(words[1], where))
                elif words[0] == "SPACINGTABLE":
                    layer["table"] = spacing_table(words, where)
            routing[name] = layer
            order.append(name)
        elif kind == "CUT":
            enclosure = {"ABOVE": [], "BELOW": []}
            for words in statements:
                if words[0] != "ENCLOSURE":
                    continue
                rest = words[1:]
                sides = ["ABOVE", "BELOW"]
                if rest[:1] in (["ABOVE"], ["BELOW"]):
                    sides = rest[:1]
                    rest = rest[1:]

                # WIDTH and LENGTH forms apply to wide metal only
                if len(rest) != 2:
                    continue
                overhang = min(value(word, where) for word in rest)
                for side in sides:
                    enclosure[side].append(overhang)
            cuts[name] = enclosure
            order.append(name)
    return routing, cuts, order


def layer_rules(tech_path, name):
    routing, cuts, order = read_tech(tech_path)
    if name not in routing:
        raise TrackError(f"{tech_path} has no routing layer {name}")
    layer = routing[name]
    where = f"{tech_path} LAYER {name}"
    if layer["direction"] not in ("VERTICAL", "HORIZONTAL"):
        raise TrackError(f"{where} has no DIRECTION VERTICAL or HORIZONTAL")
    if layer["width"] is None:
        raise TrackError(f"{where} has no WIDTH")
    if layer["table"] is None and not layer["spacing"]:
        raise TrackError(f"{where} has neither SPACING nor SPACINGTABLE")

    # The cut layers next to the metal in the stack carry a pad of it.
    index = order.index(name)
    closers = {}
    for step, side in ((-1, "ABOVE"), (1, "BELOW")):
        at = index + step
        if 0 <= at < len(order) and order[at] in cuts:
            cut = order[at]
            overhangs = cuts[cut][side]
            if not overhangs:
                raise TrackError(f"{tech_path} LAYER {cut} has no ENCLOSURE {side} for {name}")
            closers[cut] = min(overhangs)
    return {"name": name, "direction": layer["direction"], "width": layer["width"],
            "spacing": layer["spacing"], "table": layer["table"], "cuts": closers}


# A table row or column applies once the width or run exceeds its
# heading, so the 0.24 um Metal2 spacing starts above 0.39 um and 1.0 um.
def spacing(rules, width, run):
    found = max(rules["spacing"], default=0)
    if rules["table"] is not None:
        lengths, widths, rows = rules["table"]
        width = max(width, rules["width"])
        row = max([0] + [i for i, bound in enumerate(widths) if width > bound])
        column = max([0] + [j for j, bound in enumerate(lengths) if run > bound])
        found = max(found, rows[row][column])
    return found


# ------------------------------------------------------------------
# Flow tracks
# ------------------------------------------------------------------
def read_tracks(path, rules):
    axis = "x" if rules["direction"] == "VERTICAL" else "y"
    found = []
    for index, line in enumerate(read_text(path, "track file").splitlines()):
        words = line.split("#", 1)[0].split()
        if words[:2] == ["make_tracks", rules["name"]]:
            found.append((index + 1, words[2:]))
    if not found:
        raise TrackError(f"{path} has no make_tracks line for {rules['name']}")
    if len(found) > 1:
        raise TrackError(f"{path} has {len(found)} make_tracks lines for {rules['name']}")

    line, words = found[0]
    where = f"{path}:{line}"
    if len(words) % 2:
        raise TrackError(f"{where}: options of make_tracks {rules['name']} are not in pairs")
    options = dict(zip(words[0::2], words[1::2]))
    values = {}
    for key in ("pitch", "offset"):
        option = f"-{axis}_{key}"
        if option not in options:
            raise TrackError(f"{where}: make_tracks {rules['name']} has no {option}")
        values[key] = value(options[option], where)
    if values["pitch"] <= 0:
        raise TrackError(f"{where}: {rules['name']} pitch {options[f'-{axis}_pitch']} is not positive")
    return values["pitch"], values["offset"]


# ------------------------------------------------------------------
# Cell LEF
# ------------------------------------------------------------------
def read_macros(path):
    """Size and RECTs of every MACRO."""
    macros = []
    macro = pin = block = layer = None
    definitions = False

    for index, line in enumerate(read_text(path, "LEF").splitlines()):
        where = f"{path}:{index + 1}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        unexpected = TrackError(f"{where}: unexpected '{' '.join(words)}'")

        # PORT and OBS geometry
        if block is not None:
            if words == ["END"]:
                block = layer = None
                continue
            if not words[-1].endswith(";"):
                raise unexpected
            for statement in " ".join(words).split(";")[:-1]:
                parts = statement.split()
                if len(parts) == 2 and parts[0] == "LAYER":
                    layer = parts[1]
                elif parts[:1] == ["RECT"]:
                    if layer is None:
                        raise TrackError(f"{where}: RECT before any LAYER")
                    if len(parts) != 5:
                        raise TrackError(f"{where}: RECT '{' '.join(parts[1:])}'"
                                         " does not hold four numbers")
                    x1, y1, x2, y2 = (value(word, where) for word in parts[1:])
                    if x1 == x2 or y1 == y2:
                        raise TrackError(f"{where}: RECT has no area")
                    macro["rects"].append((layer, min(x1, x2), min(y1, y2),
                                           max(x1, x2), max(y1, y2)))
                else:
                    raise TrackError(f"{where}: unexpected '{statement.strip()}'")
            continue

        # PROPERTYDEFINITIONS holds lines that begin with MACRO
        if macro is None:
            if definitions or words == ["PROPERTYDEFINITIONS"]:
                definitions = words != ["END", "PROPERTYDEFINITIONS"]
            elif words[0] == "MACRO":
                if len(words) != 2:
                    raise unexpected
                if words[1] in [found["name"] for found in macros]:
                    raise TrackError(f"{where}: MACRO {words[1]} a second time")
                macro = {"name": words[1], "size": None, "rects": []}
            continue

        if pin is not None:
            if words == ["PORT"]:
                block = "PORT"
            elif words == ["END", pin]:
                pin = None
            elif not words[-1].endswith(";"):
                raise unexpected
        elif words[0] == "PIN" and len(words) == 2:
            pin = words[1]
        elif words == ["OBS"]:
            block = "OBS"
        elif words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise unexpected
            macro["size"] = (value(words[1], where), value(words[3], where))
        elif words[0] == "ORIGIN":
            if len(words) != 4 or words[3] != ";":
                raise unexpected
            # Both real LEFs place the origin at the lower left corner, and
            # a shifted one is refused rather than guessed at.
            if value(words[1], where) != 0 or value(words[2], where) != 0:
                raise TrackError(f"{where}: ORIGIN {words[1]} {words[2]} is not handled")
        elif words == ["END", macro["name"]]:
            if macro["size"] is None:
                raise TrackError(f"{where}: MACRO {macro['name']} has no SIZE")
            macros.append(macro)
            macro = None
        elif not words[-1].endswith(";"):
            raise unexpected

    if macro is not None:
        raise TrackError(f"{path} ends inside MACRO {macro['name']}")
    if not macros:
        raise TrackError(f"{path} holds no MACRO")
    return macros


# ------------------------------------------------------------------
# Tracks over a cell
# ------------------------------------------------------------------
def free_tracks(macro, rules, pitch, offset):
    """Inner track positions of the layer and those left free."""
    width, height = macro["size"]
    across, along = (0, 1) if rules["direction"] == "VERTICAL" else (1, 0)
    length = (width, height)[across]

    # A cut is replaced by the least pad of this metal that encloses it.
    # The wire on a track spans the cell, so its parallel run with a shape
    # is the shape's length along the track. Each RECT is judged on its
    # own width, even where RECTs abut into a wider shape.
    shapes = []
    for layer, *box in macro["rects"]:
        if layer == rules["name"]:
            grow = 0
        elif layer in rules["cuts"]:
            grow = rules["cuts"][layer]
        else:
            continue
        low = (box[0] - grow, box[1] - grow)
        high = (box[2] + grow, box[3] + grow)
        shapes.append((low[across], high[across],
                       min(high[0] - low[0], high[1] - low[1]), high[along] - low[along]))

    # inner tracks
    inner = []
    step = (0 - offset) // pitch
    while offset + step * pitch <= 0:
        step += 1
    while offset + step * pitch < length:
        inner.append(offset + step * pitch)
        step += 1

    # closed when nearer than half the wire plus the spacing
    free = []
    half = rules["width"] / 2
    for track in inner:
        closed = False
        for low, high, shape_width, run in shapes:
            distance = max(low - track, track - high, 0)
            if distance < half + spacing(rules, shape_width, run):
                closed = True
                break
        if not closed:
            free.append(track)
    return inner, free


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", KIT)
    flow = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"

    parser = argparse.ArgumentParser(prog="free_tracks.py")
    parser.add_argument("--tech", default=os.path.join(kit, *TECH_LEF))
    parser.add_argument("--tracks", default=os.path.join(flow, *MAKE_TRACKS))
    parser.add_argument("--cell", action="append", default=[],
                        help="report only this MACRO (may be given again)")
    parser.add_argument("--positions", action="store_true",
                        help="list the free tracks of each cell")
    parser.add_argument("lef", nargs="*",
                        help=f"LEF files (default: lef/*.lef and {KIT_CELL} of the kit)")
    arguments = parser.parse_args()

    try:
        if arguments.cell and not arguments.lef:
            raise TrackError("--cell needs the LEF files to look in")
        if arguments.lef:
            sources = [(path, arguments.cell) for path in arguments.lef]
        else:
            library = sorted(glob.glob(os.path.join(root, "lef", "*.lef")))
            if not library:
                raise TrackError(f"no LEF in {os.path.join(root, 'lef')}")
            sources = [(path, []) for path in library]
            sources.append((os.path.join(kit, *KIT_LEF), [KIT_CELL]))

        layers = []
        for name in LAYERS:
            rules = layer_rules(arguments.tech, name)
            pitch, offset = read_tracks(arguments.tracks, rules)
            layers.append((rules, pitch, offset))

        rows = []
        for path, cells in sources:
            for macro in read_macros(path):
                if not cells or macro["name"] in cells:
                    counts = [free_tracks(macro, *layer) for layer in layers]
                    rows.append((macro["name"], path, counts))
        for cell in dict.fromkeys(cell for _, cells in sources for cell in cells):
            if cell not in [row[0] for row in rows]:
                paths = [path for path, cells in sources if cell in cells]
                raise TrackError(f"no MACRO {cell} in {', '.join(paths)}")
    except KitError as error:
        print(f"free_tracks: {error}", file=sys.stderr)
        return 1

    print(f"tracks      {arguments.tracks}")
    print(f"technology  {arguments.tech}")
    print("Each cell's origin (0, 0) lies on the origin of the track grid, so tracks sit at")
    print("offset + k x pitch from the cell's lower left corner. Inner tracks lie strictly")
    print("between the cell's edges. A track is closed by a shape nearer its centre line than")
    print("half the wire width plus the spacing, and a shape at exactly that distance leaves")
    print("it free. A cut counts as the least pad of the metal that encloses it.")
    print()
    print(f"{'layer':8}{'direction':12}{'pitch':>7}{'offset':>8}{'wire':>7}  closed by")
    for rules, pitch, offset in layers:
        closers = " ".join([rules["name"]] + sorted(rules["cuts"]))
        print(f"{rules['name']:8}{rules['direction'].lower():12}{show(pitch):>7}"
              f"{show(offset):>8}{show(rules['width']):>7}  {closers}")
    print()

    cell_width = max(len(row[0]) for row in rows) + 2
    for cell, path, counts in rows:
        line = f"{cell:{cell_width}}"
        for (rules, _, _), (inner, free) in zip(layers, counts):
            share = "   -"
            if inner:
                share = f"{int(Fraction(100 * len(free), len(inner)) + Fraction(1, 2)):3d}%"
            line += f"{rules['name']} free {len(free):3d} of {len(inner):3d} ({share})   "
        if path.startswith(root + os.sep):
            path = os.path.relpath(path, root)
        print(line + path)
        if arguments.positions:
            for (rules, _, _), (inner, free) in zip(layers, counts):
                axis = "x" if rules["direction"] == "VERTICAL" else "y"
                places = " ".join(show(track) for track in free) or "none"
                print(f"  {rules['name']} free at {axis} = {places}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
