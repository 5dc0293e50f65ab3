# ------------------------------------------------------------------
# measure_cell.py   template measurements of one layout cell
# ------------------------------------------------------------------
# Runs under $PYTHON_EXE, which has the klayout module. An edge that
# cannot be found prints 'none' rather than failing, so that the caller
# names the item that is off.

import argparse
import re
import sys

import klayout.db as db

DEFAULT_LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.txt": (8, 25),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}
REQUIRED_LAYERS = ("Activ", "Cont", "Metal1", "pSD", "NWell")
SUPPLY_PINS = ("VDD", "VSS")
GDS_HEADER = b"\x00\x06\x00\x02"
LEF_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "LAYER", "VIA", "VIARULE",
              "NONDEFAULTRULE", "SITE", "MACRO", "SPACING"}
LEF_STATEMENTS = {"VERSION", "NAMESCASESENSITIVE", "BUSBITCHARS", "DIVIDERCHAR",
                  "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE",
                  "NOWIREEXTENSIONATPIN", "MAXVIASTACK", "FIXEDMASK"}


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------
def parse_arguments():
    parser = argparse.ArgumentParser(description="measure a cell against the template items")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--layer", action="append", default=[],
                        help="NAME=LAYER/DATATYPE, overrides a default layer")
    parser.add_argument("--pin-grid", help="PITCH_X,PITCH_Y,OFFSET_X,OFFSET_Y of the via sites")
    arguments = parser.parse_args()

    arguments.grid = None
    if arguments.pin_grid is not None:
        try:
            grid = [float(value) for value in arguments.pin_grid.split(",")]
        except ValueError:
            grid = []
        if len(grid) != 4 or grid[0] <= 0 or grid[1] <= 0:
            raise MeasureError("bad --pin-grid '%s', expected PITCH_X,PITCH_Y,OFFSET_X,OFFSET_Y"
                               % arguments.pin_grid)
        arguments.grid = grid

    layers = dict(DEFAULT_LAYERS)
    for item in arguments.layer:
        match = re.fullmatch(r"([A-Za-z0-9_.]+)=(\d+)/(\d+)", item)
        if not match:
            raise MeasureError("bad --layer '%s', expected NAME=LAYER/DATATYPE" % item)
        layers[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    arguments.layers = layers
    return arguments


# ------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------
def read_lef(paths, cell):
    sites = {}
    macros = {}
    routing = {}

    for path in paths:
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise MeasureError("cannot read LEF %s: %s" % (path, error.strerror))

        block = None
        name = None
        record = None
        blocks_found = 0
        for number, raw in enumerate(lines, 1):
            words = raw.split("#", 1)[0].replace(";", " ; ").split()
            if not words:
                continue
            key = words[0]

            # Any other top-level block (UNITS, VIA, ...) is skipped up to
            # its own END line.
            if block is None:
                keyword = key.upper()
                if keyword == "END" or (";" in words and (keyword in LEF_STATEMENTS
                                                          or keyword.startswith("ANTENNA"))):
                    continue
                if keyword not in LEF_BLOCKS or ";" in words:
                    raise MeasureError("LEF %s line %d is not LEF: %s" % (path, number, raw.strip()))
                name = words[1] if len(words) >= 2 else key
                block, record = keyword, {}
                if keyword in ("SITE", "MACRO", "LAYER"):
                    blocks_found += 1
                continue

            if key == "END" and len(words) >= 2 and words[1] == name:
                if block == "SITE":
                    sites[name] = record
                elif block == "MACRO":
                    macros[name] = record
                elif block == "LAYER":
                    routing[name] = record
                block = None
                continue

            values = [word for word in words[1:] if word != ";"]
            if block == "MACRO" and key == "SIZE" and len(values) == 3 and values[1] == "BY":
                record["width"], record["height"] = float(values[0]), float(values[2])
            elif block == "SITE" and key == "SIZE" and len(values) == 3 and values[1] == "BY":
                record["width"], record["height"] = float(values[0]), float(values[2])
            elif block == "MACRO" and key == "ORIGIN" and len(values) == 2:
                record["origin_x"], record["origin_y"] = float(values[0]), float(values[1])
            elif block == "MACRO" and key == "SITE" and len(values) == 1:
                record["site"] = values[0]
            elif block in ("MACRO", "SITE") and key in ("SYMMETRY", "CLASS") and values:
                record[key.lower()] = ",".join(values)
            elif block == "LAYER" and key in ("PITCH", "OFFSET") and len(values) == 1:
                record[key.lower()] = float(values[0])
            elif block == "LAYER" and key == "DIRECTION" and len(values) == 1:
                record["direction"] = values[0]

        if block is not None:
            raise MeasureError("LEF %s ends inside %s %s" % (path, block, name))
        if blocks_found == 0:
            raise MeasureError("LEF %s holds no SITE, MACRO or LAYER" % path)

    if cell not in macros:
        raise MeasureError("cell %s is not a MACRO in %s" % (cell, ", ".join(paths)))
    if "width" not in macros[cell]:
        raise MeasureError("MACRO %s has no SIZE" % cell)
    return sites, macros[cell], routing


# ------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------
def read_gds(path, cell_name):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise MeasureError("cannot read GDS %s: %s" % (path, error.strerror))
    if header != GDS_HEADER:
        raise MeasureError("%s is not a GDS stream (no HEADER record)" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError("cannot read GDS %s: %s" % (path, error))
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError("cell %s is not in %s" % (cell_name, path))
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------
def covered_intervals(region, x0, x1, y0, y1):
    """y intervals over which the region covers the whole of [x0, x1]."""
    window = db.Region(db.Box(x0, y0, x1, y1))
    holes = (window - region).merged()
    gaps = sorted((piece.bbox().bottom, piece.bbox().top) for piece in holes.each())

    intervals = []
    low = y0
    for bottom, top in gaps:
        if bottom > low:
            intervals.append((low, bottom))
        low = max(low, top)
    if low < y1:
        intervals.append((low, y1))
    return intervals


def covered_around(region, x0, x1, y, y0, y1):
    for bottom, top in covered_intervals(region, x0, x1, y0, y1):
        if bottom <= y <= top:
            return bottom, top
    return None


def pieces_on_row(region, x0, x1, y):
    return region.interacting(db.Region(db.Box(x0, y - 1, x1, y + 1)))


def edge_range(pieces, x0, x1, y0, y1):
    """lowest and highest lower edge, lowest and highest upper edge in [x0, x1]"""
    if x1 <= x0:
        return None
    clipped = pieces & db.Region(db.Box(x0, y0, x1, y1))
    if clipped.is_empty():
        return None
    band = None
    for bottom, top in covered_intervals(clipped, x0, x1, y0, y1):
        if band is None or top - bottom > band[1] - band[0]:
            band = (bottom, top)
    if band is None:
        return None
    box = clipped.bbox()
    return box.bottom, band[0], band[1], box.top


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------
class Report:
    def __init__(self, dbu):
        self.dbu = dbu
        self.lines = []

    def length(self, name, value):
        if value is None:
            self.lines.append("%s none" % name)
        else:
            self.lines.append("%s %.4f" % (name, value * self.dbu))

    def number(self, name, value):
        self.lines.append("%s %.4f" % (name, value))

    def word(self, name, value):
        self.lines.append("%s %s" % (name, value))


def measure_edges(report, prefix, pieces, width, y0, y1, side_depth):
    """edge ranges over the whole width and over a band at each side"""
    names = ("bottom%s_min", "bottom%s_max", "top%s_min", "top%s_max")
    zones = ("", "_left", "_right")
    if pieces.is_empty():
        for zone in zones:
            for name in names:
                report.length("%s_%s" % (prefix, name % zone), None)
        report.length(prefix + "_overhang_left", None)
        report.length(prefix + "_overhang_right", None)
        return

    # Each side band reaches as far into the cell as the shape reaches
    # out of it, which is where an abutting neighbour's shape overlaps.
    box = pieces.bbox()
    overhang_left = -box.left
    overhang_right = box.right - width
    spans = {
        "": (0, width),
        "_left": (min(box.left, 0), max(overhang_left, side_depth)),
        "_right": (width - max(overhang_right, side_depth), max(box.right, width)),
    }
    for zone in zones:
        edges = edge_range(pieces, spans[zone][0], spans[zone][1], y0, y1)
        for index, name in enumerate(names):
            report.length("%s_%s" % (prefix, name % zone), None if edges is None else edges[index])
    report.length(prefix + "_overhang_left", overhang_left)
    report.length(prefix + "_overhang_right", overhang_right)


def measure_rail_contacts(report, prefix, contacts, width, band):
    if band is None:
        chosen = []
    else:
        chosen = []
        for piece in contacts.each():
            box = piece.bbox()
            center_x = box.center().x
            center_y = box.center().y
            if band[0] <= center_y <= band[1] and 0 <= center_x <= width:
                chosen.append(box)
    chosen.sort(key=lambda box: box.left)

    report.word(prefix + "_count", len(chosen))
    if not chosen:
        for name in ("_offset", "_pitch_min", "_pitch_max", "_size_min", "_size_max"):
            report.length(prefix + name, None)
        return
    pitches = [right.left - left.left for left, right in zip(chosen, chosen[1:])]
    sizes = [size for box in chosen for size in (box.width(), box.height())]
    report.length(prefix + "_offset", chosen[0].left)
    report.length(prefix + "_pitch_min", min(pitches) if pitches else None)
    report.length(prefix + "_pitch_max", max(pitches) if pitches else None)
    report.length(prefix + "_size_min", min(sizes))
    report.length(prefix + "_size_max", max(sizes))


def tap_type(strip, psd, nwell):
    if strip.is_empty():
        return "none"
    in_psd = (strip - psd).is_empty()
    in_nwell = (strip - nwell).is_empty()
    touches_psd = not (strip & psd).is_empty()
    touches_nwell = not (strip & nwell).is_empty()
    if in_psd and not touches_nwell:
        return "ptap"
    if in_nwell and not touches_psd:
        return "ntap"
    return "mixed"


def pin_labels(layout, cell, layers, shift):
    """signal pin names and their label points, in the boundary frame"""
    labels = {}
    for name in ("Metal1.txt", "Metal1.pin"):
        index = layout.find_layer(*layers[name])
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                label = text.string
                if label not in SUPPLY_PINS:
                    if not re.fullmatch(r"[A-Za-z0-9_]+", label):
                        raise MeasureError("pin label '%s' is not a plain name" % label)
                    labels.setdefault(label, set()).add(shift * text.position())
            shapes.next()
    return labels


def measure_pins(report, labels, pins, width, height, grid, dbu):
    """via sites inside the Metal1 pin shapes under each signal pin's labels"""
    pitch_x, pitch_y, offset_x, offset_y = (int(round(value / dbu)) for value in grid)
    columns = list(range(offset_x % pitch_x, width + 1, pitch_x))
    rows = list(range(offset_y % pitch_y, height + 1, pitch_y))

    report.word("pin_count", len(labels))
    for name in sorted(labels):
        probes = db.Region()
        for point in labels[name]:
            probes.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        polygons = list(pins.interacting(probes).each())
        sites = 0
        for x in columns:
            for y in rows:
                if any(polygon.inside(db.Point(x, y)) for polygon in polygons):
                    sites += 1
        report.word("pin_sites_%s" % name, sites)


def measure(arguments):
    lef = None
    if arguments.lef:
        lef = read_lef(arguments.lef, arguments.cell)

    layout, cell = read_gds(arguments.gds, arguments.cell)
    dbu = layout.dbu
    report = Report(dbu)
    grid = int(round(0.005 / dbu))

    regions = {}
    for name in REQUIRED_LAYERS:
        regions[name] = flat_region(layout, cell, arguments.layers[name])
        if regions[name].is_empty():
            raise MeasureError("cell %s has no shapes on layer %s %d/%d"
                               % (arguments.cell, name, *arguments.layers[name]))

    # cell size
    boundary = flat_region(layout, cell, arguments.layers["prBoundary"])
    if not boundary.is_empty():
        box = boundary.bbox()
        origin_x, origin_y, width, height = box.left, box.bottom, box.width(), box.height()
        report.word("size_source", "prBoundary")
    elif lef is not None:
        macro = lef[1]
        origin_x = int(round(-macro.get("origin_x", 0.0) / dbu))
        origin_y = int(round(-macro.get("origin_y", 0.0) / dbu))
        width = int(round(macro["width"] / dbu))
        height = int(round(macro["height"] / dbu))
        report.word("size_source", "lef")
    else:
        raise MeasureError("cell %s has no shapes on layer prBoundary %d/%d and no LEF was given"
                           % (arguments.cell, *arguments.layers["prBoundary"]))
    if width <= 0 or height <= 0:
        raise MeasureError("cell %s has an empty boundary" % arguments.cell)
    report.length("boundary_x", origin_x)
    report.length("boundary_y", origin_y)
    report.length("width", width)
    report.length("height", height)

    # Coordinates below are taken with the boundary's lower left corner
    # at the origin, and the values printed are in that frame.
    shift = db.Trans(-origin_x, -origin_y)
    for name in regions:
        regions[name] = regions[name].transformed(shift)
    metal, activ, contacts = regions["Metal1"], regions["Activ"], regions["Cont"]
    psd, nwell = regions["pSD"], regions["NWell"]
    half = height // 2

    # rails
    rails = {}
    for rail, y in (("vss", 0), ("vdd", height)):
        band = covered_around(metal, 0, width, y, y - half, y + half)
        if band is None or band[1] - band[0] <= 0:
            raise MeasureError("cell %s has no Metal1 rail across its width at y = %.3f"
                               % (arguments.cell, y * dbu))
        rails[rail] = band
        report.length("rail_%s_bottom" % rail, band[0])
        report.length("rail_%s_top" % rail, band[1])

    # tap strips
    for rail, y in (("vss", 0), ("vdd", height)):
        band = covered_around(activ, 0, width, y, y - half, y + half)
        report.length("tap_%s_bottom" % rail, None if band is None else band[0])
        report.length("tap_%s_top" % rail, None if band is None else band[1])
        if band is None:
            strip = db.Region()
        else:
            strip = db.Region(db.Box(0, band[0], width, band[1]))
        report.word("tap_%s_type" % rail, tap_type(strip, psd, nwell))

    # rail contacts
    for rail in ("vss", "vdd"):
        measure_rail_contacts(report, "rail_cont_%s" % rail, contacts, width, rails[rail])

    # NWell under the VDD rail
    wells = pieces_on_row(nwell, 0, width, height)
    measure_edges(report, "nwell", wells, width, -half, height + half, grid)

    # pSD strip over the VSS rail
    strip = covered_around(psd, 0, width, 0, -half, half)
    report.length("psd_strip_bottom", None if strip is None else strip[0])
    report.length("psd_strip_top", None if strip is None else strip[1])
    strip_pieces = pieces_on_row(psd, 0, width, 0)
    if strip_pieces.is_empty():
        report.length("psd_strip_overhang_left", None)
        report.length("psd_strip_overhang_right", None)
    else:
        report.length("psd_strip_overhang_left", -strip_pieces.bbox().left)
        report.length("psd_strip_overhang_right", strip_pieces.bbox().right - width)

    # pSD over the p devices: everything above the VSS strip
    floor = 0 if strip is None else strip[1]
    upper = psd & db.Region(db.Box(psd.bbox().left, floor + 1, psd.bbox().right, height + half))
    measure_edges(report, "psd", upper, width, 0, height + half, grid)

    # signal pins on the via grid
    if arguments.grid is not None:
        labels = pin_labels(layout, cell, arguments.layers, shift)
        pins = flat_region(layout, cell, arguments.layers["Metal1.pin"]).transformed(shift)
        measure_pins(report, labels, pins, width, height, arguments.grid, dbu)

    # LEF
    if lef is not None:
        sites, macro, routing = lef
        report.number("lef_macro_width", macro["width"])
        report.number("lef_macro_height", macro["height"])
        report.word("lef_macro_site", macro.get("site", "none"))
        report.word("lef_macro_symmetry", macro.get("symmetry", "none"))
        for name in sorted(sites):
            site = sites[name]
            if "width" in site:
                report.number("lef_site_%s_width" % name, site["width"])
                report.number("lef_site_%s_height" % name, site["height"])
            report.word("lef_site_%s_symmetry" % name, site.get("symmetry", "none"))
        for name in sorted(routing):
            layer = routing[name]
            if "pitch" in layer:
                report.number("lef_layer_%s_pitch" % name, layer["pitch"])
                report.number("lef_layer_%s_offset" % name, layer.get("offset", 0.0))
                report.word("lef_layer_%s_direction" % name, layer.get("direction", "none"))

    return report.lines


def main():
    try:
        arguments = parse_arguments()
        lines = measure(arguments)
    except MeasureError as error:
        print("measure_cell: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
