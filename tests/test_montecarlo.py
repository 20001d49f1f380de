import csv
import math
import shutil
from pathlib import Path

import pytest

from cases.montecarlo_runs import ROWS, two_corners, write_run
from jalquad.measure import montecarlo

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/montecarlo/config.toml"


@pytest.fixture
def root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run_main(capsys, folder, samples=3):
    code = montecarlo.main([CONFIG, str(folder), "--samples", str(samples)])
    out, err = capsys.readouterr()
    return code, out, err


def refused(capsys, folder, words, samples=3):
    code, out, err = run_main(capsys, folder, samples)
    assert code == 1 and out == ""
    assert len(err.splitlines()) == 1 and err.startswith("montecarlo: ") and words in err, err
    return err


def test_hand_computed_mean_and_sigma():
    # mean (1 + 2 + 4 + 5) / 4 = 3, sigma sqrt((4 + 1 + 1 + 4) / 3)
    found = montecarlo.spread([1.0, 2.0, 4.0, 5.0])
    assert found.mean == pytest.approx(3.0)
    assert found.sigma == pytest.approx(math.sqrt(10 / 3))
    assert found.bound == pytest.approx(3 + 3 * math.sqrt(10 / 3))
    assert (found.low, found.high) == pytest.approx((3 - 3 * math.sqrt(10 / 3), 3 + 3 * math.sqrt(10 / 3)))


@pytest.mark.parametrize("values, bound", [((-0.4, -0.2, 0.0), 0.8), ((0.0, 0.2, 0.4), 0.8), ((-0.5, 0.0, 0.5), 1.5)],
                         ids=["negative", "positive", "centred"])
def test_offset_bound_takes_the_mean_of_either_sign(values, bound):
    assert montecarlo.spread(list(values)).bound == pytest.approx(bound)


def test_whole_run_prints_each_corner_in_the_configuration_order(root, capsys, tmp_path):
    code, out, err = run_main(capsys, write_run(tmp_path, two_corners()))
    assert (code, err) == (0, "")
    table = [line for line in out.splitlines() if line.startswith("| tt") or line.startswith("| ss_cold")]
    assert table == ["| tt | -0.200 | 0.200 | 0.800 | 0.700 to 1.300 | 0.707 to 1.313 | 0.693 to 1.287 | 0.714 to 1.326 |",
                     "| ss_cold | 0.300 | 0.200 | 0.900 | 0.700 to 1.300 | 0.707 to 1.313 | 0.693 to 1.287 | 0.714 to 1.326 |"]
    assert "over 3 samples at each corner" in out


@pytest.mark.parametrize("tt, ss_cold, worst, bound", [
    ((-0.6, -0.4, -0.2), (0.1, 0.3, 0.5), "tt", "1.000"),
    ((-0.4, -0.2, 0.0), (0.2, 0.4, 0.6), "ss_cold", "1.000"),
], ids=["first", "second"])
def test_greatest_offset_bound_in_either_order(root, capsys, tmp_path, tt, ss_cold, worst, bound):
    out = run_main(capsys, write_run(tmp_path, two_corners(tt, ss_cold)))[1]
    assert f"The offset's |mean| + 3 sigma is greatest at {worst}, {bound} uA." in out


@pytest.mark.parametrize("tt_gain, ss_cold_gain, words", [
    ((0.8, 1.0, 1.2), (0.9, 1.0, 1.1), "gain_pp reaches down to 0.400 at tt and up to 1.600 at tt."),
    ((0.9, 1.0, 1.1), (0.8, 1.0, 1.2), "gain_pp reaches down to 0.400 at ss_cold and up to 1.600 at ss_cold."),
    ((0.7, 0.8, 0.9), (1.1, 1.2, 1.3), "gain_pp reaches down to 0.500 at tt and up to 1.500 at ss_cold."),
    ((1.1, 1.2, 1.3), (0.7, 0.8, 0.9), "gain_pp reaches down to 0.500 at ss_cold and up to 1.500 at tt."),
], ids=["tt_wider", "ss_cold_wider", "tt_lower", "ss_cold_lower"])
def test_gain_extremes_in_either_order(root, capsys, tmp_path, tt_gain, ss_cold_gain, words):
    out = run_main(capsys, write_run(tmp_path, two_corners(tt_gain=tt_gain, ss_cold_gain=ss_cold_gain)))[1]
    assert words in out


def test_count_of_samples_is_met(root, capsys, tmp_path):
    assert run_main(capsys, write_run(tmp_path, two_corners()), samples=3)[0] == 0


def test_one_sample_fewer_than_asked_fails(root, capsys, tmp_path):
    refused(capsys, write_run(tmp_path, two_corners()), "ss_cold lacks sample 4 of 4", samples=4)


def test_one_sample_more_than_asked_fails(root, capsys, tmp_path):
    refused(capsys, write_run(tmp_path, two_corners()), "ss_cold holds sample 3, beyond the 2 asked for", samples=2)


def test_two_samples_are_the_least(root, capsys, tmp_path):
    refused(capsys, write_run(tmp_path, two_corners()), "--samples 1: a sigma needs two samples or more", samples=1)
    with pytest.raises(montecarlo.MonteCarloError, match="a sigma needs two or more"):
        montecarlo.spread([0.1])
    assert montecarlo.spread([0.1, 0.2]).sigma == pytest.approx(math.sqrt(0.005))


def test_samples_all_alike_fail_and_a_least_difference_passes():
    with pytest.raises(montecarlo.MonteCarloError, match="all 3 samples gave offset = 0.1, so mismatch did not act"):
        montecarlo.spread([0.1, 0.1, 0.1], "offset")
    assert montecarlo.spread([0.1, 0.1, math.nextafter(0.1, 1)]).sigma > 0


