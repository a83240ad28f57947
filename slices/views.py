import argparse
import re
import sys
from pathlib import Path

import assemble
from assemble import BITS, DRIVER, SHARED, SLICES, TAP, AssemblyError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
GENERATOR = "slices/views.py"

NUMBERS = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten",
           "eleven", "twelve", "thirteen", "fourteen", "fifteen", "sixteen", "seventeen",
           "eighteen", "nineteen", "twenty"]
IDENTIFIER = re.compile(r"[A-Za-z_]\w*$")
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>1'b[01])|(?P<operator>[&|^~!()]))")
SPICE_WIDTH = 100
POWER = ("VDD", "VSS")                 # schematic ports that the models leave out


class ViewError(Exception):
    pass


# SLICE SCHEMATICS

def read_schematic(path, name):
    """The port names of the slice's .subckt line, in order."""
    if not path.is_file():
        raise ViewError(f"no slice schematic {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != name:
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        if not ports:
            raise ViewError(f"{path}: .subckt {name} has no port")
        if len(set(ports)) != len(ports):
            raise ViewError(f"{path}: .subckt {name} names a port twice")
        return ports
    raise ViewError(f"{path} has no .subckt {name} line")


# SLICE MODELS

def tokens(expression, where):
    """The expression as (kind, text) tokens, checked against a small grammar
    of names, 1'b0, 1'b1, ~, !, &, |, ^ and parentheses."""
    found = []
    at = 0
    while at < len(expression.rstrip()):
        match = TOKEN.match(expression, at)
        if not match:
            raise ViewError(f"{where}: cannot read the expression at {expression[at:].strip()!r}")
        found.append((match.lastgroup, match.group(match.lastgroup)))
        at = match.end()

    # GRAMMAR
    position = 0

    def operand():
        nonlocal position
        if position == len(found):
            raise ViewError(f"{where}: the expression ends early")
        kind, text = found[position]
        position += 1
        if text in ("~", "!"):
            operand()
        elif text == "(":
            chain()
            if position == len(found) or found[position][1] != ")":
                raise ViewError(f"{where}: a parenthesis is not closed")
            position += 1
        elif kind not in ("name", "constant"):
            raise ViewError(f"{where}: {text} where a name was expected")

    def chain():
        nonlocal position
        operand()
        while position < len(found) and found[position][1] in ("&", "|", "^"):
            position += 1
            operand()

    chain()
    if position != len(found):
        raise ViewError(f"{where}: cannot read the expression at {found[position][1]!r}")
    return found


def read_model(path, name):
    """The ports {name: direction} of the slice's model and its assigns
    as (output, tokens of the expression)."""
    if not path.is_file():
        raise ViewError(f"no slice model {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.fullmatch(rf"\s*module\s+{re.escape(name)}\s*\((.*?)\)\s*;(.*?)\bendmodule\s*", text, re.S)
    if not module:
        raise ViewError(f"{path}: cannot read module {name} with its ports in the header and an endmodule")

    ports = {}
    direction = None
    for item in module.group(1).split(","):
        words = item.split()
        if words and words[0] in ("input", "output"):
            direction = words.pop(0)
            if words[:1] == ["wire"]:
                words.pop(0)
        if direction is None or len(words) != 1 or not IDENTIFIER.match(words[0]) or words[0] in ports:
            raise ViewError(f"{path}: cannot read the port {' '.join(item.split())!r}")
        ports[words[0]] = direction

    assigns = []
    for statement in module.group(2).split(";"):
        if not statement.strip():
            continue
        where = f"{path}: {' '.join(statement.split())}"
        match = re.fullmatch(r"\s*assign\s+(\w+)\s*=(.*)", statement, re.S)
        if not match:
            raise ViewError(f"{where}: only assign statements can be read")
        target, expression = match.groups()
        if ports.get(target) != "output":
            raise ViewError(f"{where}: {target} is no output of {name}")
        if any(output == target for output, _ in assigns):
            raise ViewError(f"{where}: {target} is assigned twice")
        found = tokens(expression, where)
        for kind, text in found:
            if kind == "name" and text not in ports:
                raise ViewError(f"{where}: {text} is no port of {name}")
        assigns.append((target, found))
    for port, direction in ports.items():
        if direction == "output" and all(output != port for output, _ in assigns):
            raise ViewError(f"{path}: output {port} of {name} has no assign")
    return ports, assigns


def read_slices(root, cells):
    """The schematic ports and the model of every slice, each model checked against its schematic."""
    schematics = {}
    models = {}
    for cell in cells:
        schematic_path = root / "cells" / f"{cell}.spice"
        model_path = root / "verilog" / f"{cell}.v"
        schematics[cell] = read_schematic(schematic_path, cell)
        models[cell] = read_model(model_path, cell)
        missing = [port for port in models[cell][0] if port not in schematics[cell]]
        if missing:
            raise ViewError(f"{model_path} has the port {' '.join(missing)}, which {schematic_path} lacks")
        missing = [port for port in schematics[cell] if port not in POWER and port not in models[cell][0]]
        if missing:
            raise ViewError(f"{schematic_path} has the port {' '.join(missing)}, which {model_path} lacks")
    return schematics, models


# DESCRIPTION

def spelled(count):
    return NUMBERS[count] if count < len(NUMBERS) else str(count)


def describe(rows):
    """One sentence on the array, for the first line of its views."""
    cells = [cell for _, row in rows for cell in row]
    bits = [cell for cell in cells if cell in BITS]
    kinds = list(dict.fromkeys(bits))
    taps = cells.count(TAP)
    drivers = cells.count(DRIVER)

    if not bits:
        subject = f"{spelled(drivers)} {DRIVER}"
    elif len(kinds) == 1:
        subject = f"{spelled(len(bits))} {kinds[0]}" + (" bits" if len(bits) > 1 else "")
    else:
        subject = f"{spelled(len(bits))} bits of {', '.join(kinds[:-1])} and {kinds[-1]}"
    if bits and drivers:
        subject += f" and {spelled(drivers)} {DRIVER}"

    if len(rows) == 2:
        rail = "VDD" if rows[0][0] == "N" else "VSS"
        place = f"in two rows flipped about a shared {rail} rail"
    elif len(rows) > 2:
        place = f"in {spelled(len(rows))} rows flipped about shared rails"
    elif not bits:
        place = f"beside {spelled(taps)} {TAP}"
    elif taps == 2 and cells[0] == TAP and cells[-1] == TAP:
        place = f"between two {TAP} slices"
    else:
        place = f"in one row with {spelled(taps)} {TAP} slices"
    return f"{subject[0].upper()}{subject[1:]} {place}, written by {GENERATOR}."


# INSTANCES

def instance_names(rows):
    """Instance names in the order of assemble.place_rows.

    The first and last dp_tapend of a row are XLEFT and XRIGHT (a lone one is
    XRIGHT), the taps between are XTAP1, XTAP2 and on through the array, and a
    row number follows XLEFT, XRIGHT and XDRIVER when there are more rows.
    """
    bits = sum(1 for _, cells in rows for cell in cells if cell in BITS)
    names = []
    bit = 0
    inner = 0
    for number, (_, cells) in enumerate(rows):
        row = str(number) if len(rows) > 1 else ""
        taps = [at for at, cell in enumerate(cells) if cell == TAP]
        for at, cell in enumerate(cells):
            if cell in BITS:
                names.append(f"XBIT{bit}" if bits > 1 else "XBIT")
                bit += 1
            elif cell == DRIVER:
                names.append(f"XDRIVER{row}")
            elif at == taps[-1]:
                names.append(f"XRIGHT{row}")
            elif at == taps[0]:
                names.append(f"XLEFT{row}")
            else:
                inner += 1
                names.append(f"XTAP{inner}")
    return names


# VIEWS

def wrap(words, width=SPICE_WIDTH):
    """A SPICE card, carried on + lines where it is long."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append(f"+ {word}")
        else:
            lines[-1] += f" {word}"
    return lines


def schematic(name, rows, nets, order, schematics, sentence):
    cells = [cell for _, row in rows for cell in row]
    lines = [f"* {sentence}"]
    lines += [f".include {cell}.spice" for cell in SLICES if cell in cells]
    lines += [""] + wrap([".subckt", name, *order])
    for instance, cell, names in zip(instance_names(rows), cells, nets):
        lines += wrap([instance, *(names[port] for port in schematics[cell]), cell])
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def model(name, rows, nets, order, models, sentence):
    cells = [cell for _, row in rows for cell in row]
    assigns = []
    driven = {}
    read = set()
    groups = {}
    for at, (cell, names) in enumerate(zip(cells, nets)):
        ports, statements = models[cell]
        for port, direction in ports.items():
            net = names[port]
            if net not in SHARED:
                groups[net] = at
            if direction == "input":
                read.add(net)
        for target, found in statements:
            net = names[target]
            if net in driven:
                raise ViewError(f"{name}: {net} is driven by both {driven[net]} and {cell}")
            driven[net] = cell
            expression = " ".join(names[text] if kind == "name" else text for kind, text in found)
            expression = re.sub(r"([~!(]) ", r"\1", expression).replace(" )", ")")
            assigns.append(f"    assign {net} = {expression};")

    # PORT LINES
    # Consecutive ports of one direction and one cell share a line, and the
    # shared nets go on their own.
    declared = []
    for net in order:
        if net not in driven and net not in read:
            continue
        direction = "output" if net in driven else "input "
        key = (direction, groups.get(net, net))
        if declared and declared[-1][0] == key:
            declared[-1][1].append(net)
        else:
            declared.append((key, [net]))
    ports = [f"    {key[0]} {', '.join(names)}" for key, names in declared]

    lines = [f"// {sentence}", f"module {name} (", ",\n".join(ports), ");", *assigns, "endmodule"]
    return "\n".join(lines) + "\n"


# SIGN-OFF ENTRIES

# The logic check samples the inputs of a wide cell, and in dp_pairs its 300
# steps never raised some outputs, so that array gets its own sequence.
VECTORS = ("dp_pairs",)
CYCLE = 16                             # values of the widest slice's inputs (dp_or4)
STRIDE = 3                             # odd, so neighbouring bits never share a value


def legal(nets, cells):
    """One select pair of each dp_mux2 bit must be high."""
    pairs = [f"({names['S']} ^ {names['SN']})" for cell, names in zip(cells, nets) if cell == "dp_mux2"]
    return " & ".join(pairs)


def slice_inputs(cell, value):
    """The inputs of one bit for one value, a dp_mux2's select pair one-hot."""
    if cell == "dp_and2":
        return {"A": value & 1, "B": value >> 1 & 1}
    if cell == "dp_or4":
        return {"A": value & 1, "B": value >> 1 & 1, "C": value >> 2 & 1, "D": value >> 3 & 1}
    if cell == "dp_mux2":
        return {"S": value & 1, "SN": 1 - (value & 1), "D0": value >> 1 & 1, "D1": value >> 2 & 1}
    raise ViewError(f"no input sequence for {cell}")


def vectors(nets, cells):
    """Each bit steps through every value of its inputs, offset from its neighbours:
    precharge, inputs set while CLK is low, then evaluate."""
    steps = []
    for cycle in range(CYCLE):
        words = []
        bit = 0
        for cell, names in zip(cells, nets):
            if cell not in BITS:
                continue
            for port, level in slice_inputs(cell, (cycle + STRIDE * bit) % CYCLE).items():
                words.append(f"{names[port]}={level}")
            bit += 1
        steps += ["CLK=0", " ".join(words), "CLK=1"]
    return steps


def entries(arrays):
    """The [[cell]] entries of the arrays of more than one bit, as TOML."""
    lines = [f"# Sign-off entries of the arrays, written by {GENERATOR}.", ""]
    for name, nets, cells in arrays:
        if sum(cell in BITS for cell in cells) < 2:
            continue
        rules = legal(nets, cells)
        steps = vectors(nets, cells) if name in VECTORS else []
        if not rules and not steps:
            continue
        lines += ["[[cell]]", f'name = "{name}"']
        if rules:
            lines.append(f'legal = "{rules}"')
        if steps:
            lines.append("vectors = [")
            lines += [f'    "{step}",' for step in steps]
            lines.append("]")
        lines.append("")
    return "\n".join(lines)


def generate(root, names, layouts, template):
    """{path: text} of the schematic and model of every named array."""
    for name in names:
        if name not in layouts:
            raise AssemblyError(f"views: unknown array {name} (known: {' '.join(layouts)})")
        assemble.check_rows(name, layouts[name])
    limit = assemble.tap_limit(assemble.read_template(template))
    for name in names:
        assemble.check_taps(name, layouts[name], limit)

    cells = [cell for cell in SLICES if any(cell in row for name in names for _, row in layouts[name])]
    schematics, models = read_slices(root, cells)
    views = {}
    arrays = []
    for name in names:
        rows = layouts[name]
        nets, order = assemble.port_names(name, rows, schematics)
        sentence = describe(rows)
        views[root / "cells" / f"{name}.spice"] = schematic(name, rows, nets, order, schematics, sentence)
        views[root / "verilog" / f"{name}.v"] = model(name, rows, nets, order, models, sentence)
        arrays.append((name, nets, [cell for _, row in rows for cell in row]))
    views[root / "signoff" / "arrays.toml"] = entries(arrays)
    return views


def main(argv=None, layouts=assemble.LAYOUTS):
    parser = argparse.ArgumentParser(description="Writes the schematics and Verilog models of the dp arrays.")
    parser.add_argument("--root", default=str(ROOT), help="folder with cells/ and verilog/ (default: the project)")
    parser.add_argument("--template", default=str(HERE / "template.tcl"))
    parser.add_argument("arrays", nargs="*", metavar="ARRAY", help="default: every array")
    options = parser.parse_args(argv)
    try:
        views = generate(Path(options.root), options.arrays or list(layouts), layouts, options.template)
    except (AssemblyError, ViewError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in views.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
