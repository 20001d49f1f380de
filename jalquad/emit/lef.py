from . import spice

USES = {"vdd": "POWER", "vss": "GROUND"}


def microns(box):
    return [f"{value / 1000:.3f}" for value in (box.x0, box.y0, box.x1, box.y1)]


def macro(kit, drawing, pins, directions=None):
    """A LEF macro of the drawing: a PIN for each name in pins, from its labelled shapes, and an OBS over each metal."""
    directions = directions or {}
    metal_names = kit.metals
    box = drawing.bbox()
    found = []
    for name in pins:
        shapes = [(metal_names[layer], microns(shape)) for layer, shape in drawing.pins.get(name, []) if layer in metal_names]
        if not shapes:
            raise ValueError(f"{drawing.name}: the pin {name} has no labelled metal")
        found.append({"name": name, "direction": directions.get(name, "INOUT"), "use": USES.get(name, "SIGNAL"), "shapes": shapes})
    metals = {}
    for layer, shape in drawing.flat():
        if layer in metal_names:
            metals[layer] = metals[layer].union(shape) if layer in metals else shape
    obstructions = [(metal_names[layer], microns(metals[layer])) for layer in metal_names if layer in metals]
    return spice.environment.get_template("lef.j2").render(
        name=drawing.name, origin=(f"{-box.x0 / 1000:.3f}", f"{-box.y0 / 1000:.3f}"),
        size=(f"{box.width / 1000:.3f}", f"{box.height / 1000:.3f}"), pins=found, obstructions=obstructions)
