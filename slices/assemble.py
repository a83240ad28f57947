import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

# ARRAYS

SLICES = ("dp_tapend", "dp_and2", "dp_or4", "dp_mux2", "dp_clkdrv")
BITS = ("dp_and2", "dp_or4", "dp_mux2")
TAP = "dp_tapend"
DRIVER = "dp_clkdrv"
ORIENTATIONS = ("N", "FS")
ROW = ["dp_tapend", "dp_and2", "dp_or4", "dp_mux2", "dp_tapend"]


def tapped(cell):
    return [("N", ["dp_tapend", cell, "dp_tapend"])]


def three(cell):
    return [("N", ["dp_tapend", cell, cell, cell, "dp_tapend"])]


# Every ordered pair of one-bit slices, each also beside itself, stands side
# by side inside one of these groups, and the first fills a whole tap group.
PAIRS = [
    ["dp_and2", "dp_and2", "dp_or4", "dp_or4", "dp_mux2", "dp_mux2"],
    ["dp_mux2", "dp_and2", "dp_mux2", "dp_or4", "dp_and2"],
]

# Rows are stacked upward from y = 0, each given its DEF orientation: N as
# drawn, or FS, mirrored about the x axis. Neighbouring rows must alternate,
# so that they share a rail.
LAYOUTS = {
    "dp_and2_tapped": tapped("dp_and2"),
    "dp_or4_tapped": tapped("dp_or4"),
    "dp_mux2_tapped": tapped("dp_mux2"),
    "dp_clkdrv_tapped": [("N", ["dp_clkdrv", "dp_tapend"])],
    "dp_and2_x3": three("dp_and2"),
    "dp_or4_x3": three("dp_or4"),
    "dp_mux2_x3": three("dp_mux2"),
    "dp_pairs": [("N", ["dp_tapend"] + [cell for group in PAIRS for cell in group + ["dp_tapend"]])],
    "dp_rows_vdd": [("N", ROW), ("FS", ROW)],
    "dp_rows_vss": [("FS", ROW), ("N", ROW)],
}

# LAYERS

METAL = {"met1": (68, 20), "met2": (69, 20)}
LABEL = {"met1": (68, 5), "met2": (69, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16)}
VIA1 = (68, 44)
BOUNDARY = (235, 4)                 # prBoundary, written by Magic from FIXED_BBOX

SHARED = ("VDD", "VSS", "CLK")
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "clock", "power", "ground")
TEMPLATE_NUMBERS = ("grid", "height", "met2_offset", "met2_pitch", "strap_width", "via1_cut")

# Magic refuses a text magnification of 0 when it reads GDS, so every label
# is given this size (um). It only sets how large the text is drawn.
LABEL_SIZE = 0.1

Port = namedtuple("Port", "name layer rectangle direction use")
Slice = namedtuple("Slice", "name layout cell width height ports")


class AssemblyError(Exception):
    pass


# TEMPLATE

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
VARIABLE = re.compile(r"\s*variable\s+(\w+)\s+(\{[^{}]*\}|[^\s;{}]+)\s*(;#.*)?$")
DECLARATION = re.compile(r"\s*variable\s+\w+\s*$")


