"""The Area section of the sizing study: an estimate of mul4q's area from its devices alone."""

from .study import StudyError, heading, row

AREA_LIMIT = 2500e-12


# The rules whose sum is the diffusion that a device's source or drain takes beyond its gate, with its contact. On
# SG13G2 that sum is 0.34 um, the end diffusion z1 that the kit's model subcircuit takes for a device drawn by default.
EXTENSION = {
    "sky130": ("sd_extension", "licon"),
    "sg13g2": ("licon_gate_space", "licon", "licon_diff_enclosure"),
}


def area_estimate(kit, instances):
    """Gate, diffusion and translinear well area in m^2, from the devices alone."""
    rules = kit.rules
    if kit.name not in EXTENSION:
        raise StudyError(f"there are no diffusion rules for the area of {kit.name}")
    extension = 2 * sum(rules[name] for name in EXTENSION[kit.name]) * 1e-9
    enclosure = 2 * rules["nwell_pdiff_enclosure"] * 1e-9
    translinear = [one for one in instances if one.name.startswith(("ml", "mc", "mpairp")) and one.unit.polarity == "pmos"]
    return {"gate": sum(one.unit.area for one in instances),
            "diffusion": sum(one.unit.w * (one.unit.l + extension) for one in instances),
            "wells": sum((one.unit.w + enclosure) * (one.unit.l + extension + enclosure) for one in translinear),
            "count": len(translinear)}


def area_section(kit, instances, design=None):
    area = area_estimate(kit, instances)
    pocket = design is None or design["loop_body"] != "substrate"
    lines = ["## Area", "",
             "An estimate from the devices alone: gate area, diffusion with its contacts, and the n-wells of the "
             f"translinear PMOS, each in its own well ({area['count']} wells). Spacing, "
             f"{'the isolated p-well, ' if pocket else ''}taps, wiring and the ring come on top. The table gives the block "
             "at two and at four times the diffusion.", ""]
    lines += heading(["part", "um^2"])
    lines += [row(["gate", f"{area['gate'] * 1e12:.0f}"]), row(["diffusion", f"{area['diffusion'] * 1e12:.0f}"]),
              row(["translinear PMOS wells", f"{area['wells'] * 1e12:.0f}"]),
              row(["two times the diffusion", f"{2 * area['diffusion'] * 1e12:.0f}"]),
              row(["four times the diffusion", f"{4 * area['diffusion'] * 1e12:.0f}"]), row(["limit", f"{AREA_LIMIT * 1e12:.0f}"])]
    return lines + [""]
