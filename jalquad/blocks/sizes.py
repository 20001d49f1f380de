# The SKY130 loop's PMOS is 20 um wide rather than the 17.5 um of its first sizes, because the crossings of the
# specification's ranges found the linear term at 0.896 with fs transistors at -40 C, below the row.
SQLOOP = {
    "sky130": {
        "ib": 10e-6,
        "wn": 2.74e-6, "ln": 1.92e-6, "nfingers": 1,
        "wp": 20e-6, "lp": 1.92e-6, "pfingers": 4,
        "w_sink": 24e-6, "l_sink": 4e-6, "units_sink": 1, "trim_sink": 1, "w_trim_sink": 1.45e-6,
        "body": "pocket",
    },
    "sg13g2": {
        "ib": 10e-6,
        "wn": 1.5e-6, "ln": 0.9e-6, "nfingers": 1,
        "wp": 9e-6, "lp": 0.9e-6, "pfingers": 2,
        "w_sink": 4e-6, "l_sink": 2e-6, "units_sink": 1, "trim_sink": 0, "w_trim_sink": 0.0,
        "body": "substrate",
    },
}

# mul4q's first design, whose layout was signed off before the redesign replaced it; the sizing study keeps its figures
# as its first column. Each device entry is one (polarity, W, L) unit in metres, and each count a number of such units.
FIRST = {
    "sky130": {
        "ib": 10e-6, "pair_units": 4, "loop_units": 2, "conveyor_units": 2, "input_scale": 0.7071,
        "loop_n": ("nmos", 1e-6, 2.8e-6), "loop_p": ("pmos", 7.8e-6, 2.8e-6), "loop_body": "pocket",
        "sink": ("nmos", 12e-6, 4e-6), "sink_units": 2, "sink_trim": ("nmos", 1.45e-6, 4e-6),
        "copy_p": ("pmos", 8e-6, 4e-6), "copy_n": ("nmos", 4e-6, 4e-6), "trim": 0.984,
        "path_b": ("nmos", 12e-6, 2e-6), "path_b_units": 2, "path_b_input": "tracking",
        "cascode": ("nmos", 4e-6, 0.5e-6), "cascode_units": 4,
        "replica_sink": ("nmos", 6e-6, 4e-6), "replica_source": ("pmos", 4e-6, 2e-6), "replica_units": 2,
        "offset_trim": ("nmos", 0.85e-6, 4e-6),
    },
}

# the finger counts of mul4q's unit pair, one a side, as the loop_n and loop_p units above are single fingers
MUL4Q_FINGERS = {"nfingers": 1, "pfingers": 1}

# mul4q's sizes, the redesign that the sizing study of mul4q on SKY130 chose from its attempts at the nominal rows and
# then at the offset. The entries mean what they mean in FIRST. L1 and L2 run at the full IB with the inputs unscaled,
# so that L2's input stays within twice its bias. The loop PMOS is 3.07 um wide rather than 3.02 um, which raises the
# loops' K mismatch delta and so the HD2 of every corner, bringing the THD with fs transistors at 1.71 V and -40 C within
# its row. The same delta lowers the gain at (-10, -10) uA, which at ss_cold stays within the gain row only up to about
# 3.07 um, so both rows hold there with little room.
MUL4Q = {
    "sky130": dict(
        FIRST["sky130"],
        loop_n=("nmos", 0.42e-6, 1.8e-6), loop_p=("pmos", 3.07e-6, 1.8e-6), loop_units=4, input_scale=1.0, trim=0.95,
        copy_p=("pmos", 2.5e-6, 0.5e-6), copy_n=("nmos", 1.5e-6, 0.5e-6),
        path_b=("nmos", 2e-6, 1e-6), cascode=("nmos", 2e-6, 0.35e-6),
    ),
}

# mul4q on SG13G2, the SKY130 redesign's structure at 3.3 V with sg13_hv_nmos and sg13_hv_pmos, sized on its schematic
# through signoff sim. The loop unit is a quarter of the SG13G2 squaring loop's pair, so that the bias pair of four units
# runs at that pair's density, and the loops' NMOS bodies are the substrate, as SG13G2 has no isolated p-well short of an
# n-buried layer. The NMOS copies at L 2 um take out the skew that their output conductance put between the gain at
# (+10, +10) and at (-10, -10) uA, and path B's cascode of 16 units meets the replica's density at the middle of its
# input's range, so that its input drain follows iout over that range. The copies run at ratio 1, without trim fingers,
# which centres the gain over the corners.
MUL4Q["sg13g2"] = {
    "ib": 10e-6, "pair_units": 4, "loop_units": 4, "conveyor_units": 2, "input_scale": 1.0, "trim": 1.0,
    "loop_n": ("nmos", 0.375e-6, 0.9e-6), "loop_p": ("pmos", 2.25e-6, 0.9e-6), "loop_body": "substrate",
    "sink": ("nmos", 8e-6, 2e-6), "sink_units": 2, "sink_trim": ("nmos", 1e-6, 2e-6),
    "copy_p": ("pmos", 2.5e-6, 0.5e-6), "copy_n": ("nmos", 1e-6, 2e-6), "copy_n_rows": 2,
    "path_b": ("nmos", 2e-6, 1e-6), "path_b_units": 2, "path_b_input": "tracking",
    "cascode": ("nmos", 2e-6, 0.5e-6), "cascode_units": 16,
    "replica_sink": ("nmos", 4e-6, 2e-6), "replica_source": ("pmos", 4e-6, 2e-6), "replica_units": 2,
    "offset_trim": ("nmos", 0.6e-6, 2e-6),
}

# mul4q's first sizes on SG13G2, from which the sizing study of mul4q on SG13G2 starts: the SKY130 redesign's copies and
# path B at SG13G2's lengths, whose NMOS copies skew the gain between (+10, +10) and (-10, -10) uA.
FIRST["sg13g2"] = dict(MUL4Q["sg13g2"], copy_n=("nmos", 1.5e-6, 0.5e-6), cascode_units=4, trim_fingers=2)

# mul4q's floor plan on each kit: the instances of each row from the bottom
FLOOR = {
    "sky130": (("conveyxp", "copyxp", "copyyp"), ("loop1p", "loop3p", "pairp", "loop4p", "loop2p", "conveyyp"),
               ("pathb_mirror", "pathb_cascode", "pathb_replica", "pathb_source", "bias_trim"), ("bias_array",),
               ("conveyxn", "loopsn", "conveyyn"), ("copyxn", "copyyn", "offsettrim")),
    "sg13g2": (("copyxp", "copyyp", "pathb_source"), ("loop1p", "loop3p", "pairp", "loop4p", "loop2p", "conveyyp"),
               ("pathb_mirror", "pathb_cascode", "pathb_replica"), ("conveyxp", "bias_array", "bias_trim"),
               ("conveyxn", "loopsn", "conveyyn", "offsettrim"), ("copyxn", "copyyn")),
}
