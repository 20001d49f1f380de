"""The Area section of the sizing study: an estimate of mul4q's area from its devices alone."""

from .study import heading, row

AREA_LIMIT = 2500e-12


def area_estimate(kit, instances):
    """Gate, diffusion and translinear well area in m^2, from the devices alone."""
    rules = kit.rules
    extension = 2 * (rules["sd_extension"] + rules["licon"]) * 1e-9
    enclosure = 2 * rules["nwell_pdiff_enclosure"] * 1e-9
    translinear = [one for one in instances if one.name.startswith(("ml", "mc", "mpairp")) and one.unit.polarity == "pmos"]
    return {"gate": sum(one.unit.area for one in instances),
            "diffusion": sum(one.unit.w * (one.unit.l + extension) for one in instances),
            "wells": sum((one.unit.w + enclosure) * (one.unit.l + extension + enclosure) for one in translinear),
            "count": len(translinear)}


def area_section(kit, instances):
    area = area_estimate(kit, instances)
    lines = ["## Area", "",
             "An estimate from the devices alone: gate area, diffusion with its contacts, and the n-wells of the "
             f"translinear PMOS, each in its own well ({area['count']} wells). Spacing, the isolated p-well, taps, wiring "
             "and the ring come on top. The table gives the block at two and at four times the diffusion.", ""]
    lines += heading(["part", "um^2"])
    lines += [row(["gate", f"{area['gate'] * 1e12:.0f}"]), row(["diffusion", f"{area['diffusion'] * 1e12:.0f}"]),
              row(["translinear PMOS wells", f"{area['wells'] * 1e12:.0f}"]),
              row(["two times the diffusion", f"{2 * area['diffusion'] * 1e12:.0f}"]),
              row(["four times the diffusion", f"{4 * area['diffusion'] * 1e12:.0f}"]), row(["limit", f"{AREA_LIMIT * 1e12:.0f}"])]
    return lines + [""]
