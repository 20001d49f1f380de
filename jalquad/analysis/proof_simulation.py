"""What the proofs of sqloop (proof.py) and mul4q (product.py) share: the corner they run at, their error, the
transistors of a flat netlist, the simulation of a deck with the operating-point values it prints, and the largest
residual. Both proofs import this module and it imports neither, so every import runs one way."""
import re

import numpy as np

from . import ngspice
from .bound import PROBES

CORNER = "tt"


class ProofError(Exception):
    pass


def transistors(netlist, kit, cell, pins):
    """Each transistor of cell in a flat netlist as (instance, drain, gate, source, kind n or p, probe prefix),
    after its ports are checked against pins."""
    text = netlist.read_text()
    lines = text.replace("\n+", " ").splitlines()
    polarity = {device.name.lower(): device.polarity for device in kit.devices.values()}
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[2].lower() in ("nmos", "pmos"):
            polarity[words[1].lower()] = words[2][0].lower()

    inside, ports, found = False, None, []
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
            continue
        if words[0] == ".ends":
            inside = False
        if not inside or words[0][0] not in "xm" or len(words) < 6:
            continue
        drain, gate, source, _body, device = words[1:6]
        kind = polarity.get(device)
        if kind is not None:
            letter = probe_names(kit)[0] if words[0][0] == "x" else "m"
            prefix = f"@{letter}.xdut.{words[0]}.{letter}{device}" if words[0][0] == "x" else f"@m.xdut.{words[0]}"
            found.append((words[0], drain, gate, source, kind, prefix))
    if ports is None:
        raise ProofError(f"{netlist} holds no subcircuit {cell}")
    if ports != list(pins):
        raise ProofError(f"{netlist}: {cell}'s ports are {' '.join(ports)}, not {' '.join(pins)}")
    return found


def probe_names(kit):
    """The kit's transistor's instance letter and the name of its drain current, or a ProofError for another kit."""
    if kit.name not in PROBES:
        raise ProofError(f"the proof knows no transistor of kit {kit.name}; it knows those of {', '.join(sorted(PROBES))}")
    return PROBES[kit.name]


def printed_names(probe):
    """The names under which a deck prints a probe's gm and drain current: id for a MOSFET, ids for a PSP device."""
    return ("gm", "ids") if probe.startswith("@n.") else ("gm", "id")


def simulate(kit, text, work, probes):
    """Run a proof's deck in work, and read the gm and the drain current that it printed for each probe, the latter
    under the name id, with ngspice's version."""
    try:
        ngspice.run(kit, text, work)
        version = ngspice.version()
    except ngspice.SimulationError as error:
        raise ProofError(str(error)) from None
    printed = dict(re.findall(r"^(@\S+) = (\S+)\s*$", (work / "run.log").read_text(), re.M))
    values = {}
    for probe in probes:
        for name, printed_name in zip(("gm", "id"), printed_names(probe)):
            key = f"{probe}[{printed_name}]"
            values[f"{probe}[{name}]"] = number(printed.get(key), key, work)
    return values, version


def number(text, name, work):
    try:
        return ngspice.number(text, name, work)
    except ngspice.SimulationError as error:
        raise ProofError(str(error)) from None


def largest(residuals, points):
    """The residual of greatest magnitude and the input it lies at."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or residuals.shape != np.shape(points):
        raise ProofError("no residuals to judge")
    index = int(np.argmax(np.abs(residuals)))
    return float(residuals[index]), float(points[index])
