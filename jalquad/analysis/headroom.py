import argparse
import dataclasses
import datetime
import sys
from pathlib import Path

from .. import kit as kits
from ..blocks import sizes
from . import bias, ngspice

KITS = ("sky130", "sg13g2")
ROOT = Path("build/headroom")
BUILD = Path("build")
WORKERS = 2

# The cell's pair carries the sink leg's current rather than IB, and the leg's trim and its VDS move that by a few
# percent, which shifts V(GP) by some millivolts. 30 mV holds that, and a compared V(GP) must exceed twice it, so
# that a factor of two or a swapped sign in the prediction fails.
TOLERANCE = 0.03

FIGURES = ("vgs_n", "vsg_p", "vdsat_sink")


@dataclasses.dataclass(frozen=True)
class Entry:
    kit: str
    corner: str
    vdd: float
    vgs_n: float
    vsg_p: float
    vdsat_sink: float

    @property
    def v_gp(self):
        return self.vdd - self.vgs_n - self.vsg_p

    @property
    def margin(self):
        return self.v_gp - self.vdsat_sink


@dataclasses.dataclass(frozen=True)
class Check:
    entry: Entry
    v_gp: float

    @property
    def difference(self):
        return self.v_gp - self.entry.v_gp

    @property
    def agrees(self):
        return abs(self.difference) <= TOLERANCE


