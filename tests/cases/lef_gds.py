# ------------------------------------------------------------------
# lef_gds.py   small GDS files for the LEF cut tests
# ------------------------------------------------------------------
# Runs under $PYTHON_EXE, which has the klayout module.
# python lef_gds.py DESCRIPTION FOLDER

import os
import sys

import klayout.db as db

DBU = 0.001


def write(folder, name, cells):
    layout = db.Layout()
    layout.dbu = DBU
    for cell_name, boxes in cells:
        cell = layout.create_cell(cell_name)
        for layer, datatype, corners in boxes:
            index = layout.layer(layer, datatype)
            cell.shapes(index).insert(db.DBox(*corners))
    layout.write(os.path.join(folder, name))


def main():
    description, folder = sys.argv[1:3]
    files = []
    with open(description) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "gds" and len(words) == 2:
                files.append((words[1], []))
            elif words[0] == "cell" and len(words) == 2 and files:
                files[-1][1].append((words[1], []))
            elif len(words) == 5 and "/" in words[0] and files and files[-1][1]:
                layer, datatype = (int(word) for word in words[0].split("/"))
                corners = [float(word) for word in words[1:]]
                files[-1][1][-1][1].append((layer, datatype, corners))
            else:
                sys.exit(f"lef_gds: {description}:{number}: unparsed line")
    for name, cells in files:
        write(folder, name, cells)


if __name__ == "__main__":
    main()
