import argparse
import sys

import klayout.db as db


def box(layout, values):
    x1, y1, x2, y2 = (round(float(value) / layout.dbu) for value in values)
    return db.Box(x1, y1, x2, y2)


def edit(arguments):
    layout = db.Layout()
    layout.read(arguments.input)
    top = layout.cell(arguments.cell)
    if top is None:
        sys.exit(f"no cell {arguments.cell} in {arguments.input}")

    # REMOVALS AND ADDITIONS
    for pair, *values in arguments.remove:
        layer, datatype = (int(part) for part in pair.split("/"))
        shapes = top.shapes(layout.layer(layer, datatype))
        wanted = box(layout, values)
        found = [shape for shape in shapes.each() if shape.is_box() and shape.box == wanted]
        if not found:
            sys.exit(f"no {pair} box {' '.join(values)} in {arguments.cell}")
        for shape in found:
            shapes.erase(shape)
    for pair, *values in arguments.add:
        layer, datatype = (int(part) for part in pair.split("/"))
        top.shapes(layout.layer(layer, datatype)).insert(box(layout, values))

    # TEXTS
    for string in arguments.remove_text:
        found = [
            (index, shape)
            for index in layout.layer_indexes()
            for shape in top.shapes(index).each()
            if shape.is_text() and shape.text_string == string
        ]
        if not found:
            sys.exit(f"no text {string} in {arguments.cell}")
        for index, shape in found:
            top.shapes(index).erase(shape)
    for pair, x, y, string in arguments.text:
        layer, datatype = (int(part) for part in pair.split("/"))
        position = db.Trans(round(float(x) / layout.dbu), round(float(y) / layout.dbu))
        top.shapes(layout.layer(layer, datatype)).insert(db.Text(string, position))

    # The cell placed once, magnified, in a new top cell of the same name
    if arguments.magnify:
        top.name = arguments.cell + "_leaf"
        parent = layout.create_cell(arguments.cell)
        parent.insert(db.CellInstArray(top.cell_index(), db.ICplxTrans(arguments.magnify, 0, False, 0, 0)))

    # A database unit of 0.5 nm, with every shape moved by one unit, so that
    # no coordinate lies on the 1 nm grid.
    if arguments.half:
        layout.dbu = layout.dbu / 2
        layout.transform(db.ICplxTrans(2.0))
        layout.transform(db.ICplxTrans(1.0, 0, False, 1, 1))
    layout.write(arguments.output)


def big(arguments):
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    top = layout.create_cell(arguments.cell)
    leaf.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 200, 200))
    count = arguments.count
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(), db.Vector(300, 0), db.Vector(0, 300), count, count))
    top.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 300 * count, 300 * count))
    layout.write(arguments.output)


parser = argparse.ArgumentParser()
commands = parser.add_subparsers(dest="command", required=True)
edit_parser = commands.add_parser("edit")
edit_parser.add_argument("input")
edit_parser.add_argument("output")
edit_parser.add_argument("cell")
edit_parser.add_argument("--remove", nargs=5, action="append", default=[], metavar=("L/D", "X1", "Y1", "X2", "Y2"))
edit_parser.add_argument("--add", nargs=5, action="append", default=[], metavar=("L/D", "X1", "Y1", "X2", "Y2"))
edit_parser.add_argument("--half", action="store_true")
edit_parser.add_argument("--remove-text", action="append", default=[], metavar="STRING")
edit_parser.add_argument("--text", nargs=4, action="append", default=[], metavar=("L/D", "X", "Y", "STRING"))
edit_parser.add_argument("--magnify", type=float, default=0)
edit_parser.set_defaults(run=edit)
big_parser = commands.add_parser("big")
big_parser.add_argument("output")
big_parser.add_argument("cell")
big_parser.add_argument("count", type=int)
big_parser.set_defaults(run=big)

arguments = parser.parse_args()
arguments.run(arguments)
