"""Decision 2 of the sizing study, path A: why it stays direct, from the supply grid and the node poles."""

from .supply import SUPPLY_LIMIT


def path_a_section(data, corners):
    grid = data["grid"]
    lowest = min(data["poles"]["tt"].items(), key=lambda item: item[1])
    worst_supply = max(max(grid[corner]) for corner in corners)
    return ["## Decision 2: path A", "",
            "Path A stays direct, as in the paper. Its own NMOS mirror would add about 20 uA at zero input and needs "
            f"positive copies of Y, while the direct cell already draws up to {worst_supply * 1e6:.1f} uA of the "
            f"{SUPPLY_LIMIT * 1e6:.0f} uA limit. A PMOS common-gate stage would have to match path B's NMOS mirror pole within "
            "25 % at all seven corners by added capacitance, which slows both paths. With path A direct, path B has one "
            f"pole more than path A, at the mirror's gate node b. At tt the lowest pole is {lowest[0]} at "
            f"{lowest[1] / 1e6:.0f} MHz, and b lies at {data['poles']['tt']['b'] / 1e6:.0f} MHz.", ""]
