import numpy as np

from ..blocks import sizes
from ..blocks.multiplier import Multiplier4Q
from ..build import multiplier
from . import model, ngspice
from .proof_simulation import CORNER, ProofError, largest, printed_names, simulate, transistors

IB = 10e-6
STEP = 2.5e-6
GRID = np.round(np.arange(-4, 5) * STEP, 12)

# The measured gain ratio at each corner point must lie within this band of the model's, which a factor of two
# or a swapped sign leaves.
GAIN_BAND = (0.75, 1.33)


def full_scale(ib=IB):
    """The product at Ix = Iy = 10 uA, Ix Iy / (8 IB), against which residuals are given."""
    return 10e-6 * 10e-6 / (8 * ib)


def loops(kit):
    """The loop table of model.multiplier_iout for the block as built: scales against the bias pair, inputs through the copies."""
    table = sizes.MUL4Q[kit.name]
    copy = multiplier(kit).copies()["copy_p"]
    ratio = 4 / (4 + 2 * copy.l / copy.l_trim) if copy.l_trim else 1.0
    whole, half = table["loop_units"] / table["pair_units"], table["loop_units"] // 2 / table["pair_units"]
    return ((whole, 0.0, 0.0, 1.0), (whole, -ratio, -ratio, 1.0), (half, -ratio / 2, 0.0, -2.0), (half, 0.0, -ratio / 2, -2.0))


def devices(netlist, kit):
    """The bias pair's NMOS and PMOS, each as (instance, probe prefix): gate on drain and source on s.

    The extraction names a finger's drain and source in either order where fingers share their columns, so a
    device counts with its gate on either and s on the other."""
    found = {"n": [], "p": []}
    for name, drain, gate, source, kind, prefix in transistors(netlist, kit, "mul4q", Multiplier4Q.pins):
        if {drain, source} == {gate, "s"}:
            found[kind].append((name, prefix))
    for kind in ("n", "p"):
        if not found[kind]:
            raise ProofError(f"{netlist}: no {'NMOS' if kind == 'n' else 'PMOS'} of the bias pair has its gate on its drain "
                             "and its source on s")
    return found


