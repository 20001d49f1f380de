"""The Bound table of the sizing study: the least gain and offset spread that the mirror constant allows each candidate structure."""

import dataclasses
import math

from . import bound
from .mismatch import group_of, shares
from .poles import BANDWIDTH_LIMIT
from .study import IB, POINTS, StudyError, heading, row
from .supply import SUPPLY_LIMIT

# The rows the verdicts hold: the offset row's |mean| + 3 sigma, and gain_mismatch taken at a nominal gain of exactly
# 1, so that 1 +- 3 sigma must stay within 0.8 to 1.2.
OFFSET_LIMIT = 1.0e-6
GAIN_WINDOW = 0.2

# The pole that a stage needs for a bandwidth B, by where it sits (plan, section Signal path):
# - in one path only, a single pole p leaves a zero, and the gain leaves the 3 dB window at 0.21 p at Iy = -10 uA (0.38 p
#   at Iy = +10 uA), so p must reach B / 0.21: path B's mirror beside a direct path A, an inverting copy stage, a path
#   A mirror that path B does not match;
# - two path mirrors matched within 25 % leave the window at 0.57 to 0.73 of the slower pole, so each must reach
#   B / 0.57;
# - a pole common to both paths moves the whole response. The chain in front of the loops holds two such poles, the
#   input node and the copy diode; at twice the band each takes 0.97 dB at the band, both together 1.9 dB of the
#   3 dB window, which leaves the rest to the loops' source nodes and the paths.
POLE_RULES = {
    "one path": (1 / 0.21, "in one path only: a single pole leaves the window at 0.21 p (Iy = -10 uA)"),
    "matched paths": (1 / 0.57, "one of two path mirrors matched within 25 %: the window ends at 0.57 of the slower"),
    "common": (2.0, "common to both paths, one of two poles there: 0.97 dB each at the band"),
}

# The fold's fixed source, as in the third review's check (finding 35), above N3 + N4 = 31.25 uA at (-10, -10).
FOLD_CURRENT = 35e-6

# The sigma that the third review budgeted for a fixed pair, 0.3 uA at 3 sigma (finding 37).
FOLD_PAIR_SIGMA = 0.1e-6

# A carried current below this, in amperes, is a cancellation of (4) and no current, so no present share can be
# scaled by it.
NO_CURRENT = 1e-12

ZERO = (0.0, 0.0)
AT = (ZERO,) + POINTS


class BoundTableError(StudyError):
    """A bound table that cannot be built as asked: the sizing study reports it as one of its own errors."""


def required_pole(rule, band):
    """The pole that a stage placed by rule needs for the bandwidth band, both in Hz."""
    if rule not in POLE_RULES:
        raise BoundTableError(f"no pole rule {rule!r}; the rules are {', '.join(POLE_RULES)}")
    if isinstance(band, bool) or not isinstance(band, (int, float)) or not math.isfinite(band) or band <= 0:
        raise BoundTableError(f"a band of {band!r} Hz is no positive number")
    return POLE_RULES[rule][0] * band


# law (4) at a loop or conveyor scale s: the PMOS current for an input u into the source node, and its slope
def law(u, scale):
    return u * u / (16 * scale * IB) + scale * IB + u / 2


def law_slope(u, scale):
    return 0.5 + u / (8 * scale * IB)


@dataclasses.dataclass(frozen=True)
class Loop:
    """A squaring loop at a scale, fed coefficient times each operand, whose PMOS ("p") or NMOS ("n") current reaches
    iout times weight."""
    name: str
    scale: float
    inputs: tuple
    drain: str
    weight: float

    def input(self, x, y):
        return sum(coefficient * (x if operand == "x" else y) for operand, coefficient in self.inputs)

    def current(self, x, y):
        u = self.input(x, y)
        return law(u, self.scale) - (u if self.drain == "n" else 0.0)

    def slope(self, x, y):
        return law_slope(self.input(x, y), self.scale) - (1.0 if self.drain == "n" else 0.0)


@dataclasses.dataclass(frozen=True)
class Delivery:
    """ratio times one of an operand's conveyor currents, P (its PMOS) or Q = P - I (its NMOS), added with sign into a
    loop's source node."""
    operand: str
    kind: str
    ratio: float
    sign: int
    loop: str


@dataclasses.dataclass(frozen=True)
class Stage:
    """A mirror that carries a loop's terms: a diode and its legs at ratios to it.

    Each leg is ("path", loop names), an output into iout that carries those loops' currents, or ("copy", deliveries),
    a copy into loops' source nodes. current gives the diode's current from (4) at (x, y). A stage of the present
    structure names its instances by role in measured; a stage of another candidate names in resembles the present part
    whose measured share per unit threshold sigma it takes, and in gm_id_of the present stage whose diode's gm/ID it
    takes."""
    name: str
    polarity: str
    rule: str
    ratios: tuple
    current: object
    legs: tuple
    measured: dict = None
    resembles: dict = None
    gm_id_of: str = None

    def roles(self):
        return ["diode"] + [f"leg {index + 1}" for index in range(len(self.legs))]


@dataclasses.dataclass(frozen=True)
class Kept:
    """A row not bound by a pole, at its present share: a study group, a present part scaled to a current, or a term
    that this code cannot compute."""
    name: str
    group: str = None
    part: str = None
    scale: float = None
    note: str = ""


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    title: str
    loops: tuple
    stages: tuple
    kept: tuple
    supply: object
    text: str
    supply_complete: bool = True


