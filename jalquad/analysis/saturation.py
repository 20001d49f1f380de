"""The Headroom section of the sizing study: each device group's least VDS - Vdsat, and the bias pair's sum at ss_cold."""

from .devices import at_current
from .study import IB, heading, row

HEADROOM = (
    ("bias sink at gp", ("msink",)), ("bias pair NMOS", ("mpairn",)), ("bias pair PMOS", ("mpairp",)),
    ("loop NMOS", ("ml1n", "ml2n", "ml3n", "ml4n")), ("L1 and L2 PMOS into iout", ("ml1p", "ml2p")),
    ("L3 and L4 PMOS into path B", ("ml3p", "ml4p")), ("conveyor NMOS", ("mcxn", "mcyn")), ("conveyor PMOS", ("mcxp", "mcyp")),
    ("copy PMOS legs", ("mkxp", "mkyp", "mhxp", "mhyp")), ("copy NMOS legs", ("mkxn", "mkyn", "mhxn", "mhyn")),
    ("path B input", ("mbin",)), ("path B cascode", ("mcas",)), ("path B output leg", ("mbout",)),
)


def margins(devices):
    """Each headroom group's least VDS - Vdsat over the points, from each point's device table."""
    found = {}
    for label, prefixes in HEADROOM:
        values = [abs(bias["vds"]) - abs(bias["vdsat"]) for point in devices for name, bias in point.items()
                  if name.startswith(prefixes)]
        if values:
            found[label] = min(values)
    return found


def gate_voltage(tables, role, corner, current, scale):
    """VGS of a device of the loop's length at current, from the 10 um device table scaled by width."""
    gate, _ = at_current(tables[f"{role}_{corner}"], current * 10e-6 / scale)
    return gate


def headroom_section(kit, op, tables, design, corners):
    lines = ["## Headroom", "",
             "Each entry is the least VDS - Vdsat of the group over Iout(0, 0) and the four points, in mV. A negative "
             "entry is a device in triode.", ""]
    groups = [label for label, _ in HEADROOM]
    lines += heading(["group", *corners])
    found = {corner: margins(op[corner]["devices"]) for corner in corners}
    for label in groups:
        if all(label in found[corner] for corner in corners):
            lines.append(row([label, *(f"{found[corner][label] * 1e3:+.0f}" for corner in corners)]))
    low = min(kit.corner(name).vdd for name in corners)
    starved = [name for name in corners if kit.corner(name).vdd == low]
    least = min(((found[name][label], label, name) for name in starved for label in groups if label in found[name]),
                key=lambda item: item[0])
    triode = [label for label in groups if any(found[name].get(label, 0.0) < 0 for name in starved)]
    lines += ["", f"At the low supply, VDD = {low:g} V at {listed(starved)}, the least entry is {least[1]} at {least[2]}, "
              f"{least[0] * 1e3:+.0f} mV. "
              + (f"{sentence(listed(triode))} {'is' if len(triode) == 1 else 'are'} in triode at one of those corners."
                 if triode else "No group is in triode at those corners.")]
    corner = kit.corner("ss_cold")
    unit_n, unit_p = design["loop_n"], design["loop_p"]
    nmos = gate_voltage(tables, "nmos", corner.name, IB, design["pair_units"] * unit_n[1])
    pmos = gate_voltage(tables, "pmos", corner.name, IB, design["pair_units"] * unit_p[1])
    predicted = corner.vdd - nmos - pmos
    cell = op["ss_cold"]["vgp"][0]
    lines += ["", "The bias pair's sum is VDD = VGS(N) + VSG(P) + V(GP). At ss_cold the device tables give "
              f"VGS(N) = {nmos:.3f} V and VSG(P) = {pmos:.3f} V at 10 uA, so V(GP) = {predicted:.3f} V, against "
              f"{cell:.3f} V in the full cell's operating point. The tables take the NMOS body on its source and VDS at "
              "0.6 V, where the pair's NMOS has VDS = VGS."]
    if design["loop_body"] == "substrate":
        source = op["ss_cold"]["vs"][0]
        lines[-1] += (f" The pair's NMOS has its body on the substrate, and its source s sits at {source:.3f} V, so its "
                      f"VGS of {corner.vdd - source:.3f} V in the cell is {corner.vdd - source - nmos:.3f} V above the "
                      "table's by the body effect.")
    return lines + [""]


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def sentence(text):
    return text[:1].upper() + text[1:]