def deck(kit, netlist, probes):
    corner = kit.corner(CORNER)
    lines = [
        "proof of mul4q against the model",
        f".lib {kit.models} {kit.section(corner.process)}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Iref vdd iref {IB:g}",
        "Iix 0 xsense dc 0",
        "Vsx xsense ix 0",
        "Iiy 0 ysense dc 0",
        "Vsy ysense iy 0",
        f"Vio io 0 {kit.output_level:g}",
        "Xdut ix iy io iref vdd 0 mul4q",
        ".control",
        "op",
    ]
    lines += [f"print {probe}[{name}]" for probe in probes for name in printed_names(probe)]
    lines += [
        f"dc Iix {GRID[0]:g} {GRID[-1]:g} {STEP:g} Iiy {GRID[0]:g} {GRID[-1]:g} {STEP:g}",
        "set wr_singlescale",
        "wrdata sweep.txt i(vsx) i(vsy) i(vio)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_grid(path):
    """The sweep as rows of Ix, Iy and Iout, Ix running fastest, checked against the grid."""
    try:
        table = ngspice.read_table(path, 4)
    except ngspice.SimulationError as error:
        raise ProofError(str(error)) from None
    if table.shape[0] != len(GRID) ** 2:
        raise ProofError(f"{path.name} holds {table.shape[0]} points, not the {len(GRID) ** 2} of the grid")
    ix, iy = np.meshgrid(GRID, GRID)
    if not (np.allclose(table[:, 1], ix.ravel(), rtol=0, atol=1e-12) and np.allclose(table[:, 2], iy.ravel(), rtol=0, atol=1e-12)):
        raise ProofError(f"{path.name} does not hold the grid of Ix and Iy from {GRID[0] * 1e6:g} to {GRID[-1] * 1e6:g} uA")
    return np.column_stack([ix.ravel(), iy.ravel(), table[:, 3]])


def run(kit, netlist, work):
    if not netlist.is_file():
        raise ProofError(f"the extracted netlist {netlist} is missing: run signoff extract signoff/mul4q_{kit.name}.toml mul4q")
    found = devices(netlist, kit)
    probes = [prefix for kind in ("n", "p") for _, prefix in found[kind]]
    values, version = simulate(kit, deck(kit, netlist, probes), work, probes)
    return found, values, read_grid(work / "sweep.txt"), version


def gain_verdict(measured, predicted):
    """Each measured gain ratio over the model's, and whether all lie in the band."""
    ratios = []
    for got, want in zip(measured, predicted):
        if not (np.isfinite(got) and np.isfinite(want)) or want <= 0:
            raise ProofError(f"the gain ratio cannot be compared: measured {got}, model {want}")
        ratios.append(got / want)
    return ratios, all(GAIN_BAND[0] <= ratio <= GAIN_BAND[1] for ratio in ratios)


def analyse(found, values, table, loop_table):
    ix, iy, iout = table[:, 0], table[:, 1], table[:, 2]
    gm = {kind: sum(values[f"{prefix}[gm]"] for _, prefix in found[kind]) for kind in ("n", "p")}
    current = {kind: sum(abs(values[f"{prefix}[id]"]) for _, prefix in found[kind]) for kind in ("n", "p")}
    if min(current.values()) <= 0 or min(gm.values()) <= 0:
        raise ProofError(f"the bias pair is off at Ix = Iy = 0: gm {gm}, id {current}")
    k = {kind: gm[kind] ** 2 / (4 * current[kind]) for kind in ("n", "p")}
    mismatch = (k["p"] - k["n"]) / ((k["p"] + k["n"]) / 2)
    own = current["p"]

    nominal = model.multiplier_iout(ix, iy, IB, loops=loop_table)
    fitted = model.multiplier_iout(ix, iy, own, mismatch, loops=loop_table)
    residual = model.residual_percent(iout, nominal, full_scale())
    residual_fitted = model.residual_percent(iout, fitted, full_scale())

    # the gain ratio at the four corner points, after Iout(0, 0), measured and from the fitted model
    zero = int(np.argmin(np.abs(ix) + np.abs(iy)))
    corners = [int(np.argmin(np.abs(ix - x) + np.abs(iy - y))) for x in (GRID[-1], GRID[0]) for y in (GRID[-1], GRID[0])]
    measured = [(iout[i] - iout[zero]) * 8 * IB / (ix[i] * iy[i]) for i in corners]
    predicted = [model.gain_ratio(ix[i], iy[i], own, mismatch, loop_table) * IB / own for i in corners]
    ratios, inside = gain_verdict(measured, predicted)
    return {
        "points": [{"ix": float(a), "iy": float(b), "iout": float(c), "model": float(d), "residual_pct": float(e),
                    "model_fitted": float(f), "residual_fitted_pct": float(g)}
                   for a, b, c, d, e, f, g in zip(ix, iy, iout, nominal, residual, fitted, residual_fitted)],
        "largest": largest(residual, np.arange(len(ix))),
        "largest_fitted": largest(residual_fitted, np.arange(len(ix))),
        "fit": {"k_n": k["n"], "k_p": k["p"], "mismatch": mismatch, "ib": own,
                "devices": {kind: [name for name, _ in found[kind]] for kind in ("n", "p")}},
        "gain": {"measured": measured, "model": predicted, "ratios": ratios, "inside": inside, "band": list(GAIN_BAND),
                 "points": [[float(ix[i]), float(iy[i])] for i in corners]},
    }


def report(record):
    ua = lambda value: f"{value * 1e6:+.3f}"
    fit = record["fit"]
    lines = [f"proof mul4q: {record['netlist']} at {record['corner']} ({record['kit']}, {record['vdd']:g} V, "
             f"{record['temp']:g} C), iout held at {record['output_level']:.2f} V, {record['ngspice']}",
             f"bias pair from the operating point: K n {fit['k_n'] * 1e6:.1f} uA/V^2, K p {fit['k_p'] * 1e6:.1f} uA/V^2, "
             f"mismatch {fit['mismatch']:+.4f}, IB {fit['ib'] * 1e6:.3f} uA",
             "| Ix (uA) | Iy (uA) | Iout (uA) | model (uA) | residual (% of 1.25 uA) | fitted model (uA) | residual (% of 1.25 uA) |",
             "|---|---|---|---|---|---|---|"]
    for point in record["points"]:
        lines.append(f"| {point['ix'] * 1e6:+.1f} | {point['iy'] * 1e6:+.1f} | {ua(point['iout'])} | {ua(point['model'])} | "
                     f"{point['residual_pct']:+.2f} | {ua(point['model_fitted'])} | {point['residual_fitted_pct']:+.2f} |")
    for key, label in (("largest", "the model at IB = 10 uA"), ("largest_fitted", "the model with the operating point's K and IB")):
        value, where = record[key]
        point = record["points"][int(where)]
        lines.append(f"largest residual against {label}: {value:+.2f} % at Ix = {point['ix'] * 1e6:+.1f} uA, "
                     f"Iy = {point['iy'] * 1e6:+.1f} uA")
    gain = record["gain"]
    for (x, y), got, want, ratio in zip(gain["points"], gain["measured"], gain["model"], gain["ratios"]):
        lines.append(f"gain ratio at ({x * 1e6:+.0f}, {y * 1e6:+.0f}) uA: {got:.3f} measured, {want:.3f} from the fitted model, "
                     f"ratio {ratio:.3f}")
    lines.append(f"proof mul4q: {'PASS' if gain['inside'] else 'FAIL'}, every ratio "
                 f"{'inside' if gain['inside'] else 'not inside'} {gain['band'][0]} to {gain['band'][1]}")
    return "\n".join(lines)