def deck(kit, corner):
    """Single devices at IB: the bias NMOS with gate and drain on vdd, the PMOS diode and a diode of the sink's size."""
    table = sizes.SQLOOP[kit.name]
    ib = table["ib"]
    lines = [f"headroom of the bias pair at {corner.name}", *ngspice.header(kit, corner), f"Vdd vdd 0 {corner.vdd:g}",
             f"Ipair s 0 {ib:g}", f"Idiode dp 0 {ib:g}", f"Isink vdd leg {ib:g}"]

    # bias NMOS, its body as in sqloop
    lines += bias.fingers(kit, "pairn", ("vdd", "vdd", "s", bias.nmos_body(kit)), "nmos", table["wn"], table["ln"], table["nfingers"])

    # PMOS diode, its body on its source
    lines += bias.fingers(kit, "pairp", ("dp", "dp", "vdd", "vdd"), "pmos", table["wp"], table["lp"], table["pfingers"])

    # The sink's leg shares its gate with the mirror's diode, which takes iref, so the leg's Vdsat is taken from a
    # diode of the same size at IB. A diode of the leg with its trim would sit a few millivolts lower.
    count = 2 * table["units_sink"]
    lines += bias.fingers(kit, "sink", ("leg", "leg", "0", "0"), "nmos", table["w_sink"], table["l_sink"], count)

    lines += [".control", "op", "let vgs_n = v(vdd) - v(s)", "let vsg_p = v(vdd) - v(dp)",
              f"let vdsat_sink = {bias.probe(kit, 'xsink0', 'nmos', 'vdsat')}",
              *[f'echo "{name} = $&{name}"' for name in FIGURES], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(kit, corner, found):
    values = {name: ngspice.expect(found, name) for name in FIGURES}
    if wrong := [f"{name} = {value:g}" for name, value in values.items() if value <= 0]:
        raise ngspice.SimulationError(f"{kit.name} at {corner.name}: {', '.join(wrong)}, where a device at IB gives more than 0 V")
    return Entry(kit.name, corner.name, corner.vdd, **values)


def table(chosen, root=ROOT, workers=WORKERS):
    """An Entry for each kit of chosen at each of its corners, in the kits' order and then the corners'."""
    if not chosen:
        raise ValueError("the table needs at least one kit")
    entries = []
    for kit in chosen:
        decks = {f"{kit.name}_{corner.name}": deck(kit, corner) for corner in kit.corners}
        printed = ngspice.run_all(kit, decks, root, workers=min(workers, WORKERS))
        entries += [read(kit, corner, printed[f"{kit.name}_{corner.name}"]) for corner in kit.corners]
    return entries


def least(entries, name):
    """The entry of the least margin among those of the kit name; the first of equal margins is kept."""
    mine = [entry for entry in entries if entry.kit == name]
    if not mine:
        raise ValueError(f"the table holds no entry of {name}")
    return min(mine, key=lambda entry: entry.margin)


def cell_deck(kit, corner, netlist):
    table = sizes.SQLOOP[kit.name]
    lines = [f"sqloop operating point at {corner.name}", *ngspice.header(kit, corner), f".include {Path(netlist).resolve()}",
             f"Vdd vdd 0 {corner.vdd:g}", f"Iref vdd iref {table['ib']:g}", "Iin 0 iin dc 0",
             f"Vio io 0 {kit.output_level:g}", "Xdut iin io iref vdd 0 sqloop",
             ".control", "op", "let v_gp = v(xdut.gp)", 'echo "v_gp = $&v_gp"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def netlist(kit, build=BUILD):
    path = Path(build) / kit.name / "sqloop.spice"
    if not path.is_file():
        raise ValueError(f"{path} is missing; build it with python -m jalquad.build --kit {kit.name}")
    return path


def check(kit, entry, path, root=ROOT):
    """The entry against V(GP) in the full cell's operating point at the entry's corner."""
    if entry.v_gp <= 2 * TOLERANCE:
        raise ValueError(f"{entry.kit} at {entry.corner}: V(GP) predicted is {entry.v_gp:.3f} V, too small for "
                         f"{TOLERANCE * 1e3:.0f} mV to tell a factor of two")
    corner = kit.corner(entry.corner)
    found = ngspice.run(kit, cell_deck(kit, corner, path), Path(root) / f"cell_{kit.name}_{corner.name}")
    return Check(entry, ngspice.expect(found, "v_gp"))


def checks(chosen, entries, build=BUILD, root=ROOT):
    """Each kit's entry of least margin against the full cell, refused where the two disagree by more than TOLERANCE."""
    found = [check(kit, least(entries, kit.name), netlist(kit, build), root) for kit in chosen]
    if wrong := [one for one in found if not one.agrees]:
        raise ValueError("; ".join(f"{one.entry.kit} at {one.entry.corner}: V(GP) is {one.v_gp:.3f} V in the cell against "
                                   f"{one.entry.v_gp:.3f} V predicted" for one in wrong))
    return found


def headroom_table(entries):
    lines = ["| kit | corner | VDD (V) | VGS(N) (V) | VSG(P) (V) | V(GP) predicted (V) | VDSAT(sink) (V) | margin (mV) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {one.kit} | {one.corner} | {one.vdd:.2f} | {one.vgs_n:.3f} | {one.vsg_p:.3f} | {one.v_gp:.3f} | "
              f"{one.vdsat_sink:.3f} | {one.margin * 1e3:+.0f} |" for one in entries]
    return lines


def check_table(found):
    lines = ["| kit | corner | V(GP) predicted (V) | V(GP) in the cell (V) | difference (mV) |",
             "| --- | --- | --- | --- | --- |"]
    lines += [f"| {one.entry.kit} | {one.entry.corner} | {one.entry.v_gp:.3f} | {one.v_gp:.3f} | {one.difference * 1e3:+.0f} |"
              for one in found]
    return lines


def devices(chosen):
    lines = ["| kit | NMOS | PMOS | bias NMOS body | IB (uA) | io (V) |", "| --- | --- | --- | --- | --- | --- |"]
    for kit in chosen:
        body = "its source, in the pocket" if bias.nmos_body(kit) == "s" else "vss, the substrate"
        lines.append(f"| {kit.name} | {kit.device('nmos').name} | {kit.device('pmos').name} | {body} | "
                     f"{sizes.SQLOOP[kit.name]['ib'] * 1e6:g} | {kit.output_level:.2f} |")
    return lines


def document(chosen, entries, found, command, made, version, root, build):
    lowest = {kit.name: least(entries, kit.name) for kit in chosen}
    summary = ", and ".join(f"{one.margin * 1e3:.0f} mV on {name.upper()} at {one.corner}" for name, one in lowest.items())
    stack = ", and ".join(f"{max(one.vgs_n + one.vsg_p for one in entries if one.kit == kit.name):.3f} V on "
                          f"{kit.name.upper()} against {min(one.vdd for one in entries if one.kit == kit.name):.2f} V "
                          "at the lowest supply" for kit in chosen)
    netlists = " and ".join(str(Path(build) / kit.name / "sqloop.spice") for kit in chosen)
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", "# Headroom of the squaring loop's bias pair", "",
             "## Design", "",
             "The bias pair of sqloop is fed from the bottom. Its NMOS has gate and drain on vdd, its PMOS is a diode "
             "from the pair's source s to gp, and the leg of an NMOS mirror sinks IB at gp. The three stack between the "
             "supplies, so VDD = VGS(N) + VSG(P) + V(GP). V(GP) is the room left for the sink, and the sink keeps its "
             "current while V(GP) stays above its VDSAT. V(GP) less VDSAT(sink) is therefore the saturation margin of "
             "the source that feeds the pair.", ""]
    lines += devices(chosen)
    lines += ["", "## Headroom at each corner", "",
              "Each entry comes from the operating point of single devices at IB with the kit's models at the corner. "
              "The bias NMOS has gate and drain on VDD and its body as in sqloop, and the PMOS is a diode with its body "
              "on its source. The sink's leg shares its gate voltage with the mirror's diode, so VDSAT(sink) is that of "
              "a diode of the sink's size at IB. V(GP) predicted is VDD - VGS(N) - VSG(P), and the margin is V(GP) "
              "predicted less VDSAT(sink).", ""]
    lines += headroom_table(entries)
    lines += ["", f"VGS(N) + VSG(P) reaches {stack}. The least margin is {summary}.", "",
              "## Full-cell check", "",
              "At each kit's corner of least margin, the operating point of the built sqloop netlist, with iref at IB, "
              "io held at the kit's output level and Iin = 0, gives V(GP) in the cell. The prediction must lie within "
              f"{TOLERANCE * 1e3:.0f} mV of it. The generator refuses to write this document otherwise.", ""]
    lines += check_table(found)
    lines += ["", f"These figures come from one run on {made} with {version}, whose runs are under {root}, and from the "
              f"netlists {netlists}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.headroom")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--build", type=Path, default=BUILD, help="folder of the built views, one folder a kit")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    command = "python -m jalquad.analysis.headroom " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        chosen = [kits.load(name) for name in KITS]
        entries = table(chosen, options.root, options.workers)
        found = checks(chosen, entries, options.build, options.root)
        made = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        text = document(chosen, entries, found, command, made, ngspice.version(), options.root, options.build)
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
