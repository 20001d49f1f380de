import functools
import math
import numbers

import sympy as sp

from .. import units

IB = sp.Symbol("I_B", positive=True)
K = sp.Symbol("K", positive=True)
Iin = sp.Symbol("I_in", real=True)
Io = sp.Symbol("I_o", positive=True)
Ix = sp.Symbol("I_x", real=True)
Iy = sp.Symbol("I_y", real=True)
delta = sp.Symbol("delta", real=True)
sigma = sp.Symbol("sigma", real=True)
VDD = sp.Symbol("V_DD", positive=True)
VTH = sp.Symbol("V_TH", positive=True)
ROOT_P = sp.Symbol("P", positive=True)
ROOT_N = sp.Symbol("N", positive=True)

# The paper's equations as printed, for comparison only; nothing below is derived from them.
PRINTED = {
    "4": Iin**2 / (16 * IB) + IB + Iin / 2,
    "9": Ix * Iy / (8 * IB),
    "10": 4 * IB,
    "12": VDD - VTH + sp.sqrt((Iin - 4 * IB)**2 / (16 * K * IB)),
    "13": 1 / (4 * sp.sqrt(K * IB)),
    "18": (Iin**2 / (16 * IB) + IB + Iin / 2) * (1 - sp.sqrt(K / IB) * sigma / 2)
          + Iin * sigma / (4 * sp.sqrt(IB)) + sp.sqrt(K * IB) * sigma,
    "32": Iin**2 / (16 * IB) + IB + Iin / 2 + delta * Iin / 8 - delta * Iin**2 / (16 * IB)
          - delta * Iin**3 / (128 * IB**2),
    "33": Ix * Iy / (8 * IB) * (1 - delta) - 3 * delta / (128 * IB**2) * (Ix**2 * Iy + Ix * Iy**2),
}

# each loop of a multiplier as (scale, input, weight into iout)
LOOPS = {
    "paper": ((1, 0, 1), (1, Ix + Iy, 1), (1, Ix, -1), (1, Iy, -1)),
    "design": ((1, 0, 1), (1, -(Ix + Iy), 1), (sp.Rational(1, 2), -Ix / 2, -2), (sp.Rational(1, 2), -Iy / 2, -2)),
}


# the paper's Table IV entry for its own multiplier
PAPER_ENTRY = {"bw_mhz": 840, "power_uw": 89.2, "thd_pct": 1.01, "input_range_ua": 20, "bias_ua": 10}
PAPER_FOM = 18.83


@functools.cache
def squaring_law():
    """Io(Iin) from (1) to (3), squared twice, and the range of Iin over which the square roots of (3) stay real and
    the squared solution still solves (3)."""
    d1, d2, d3, d4 = sp.symbols("I_D1:5", nonnegative=True)
    loop = sp.Eq(sp.sqrt(d1) + sp.sqrt(d2), sp.sqrt(d3) + sp.sqrt(d4))
    loop = loop.subs({d1: IB, d2: IB, d3: Io - Iin, d4: Io})

    root = sp.Symbol("r", real=True)
    isolated = sp.Eq(sp.sqrt(Io - Iin), loop.lhs - sp.sqrt(Io)).subs(Io, root**2)
    once = sp.Eq(isolated.lhs**2, sp.expand(isolated.rhs.subs(sp.sqrt(root**2), root)**2))
    (r,) = sp.solve(once, root)
    law = sp.factor(r**2)
    valid = sp.reduce_inequalities([r >= 0, isolated.rhs.subs(sp.sqrt(root**2), root).subs(root, r) >= 0], Iin)

    # squaring can add roots, so the result must solve (3) itself
    for value in (-3, 0, 3):
        residue = (loop.lhs - loop.rhs).subs(Io, law).subs({Iin: value, IB: 1})
        if sp.nsimplify(residue) != 0:
            raise ArithmeticError(f"the squared law misses (3) at Iin = {value} IB")
    return law, valid


