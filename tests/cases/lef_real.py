# ------------------------------------------------------------------
# lef_real.py   cut rectangles of a built LEF against its GDS
# ------------------------------------------------------------------
# Runs under $PYTHON_EXE, which has the klayout module.
# python lef_real.py LYT GDS LEF CELL
#
# Layer numbers and neighbours come from the kit's .lyt, which
# lef_cuts.py does not read, so the two are checked against each other.

import re
import sys

import klayout.db as db


def connectivity(lyt):
    text = open(lyt).read()
    symbols = dict(re.findall(r"<symbols>(\w+)='(\d+/\d+)'</symbols>", text))
    joins = {}
    for below, cut, above in re.findall(r"<connection>(\w+),(\w+),(\w+)</connection>", text):
        if cut.startswith("Via") or cut.startswith("TopVia"):
            joins[cut] = (below, above, tuple(int(n) for n in symbols[cut].split("/")))
    return joins


def lef_blocks(path):
    blocks = []
    pin = None
    block = None
    layer = None
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if block is not None:
            if words == ["END"]:
                blocks.append(block)
                block = None
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                box = db.DBox(*(float(word) for word in words[1:5]))
                block[1].setdefault(layer, []).append(box)
        elif words[0] == "PIN":
            pin = words[1]
        elif words == ["PORT"]:
            block = (pin, {})
        elif words == ["OBS"]:
            block = (None, {})
        elif words[0] == "END" and len(words) == 2 and words[1] == pin:
            pin = None
    return blocks


def region(boxes, dbu):
    result = db.Region()
    for box in boxes:
        result.insert(box.to_itype(dbu))
    return result


def main():
    lyt, gds, lef, cell = sys.argv[1:5]
    joins = connectivity(lyt)
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    dbu = layout.dbu
    blocks = lef_blocks(lef)
    ports = [block for block in blocks if block[0] is not None]

    for cut, (below, above, (number, datatype)) in sorted(joins.items()):
        in_gds = 0
        index = layout.find_layer(number, datatype)
        if index is not None:
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                in_gds += 1
                shapes.next()
        in_lef = sum(len(block[1].get(cut, [])) for block in blocks)
        if in_gds or in_lef:
            print(f"cuts {cut} {in_lef} {in_gds}")

        for pin, shapes in blocks:
            for box in shapes.get(cut, []):
                piece = db.Region(box.to_itype(dbu))
                if pin is not None:
                    own = region(shapes.get(below, []) + shapes.get(above, []), dbu)
                    if (piece - own).is_empty():
                        continue
                    print(f"misplaced {pin} {cut} {box}")
                    continue
                for port_pin, port_shapes in ports:
                    metal = region(port_shapes.get(below, []) + port_shapes.get(above, []), dbu)
                    if not (piece & metal).is_empty():
                        print(f"misplaced OBS {cut} {box} under {port_pin}")


if __name__ == "__main__":
    main()
