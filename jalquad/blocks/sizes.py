SQLOOP = {
    "sky130": {
        "ib": 10e-6,
        "wn": 0.5e-6, "ln": 0.35e-6, "wp": 3.2e-6, "lp": 0.35e-6,
        "w_mirror_n": 4e-6, "l_mirror_n": 2e-6, "units_mirror_n": 1,
        "w_mirror_p": 32e-6, "l_mirror_p": 2e-6, "units_mirror_p": 2,
        "w_level": 0.42e-6, "l_level": 1e-6,
    },
}
