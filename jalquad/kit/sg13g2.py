import functools

from . import Corner, Device, Kit

LAYERS = {
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "licon": (6, 0),
    "psdm": (14, 0),
    "nwell": (31, 0),
    "tgo": (44, 0),
    "met1": (8, 0),
    "via": (19, 0),
    "met2": (10, 0),
    "via2": (29, 0),
    "met3": (30, 0),
    "boundary": (189, 4),
}

LABELS = {"met1": (8, 25), "met2": (10, 25), "met3": (30, 25)}

# Least widths, spacings and enclosures in nm, from the SG13G2 layout rules for thick-oxide devices.
RULES = {
    "diff_width": 150,
    "difftap_space": 210,
    "poly_width": 130,
    "poly_space": 180,
    "poly_endcap": 180,
    "poly_diff_space": 70,
    "licon": 160,
    "licon_space": 180,
    "licon_diff_enclosure": 70,
    "licon_poly_enclosure": 70,
    "poly_licon_diff_space": 140,
    "licon_gate_space": 110,
    "met1_width": 160,
    "met1_space": 180,
    "met1_licon_enclosure_end": 50,
    "met1_area": 90000,
    "via": 190,
    "via_space": 220,
    "via_enclosure": 10,
    "via_enclosure_end": 50,
    "met2_width": 200,
    "met2_space": 210,
    "via2": 190,
    "via2_space": 220,
    "met3_width": 200,
    "met3_space": 210,
    "metal_wide_width": 390,
    "metal_wide_space": 240,
    "implant_enclosure": 180,
    "implant_space": 180,
    "nwell_pdiff_enclosure": 620,
    "nwell_ndiff_space": 620,
    "nwell_ntap_enclosure": 620,
    "nwell_ptap_space": 620,
    "nwell_width": 620,
    "nwell_space": 1800,
    "tgo_enclosure": 270,
    "tgo_width": 860,
    "latchup_reach": 20000,
}

DEVICES = {
    "nmos": Device("sg13_hv_nmos", "n", 0.3e-6, 0.45e-6, 10e-6, 10e-6, "", "tgo", ""),
    "pmos": Device("sg13_hv_pmos", "p", 0.3e-6, 0.4e-6, 10e-6, 10e-6, "psdm", "tgo", "nwell"),
}

CORNERS = (
    Corner("tt", "tt", 3.3, 27),
    Corner("ss_hot", "ss", 2.97, 85, "wcs", "wcs"),
    Corner("ss_cold", "ss", 2.97, -40, "wcs", "wcs"),
    Corner("ff_cold", "ff", 3.63, -40, "bcs", "bcs"),
    Corner("ff_hot_low", "ff", 2.97, 85, "wcs", "wcs"),
    Corner("sf", "sf", 3.3, 27),
    Corner("fs", "fs", 3.3, 27),
)


@functools.cache
def kit():
    return Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        grid=5,
        layers=LAYERS,
        labels=LABELS,
        rules=RULES,
        devices=DEVICES,
        corners=CORNERS,
        vdd=3.3,
        output_level=0.60,
        model_library="libs.tech/ngspice/models/cornerMOShv.lib",
        model_sections=("mos_{process}", "mos_{process}_mismatch"),
        spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1",
                   "setcs sourcepath = ( $sourcepath {pdk}/libs.tech/ngspice/models )",
                   "osdi '{pdk}/libs.tech/ngspice/osdi/psp103.osdi'",
                   "osdi '{pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi'"),
        metals={"met1": "Metal1", "met2": "Metal2", "met3": "Metal3"},
        pcells="SG13_dev",
        length_suffix="u",
    )