@functools.cache
def loop_overdrives(total, k):
    """The overdrives of a loop's NMOS and PMOS, of transconductance parameter k each, whose sum round the loop is total
    (Kirchhoff's voltage law against the bias pair) and the difference of whose currents is Iin (the source node)."""
    von, vop = sp.symbols("V_ovN V_ovP", real=True)
    (found,) = sp.solve([sp.Eq(von + vop, total), sp.Eq(k * vop**2 - k * von**2, Iin)], [von, vop], dict=True)
    return sp.simplify(found[von]), sp.simplify(found[vop])


def overdrives():
    return loop_overdrives(2 * sp.sqrt(IB / K), K)


def input_limit():
    """The range of Iin over which both loop devices conduct in strong inversion (saturation, overdrive >= 0)."""
    von, vop = overdrives()
    return sp.reduce_inequalities([von >= 0, vop >= 0], Iin)


def node_voltage():
    """V(in) seen from the NMOS, whose gate is at VDD in the form of (12)."""
    von, _ = overdrives()
    return VDD - VTH - von


def input_resistance():
    return sp.simplify(sp.diff(node_voltage(), Iin))


@functools.cache
def scaled_law(scale):
    """The PMOS current of a pair at a fraction scale of the bias pair's widths, with input Iin."""
    _, vop = loop_overdrives(2 * sp.sqrt(IB / K), scale * K)
    return sp.factor(sp.expand(scale * K * vop**2))


def multiplier(inputs="design"):
    """(5) to (9): Iout from the loops of the paper's figure 4 ("paper"), or of the design's loop table, where L3 and
    L4 are half-scale loops into a 2x path B mirror ("design")."""
    return sp.factor(sp.expand(sum(weight * scaled_law(scale).subs(Iin, current) for scale, current, weight in LOOPS[inputs])))


def k_mismatch_equation(io_on_pmos=True, scale=1):
    """(31) set to one, in the square roots P = sqrt(Io) and N = sqrt(Io - Iin), with KNMOS = K (1 - delta/2) and
    KPMOS = K (1 + delta/2) for the bias pair and scale times those for the loop. io_on_pmos puts Io on the PMOS, as in
    the design; False puts it on the K (1 - delta/2) device, as (31) is printed."""
    kn, kp = K * (1 - delta / 2), K * (1 + delta / 2)
    k_io, k_other = (kp, kn) if io_on_pmos else (kn, kp)
    bias = sp.sqrt(IB / kn) + sp.sqrt(IB / kp)
    return bias - ROOT_P / sp.sqrt(scale * k_io) - ROOT_N / sp.sqrt(scale * k_other)


@functools.cache
def k_mismatch_law(io_on_pmos=True, scale=1):
    """Io to first order in delta from (31), by implicit differentiation at delta = 0."""
    equation = k_mismatch_equation(io_on_pmos, scale)
    # dP/dIo = 1 / (2 P) and dN/dIo = 1 / (2 N)
    slope = -sp.diff(equation, delta) / (sp.diff(equation, ROOT_P) / (2 * ROOT_P) + sp.diff(equation, ROOT_N) / (2 * ROOT_N))
    von, vop = loop_overdrives(2 * sp.sqrt(IB / K), scale * K)
    roots = {ROOT_P: sp.sqrt(scale * K) * vop, ROOT_N: sp.sqrt(scale * K) * von}
    slope = sp.expand(sp.simplify(slope.subs(delta, 0).subs(roots)))
    return scaled_law(scale) + delta * slope


@functools.cache
def k_mismatch_exact(io_on_pmos=True, scale=1):
    """(31) as a quadratic in r = sqrt(Io), with the right side of a N = c - b r, whose root keeps both devices on."""
    root = sp.Symbol("r", positive=True)
    kn, kp = K * (1 - delta / 2), K * (1 + delta / 2)
    k_io, k_other = (kp, kn) if io_on_pmos else (kn, kp)
    a, b = 1 / sp.sqrt(scale * k_other), 1 / sp.sqrt(scale * k_io)
    c = sp.sqrt(IB / kn) + sp.sqrt(IB / kp)
    quadratic = sp.expand(a**2 * (root**2 - Iin) - (c - b * root)**2)
    return quadratic, root, c - b * root