def shifted(folder, row, corner, fraction):
    """values.csv with the row's mean + 3 sigma at the corner moved by fraction of its sigma."""
    path = folder / "spec" / "values.csv"
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    found = [line for line in lines if line[0] == row and line[1].startswith(f"{corner}, ")]
    low, high = float(found[0][2]), float(found[1][2])
    found[1][2] = repr(high + fraction * (high - low) / 6)
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(lines)
    return folder


@pytest.mark.parametrize("fraction", [0.5, -0.5], ids=["above", "below"])
def test_values_within_the_agreement_pass(root, capsys, tmp_path, fraction):
    folder = shifted(write_run(tmp_path, two_corners()), "gain_mismatch_mm", "ss_cold", fraction * montecarlo.AGREEMENT)
    assert run_main(capsys, folder)[0] == 0


@pytest.mark.parametrize("fraction", [2, -2], ids=["above", "below"])
def test_values_just_past_the_agreement_fail(root, capsys, tmp_path, fraction):
    folder = shifted(write_run(tmp_path, two_corners()), "gain_mismatch_mm", "ss_cold", fraction * montecarlo.AGREEMENT)
    refused(capsys, folder, "gives gain_mismatch_mm at ss_cold as")


def without_row(row, corner):
    def damage(folder):
        path = folder / "spec" / "values.csv"
        lines = [line for line in path.read_text().splitlines() if not line.startswith(f'{row},"{corner}, ')]
        path.write_text("\n".join(lines) + "\n")
    return damage


def another_corner(corner):
    def damage(folder):
        for seed in (1, 2, 3):
            shutil.copytree(folder / "spec" / "mc" / f"tt_sample_{seed}", folder / "spec" / "mc" / f"{corner}_sample_{seed}")
    return damage


def log_of(corner, seed):
    return lambda folder: folder / "spec" / "mc" / f"{corner}_sample_{seed}" / "run.log"


def rewrite(corner, seed, old, new):
    def damage(folder):
        path = log_of(corner, seed)(folder)
        path.write_text(path.read_text().replace(old, new))
    return damage


@pytest.mark.parametrize("damage, words", [
    (lambda folder: shutil.rmtree(folder / "spec" / "mc"), "signoff sim left no run of the mc bench"),
    (lambda folder: [shutil.rmtree(run) for run in (folder / "spec" / "mc").iterdir()], "no sample's run"),
    (lambda folder: log_of("tt", 2)(folder).unlink(), "tt_sample_2/run.log: no such file"),
    (lambda folder: (folder / "spec" / "mc" / "tt_seed_4").mkdir(), "tt_seed_4: not a sample's run"),
    (rewrite("tt", 1, "gain_pm = ", "gain_pn = "), "no line 'gain_pm = number'"),
    (rewrite("tt", 1, "gain_pp = 0.9", "gain_pp = abc"), "gain_pp is 'abc', which is no number"),
    (rewrite("tt", 1, "gain_pp = 0.9", "gain_pp = nan"), "gain_pp is nan, which is no finite number"),
    (rewrite("tt", 1, "gain_pp = 0.9", "gain_pp = "), "gain_pp is '', which is no number"),
    (rewrite("ss_cold", 3, "gain_pp = 1.1", "gain_pp = 1.1\ngain_pp = 1.1"), "gain_pp is printed more than once"),
    (lambda folder: (folder / "spec" / "values.csv").unlink(), "values.csv: no such file"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where\noffset,tt\n"), "line 2 is not row, where, value"),
    (without_row("gain_mismatch_mp", "ss_cold"), "holds no value of gain_mp at ss_cold"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset,"tt, 3sigma of 3 samples",abc,uA,layout\n'), "line 2 holds no number: 'abc'"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset,"ff, 3sigma of 3 samples",0.1,uA,layout\n'), "not at a corner over 3 samples"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset,"tt, 3sigma of 30 samples",0.1,uA,layout\n'), "not at a corner over 3 samples"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset,"tt, 3sigma of 3 samples",0.1,uA,layout\n'), "offset at tt has not two values"),
    (another_corner("ff"), "the corner ff is none of"),
], ids=["bench", "runs", "log", "folder", "figure", "word", "nan", "empty", "twice", "values", "columns", "voided",
        "values_word", "values_corner", "values_count", "values_half", "corner"])
def test_missing_or_garbled_run_fails(root, capsys, tmp_path, damage, words):
    folder = write_run(tmp_path, two_corners())
    damage(folder)
    refused(capsys, folder, words)


@pytest.mark.parametrize("text, words", [
    (None, "there is no configuration"),
    ("include = [", "is not TOML that can be read"),
    ('include = "tests/cases/montecarlo/nosuch.toml"\n', "there is no configuration tests/cases/montecarlo/nosuch.toml"),
    ('[[spec]]\nname = "offset"\nfigure = "mc.offset_ua"\nmin = -1.0\nmax = 1.0\n', "has no 3sigma row on the mc bench"),
    ('[[spec]]\nname = "gain"\nfigure = "dc.gain_pp"\nstatistic = "3sigma"\n', "has no 3sigma row on the mc bench"),
], ids=["missing", "garbled", "include", "statistic", "bench"])
def test_missing_or_garbled_configuration_fails(root, capsys, tmp_path, text, words):
    config = tmp_path / "config.toml"
    if text is not None:
        config.write_text(text)
    folder = write_run(tmp_path / "run", two_corners())
    code = montecarlo.main([str(config), str(folder), "--samples", "3"])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert words in err, err


def test_configuration_joins_its_included_rows_and_corners(root):
    corners, rows = montecarlo.configuration(CONFIG)
    assert corners == ["tt", "ss_cold"]
    assert rows == ROWS
