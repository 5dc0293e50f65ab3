# ------------------------------------------------------------------
# make_template_cells.py   synthetic template cells with defects
# ------------------------------------------------------------------
# Runs under $PYTHON_EXE, which has the klayout module.

import sys

import klayout.db as db

CELL = "syn_cell"

LAYERS = {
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

# ------------------------------------------------------------------
# Cell on the template
# ------------------------------------------------------------------
NOMINAL = {
    "sites":          3,
    "extra_width":    0.0,
    "height":         3.78,
    "rail_half":      0.22,
    "vss_rail_top":   None,
    "vdd_rail_bottom": None,
    "vss_rail":       True,
    "vss_rail_gap":   False,
    "tap_half":       0.15,
    "vss_tap":        True,
    "vdd_tap":        True,
    "nwell":          True,
    "nwell_bottom":   1.75,
    "nwell_top":      4.17,
    "nwell_overhang": 0.24,
    "nwell_notch":    None,
    "psd_bottom":     1.76,
    "psd_top":        3.60,
    "psd_strip_half": 0.18,
    "psd_overhang":   0.07,
    "psd_notch":      None,
    "pin_a":          (0.30, 1.50, 0.62, 1.86),
    "pin_a_shape":    True,
    "pin_labels":     True,
    "shift_x":        0.0,
    "cell_name":      CELL,
}

# Each defect is 0.005 um (one grid step) past its limit. The notches
# lower the edge by one step over x0..x1 in um.
CASES = {
    "good":             {},
    "good_wide":        {"sites": 7},
    "good_dip":         {"nwell_notch": (0.60, 0.90, 1.74), "psd_notch": (0.60, 0.90, 1.66)},
    "wide":             {"extra_width": 0.005},
    "narrow":           {"extra_width": -0.005},
    "offset":           {"shift_x": 0.005},
    "tall":             {"height": 3.785},
    "short":            {"height": 3.775},
    "vss_rail_narrow":  {"vss_rail_top": 0.215},
    "vdd_rail_narrow":  {"vdd_rail_bottom": 3.565},
    "vss_rail_wide":    {"vss_rail_top": 0.225},
    "nwell_bottom_up":  {"nwell_bottom": 1.755},
    "nwell_bottom_down": {"nwell_bottom": 1.745},
    "nwell_top":        {"nwell_top": 4.165},
    "nwell_top_high":   {"nwell_top": 4.175},
    "nwell_overhang":   {"nwell_overhang": 0.235},
    "nwell_overhang_long": {"nwell_overhang": 0.245},
    "nwell_notch_left": {"nwell_notch": (-0.24, 0.20, 1.745)},
    "nwell_notch_right": {"nwell_notch": (1.24, 1.68, 1.745)},
    "psd_bottom":       {"psd_bottom": 1.765},
    "psd_top":          {"psd_top": 3.595},
    "psd_strip":        {"psd_strip_half": 0.175},
    "psd_overhang":     {"psd_overhang": 0.065},
    "psd_overhang_long": {"psd_overhang": 0.075},
    "psd_notch_left":   {"psd_notch": (-0.07, 0.40, 1.755)},
    "psd_notch_right":  {"psd_notch": (1.04, 1.51, 1.755)},
    "tap_narrow":       {"tap_half": 0.145},
    "tap_wide":         {"tap_half": 0.155},
    "pin_off_grid":     {"pin_a": (0.30, 1.50, 0.475, 1.86)},
    "pin_no_shape":     {"pin_a_shape": False},
    "no_pin_label":     {"pin_labels": False},
    "no_ptap":          {"vss_tap": False},
    "no_ntap":          {"vdd_tap": False},
    "no_rail":          {"vss_rail": False},
    "rail_gap":         {"vss_rail_gap": True},
    "no_nwell":         {"nwell": False},
    "other_cell":       {"cell_name": "syn_other"},
}


def draw(case):
    parameters = dict(NOMINAL)
    parameters.update(CASES[case])
    p = parameters

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(p["cell_name"])
    index = {name: layout.layer(*layer) for name, layer in LAYERS.items()}

    def box(layer, x0, y0, x1, y1):
        cell.shapes(index[layer]).insert(db.DBox(x0, y0, x1, y1))

    width = p["sites"] * 0.48 + p["extra_width"]
    height = p["height"]
    box("prBoundary", 0, 0, width, height)

    # rails
    vss_top = p["vss_rail_top"] if p["vss_rail_top"] is not None else p["rail_half"]
    vdd_bottom = p["vdd_rail_bottom"] if p["vdd_rail_bottom"] is not None else height - p["rail_half"]
    if p["vss_rail"]:
        if p["vss_rail_gap"]:
            box("Metal1", 0, -p["rail_half"], 0.70, vss_top)
            box("Metal1", 0.705, -p["rail_half"], width, vss_top)
        else:
            box("Metal1", 0, -p["rail_half"], width, vss_top)
        box("Metal1.pin", 0, -p["rail_half"], width, vss_top)
        cell.shapes(index["Metal1.txt"]).insert(db.DText("VSS", 0.72, 0.0))
    box("Metal1", 0, vdd_bottom, width, height + p["rail_half"])
    box("Metal1.pin", 0, vdd_bottom, width, height + p["rail_half"])
    cell.shapes(index["Metal1.txt"]).insert(db.DText("VDD", 0.72, height))

    # signal pins
    for name, (x0, y0, x1, y1), shape in (("A", p["pin_a"], p["pin_a_shape"]),
                                           ("Y", (0.86, 0.62, 1.08, 3.16), True)):
        box("Metal1", x0, y0, x1, y1)
        if shape:
            box("Metal1.pin", x0, y0, x1, y1)
        if p["pin_labels"]:
            cell.shapes(index["Metal1.txt"]).insert(db.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))

    # devices and taps
    box("Activ", 0.31, 0.59, 1.12, 1.33)
    box("Activ", 0.31, 2.075, 1.12, 3.195)
    box("GatPoly", 0.60, 0.41, 0.78, 3.375)
    if p["vss_tap"]:
        box("Activ", 0, -p["tap_half"], width, p["tap_half"])
    if p["vdd_tap"]:
        box("Activ", 0, height - p["tap_half"], width, height + p["tap_half"])

    # rail contacts
    x = 0.16
    while x + 0.16 <= width:
        box("Cont", x, -0.08, x + 0.16, 0.08)
        box("Cont", x, height - 0.08, x + 0.16, height + 0.08)
        x += 0.48

    # NWell
    if p["nwell"]:
        overhang = p["nwell_overhang"]
        box("NWell", -overhang, p["nwell_bottom"], width + overhang, p["nwell_top"])
        if p["nwell_notch"]:
            x0, x1, y = p["nwell_notch"]
            box("NWell", x0, y, x1, p["nwell_bottom"])

    # pSD
    overhang = p["psd_overhang"]
    box("pSD", -overhang, -p["psd_strip_half"], width + overhang, p["psd_strip_half"])
    box("pSD", -overhang, p["psd_bottom"], width + overhang, p["psd_top"])
    if p["psd_notch"]:
        x0, x1, y = p["psd_notch"]
        box("pSD", x0, y, x1, p["psd_bottom"])

    if p["shift_x"]:
        cell.transform(db.DTrans(p["shift_x"], 0.0))
    return layout


def main():
    if len(sys.argv) < 3:
        print("usage: make_template_cells.py OUTDIR CASE ...", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    for case in sys.argv[2:]:
        if case not in CASES:
            print("make_template_cells.py: unknown case '%s'" % case, file=sys.stderr)
            return 1
        draw(case).write("%s/%s.gds" % (folder, case))
    return 0


if __name__ == "__main__":
    sys.exit(main())