def solve_k_mismatch(current, ib, mismatch, io_on_pmos=True, scale=1):
    """Io of one loop from (31) solved exactly at one point, in amperes."""
    quadratic, root, right = k_mismatch_exact(io_on_pmos, scale)
    point = {Iin: current, IB: ib, delta: mismatch, K: 1}
    found = [r for r in sp.Poly(quadratic.subs(point), root).nroots(n=30) if r.is_real]
    valid = [r for r in found if r >= 0 and right.subs(point).subs(root, r) >= 0]
    if len(valid) != 1:
        raise ValueError(f"(31) at Iin = {current}, IB = {ib}, delta = {mismatch} has {len(valid)} solutions with both devices on")
    return float(valid[0]) ** 2


def exact_gain(x, y, ib, mismatch, inputs="design", io_on_pmos=True):
    """The gain ratio at (x, y) with every loop solved exactly from (31)."""
    def iout(ix, iy):
        return sum(weight * solve_k_mismatch(float(sp.sympify(current).subs({Ix: ix, Iy: iy})), ib, mismatch, io_on_pmos, scale)
                   for scale, current, weight in LOOPS[inputs])
    return (iout(x, y) - iout(0, 0)) * 8 * ib / (x * y)


@functools.cache
def gain_first_order(inputs="design", io_on_pmos=True):
    """The gain ratio (Iout(Ix, Iy) - Iout(0, 0)) 8 IB / (Ix Iy) from the first-order law of each loop."""
    def iout():
        return sum(weight * k_mismatch_law(io_on_pmos, scale).subs(Iin, current) for scale, current, weight in LOOPS[inputs])
    total = iout()
    return sp.factor(sp.simplify(sp.expand((total - total.subs({Ix: 0, Iy: 0})) * 8 * IB / (Ix * Iy))))


def printed_gain(x, y, ib, mismatch):
    product = PRINTED["33"].subs({Ix: x, Iy: y, IB: ib, delta: mismatch})
    return float(product * 8 * ib / (x * y))


@functools.cache
def threshold_law(scale=1):
    """Io exactly, with sigma of (16): the bias pair's VTH(N) + |VTH(P)| less the loop pair's, round the loop of (1).
    A loop at a fraction scale of the bias pair's widths has scale K, while the sum round the loop is the bias pair's."""
    _, vop = loop_overdrives(2 * sp.sqrt(IB / K) + sigma, scale * K)
    return sp.expand(scale * K * vop**2)


def threshold_sensitivity():
    """dIo / dsigma at sigma = 0, at any Iin inside the limit."""
    return sp.factor(sp.simplify(sp.diff(threshold_law(), sigma).subs(sigma, 0)))


def printed_threshold_sensitivity():
    return sp.factor(sp.simplify(sp.diff(PRINTED["18"], sigma)))


def design_offset_sensitivity():
    """dIout / dsigma_i at (0, 0) for each loop of the design's loop table, half-scale loops into the 2x mirror."""
    gains = {}
    for name, scale, weight in (("L1", 1, 1), ("L2", 1, 1), ("L3", sp.Rational(1, 2), -2), ("L4", sp.Rational(1, 2), -2)):
        law = threshold_law(scale)
        gains[name] = sp.simplify(weight * sp.diff(law, sigma).subs({sigma: 0, Iin: 0}))
    return gains


def e1_units():
    """The dimension of each term of (24)'s factor times sigma, with K in A/V^2, IB in A and sigma in V."""
    k = units.Quantity(1, "A/V**2")
    ib = units.Quantity(1, "A")
    volts = units.Quantity(1, "V")
    terms = {"sqrt(K IB) sigma": ((k * ib) ** 0.5 * volts).to_base_units(),
             "1/2 sqrt(K/IB) sigma": ((k / ib) ** 0.5 * volts / 2).to_base_units()}
    return {name: str(term.dimensionality) for name, term in terms.items()}


def figure_of_merit(bw_mhz, power_uw, thd_pct, input_range_ua, bias_ua):
    """(34): BW / (Pdiss THD) x input range / bias current, in MHz, uW, % and uA."""
    given = {"bw_mhz": bw_mhz, "power_uw": power_uw, "thd_pct": thd_pct, "input_range_ua": input_range_ua, "bias_ua": bias_ua}
    for name, value in given.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"figure_of_merit: {name} = {value!r} is not a positive finite number")
    return bw_mhz / (power_uw * thd_pct) * input_range_ua / bias_ua
