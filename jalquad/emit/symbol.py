import math
import re

DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
PITCH = 20
STUB = 20
WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def sym(name, pins, directions=None):
    """An xschem symbol of the subcircuit name, one pin box for each of pins in their order.

    A pin missing from directions is inout, as the LEF macro makes it INOUT.
    """
    directions = directions or {}
    if not pins:
        raise ValueError(f"{name}: a symbol needs at least one pin")
    for word in (name, *pins):
        if not WORD.fullmatch(word):
            raise ValueError(f"{name}: {word!r} cannot be named in an xschem symbol; use letters, digits and underscores")
    if stray := [pin for pin in directions if pin not in pins]:
        raise ValueError(f"{name}: directions name {', '.join(stray)}, which is not a pin")
    for pin, direction in directions.items():
        if direction not in DIRECTIONS:
            raise ValueError(f"{name}: the pin {pin} has direction {direction!r}; use one of {', '.join(DIRECTIONS)}")

    # xschem lists @pinlist in the order of the pin boxes in the file, so the boxes follow pins
    rows = math.ceil(len(pins) / 2)
    half = 10 * (max(len(pin) for pin in pins) + 2)
    top, bottom = -PITCH * (rows - 1) // 2, PITCH * (rows - 1) // 2
    lines = [(-half, top - PITCH, half, top - PITCH), (half, top - PITCH, half, bottom + PITCH),
             (half, bottom + PITCH, -half, bottom + PITCH), (-half, bottom + PITCH, -half, top - PITCH)]
    boxes, texts = [], []
    for index, pin in enumerate(pins):
        side = -1 if index < rows else 1
        y = top + PITCH * (index % rows)
        end = side * (half + STUB)
        lines.append((side * half, y, end, y))
        boxes.append((end - 2.5, y - 2.5, end + 2.5, y + 2.5, pin, DIRECTIONS[directions.get(pin, "INOUT")], index + 1))
        texts.append((pin, side * (half - 5), y - 6, 0 if side < 0 else 1))

    # Make the symbol a primitive rather than a subcircuit. For a subcircuit xschem reads NAME.sch and, finding
    # none, writes an empty .subckt NAME into the netlist beside the one the user includes from NAME.spice.
    body = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {type=primitive",
        f'format="@name @pinlist {name}"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]
    body += [f"L 4 {x0} {y0} {x1} {y1} {{}}" for x0, y0, x1, y1 in lines]
    body += [f"B 5 {x0} {y0} {x1} {y1} {{name={pin} dir={direction} pinnumber={number}}}"
             for x0, y0, x1, y1, pin, direction, number in boxes]
    body += [f"T {{{text}}} {x} {y} 0 {flip} 0.2 0.2 {{}}" for text, x, y, flip in texts]
    body += [f"T {{@name}} {-half} {top - PITCH - 20} 0 0 0.2 0.2 {{}}",
             f"T {{{name}}} {-half} {bottom + PITCH + 5} 0 0 0.2 0.2 {{}}"]
    return "\n".join(body) + "\n"
