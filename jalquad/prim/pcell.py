import fcntl
import functools
import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from ..layout import Box, Drawing, centred
from .fingers import edges, strip

PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}

# The PCell layers kept in the drawing. Its pin, text, substrate and thermal markers are left out, because
# Magic reads the substrate marker as a cut in the substrate and the block labels its own pins.
KEPT = ("diff", "poly", "licon", "met1", "psdm", "nwell", "tgo")

BAR_GAP = 300
TIE_PAD = 300
PAD_SHIFT = 330
OWN_TAP = 600
PAD = 300
TAP = 410
TAP_GAP = {"nmos": 800, "pmos": 700}

_drawn = {}


class PCellError(RuntimeError):
    pass


def cache_folder(kit):
    """The folder of generated PCell layouts, one per kit release and generator script."""
    root = Path(os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache") / "jalquad" / "pcells"
    release = kit.pdk_root / "versions.txt"
    digest = hashlib.sha256(Path(__file__).with_name("klayout_pcells.py").read_bytes())
    digest.update(release.read_bytes() if release.is_file() else b"")
    return root / f"{kit.name}-{digest.hexdigest()[:12]}"


def cell_name(polarity, width, length, fingers):
    return f"{PCELLS[polarity]}_w{width}_l{length}_ng{fingers}"


def generate(kit, polarity, width, length, fingers):
    """The shapes of the kit's transistor PCell, total width and length in nm, read back as (layer, Box) pairs."""
    name = cell_name(polarity, width, length, fingers)
    folder = cache_folder(kit)
    if (folder, name) in _drawn:
        return _drawn[(folder, name)]
    path = folder / f"{name}.gds"
    if not path.is_file():
        run(kit, {name: {"pcell": PCELLS[polarity], "parameters": {
            "w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": str(fingers)}}}, path)
    _drawn[(folder, name)] = read(kit, path, name)
    return _drawn[(folder, name)]


def run(kit, cells, path):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise PCellError("klayout is not on PATH; the SG13G2 transistors come from its PCells")
    path.parent.mkdir(parents=True, exist_ok=True)

    # The kit's PCell library writes and then deletes a file of a fixed name under /tmp as it loads, so two KLayout
    # runs at once can break each other. Builds that run side by side take turns through a lock in the cache.
    with open(path.parent / "klayout.lock", "w") as lock, tempfile.TemporaryDirectory(dir=path.parent) as work:
        fcntl.flock(lock, fcntl.LOCK_EX)
        requests, out = Path(work, "requests.json"), Path(work, "out.gds")
        requests.write_text(json.dumps({"technology": kit.name, "library": kit.pcells, "cells": cells}))
        done = subprocess.run([klayout, "-zz", "-r", str(Path(__file__).with_name("klayout_pcells.py")),
                               "-rd", f"requests={requests}", "-rd", f"out={out}"],
                              capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=str(kit.pdk_root / "libs.tech/klayout")))
        if done.returncode != 0 or not out.is_file():
            raise PCellError(f"klayout could not draw {', '.join(cells)}: {(done.stderr or done.stdout).strip()[-400:]}")
        os.replace(out, path)


def read(kit, path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PCellError(f"{path}: unreadable ({str(error).strip()}); delete it to draw it again") from None
    cell = layout.cell(name)
    if cell is None:
        raise PCellError(f"{path} holds no cell {name}")
    numbers = {kit.layers[layer]: layer for layer in KEPT}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = numbers.get((info.layer, info.datatype))
        if layer is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_box():
                raise PCellError(f"{path}: {name} has a {layer} shape that is not a rectangle")
            box = shape.box
            found.append((layer, Box(box.left, box.bottom, box.right, box.top)))
    if not any(layer == "poly" for layer, _ in found):
        raise PCellError(f"{path}: {name} has no gate")
    return found


def draw(kit, spec, name):
    """A transistor of the kit's PCell with the same terminals as mos.draw: strips to the edges, a gate bar and a body tap."""
    rules = kit.rules
    device = kit.device(spec.device)
    nf, w, l = spec.fingers, spec.width, spec.length
    drawing = Drawing(name)
    core = generate(kit, spec.device, w * nf, l, nf)
    for layer, box in core:
        drawing.add(layer, box)
    diff = functools.reduce(Box.union, (box for layer, box in core if layer == "diff"))
    gates = sorted((box for layer, box in core if layer == "poly"), key=lambda box: box.x0)
    column_x = sorted({box.cx for layer, box in core if layer == "met1"})
    if len(gates) != nf or len(column_x) != nf + 1:
        raise PCellError(f"{name}: the PCell drew {len(gates)} gates and {len(column_x)} source and drain columns for {nf} fingers")

    # gates and the bar that joins them
    pad_x = diff.x1 + PAD_SHIFT
    bar = Box(gates[0].x0, w + BAR_GAP, pad_x + PAD // 2, w + BAR_GAP + PAD)
    drawing.add("poly", bar)
    for gate in gates:
        drawing.add("poly", Box(gate.x0, gate.y1, gate.x1, bar.y0))
    pad = centred(pad_x, bar.cy, PAD, PAD)
    drawing.add("licon", centred(pad_x, bar.cy, rules["licon"], rules["licon"]))

    # body tap
    gap = TAP_GAP[spec.device]
    if spec.tap < 0:
        tap = Box(diff.x0, diff.y0 - gap - TAP, diff.x1, diff.y0 - gap)
    else:
        tap = Box(diff.x0, bar.y1 + gap, diff.x1, bar.y1 + gap + TAP)
    own_strip = not spec.tie
    if own_strip:
        tap = Box(tap.x0 - OWN_TAP, tap.y0, tap.x1, tap.y1)
    drawing.add("tap", tap)

    # N+ is diffusion without pSD, so only the NMOS's substrate tap takes the implant
    if spec.device == "nmos":
        drawing.add("psdm", tap.grown(rules["implant_enclosure"]))
    if device.well:
        drawing.add(device.well, diff.union(tap).grown(rules["nwell_pdiff_enclosure"]))
    drawing.add("tgo", diff.union(tap).union(bar).grown(rules["nwell_pdiff_enclosure"]))

    # metal1 strips to the device's top and bottom edges
    edge = edges(drawing)
    contact = rules["licon"]
    for x, role in zip(column_x, spec.columns):
        side = spec.sides[role]
        strip(drawing, role, x, diff.y0, diff.y1, side, edge)
        if role == spec.tie and side == spec.tap:
            drawing.add("licon", centred(x, tap.cy, contact, contact))
        elif role == spec.tie:
            raise ValueError(f"{name}: the tap is tied to {role}, whose columns leave on the other side")
    strip(drawing, spec.gate, pad_x, pad.y0 - 60, pad.y1 + 60, 1, edge)
    if own_strip:
        x = tap.x0 + rules["licon_diff_enclosure"] + 60 + contact // 2
        drawing.add("licon", centred(x, tap.cy, contact, contact))
        strip(drawing, "b", x, tap.cy - 145, tap.cy + 145, spec.tap, edge)

        # The kit's latch-up rule lets a substrate tie reach no further than 6 um beyond a contact, so a long tap
        # takes one more contact, on a pad of its own, under each column whose strip leaves away from the tap.
        for x, role in zip(column_x, spec.columns):
            if spec.sides[role] != spec.tap:
                drawing.add("licon", centred(x, tap.cy, contact, contact))
                drawing.add("met1", centred(x, tap.cy, TIE_PAD, TIE_PAD))
    return drawing
