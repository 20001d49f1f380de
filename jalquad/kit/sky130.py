import functools

from . import Corner, Device, Kit

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Least widths, spacings and enclosures in nm, from the SKY130 periphery rules.
RULES = {
    "diff_width": 150,
    "difftap_space": 270,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "poly_diff_space": 75,
    "sd_extension": 250,
    "licon": 170,
    "licon_space": 170,
    "licon_diff_enclosure": 40,
    "licon_diff_enclosure_end": 60,
    "licon_tap_enclosure": 120,
    "licon_gate_space": 55,
    "licon_poly_enclosure": 50,
    "licon_poly_enclosure_end": 80,
    "poly_licon_diff_space": 190,
    "npc_enclosure": 100,
    "npc_width": 270,
    "li_width": 170,
    "li_space": 170,
    "li_licon_enclosure": 80,
    "mcon": 170,
    "mcon_space": 190,
    "met1_mcon_enclosure": 30,
    "met1_mcon_enclosure_end": 60,
    "met1_width": 140,
    "met1_space": 140,
    "met1_area": 83000,
    "via": 150,
    "via_space": 170,
    "via_enclosure": 55,
    "via_enclosure_end": 85,
    "met2_width": 140,
    "met2_space": 140,
    "via2": 200,
    "via2_space": 200,
    "met2_via2_enclosure": 40,
    "met2_via2_enclosure_end": 85,
    "met3_via2_enclosure": 65,
    "met3_width": 300,
    "met3_space": 300,
    "implant_enclosure": 125,
    "implant_width": 380,
    "implant_space": 380,
    "nwell_pdiff_enclosure": 180,
    "nwell_ndiff_space": 340,
    "nwell_width": 840,
    "nwell_space": 1270,
    "lvtn_enclosure": 180,
    "dnwell_width": 3000,
    "nwell_dnwell_outside": 400,
    "nwell_dnwell_inside": 1030,
    "dnwell_nwell_space": 4500,
    "ntap_nwell_enclosure": 180,
    "latchup_reach": 15000,
}

DEVICES = {
    "nmos": Device("sky130_fd_pr__nfet_01v8_lvt", "n", 0.42e-6, 0.35e-6, 100e-6, 20e-6, "nsdm", "lvtn", ""),
    "pmos": Device("sky130_fd_pr__pfet_01v8_lvt", "p", 0.42e-6, 0.35e-6, 100e-6, 20e-6, "psdm", "lvtn", "nwell"),
}

CORNERS = (
    Corner("tt", "tt", 1.8, 27),
    Corner("ss_hot", "ss", 1.71, 85, "high", "high"),
    Corner("ss_cold", "ss", 1.71, -40, "high", "high"),
    Corner("ff_cold", "ff", 1.89, -40, "low", "low"),
    Corner("ff_hot_low", "ff", 1.71, 85, "high", "high"),
    Corner("sf", "sf", 1.8, 27),
    Corner("fs", "fs", 1.8, 27),
)


@functools.cache
def kit():
    return Kit(
        name="sky130",
        pdk="sky130A",
        grid=5,
        layers=LAYERS,
        labels=LABELS,
        rules=RULES,
        devices=DEVICES,
        corners=CORNERS,
        vdd=1.8,
        output_level=0.30,
        model_library="libs.tech/combined/sky130.lib.spice",
        spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"),
        metals={"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"},
    )