def read_template(path):
    """Every `variable NAME VALUE` line of the template, as a float or a list of floats."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AssemblyError(f"template: cannot read {path}: {error.strerror}")
    numbers = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"\s*variable\b", line) or DECLARATION.match(line):
            continue
        match = VARIABLE.match(line)
        if not match:
            raise AssemblyError(f"template: cannot read line {number} of {path}: {line.strip()}")
        name, value = match.group(1), match.group(2)
        words = value.strip("{}").split()
        if not words or not all(NUMBER.match(word) for word in words):
            raise AssemblyError(f"template: {name} is not a number: {value}")
        values = [float(word) for word in words]
        numbers[name] = values[0] if not value.startswith("{") else values
    return numbers


def template_units(numbers, dbu):
    """The numbers the assembly needs, in database units, each checked against the grid."""
    units = {}
    grid = numbers.get("grid")
    for name in TEMPLATE_NUMBERS:
        if name not in numbers:
            raise AssemblyError(f"template: {name} is missing")
        value = numbers[name]
        if not isinstance(value, float):
            raise AssemblyError(f"template: {name} is not a number: {value}")
        if name != "grid" and not on_grid(value, grid):
            raise AssemblyError(f"template: {name} = {value} is off the {grid} um manufacturing grid")
        units[name] = to_units(value, dbu, f"template: {name}")
    return units


def tap_limit(numbers):
    """The number of one-bit slices allowed between two dp_tapend."""
    if "tap_bits" not in numbers:
        raise AssemblyError("template: tap_bits is missing")
    value = numbers["tap_bits"]
    if not isinstance(value, float) or value != round(value) or value < 1:
        raise AssemblyError(f"template: tap_bits = {value} is no whole number of bits")
    return round(value)


def on_grid(value, step):
    steps = value / step
    return abs(steps - round(steps)) < 1e-6


def to_units(value, dbu, what):
    if not on_grid(value, dbu):
        raise AssemblyError(f"{what}: {value} um is off the {dbu} um database unit")
    return round(value / dbu)


def um(units, dbu):
    return f"{units * dbu:.3f}".rstrip("0").rstrip(".")


# ROWS

def check_rows(name, rows):
    """Refuses a cell that is no slice and a row orientation that the template does not allow."""
    for number, (orientation, cells) in enumerate(rows):
        for cell in cells:
            if cell not in SLICES:
                raise AssemblyError(f"assemble: {name} holds {cell}, which is no slice "
                                    f"(slices: {' '.join(SLICES)})")
        if orientation not in ORIENTATIONS:
            raise AssemblyError(f"assemble: {name} row {number} is {orientation}, which the template "
                                f"does not allow (rows are {' or '.join(ORIENTATIONS)})")
        if number and orientation == rows[number - 1][0]:
            raise AssemblyError(f"assemble: {name} row {number} is {orientation} like row {number - 1} "
                                f"below it, which would put VDD against VSS (rows must alternate N and FS)")

    # The supply and CLK straps of a block of rows run in the tap columns at
    # both ends of the rows, so a row that ends in another slice would take a
    # strap through its wiring.
    if len(rows) > 1:
        for number, (_, cells) in enumerate(rows):
            if cells[0] != TAP or cells[-1] != TAP:
                raise AssemblyError(f"assemble: {name} row {number} must begin and end with {TAP}, "
                                    f"because the straps of a block of rows run in those columns")


def check_taps(name, rows, limit):
    """Refuses a row with more bits between two taps than the template allows.

    A dp_clkdrv is neither a bit nor a tap, so it does not end a count.
    """
    for number, (_, cells) in enumerate(rows):
        count = 0
        for cell in cells + [TAP]:
            if cell in BITS:
                count += 1
            elif cell == TAP:
                if count > limit:
                    raise AssemblyError(f"assemble: {name} row {number} holds {count} bits between taps, "
                                        f"the template allows {limit} (tap_bits)")
                count = 0


# SLICES

def read_ports(path, dbu):
    if not path.is_file():
        raise AssemblyError(f"no port file {path}")
    ports = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if (len(fields) != 8 or fields[1] not in METAL or fields[6] not in DIRECTIONS
                or fields[7] not in USES or not all(NUMBER.match(f) for f in fields[2:6])):
            raise AssemblyError(f"{path} line {number}: cannot read: {line.strip()}")
        rectangle = tuple(to_units(float(f), dbu, f"{path} line {number}") for f in fields[2:6])
        ports.append(Port(fields[0], fields[1], rectangle, fields[6], fields[7]))
    if not ports:
        raise AssemblyError(f"{path} holds no port")
    return ports


def read_slice(name, build):
    """A slice's cell from its own GDS, its boundary and its ports."""
    path = build / "gds" / f"{name}.gds"
    if not path.is_file():
        raise AssemblyError(f"no slice layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AssemblyError(f"cannot read {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise AssemblyError(f"{path} holds no cell {name}")
    layer = layout.find_layer(*BOUNDARY)
    if layer is None or cell.shapes(layer).is_empty():
        raise AssemblyError(f"{name} has no boundary ({BOUNDARY[0]}/{BOUNDARY[1]}) in {path}")
    box = db.Box()
    for shape in cell.shapes(layer).each():
        box += shape.bbox()
    if box.left != 0 or box.bottom != 0:
        raise AssemblyError(f"{name}: boundary {box} does not start at the origin")
    ports = read_ports(build / "ports" / f"{name}.ports", layout.dbu)
    return Slice(name, layout, cell, box.width(), box.height(), ports)


# PORT NAMES

def bit_name(port, bit):
    """A slice port's name at a bit of the array.

    A name that ends in a digit takes an underscore before the bit (D0 at bit 2
    is D0_2), because D1 at bit 1 would otherwise meet D at bit 11.
    """
    return f"{port}_{bit}" if port[-1].isdigit() else f"{port}{bit}"


def port_names(name, rows, ports):
    """The array net of every port of every cell, cell by cell in the order
    of place_rows, and the array's ports in port order.

    ports gives every slice's port names in index order. Signal ports are
    numbered bit by bit unless the array holds one bit, which keeps its
    slice's names and order. A dp_clkdrv is no bit and keeps its names. VDD,
    VSS and CLK are shared, and go last when there are more bits.
    """
    cells = [cell for _, row in rows for cell in row]
    bits = sum(1 for cell in cells if cell in BITS)
    nets = []
    order = []
    bit = 0
    for cell in cells:
        has_signal = any(port not in SHARED for port in ports[cell])
        names = {}
        for port in ports[cell]:
            if port in SHARED:
                names[port] = port
                if bits <= 1 and has_signal and port not in order:
                    order.append(port)
                continue
            label = bit_name(port, bit) if bits > 1 and cell in BITS else port
            if label in order:
                raise AssemblyError(f"{name}: port {label} is drawn twice")
            names[port] = label
            order.append(label)
        nets.append(names)
        if cell in BITS:
            bit += 1
    for net in ("CLK", "VDD", "VSS"):
        if net not in order and any(net in names for names in nets):
            order.append(net)
    return nets, order


# GEOMETRY

def place_rows(rows, widths, height):
    """Every cell of the rows as (cell, x, y, flipped), rows upward from y = 0."""
    placed = []
    for number, (orientation, cells) in enumerate(rows):
        x = 0
        y = number * height
        for cell in cells:
            placed.append((cell, x, y, orientation == "FS"))
            x += widths[cell]
    return placed


def transform(rectangle, x, y, flipped, height):
    """A rectangle of a slice, moved to its place in the array."""
    x1, y1, x2, y2 = rectangle
    if flipped:
        y1, y2 = height - y2, height - y1
    return (x1 + x, y1 + y, x2 + x, y2 + y)


def merge_rows(rectangles):
    """Joins rectangles that share their x extent and touch or overlap in y."""
    merged = []
    for x1, y1, x2, y2 in sorted(set(rectangles), key=lambda r: (r[1], r[3])):
        for number, (mx1, my1, mx2, my2) in enumerate(merged):
            if mx1 == x1 and mx2 == x2 and y1 <= my2:
                merged[number] = (mx1, my1, mx2, max(my2, y2))
                break
        else:
            merged.append((x1, y1, x2, y2))
    return merged


def array_ports(name, rows, placed, slices, width, height):
    """The array's ports in port order, each with every rectangle it is labelled on.

    VDD, VSS and CLK are labelled once for each merged line over the whole width.
    """
    ports = {cell: list(dict.fromkeys(port.name for port in piece.ports)) for cell, piece in slices.items()}
    nets, order = port_names(name, rows, ports)
    shapes = {}
    kinds = {}
    for (cell, x, y, flipped), names in zip(placed, nets):
        for port in slices[cell].ports:
            label = names[port.name]
            x1, y1, x2, y2 = transform(port.rectangle, x, y, flipped, height)
            if label in SHARED:
                x1, x2 = 0, width
            shapes.setdefault(label, []).append((port.layer, (x1, y1, x2, y2)))

            # A dp_clkdrv drives CLK, which is then an output of the array.
            if label not in kinds or port.direction == "output":
                kinds[label] = (port.direction, port.use)

    result = []
    for label in order:
        direction, use = kinds[label]
        layers = {layer for layer, _ in shapes[label]}
        for layer in sorted(layers):
            rectangles = [r for l, r in shapes[label] if l == layer]
            if label in SHARED:
                rectangles = merge_rows(rectangles)
            for rectangle in rectangles:
                result.append(Port(label, layer, rectangle, direction, use))
    return result


def half(value, what):
    if value % 2:
        raise AssemblyError(f"{what} falls between two database units")
    return value // 2


def strap(x, track, top, lines, units):
    """A met2 strap on met2 track TRACK of the column at x, and a via1 cut
    centred on it at the middle of every line of its net."""
    centre = x + units["met2_offset"] + track * units["met2_pitch"]
    width = half(units["strap_width"], "half the strap width")
    cut = half(units["via1_cut"], "half the via1 cut")
    metal = (centre - width, 0, centre + width, top)
    cuts = []
    for _, y1, _, y2 in lines:
        middle = half(y1 + y2, f"the middle of the line at y = {y1}")
        cuts.append((centre - cut, middle - cut, centre + cut, middle + cut))
    return metal, cuts


# ASSEMBLY

def assemble(name, rows, slices, units):
    height = units["height"]
    widths = {cell: piece.width for cell, piece in slices.items()}
    placed = place_rows(rows, widths, height)
    lengths = [sum(widths[cell] for cell in cells) for _, cells in rows]
    width = max(lengths)
    dbu = next(iter(slices.values())).layout.dbu
    for number, length in enumerate(lengths):
        if length != lengths[0]:
            raise AssemblyError(f"assemble: {name} row {number} is {um(length, dbu)} um long and row 0 "
                                f"{um(lengths[0], dbu)} um, so the straps would miss its end taps")
    top = len(rows) * height
    ports = array_ports(name, rows, placed, slices, width, height)

    straps = []
    cuts = []
    if len(rows) > 1:
        lines = {net: [p.rectangle for p in ports if p.name == net] for net in SHARED}
        right = width - widths[rows[0][1][-1]]
        # Two 0.32 um straps on neighbouring 0.34 um tracks would be 0.02 um
        # apart, so VSS takes the third track of the first tap column.
        for x, track, net in ((0, 0, "VDD"), (0, 2, "VSS"), (right, 0, "CLK")):
            metal, holes = strap(x, track, top, lines[net], units)
            straps.append(metal)
            cuts.extend(holes)

    grid = units["grid"]
    for rectangle in straps + cuts + [port.rectangle for port in ports]:
        if any(value % grid for value in rectangle):
            raise AssemblyError(f"{name}: rectangle {rectangle} is off the grid of {grid} database units")
    return {"name": name, "width": width, "height": top, "row_height": height, "placed": placed,
            "ports": ports, "straps": straps, "cuts": cuts}


def write_array(array, slices, dbu, build):
    layout = db.Layout()
    layout.dbu = dbu
    cells = {}
    for cell, _, _, _ in array["placed"]:
        if cell not in cells:
            target = layout.create_cell(cell)
            target.copy_tree(slices[cell].cell)
            cells[cell] = target
    top = layout.create_cell(array["name"])
    for cell, x, y, flipped in array["placed"]:
        if flipped:
            trans = db.Trans(db.Trans.M0, x, y + array["row_height"])
        else:
            trans = db.Trans(x, y)
        top.insert(db.CellInstArray(cells[cell].cell_index(), trans))

    def layer(pair):
        return layout.layer(*pair)

    top.shapes(layer(BOUNDARY)).insert(db.Box(0, 0, array["width"], array["height"]))
    for rectangle in array["straps"]:
        top.shapes(layer(METAL["met2"])).insert(db.Box(*rectangle))
    for rectangle in array["cuts"]:
        top.shapes(layer(VIA1)).insert(db.Box(*rectangle))
    for port in array["ports"]:
        x1, y1, x2, y2 = port.rectangle
        top.shapes(layer(PIN[port.layer])).insert(db.Box(*port.rectangle))
        text = db.Text(port.name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        text.size = round(LABEL_SIZE / dbu)
        top.shapes(layer(LABEL[port.layer])).insert(text)

    layout.write(str(build / "gds" / f"{array['name']}.gds"))
    lines = [f"{p.name} {p.layer} {' '.join(um(v, dbu) for v in p.rectangle)} {p.direction} {p.use}"
             for p in array["ports"]]
    (build / "ports" / f"{array['name']}.ports").write_text("\n".join(lines) + "\n")


def run(names, build, template, layouts):
    for name in names:
        if name not in layouts:
            raise AssemblyError(f"assemble: unknown array {name} (known: {' '.join(layouts)})")
        check_rows(name, layouts[name])
    numbers = read_template(template)
    limit = tap_limit(numbers)
    for name in names:
        check_taps(name, layouts[name], limit)

    slices = {}
    for name in names:
        for _, cells in layouts[name]:
            for cell in cells:
                if cell not in slices:
                    slices[cell] = read_slice(cell, build)
    dbu = {piece.layout.dbu for piece in slices.values()}
    if len(dbu) != 1:
        raise AssemblyError(f"the slices differ in database unit: {sorted(dbu)}")
    dbu = dbu.pop()
    units = template_units(numbers, dbu)
    for piece in slices.values():
        if piece.height != units["height"]:
            raise AssemblyError(f"{piece.name} is {um(piece.height, dbu)} um high, "
                                f"the template row {um(units['height'], dbu)} um")

    # Every array is assembled before any is written, so bad input leaves no file.
    arrays = [assemble(name, layouts[name], slices, units) for name in names]
    for kind in ("gds", "ports"):
        (build / kind).mkdir(parents=True, exist_ok=True)
    for array in arrays:
        write_array(array, slices, dbu, build)


def main(argv=None, layouts=LAYOUTS):
    parser = argparse.ArgumentParser(description="Assembles the dp arrays from the slices' own GDS.")
    parser.add_argument("--build", default="build", help="folder with gds/ and ports/ (default: build)")
    parser.add_argument("--template", default=str(HERE / "template.tcl"))
    parser.add_argument("arrays", nargs="+", metavar="ARRAY")
    options = parser.parse_args(argv)
    try:
        run(options.arrays, Path(options.build), options.template, layouts)
    except AssemblyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