def design_scales(design):
    """L1 and L2's scale a, L3 and L4's scale h, the conveyors' scale c, the copy ratio r and path B's ratio m."""
    pair, full = design["pair_units"], design["loop_units"]
    return {"a": full / pair, "h": (full // 2) / pair, "c": design["conveyor_units"] / pair,
            "r": design["input_scale"] * design["trim"], "m": 2}


def conveyor(kind, operand, x, y, scales):
    """An operand's conveyor current: P, its PMOS, or Q = P - I, its NMOS, from (4) at the conveyors' scale."""
    current = x if operand == "x" else y
    p = law(current, scales["c"])
    return p if kind == "P" else p - current


def iout(candidate, x, y):
    return sum(loop.weight * loop.current(x, y) for loop in candidate.loops)


def copies_check(candidate, scales):
    """The copy stages' deliveries into each loop must add up to the loop's input, at zero input and at each point."""
    loops = {loop.name: loop for loop in candidate.loops}
    for x, y in AT:
        found = {name: 0.0 for name in loops}
        for stage in candidate.stages:
            if not stage.name.startswith("copies"):
                continue
            for _, deliveries in stage.legs:
                for d in deliveries:
                    found[d.loop] += d.sign * d.ratio * conveyor(d.kind, d.operand, x, y, scales)
        for name, loop in loops.items():
            if abs(found[name] - loop.input(x, y)) > 1e-9 * IB:
                raise BoundTableError(f"{candidate.title}: the copies give {name} {found[name] * 1e6:+.4f} uA at "
                                      f"({x * 1e6:+.0f}, {y * 1e6:+.0f}), where its input is {loop.input(x, y) * 1e6:+.4f} uA")


def product_check(candidate, scales):
    """Iout from (4) at the four points, less its value at zero input, must be r^2 Ix Iy / (8 a IB)."""
    base = iout(candidate, *ZERO)
    for x, y in POINTS:
        expected = scales["r"] ** 2 * x * y / (8 * scales["a"] * IB)
        found = iout(candidate, x, y) - base
        if abs(found - expected) > 1e-9 * abs(expected):
            raise BoundTableError(f"{candidate.title} gives {found * 1e6:+.4f} uA at ({x * 1e6:+.0f}, {y * 1e6:+.0f}) "
                                  f"from (4), not the product {expected * 1e6:+.4f} uA")
    if abs(base) > 1e-9 * IB:
        raise BoundTableError(f"{candidate.title} gives {base * 1e6:+.4f} uA at zero input from (4)")


def carried(candidate, stage, role, x, y, scales):
    """What a ratio error of one of the stage's parts, as a fraction, moves Iout by, per unit of that fraction: the
    current its legs carry into iout, through the loops' slopes for a copy. A diode's error moves all its legs the
    other way."""
    loops = {loop.name: loop for loop in candidate.loops}

    def leg(kind, what):
        if kind == "path":
            return sum(loops[name].weight * loops[name].current(x, y) for name in what)
        return sum(loops[d.loop].weight * loops[d.loop].slope(x, y) * d.sign * d.ratio
                   * conveyor(d.kind, d.operand, x, y, scales) for d in what)

    if role == "diode":
        return -sum(leg(kind, what) for kind, what in stage.legs)
    kind, what = stage.legs[int(role.split()[1]) - 1]
    return leg(kind, what)


def candidates(design, replica_current):
    """The three structures at the design's scales, each with its stages, its kept rows and its supply at (x, y)."""
    s = design_scales(design)
    a, h, c, r, m = s["a"], s["h"], s["c"], s["r"], s["m"]

    def conv(kind, operand):
        return lambda x, y: conveyor(kind, operand, x, y, s)

    def scaled(ratio, function):
        return lambda x, y: ratio * function(x, y)

    base_kept = (Kept("L1", group="L1"), Kept("L2", group="L2"), Kept("L3", group="L3"), Kept("L4", group="L4"),
                 Kept("bias pair", group="bias pair"), Kept("bias sink", group="bias sink"),
                 Kept("conveyors", group="conveyors"))

    def bias(x, y):
        return IB + conveyor("Q", "x", x, y, s) + conveyor("Q", "y", x, y, s)

    # 1: path A direct, path B a ratio-m NMOS mirror
    present_loops = (Loop("L1", a, (), "p", 1), Loop("L2", a, (("x", -r), ("y", -r)), "p", 1),
                     Loop("L3", h, (("x", -r / 2),), "p", -m), Loop("L4", h, (("y", -r / 2),), "p", -m))
    path_b = Stage("path B mirror", "nmos", "one path", (m,),
                   lambda x, y: present_loops[2].current(x, y) + present_loops[3].current(x, y),
                   (("path", ("L3", "L4")),), measured={"diode": ("mbin",), "leg 1": ("mbout",)})

    def copies(operand, polarity, to_a, to_b, rule="common", ratios=(r, r / 2), resembles=None):
        kind, sign = ("Q", 1) if polarity == "pmos" else ("P", -1)
        name = f"copies of {operand.upper()}, {polarity.upper()}"
        prefixes = None
        if resembles is None:
            letter = polarity[0]
            prefixes = {"diode": (f"md{operand}{letter}", f"mt{operand}{letter}"), "leg 1": (f"mk{operand}{letter}",),
                        "leg 2": (f"mh{operand}{letter}",)}
        legs = tuple(("copy", (Delivery(operand, kind, ratio, sign * turn, loop),)) for ratio, (loop, turn) in
                     zip(ratios, (to_a, to_b)))
        return Stage(name, polarity, rule, ratios, conv(kind, operand), legs, measured=prefixes,
                     resembles=resembles, gm_id_of=None if resembles is None else name)

    present_copies = tuple(copies(o, p, ("L2", 1), (f"L{3 if o == 'x' else 4}", 1)) for o in "xy" for p in ("pmos", "nmos"))

    def present_supply(x, y):
        loops = sum(loop.current(x, y) - loop.input(x, y) for loop in present_loops)
        legs = 1.5 * r * (conveyor("Q", "x", x, y, s) + conveyor("Q", "y", x, y, s))
        return bias(x, y) + legs + loops + replica_current

    present = Candidate(
        "present", "1: path A direct, path B a ratio-2 NMOS mirror", present_loops, (path_b,) + present_copies,
        base_kept + (Kept("path B cascode and replica", group="path B cascode and replica",
                          note="the drain-voltage term of path B's input, held by the cascode; fixed replica source and sink"),),
        present_supply,
        f"L1 and L2 at scale {a:g} source into iout; L3 and L4 at scale {h:g} feed path B's NMOS mirror of ratio {m}, "
        f"whose input is {2 * h * IB * 1e6:g} uA at zero input. The copies of each operand leave one diode at ratio "
        f"{r:g} into L2 and {r / 2:g} into L3 or L4.")

    def present_part(stage_name, role):
        return f"{stage_name}/{role}"

    # 2: path A through its own NMOS mirror, path B a PMOS mirror from the L3 and L4 NMOS drains; the inputs become
    # u2 = r (Ix - Iy), u3 = -r Ix / 2 and u4 = +r Iy / 2, so X's copy into L2 and Y's copy into L4 are positive, each
    # through an inverting stage of two mirrors in one path
    loops2 = (Loop("L1", a, (), "p", -1), Loop("L2", a, (("x", r), ("y", -r)), "p", -1),
              Loop("L3", h, (("x", -r / 2),), "n", m), Loop("L4", h, (("y", r / 2),), "n", m))
    path_a2 = Stage("path A mirror", "nmos", "matched paths", (1,),
                    lambda x, y: loops2[0].current(x, y) + loops2[1].current(x, y), (("path", ("L1", "L2")),),
                    resembles={"diode": present_part("path B mirror", "diode"), "leg 1": present_part("path B mirror", "leg 1")},
                    gm_id_of="path B mirror")
    path_b2 = Stage("path B mirror", "pmos", "matched paths", (m,),
                    lambda x, y: loops2[2].current(x, y) + loops2[3].current(x, y), (("path", ("L3", "L4")),),
                    resembles={"diode": present_part("path B mirror", "diode"), "leg 1": present_part("path B mirror", "leg 1")},
                    gm_id_of="copies of X, PMOS")

    def same(stage):
        return {role: present_part(stage, role) for role in ("diode", "leg 1", "leg 2")}

    # the copies keep their diodes and legs; X's ratio-r leg and Y's ratio-r/2 leg now feed an inverting stage
    copies2 = (copies("x", "pmos", ("L2", -1), ("L3", 1), resembles=same("copies of X, PMOS")),
               copies("x", "nmos", ("L2", -1), ("L3", 1), resembles=same("copies of X, NMOS")),
               copies("y", "pmos", ("L2", 1), ("L4", -1), resembles=same("copies of Y, PMOS")),
               copies("y", "nmos", ("L2", 1), ("L4", -1), resembles=same("copies of Y, NMOS")))

    def inverting(operand, polarity, ratio, loop, copy_leg):
        # the stage relays the copy leg of the other polarity: a PMOS stage sources ratio P, which an NMOS copy leg
        # sinks from its diode, and an NMOS stage sinks ratio Q, which a PMOS copy leg sources into its diode
        kind, sign, relayed = ("P", 1, "NMOS") if polarity == "pmos" else ("Q", -1, "PMOS")
        part = present_part(f"copies of {operand.upper()}, {relayed}", copy_leg)
        return Stage(f"inverting stage of {operand.upper()} into {loop}, {polarity.upper()}", polarity, "one path", (1,),
                     scaled(ratio, conv(kind, operand)), (("copy", (Delivery(operand, kind, ratio, sign, loop),)),),
                     resembles={"diode": part, "leg 1": part}, gm_id_of=f"copies of {operand.upper()}, {polarity.upper()}")

    inverting2 = (inverting("x", "pmos", r, "L2", "leg 1"), inverting("x", "nmos", r, "L2", "leg 1"),
                  inverting("y", "pmos", r / 2, "L4", "leg 2"), inverting("y", "nmos", r / 2, "L4", "leg 2"))

    def supply2(x, y):
        loops = sum(loop.current(x, y) - loop.input(x, y) * (loop.drain == "p") for loop in loops2)
        legs = 1.5 * r * (conveyor("Q", "x", x, y, s) + conveyor("Q", "y", x, y, s))
        turned = 2 * (r * conveyor("P", "x", x, y, s) + r / 2 * conveyor("P", "y", x, y, s))
        path = m * (loops2[2].current(x, y) + loops2[3].current(x, y))
        return bias(x, y) + legs + turned + loops + path + 2 * replica_current

    both = Candidate(
        "both", "2: both paths through equal mirrors", loops2, (path_a2, path_b2) + copies2 + inverting2,
        base_kept + (Kept("path A mirror's cascode and replica", group="path B cascode and replica",
                          note="as path B's cascode and replica in the present structure"),
                     Kept("path B mirror's level-shifted input and replica", group="path B cascode and replica",
                          note="as path B's cascode and replica in the present structure")),
        supply2,
        f"L1 and L2 at scale {a:g} feed an NMOS mirror of ratio 1 that sinks from iout ({2 * a * IB * 1e6:g} uA at zero "
        f"input); L3 and L4 at scale {h:g} are taken at their NMOS drains into a PMOS mirror of ratio {m} that sources "
        "into iout. The inputs become u2 = r (Ix - Iy), u3 = -r Ix / 2 and u4 = +r Iy / 2, so each operand needs one "
        "positive copy, X's into L2 and Y's into L4 (the plan names Y's only), each through an inverting stage of two "
        "mirrors in one path. Path B's mirror needs a level-shifted input (finding 19), path A's a tracking input as "
        "path B has now; each is counted as path B's cascode and replica now, and the supply counts the replica's "
        "current twice.")

    # 3: the fold: L3 and L4 at full scale fed +r Ix and +r Iy, taken at their NMOS drains through a PMOS common gate
    # with a fixed source and sink; the positive copies into L3 and L4 pass an inverting stage in path B only
    loops3 = (Loop("L1", a, (), "p", 1), Loop("L2", a, (("x", -r), ("y", -r)), "p", 1),
              Loop("L3", a, (("x", r),), "n", -1), Loop("L4", a, (("y", r),), "n", -1))
    copies3 = (copies("x", "pmos", ("L2", 1), ("L3", -1), ratios=(r, r), resembles=same("copies of X, PMOS")),
               copies("x", "nmos", ("L2", 1), ("L3", -1), ratios=(r, r), resembles=same("copies of X, NMOS")),
               copies("y", "pmos", ("L2", 1), ("L4", -1), ratios=(r, r), resembles=same("copies of Y, PMOS")),
               copies("y", "nmos", ("L2", 1), ("L4", -1), ratios=(r, r), resembles=same("copies of Y, NMOS")))
    inverting3 = (inverting("x", "pmos", r, "L3", "leg 2"), inverting("x", "nmos", r, "L3", "leg 2"),
                  inverting("y", "pmos", r, "L4", "leg 2"), inverting("y", "nmos", r, "L4", "leg 2"))

    def supply3(x, y):
        loops = sum(loop.current(x, y) - loop.input(x, y) for loop in loops3[:2])
        legs = 2 * r * (conveyor("Q", "x", x, y, s) + conveyor("Q", "y", x, y, s))
        turned = 2 * r * (conveyor("P", "x", x, y, s) + conveyor("P", "y", x, y, s))
        return bias(x, y) + legs + turned + loops + FOLD_CURRENT

    fold = Candidate(
        "fold", "3: L3 and L4 folded through a PMOS common gate", loops3, copies3 + inverting3,
        base_kept + (Kept("fold source and sink", part="replica source and sink", scale=FOLD_CURRENT,
                          note=f"the present replica source and sink scaled to {FOLD_CURRENT * 1e6:g} uA"),
                     Kept("drain-voltage terms at the fold node and the L1 and L2 drains",
                          note="not computed: it needs a fold schematic; finding 35 found Iout(0, 0) moved by +0.29 to "
                               "+0.38 uA and the gain at (-10, -10) by +0.07 to +0.42 over five corners")),
        supply3,
        f"L1 and L2 at scale {a:g} source into iout as now; L3 and L4 at scale {a:g} (finding 33) are fed +r Ix and "
        f"+r Iy and taken at their NMOS drains, which draw N3 + N4 from a fold node fed by a fixed "
        f"{FOLD_CURRENT * 1e6:g} uA source; a PMOS common gate passes the rest to iout, where a fixed sink of the same "
        "current takes it out. L2 and L3 take opposite signs of each operand, so the copies into L3 and L4 pass an "
        "inverting stage of two mirrors in path B only (finding 36). Its loops keep the present loops' shares, L3 and L4 "
        "those of the half-scale loops. The fold's supply counts its source but not the bias of its common gate or of "
        "the L1 and L2 drain replica.", supply_complete=False)
    return (present, both, fold)


# -- measured quantities of the present structure


def part_figures(op_tt, instances, sens_tt, slopes, prefixes, label):
    """A part's share of the offset and of the four gain ratios, its threshold sigma weighted by gm, its gm/ID, its
    current at zero input and its gate area, from the study's sensitivities and operating point at tt."""
    chosen = [one for one in instances if one.name.startswith(tuple(prefixes))]
    if not chosen:
        raise BoundTableError(f"no instance of the design is {label} (prefixes {', '.join(prefixes)})")
    devices = op_tt[0]
    missing = [one.name for one in chosen if one.name not in devices]
    if missing:
        raise BoundTableError(f"the operating point holds no bias of {', '.join(missing[:3])}")
    offset, gain = shares(sens_tt, chosen, slopes)
    gm = sum(devices[one.name]["gm"] for one in chosen)
    current = sum(abs(devices[one.name]["id"]) for one in chosen)
    if gm <= 0 or current <= 0:
        raise BoundTableError(f"{label} is off at zero input (gm {gm:g} S, id {current:g} A)")
    weighted = math.sqrt(sum((devices[one.name]["gm"] * slopes[one.unit.polarity]) ** 2 / one.unit.area for one in chosen))
    return {"instances": [one.name for one in chosen], "offset": math.sqrt(sum(v ** 2 for v in offset.values())),
            "gain": [math.sqrt(sum(values[i] ** 2 for values in gain.values())) for i in range(len(POINTS))],
            "sigma_vt": weighted / gm, "gm_id": gm / current, "current": current,
            "area": sum(one.unit.area for one in chosen)}


def measure(design, op, instances, sens, slopes, reference=None):
    """The present structure's parts and groups at tt, each share checked against the study's group shares.

    A stage or group that the design does not have, or an instance that belongs to neither a part nor a kept group,
    raises: the table must count every stage."""
    present = reference or candidates(design, 0.0)[0]
    op_tt, sens_tt = op["tt"]["devices"], sens["tt"]
    offset, gain = shares(sens_tt, instances, slopes)
    parts = {}
    for stage in present.stages:
        for role in stage.roles():
            parts[f"{stage.name}/{role}"] = part_figures(op_tt, instances, sens_tt, slopes, stage.measured[role],
                                                         f"{stage.name}, {role}")
    parts["replica source and sink"] = part_figures(op_tt, instances, sens_tt, slopes, ("mrs",), "the replica source and sink")
    groups = {}
    for kept in present.kept:
        if kept.group not in offset:
            raise BoundTableError(f"the study's shares hold no group {kept.group!r}; they hold {', '.join(offset)}")
        chosen = [one for one in instances if group_of(one.name) == kept.group]
        groups[kept.group] = {"offset": offset[kept.group], "gain": list(gain[kept.group]),
                              "area": sum(one.unit.area for one in chosen)}
    counted = {name for key, part in parts.items() if key != "replica source and sink" for name in part["instances"]}
    counted |= {one.name for one in instances if group_of(one.name) in groups}
    if left := [one.name for one in instances if one.name not in counted]:
        raise BoundTableError(f"{', '.join(left[:4])} belong to no stage and no kept group of the bound table")
    # the parts and kept groups must add up to the study's own total, in quadrature
    parts_offset = sum(parts[key]["offset"] ** 2 for key in parts if key != "replica source and sink")
    study_total = sum(value ** 2 for value in offset.values())
    if abs(parts_offset + sum(g["offset"] ** 2 for g in groups.values()) - study_total) > 1e-6 * study_total:
        raise BoundTableError("the bound table's parts do not add up to the study's offset shares")
    replica = sum(abs(op_tt[0][one.name]["id"]) for one in instances if one.name.startswith(("mrsd", "mrsl")))
    branch = sum(abs(op_tt[0][one.name]["id"]) for one in instances if one.name.startswith("mrsl"))
    return {"parts": parts, "groups": groups, "replica_current": replica, "replica_branch": branch,
            "mean": op["tt"]["iout"][0], "idd": op["tt"]["idd"][len(POINTS)]}


# -- the bound


def hand_ratios(part, present, stage, role, scales):
    """A present part's measured share per unit ratio error over the current it carries into iout from (4): at zero
    input for the offset, and at the point where its carried current changes most for the gain, with that point. A
    ratio near 1 is the hand rule; below 1 the part's threshold moves its current less at a point than at zero input,
    as the plan's prototype found for path B's mirror."""
    carried_at = [carried(present, stage, role, x, y, scales) for x, y in AT]
    unit = part["gm_id"] * part["sigma_vt"]
    offset = part["offset"] / unit / abs(carried_at[0]) if abs(carried_at[0]) > NO_CURRENT else None
    changes = [abs(value - carried_at[0]) for value in carried_at[1:]]
    best = max(range(len(POINTS)), key=lambda i: changes[i])
    x, y = POINTS[best]
    gain = part["gain"][best] / unit / (changes[best] * 8 * IB / abs(x * y)) if changes[best] > NO_CURRENT else None
    return {"offset": offset, "gain": gain, "point": best}


def per_error(candidate, stage, role, measured, scales, reference):
    """The part's share of the offset and of the four gain ratios per unit of its ratio error, as a fraction: in A
    for the offset, and as a gain ratio for the gain.

    A present part's is its measured share over its own ratio sigma, gm/ID times its threshold sigma. Another
    candidate's part takes the present part it resembles, scaled by the current each carries into iout: at zero input
    for the offset, and its change from zero input at each point for the gain, calibrated at the point where the
    present part's change is greatest. Where the present part carries no current, the hand rule stands: the share per
    unit ratio error is the current carried."""
    if stage.measured is not None:
        part = measured["parts"][f"{stage.name}/{role}"]
        unit = part["gm_id"] * part["sigma_vt"]
        return [part["offset"] / unit] + [value / unit for value in part["gain"]]
    key = stage.resembles[role]
    if key not in measured["parts"]:
        raise BoundTableError(f"{stage.name} resembles {key}, which the measured parts do not hold")
    ref_name, ref_role = key.split("/")
    ref_stage = next((one for one in reference.stages if one.name == ref_name), None)
    if ref_stage is None:
        raise BoundTableError(f"{stage.name} resembles {key}, which is no stage of the present structure")
    ratios = hand_ratios(measured["parts"][key], reference, ref_stage, ref_role, scales)
    new = [carried(candidate, stage, role, x, y, scales) for x, y in AT]
    offset = abs(new[0]) * (1.0 if ratios["offset"] is None else ratios["offset"])
    factor = 1.0 if ratios["gain"] is None else ratios["gain"]
    return [offset] + [factor * abs(value - new[0]) * 8 * IB / abs(x * y) for value, (x, y) in zip(new[1:], POINTS)]


def stage_bound(candidate, stage, measured, kn, slopes, band, scales, reference):
    """The stage at the least sigma that the bound allows at the pole its rule needs for the band."""
    pole = required_pole(stage.rule, band)
    if stage.measured is not None:
        diode = measured["parts"][f"{stage.name}/diode"]
        gm_id, current = diode["gm_id"], diode["current"]
    else:
        gm_id = measured["parts"][f"{stage.gm_id_of}/diode"]["gm_id"]
        current = stage.current(*ZERO)
    if stage.polarity not in kn:
        raise BoundTableError(f"no constant Kn for the {stage.polarity} of {stage.name}")
    least = bound.least_sigma(kn[stage.polarity], pole, gm_id, current, bound.geometry(stage.ratios, 0))
    # at the bound's proportions, areas in the ratio of the currents, the leg's ratio sigma splits into the diode's
    # part and the leg's, and each part's share scales by its own
    diode = least / math.sqrt(1 + 1 / stage.ratios[0])
    errors = {"diode": diode, **{f"leg {i + 1}": diode / math.sqrt(ratio) for i, ratio in enumerate(stage.ratios)}}
    total = [0.0] * (1 + len(POINTS))
    for role in stage.roles():
        values = per_error(candidate, stage, role, measured, scales, reference)
        total = [t + (v * errors[role]) ** 2 for t, v in zip(total, values)]
    diode_vt = diode / gm_id
    present = None
    if stage.measured is not None:
        parts = measured["parts"]
        present = math.hypot(parts[f"{stage.name}/diode"]["gm_id"] * parts[f"{stage.name}/diode"]["sigma_vt"],
                             parts[f"{stage.name}/leg 1"]["gm_id"] * parts[f"{stage.name}/leg 1"]["sigma_vt"])
    area = (slopes[stage.polarity] / diode_vt) ** 2 * (1 + sum(stage.ratios))
    return {"name": stage.name, "polarity": stage.polarity, "rule": stage.rule, "ratios": list(stage.ratios),
            "current": current, "gm_id": gm_id, "present_sigma": present, "pole": pole, "least_sigma": least,
            "offset": math.sqrt(total[0]), "gain": [math.sqrt(value) for value in total[1:]], "area": area,
            "resembles": None if stage.resembles is None else stage.resembles["diode"].split("/")[0],
            "gm_id_of": stage.gm_id_of}


def kept_row(kept, measured):
    if kept.group is not None:
        group = measured["groups"].get(kept.group)
        if group is None:
            raise BoundTableError(f"the measured groups hold no {kept.group!r}")
        return {"name": kept.name, "offset": group["offset"], "gain": list(group["gain"]), "area": group["area"],
                "note": kept.note or "kept at its present share"}
    if kept.part is not None:
        part = measured["parts"].get(kept.part)
        if part is None:
            raise BoundTableError(f"the measured parts hold no {kept.part!r}")
        # every device widened to the new current at the same gm/ID: the share per unit sigma grows with the current
        # and the threshold sigma falls with the square root of the area
        factor = kept.scale / measured["replica_branch"]
        offset = part["offset"] * math.sqrt(factor)
        # the pair is bound by no pole, so its share falls as the root of its area: the area that holds it to the
        # review's 0.3 uA at 3 sigma (finding 37)
        held = part["area"] * factor * (offset / FOLD_PAIR_SIGMA) ** 2
        return {"name": kept.name, "offset": offset, "gain": [value * math.sqrt(factor) for value in part["gain"]],
                "area": part["area"] * factor,
                "note": f"{kept.note}; {held * 1e12:.0f} um^2 would hold it to {FOLD_PAIR_SIGMA * 1e6:g} uA sigma"}
    return {"name": kept.name, "offset": None, "gain": None, "area": None, "note": kept.note}


def totals(rows, mean):
    """Root sum of squares of the rows that were computed, and whether every row was."""
    computed = [one for one in rows if one["offset"] is not None]
    complete = len(computed) == len(rows)
    sigma = math.sqrt(sum(one["offset"] ** 2 for one in computed))
    gain = [3 * math.sqrt(sum(one["gain"][i] ** 2 for one in computed)) for i in range(len(POINTS))]
    return {"offset": abs(mean) + 3 * sigma, "sigma": sigma, "gain": gain, "complete": complete,
            "area": sum(one["area"] for one in computed)}


def verdict(meets, complete):
    """meets or misses; a figure that leaves out a term it cannot compute may miss but never meet."""
    if not meets:
        return "misses" if complete else "misses, and more with the terms not computed"
    return "meets" if complete else "not decided: terms not computed"


def evaluate(design, measured, kn, slopes, bands):
    """Each candidate's rows, totals and verdicts at each band in Hz."""
    scales = design_scales(design)
    structures = candidates(design, measured["replica_current"])
    reference = structures[0]
    found = []
    for candidate in structures:
        copies_check(candidate, scales)
        product_check(candidate, scales)
        at = []
        for band in bands:
            stages = [stage_bound(candidate, stage, measured, kn, slopes, band, scales, reference) for stage in candidate.stages]
            kept = [kept_row(one, measured) for one in candidate.kept]
            summary = totals(stages + kept, measured["mean"])
            summary["bound_area"] = sum(one["area"] for one in stages)
            at.append({"band": band, "stages": stages, "kept": kept, **summary})
        supply = candidate.supply(*POINTS[-1])
        complete_supply = candidate.supply_complete
        for one in at:
            one["verdicts"] = {
                "gain_mismatch": [verdict(value <= GAIN_WINDOW, one["complete"]) for value in one["gain"]],
                "offset": verdict(one["offset"] <= OFFSET_LIMIT, one["complete"]),
                "supply_current": verdict(supply <= SUPPLY_LIMIT, complete_supply)}
        found.append({"name": candidate.name, "title": candidate.title, "text": candidate.text, "supply": supply,
                      "supply_complete": complete_supply, "supply_zero": candidate.supply(*ZERO), "at": at})
    return found


def rank(figures):
    """The best (least) and worst (greatest) of {name: (figure, complete)}, each None where the figures leave it open.

    A figure that leaves out terms is a lower bound of its value. The least figure is the best only if it is complete,
    for then every other value lies at or above it; the greatest is the worst only if every other figure is complete,
    for an open one might rise above it."""
    if not figures:
        raise BoundTableError("nothing to rank")
    names = sorted(figures, key=lambda name: (figures[name][0], name))
    least, greatest = names[0], names[-1]
    best = least if figures[least][1] else None
    worst = greatest if all(figures[name][1] for name in names if name != greatest) else None
    return best, worst


def bound_data(kit, design, op, instances, sens, slopes, reached_hz, kn=None):
    """Everything the section needs, as plain numbers: the present structure's measured parts, the kit's constants
    (from doc/bound.toml unless kn gives them by polarity) and each candidate at 50 MHz and at the bandwidth the
    design reaches."""
    measured = measure(design, op, instances, sens, slopes)
    if kn is None:
        try:
            kn = {polarity: bound.constant(kit.name, polarity) for polarity in ("nmos", "pmos")}
        except bound.BoundError as error:
            raise BoundTableError(f"the bound table needs the mirror constants: {error}") from None
    bands = (BANDWIDTH_LIMIT, float(reached_hz))
    return {"kit": kit.name, "kn": kn, "slopes": dict(slopes), "bands": list(bands), "measured": measured,
            "scales": design_scales(design), "hand": hand_table(design, measured),
            "candidates": evaluate(design, measured, kn, slopes, bands)}


def hand_table(design, measured):
    """Each present part's measured share over the hand rule's, for the offset and the gain."""
    scales = design_scales(design)
    present = candidates(design, measured["replica_current"])[0]
    return {f"{stage.name}/{role}": hand_ratios(measured["parts"][f"{stage.name}/{role}"], present, stage, role, scales)
            for stage in present.stages for role in stage.roles()}


# -- the document


def percent(value):
    return f"{value * 100:.2f}"


def micro(value):
    return "not computed" if value is None else f"{value * 1e6:.3f}"


def section_rules(data):
    lines = heading(["where the stage sits", "required pole", *(f"at {band / 1e6:.0f} MHz (MHz)" for band in data["bands"]),
                     "reason"])
    for rule, (factor, reason) in POLE_RULES.items():
        lines.append(row([rule, f"{factor:.2f} B", *(f"{factor * band / 1e6:.0f}" for band in data["bands"]), reason]))
    return lines


def measured_table(data):
    parts, hand = data["measured"]["parts"], data["hand"]
    lines = heading(["part", "instances", "current at zero input (uA)", "gm/ID (1/V)", "sigma(VTH) (mV)",
                     "offset sigma (uA)", *(f"gain sigma at {x * 1e6:+.0f}, {y * 1e6:+.0f}" for x, y in POINTS),
                     "offset over hand", "gain over hand"])
    for key, part in parts.items():
        names = part["instances"]
        ratios = hand.get(key)
        if ratios is None:
            over = ["", ""]
        else:
            x, y = POINTS[ratios["point"]]
            over = ["none carried" if ratios["offset"] is None else f"{ratios['offset']:.2f}",
                    "none carried" if ratios["gain"] is None else
                    f"{ratios['gain']:.2f} at {x * 1e6:+.0f}, {y * 1e6:+.0f}"]
        lines.append(row([key.replace("/", ", "), f"{names[0]} to {names[-1]} ({len(names)})",
                          f"{part['current'] * 1e6:.2f}", f"{part['gm_id']:.1f}", f"{part['sigma_vt'] * 1e3:.2f}",
                          f"{part['offset'] * 1e6:.3f}", *(f"{value:.4f}" for value in part["gain"]), *over]))
    return lines


def stage_table(candidate):
    first = candidate["at"][0]
    lines = heading(["stage", "device", "legs", "current at zero input (uA)", "gm/ID (1/V)", "present ratio sigma (%)",
                     "pole rule", "from"])
    for stage in first["stages"]:
        present = "" if stage["present_sigma"] is None else percent(stage["present_sigma"])
        source = "measured" if stage["resembles"] is None else f"as {stage['resembles']}"
        if stage["resembles"] is not None and stage["gm_id_of"] != stage["resembles"]:
            source += f", gm/ID of {stage['gm_id_of']}"
        lines.append(row([stage["name"], stage["polarity"], ", ".join(f"{r:g}" for r in stage["ratios"]),
                          f"{stage['current'] * 1e6:.2f}", f"{stage['gm_id']:.1f}", present, stage["rule"], source]))
    return lines


def band_table(at):
    lines = heading(["row", "pole (MHz)", "least ratio sigma (%)", "offset sigma (uA)",
                     *(f"gain sigma at {x * 1e6:+.0f}, {y * 1e6:+.0f}" for x, y in POINTS), "gate area (um^2)", "note"])
    for stage in at["stages"]:
        lines.append(row([stage["name"], f"{stage['pole'] / 1e6:.0f}", percent(stage["least_sigma"]), micro(stage["offset"]),
                          *(f"{value:.4f}" for value in stage["gain"]), f"{stage['area'] * 1e12:.1f}",
                          f"at the bound, {stage['rule']}"]))
    for kept in at["kept"]:
        if kept["offset"] is None:
            lines.append(row([kept["name"], "", "", "not computed", *(["not computed"] * len(POINTS)), "", kept["note"]]))
        else:
            lines.append(row([kept["name"], "", "", micro(kept["offset"]), *(f"{value:.4f}" for value in kept["gain"]),
                              f"{kept['area'] * 1e12:.1f}", kept["note"]]))
    mark = "" if at["complete"] else "at least "
    lines.append(row(["3 sigma", "", "", f"{mark}{3 * at['sigma'] * 1e6:.3f}", *(f"{mark}{value:.3f}" for value in at["gain"]),
                      f"{at['area'] * 1e12:.0f}", "root sum of squares of the rows computed"]))
    return lines


def bound_section(data):
    """The document's section Bound table, from bound_data's figures."""
    bands = data["bands"]
    measured = data["measured"]
    s = data["scales"]
    lines = ["## Bound table", "",
             "The plan's section Speed-accuracy bound asks which rows a better design of this family can meet. For each "
             "candidate structure the table counts every stage that carries a loop's terms, with its current, its pole and "
             "its share, and gives from the mirror constant Kn the least 3 sigma of the gain ratio at the four points and "
             "the least offset (|mean| + 3 sigma) at 50 MHz and at the "
             f"{bands[1] / 1e6:.0f} MHz that the design reaches on its schematic, with the gate area that takes. The "
             "other candidates have no schematic, so they are taken at the same two bands. "
             f"The constants are {data['kn']['nmos']:.3g} /J for the NMOS and {data['kn']['pmos']:.3g} /J for the PMOS of "
             f"{data['kit'].upper()}, from the section Constants of the Mirror speed-accuracy constant.", "",
             "### Method", "",
             "The present structure's shares are the study's own, at tt: each part's share of the offset and of the four "
             "gain ratios from the sensitivities of the section Gain over mismatch, and its threshold sigma from its devices, "
             "the kit's slope over the root of each instance's gate area, weighted by each instance's gm from the operating "
             "point. A part's share over its own ratio sigma, its gm/ID times that threshold sigma, is its measured share "
             "per unit ratio sigma, and its diode's gm/ID and current at zero input are the operating point's.", "",
             "A stage is a diode with legs at ratios r_j. Its least ratio sigma at leg 1 comes from least_sigma with the "
             "kit's Kn for its polarity, its diode's gm/ID, its current at zero input, the geometry factor "
             "(1 + sum of r_j)(1 + 1/r_1), and the pole that its place needs for the band B:", ""]
    lines += section_rules(data)
    lines += ["", "At the bound's proportions (each leg's area r_j times the diode's) a ratio sigma s at leg 1 splits "
              "into s / sqrt(1 + 1/r_1) from the diode and that over sqrt(r_j) from leg j, so each part's best share is "
              "its share per unit ratio sigma times its own part of the least sigma. For a mirror whose areas already "
              "follow its currents this is the present share times the least ratio sigma over the present one. The stage's "
              "gate area is (gm/ID Avt / s)^2 (1 + 1/r_1), the diode's, times 1 + sum of r_j, with Avt the kit's slope "
              "of the section Devices.", "",
              "The loops, the bias pair and sink, the conveyors and path B's cascode and replica are bound by no pole and "
              "keep their present shares and areas. The best offset is |Iout(0, 0)| of the present design at tt "
              f"({measured['mean'] * 1e6:+.3f} uA) plus 3 times the root sum of squares; the gain rows are held at a "
              "nominal gain of exactly 1, so 3 sigma must stay within 0.2 at every point.", "",
              "The other candidates take their stages from the same measured parts. Each part's share per unit ratio sigma "
              "is that of the present part it resembles, scaled by the current that each carries into iout from (4) at the "
              "design's scales (a ratio error times that current is what reaches iout): the current at zero input for the "
              "offset, and its change from zero input at each point for the gain, calibrated at the point where the "
              "present part's change is greatest. A copy leg carries its current through the slope of the loop it feeds and "
              "the path's weight, a path mirror the currents of its loops, and a diode minus the sum of its legs. Where the "
              "present part carries nothing at zero input, its offset share per unit ratio sigma is the current the new "
              "part carries, the hand rule; the columns offset over hand and gain over hand below give the measured "
              "ratio of each present part. Each new stage's gm/ID is that of a present diode of its polarity, named in its table, and "
              "its current at zero input is from (4). Each candidate's Iout from (4) is checked to be the product "
              f"r^2 Ix Iy / (8 a IB) at the four points, with r = {s['r']:g} and a = {s['a']:g}.", "",
              "The supply is the current into vdd at (-10, -10) from (4) at the design's scales, with the replica's "
              f"{measured['replica_current'] * 1e6:.2f} uA from the operating point; the present design draws "
              f"{measured['idd'] * 1e6:.1f} uA there at tt in ngspice.", "",
              "### Present parts", "",
              "Each part of the present structure's stages at tt, and the replica source and sink that the fold's fixed "
              "pair is scaled from:", ""]
    lines += measured_table(data)
    lines.append("")
    for candidate in data["candidates"]:
        supply_mark = "" if candidate["supply_complete"] else "at least "
        lines += [f"### {candidate['title']}", "", candidate["text"] + f" It draws {supply_mark}"
                  f"{candidate['supply'] * 1e6:.1f} uA at (-10, -10) and {candidate['supply_zero'] * 1e6:.1f} uA at zero "
                  f"input from (4), against {SUPPLY_LIMIT * 1e6:.0f} uA.", ""]
        lines += stage_table(candidate)
        for at in candidate["at"]:
            lines += ["", f"At {at['band'] / 1e6:.0f} MHz:", ""]
            lines += band_table(at)
        lines.append("")
    lines += ["### Verdicts", "",
              "Gain 3 sigma at each point against 0.2, offset against 1.0 uA, supply at (-10, -10) against 100 uA. A "
              "figure marked at least leaves out a term that is not computed, so it can miss but not meet.", ""]
    lines += heading(["candidate", "band (MHz)", *(f"gain 3 sigma at {x * 1e6:+.0f}, {y * 1e6:+.0f}" for x, y in POINTS),
                      "offset (uA)", "bound stages' gate area (um^2)", "supply (uA)", "gain_mismatch", "offset row",
                      "supply row"])
    for candidate in data["candidates"]:
        for at in candidate["at"]:
            mark = "" if at["complete"] else "at least "
            gain_verdicts = at["verdicts"]["gain_mismatch"]
            allowed = [f"{x * 1e6:+.0f}, {y * 1e6:+.0f}" for (x, y), v in zip(POINTS, gain_verdicts) if v == "meets"]
            gain_text = ("meets at every point" if len(allowed) == len(POINTS) else
                         f"meets at {'; '.join(allowed)} only" if allowed else "misses at every point")
            if not at["complete"] and not allowed:
                gain_text += ", and more with the terms not computed"
            lines.append(row([candidate["title"].split(":")[0], f"{at['band'] / 1e6:.0f}",
                              *(f"{mark}{value:.3f}" for value in at["gain"]), f"{mark}{at['offset'] * 1e6:.3f}",
                              f"{at['bound_area'] * 1e12:.0f}",
                              f"{'' if candidate['supply_complete'] else 'at least '}{candidate['supply'] * 1e6:.1f}",
                              gain_text, at["verdicts"]["offset"], at["verdicts"]["supply_current"]]))
    lines.append("")
    lines += conclusion(data)
    return lines + [""]


def picks(figures, names):
    """A sentence part naming the best and worst of figures, and among the complete ones where the open figures leave
    the pick undecided."""
    best, worst = rank(figures)
    text = (f"the best is {names[best] if best else 'not decided'} and the worst "
            f"{names[worst] if worst else 'not decided'}")
    complete = {name: value for name, value in figures.items() if value[1]}
    if (best is None or worst is None) and len(complete) > 1:
        inner_best, inner_worst = rank(complete)
        text += (f" (of the candidates computed in full, {names[inner_best]} is the best and {names[inner_worst]} the "
                 "worst)")
    return text


def conclusion(data):
    lines = []
    names = {candidate["name"]: candidate["title"].split(":")[0] for candidate in data["candidates"]}
    for index, band in enumerate(data["bands"]):
        gain = {c["name"]: (max(c["at"][index]["gain"]), c["at"][index]["complete"]) for c in data["candidates"]}
        offset = {c["name"]: (c["at"][index]["offset"], c["at"][index]["complete"]) for c in data["candidates"]}
        lines.append(f"At {band / 1e6:.0f} MHz, by the worst point's gain 3 sigma {picks(gain, names)}; by the offset "
                     f"{picks(offset, names)}.")
        lines.append("")
    by_name = {c["name"]: c for c in data["candidates"]}
    present, fold = by_name["present"]["at"][0], by_name["fold"]["at"][0]
    worse = [label for label, ours, theirs in (("worst-point gain 3 sigma", max(fold["gain"]), max(present["gain"])),
                                               ("offset", fold["offset"], present["offset"])) if ours >= theirs]
    text = (f"At 50 MHz the fold's figures, lower bounds without its drain-voltage terms, are {max(fold['gain']):.3f} "
            f"of worst-point gain 3 sigma and {fold['offset'] * 1e6:.3f} uA of offset, against "
            f"{max(present['gain']):.3f} and {present['offset'] * 1e6:.3f} uA for the present structure, and it draws at "
            f"least {by_name['fold']['supply'] * 1e6:.1f} uA at (-10, -10). ")
    reasons = []
    if worse:
        reasons.append(f"its {' and its '.join(worse)} already reach the present structure's without those terms")
    if by_name["fold"]["supply"] > SUPPLY_LIMIT:
        reasons.append(f"its supply breaks the {SUPPLY_LIMIT * 1e6:.0f} uA row, which the present structure meets")
    misses = [row_name for row_name, value in (("offset", fold["verdicts"]["offset"]),
                                               ("gain_mismatch", fold["verdicts"]["gain_mismatch"][-1]))
              if value.startswith("misses")]
    if misses:
        reasons.append(f"it misses the {' and the '.join(misses)} rows even without them, as the present structure does")
    if reasons:
        text += f"It is no better than the present structure: {'; '.join(reasons)}."
        if not worse:
            text += (" Its mismatch alone, without those terms, would lie below the present structure's, so the "
                     "supply and the terms not computed decide it, as the third review found.")
    else:
        text += ("Its lower bounds lie below the present structure's and its supply within the row, so the table leaves "
                 "the fold open until its drain-voltage terms are computed from a fold schematic (finding 35).")
    return lines + [text]
