import re
import tomllib
from pathlib import Path

import pytest

from jalquad import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_levels"
OUTPUTS = ("io", "iout")
GROUND = ("0", "gnd")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def statements(deck, parents=()):
    """The deck's lines outside its control block as ngspice reads them, with the decks that it includes read in."""
    lines = deck.read_text().splitlines()[0 if parents else 1:]
    joined = []
    for line in (re.sub(r"\s+(\$\s|;).*", "", line.strip()) for line in lines):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    control = False
    for line in joined:
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        if control or first == ".endc":
            continue
        if first == ".end":
            return
        if first in (".include", ".inc"):
            name = line.split()[1].strip("'\"")
            other = deck.parent / name if (deck.parent / name).exists() else ROOT / name
            if not other.is_file():
                raise ValueError(f"{deck.relative_to(ROOT)} includes {name}, which is missing")
            if other not in (*parents, deck):
                yield from statements(other, (*parents, deck))
            continue
        yield line


def volts(text, params):
    """A source's value, a number or a parameter in braces that the deck sets to a number."""
    if match := re.fullmatch(r"\{\s*(\w+)\s*\}", text):
        if match[1].lower() not in params:
            raise ValueError(f"no .param sets {match[1]}")
        text = params[match[1].lower()]
    if not (match := NUMBER.fullmatch(text)):
        raise ValueError(f"{text} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def held(deck):
    """Each output node that a source in the deck holds, with the voltage at which it holds it.

    The last .param of a name wins wherever it stands, as in ngspice, so the parameters are read before any source.
    """
    params, sources = {}, []
    for line in statements(deck):
        words = line.split()
        if words[0].lower() == ".param":
            params.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]))
        elif words[0][0] in "vV" and len(words) > 2 and {words[1].lower(), words[2].lower()} & set(OUTPUTS):
            sources.append(words)

    found = []
    for name, plus, minus, *value in sources:
        value = [word for word in value if word.lower() != "dc"][:1]
        node, sign = (plus, 1) if minus.lower() in GROUND else (minus, -1)
        if not value or node.lower() not in OUTPUTS or {plus.lower(), minus.lower()} - {node.lower(), *GROUND}:
            raise ValueError(f"the source {name} on {plus} and {minus} holds no output against ground by a DC value")
        try:
            found.append((node, sign * volts(value[0], params)))
        except ValueError as error:
            raise ValueError(f"the source {name}: {error}") from None
    return found


def problems(config):
    """Each way in which a configuration's decks fail to hold the block's output at its kit's output level."""
    try:
        level = kit.load(config.stem.rsplit("_", 1)[-1]).output_level
    except ValueError as error:
        return [f"{config.name}: {error}"]
    benches = tomllib.loads(config.read_text()).get("bench", [])
    if not benches:
        return [f"{config.name} names no bench"]

    found = []
    for bench in benches:
        if "deck" not in bench:
            found.append(f"{bench['name']}: no deck to read")
            continue
        deck = ROOT / bench["deck"]
        if not deck.is_file():
            found.append(f"{bench['name']}: {bench['deck']} is missing")
            continue
        try:
            outputs = held(deck)
        except ValueError as error:
            found.append(f"{bench['name']}: {error}")
            continue
        if not outputs:
            found.append(f"{bench['name']}: {bench['deck']} holds neither io nor iout by a source")
        for node, value in outputs:
            if abs(value - level) > 1e-6:
                found.append(f"{bench['name']}: {bench['deck']} holds {node} at {value:g} V, not at {level:g} V")
    return found


@pytest.mark.parametrize("config", [pytest.param(path, id=path.stem) for path in CONFIGS])
def test_each_deck_holds_the_output_at_its_kits_level(config):
    assert problems(config) == []


@pytest.mark.parametrize("bench", ["dc", "ac", "thd", "mc"])
def test_the_sg13g2_multiplier_decks_hold_iout_at_0_60_volts(bench):
    assert held(ROOT / "benches" / f"{bench}_sg13g2.sp") == [("iout", pytest.approx(0.60, abs=1e-9))]
    assert held(ROOT / "benches" / f"{bench}.sp") == [("iout", pytest.approx(0.30, abs=1e-9))]


def test_the_sg13g2_law_deck_holds_io_at_0_60_volts():
    assert held(ROOT / "benches" / "law_sg13g2.sp") == [("io", pytest.approx(0.60, abs=1e-9))]
    assert held(ROOT / "benches" / "law.sp") == [("io", pytest.approx(0.30, abs=1e-9))]


@pytest.mark.parametrize("name, says", [
    ("past_sg13g2", "law: tests/cases/bench_levels/past_sg13g2.sp holds io at 0.601 V, not at 0.6 V"),
    ("past_sky130", "dc: tests/cases/bench_levels/past_sky130.sp holds iout at 0.299 V, not at 0.3 V"),
    ("missing_sg13g2", "law: tests/cases/bench_levels/absent.sp is missing"),
    ("floating_sky130", "law: tests/cases/bench_levels/floating_sky130.sp holds neither io nor iout by a source"),
    ("sqloop_nokit", "sqloop_nokit.toml: kit = 'nokit' is not a known kit"),
], ids=["past_sg13g2", "past_sky130", "missing", "floating", "nokit"])
def test_a_wrong_or_missing_deck_fails(name, says):
    found = problems(CASES / f"{name}.toml")
    assert len(found) == 1 and found[0].startswith(says), found
