import os
import re
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import spread  # noqa: E402

CASES = os.path.join(HERE, "cases", "spread")
KNOWN = os.path.join(HERE, "cases", "model", "known.params")

# three samples: offsets 1, 2 and 3 mV, output shifts -150, -300 and -450 uV at 10 V/V
OFFSETS_MV = {"0.3": [1.0, 2.0, 3.0], "0.45": [1.5, 2.5, 3.5]}
SHIFTS_UV = [-150.0, -300.0, -450.0]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def with_figures(text, figures):
    for name, value in figures.items():
        text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
        assert count == 1, name
    return text


def write_sample(folder, log, seed, cells=None):
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(case("run.sp").replace(".option seed=1 ", f".option seed={seed} "))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(case("cells.spice") if cells is None else cells)


def make_runs(root, corners=("tt",), offsets=None, shifts=None, gains=None):
    """Offset and cmrr run folders as signoff leaves them, sample n drawn with seed n."""
    offsets = offsets or {corner: OFFSETS_MV for corner in corners}
    shifts = shifts or {corner: SHIFTS_UV for corner in corners}
    gains = gains or {corner: [10.0] * len(shifts[corner]) for corner in corners}
    offset_run, cmrr_run = root / "offset", root / "cmrr"
    for corner in corners:
        for index, shift in enumerate(shifts[corner]):
            sample = index + 1
            for common in spread.COMMON_MODES:
                log = with_figures(case("offset_run.log"), {"vos_mv": offsets[corner][common][index]})
                write_sample(offset_run / "spec" / "offset" / f"{corner}_vicm_{common}_sample_{sample}", log, sample)
            log = with_figures(case("cmrr_run.log"), {"shift_uv": shift, "gain_vv": gains[corner][index]})
            write_sample(cmrr_run / "spec" / "cmrr" / f"{corner}_sample_{sample}", log, sample)
    return str(offset_run), str(cmrr_run)


def spread_folder(tmp_path, corners=("tt",), **runs):
    """A spread folder made from stand-in runs, with known.params as every corner's nominal file."""
    offset_run, cmrr_run = make_runs(tmp_path, corners, **runs)
    folder, nominal = tmp_path / "spread", tmp_path / "nominal"
    nominal.mkdir()
    for corner in corners:
        shutil.copy(KNOWN, nominal / f"{corner}.params")
    assert spread.main(["statistics", offset_run, cmrr_run, str(folder), "--samples", "3",
                        "--corners", ",".join(corners)]) == 0
    assert spread.main(["params", str(folder), str(nominal)]) == 0
    return folder, nominal


def edit(path, name, change):
    text = path.read_text()
    value = float(re.search(rf"^{name} = (\S+)$", text, re.M).group(1))
    path.write_text(re.sub(rf"^{name} = \S+$", f"{name} = {change(value):.9g}", text, flags=re.M))


# the signoff run files

def test_figures_of_a_real_log():
    path = os.path.join(CASES, "offset_run.log")
    assert spread.read_figures(path, ["vos_mv", "gain_vv"]) == [1.20023, 10.0252]
    path = os.path.join(CASES, "cmrr_run.log")
    assert spread.read_figures(path, ["shift_uv", "gain_vv"]) == [-47.7211, 10.0286]


def test_seed_and_source_of_a_real_run():
    assert spread.read_seed(os.path.join(CASES, "run.sp")) == 1
    assert spread.read_source(os.path.join(CASES, "cells.spice")) == "gm_core, summer and bias from the extracted layout"


@pytest.mark.parametrize("line, said", [
    ("vos_mv = 1.2x", "unparsed"),
    ("vos_mv = ", "no vos_mv"),
    ("vos_mv = nan", "nan"),
    ("vos_mv = 1.2\nvos_mv = 1.3", "twice"),
])
def test_garbled_figure_fails(tmp_path, line, said):
    path = tmp_path / "run.log"
    path.write_text(case("offset_run.log").replace("vos_mv = 1.20023", line))
    with pytest.raises(spread.SpreadError, match=said):
        spread.read_figures(str(path), ["vos_mv", "gain_vv"])


def test_missing_seed_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(case("run.sp").replace("seed=1 ", ""))
    with pytest.raises(spread.SpreadError, match="seed"):
        spread.read_seed(str(path))


# statistics of known samples

def test_statistics_of_known_samples(tmp_path):
    rows, source = spread.collect(*make_runs(tmp_path), ["tt"], 3)
    assert source == "gm_core, summer and bias from the extracted layout"
    assert [row["seed"] for row in rows] == [1, 2, 3]
    (row,) = spread.statistics(rows)
    assert row["samples"] == 3 and row["seeds"] == "1-3"
    # sigma over n - 1 is 1 mV here, over n it would be 0.816 mV
    assert row["offset_mean_v"] == pytest.approx(2e-3, rel=1e-12)
    assert row["offset_sigma_v"] == pytest.approx(1e-3, rel=1e-12)
    assert row["offset_vicm0.45_mean_v"] == pytest.approx(2.5e-3, rel=1e-12)
    # -150 uV at the output over 10 V/V and 0.15 V is -1e-4 V/V
    assert row["cm_mean_vv"] == pytest.approx(-2e-4, rel=1e-12)
    assert row["cm_sigma_vv"] == pytest.approx(1e-4, rel=1e-12)


def test_sample_gain_scales_the_coefficient(tmp_path):
    rows, _ = spread.collect(*make_runs(tmp_path, gains={"tt": [20.0, 20.0, 20.0]}), ["tt"], 3)
    (row,) = spread.statistics(rows)
    assert row["cm_mean_vv"] == pytest.approx(-1e-4, rel=1e-12)


def test_positive_shift_keeps_its_sign(tmp_path):
    rows, _ = spread.collect(*make_runs(tmp_path, shifts={"tt": [150.0, 300.0, 450.0]}), ["tt"], 3)
    (row,) = spread.statistics(rows)
    assert row["cm_mean_vv"] == pytest.approx(2e-4, rel=1e-12)


def test_negative_gain_fails(tmp_path):
    rows, _ = spread.collect(*make_runs(tmp_path, gains={"tt": [10.0, -10.0, 10.0]}), ["tt"], 3)
    with pytest.raises(spread.SpreadError, match="not positive"):
        spread.statistics(rows)


def test_one_sample_fails():
    with pytest.raises(spread.SpreadError, match="at least 2"):
        spread.mean_sigma([1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sigma_in_both_orders(order):
    items = [("tt", 1.70e-3), ("slow_cold", 1.71e-3), ("fast_hot", 1.69e-3)][::order]
    assert spread.worst(items) == ("slow_cold", 1.71e-3)


@pytest.mark.parametrize("corners", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_report_names_the_worst_corner(tmp_path, capsys, corners):
    wide = {"0.3": [1.0, 3.0, 5.0], "0.45": [1.0, 3.0, 5.0]}
    offsets = {"tt": OFFSETS_MV, "slow_cold": wide}
    shifts = {"tt": [-150.0, -300.0, -450.0], "slow_cold": [-200.0, -300.0, -400.0]}
    rows, _ = spread.collect(*make_runs(tmp_path, corners, offsets=offsets, shifts=shifts), list(corners), 3)
    spread.report(spread.statistics(rows))
    line = capsys.readouterr().out.splitlines()[-1]
    assert line == "worst offset sigma 2.0000 mV (slow_cold), worst shift sigma 15.000 uV (tt)"


# incomplete or mixed runs

def test_missing_sample_fails(tmp_path):
    offset_run, cmrr_run = make_runs(tmp_path)
    shutil.rmtree(os.path.join(offset_run, "spec", "offset", "tt_vicm_0.45_sample_2"))
    with pytest.raises(spread.SpreadError, match="missing tt vicm 0.45 sample 2"):
        spread.collect(offset_run, cmrr_run, ["tt"], 3)


def test_more_samples_than_asked_fail(tmp_path):
    with pytest.raises(spread.SpreadError, match="unexpected tt vicm 0.3 sample 3"):
        spread.collect(*make_runs(tmp_path), ["tt"], 2)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="missing slow_cold"):
        spread.collect(*make_runs(tmp_path), ["tt", "slow_cold"], 3)


def test_missing_bench_fails(tmp_path):
    offset_run, cmrr_run = make_runs(tmp_path)
    shutil.rmtree(cmrr_run)
    with pytest.raises(spread.SpreadError, match="cmrr bench did not run"):
        spread.collect(offset_run, cmrr_run, ["tt"], 3)


def test_voided_run_fails(tmp_path):
    offset_run, cmrr_run = make_runs(tmp_path)
    log = os.path.join(cmrr_run, "spec", "cmrr", "tt_sample_3", "run.log")
    with open(log, "w") as handle:
        handle.write(case("cmrr_run.log").split("cmrr_db")[0])
    with pytest.raises(spread.SpreadError, match="no shift_uv"):
        spread.collect(offset_run, cmrr_run, ["tt"], 3)


def test_other_seed_fails(tmp_path):
    offset_run, cmrr_run = make_runs(tmp_path)
    path = os.path.join(cmrr_run, "spec", "cmrr", "tt_sample_2", "run.sp")
    with open(path, "w") as handle:
        handle.write(case("run.sp").replace("seed=1 ", "seed=7 "))
    with pytest.raises(spread.SpreadError, match="seeds"):
        spread.collect(offset_run, cmrr_run, ["tt"], 3)


def test_other_netlist_fails(tmp_path):
    offset_run, cmrr_run = make_runs(tmp_path)
    path = os.path.join(offset_run, "spec", "offset", "tt_vicm_0.3_sample_1", "cells.spice")
    with open(path, "w") as handle:
        handle.write("* The cells of bench offset\n* gm_core\n")
    with pytest.raises(spread.SpreadError, match="different netlists"):
        spread.collect(offset_run, cmrr_run, ["tt"], 3)


# spread files and the model

def test_spread_files_of_known_samples(tmp_path):
    folder, _ = spread_folder(tmp_path)
    low = spread.read_parameters(str(folder / "tt_low.params"))
    high = spread.read_parameters(str(folder / "tt_high.params"))
    assert float(low["offset_v"]) == pytest.approx(-1e-3, rel=1e-9)
    assert float(high["offset_v"]) == pytest.approx(5e-3, rel=1e-9)
    assert float(low["cm_vv"]) == pytest.approx(-5e-4, rel=1e-9)
    assert float(high["cm_vv"]) == pytest.approx(1e-4, rel=1e-9)
    known = spread.read_parameters(KNOWN)
    for name in ("gain_vv", "pole_hz", "idd_a", "idd_off_a", "out_min_v", "out_max_v"):
        assert low[name] == known[name] and high[name] == known[name]
    text = (folder / "tt_low.params").read_text()
    assert text.startswith("# bulsia model parameters at tt, offset_v and cm_vv at mean - 3 sigma of 3 mismatch "
                           "samples (seeds 1-3), gm_core, summer and bias from the extracted layout\n# generated by")


def test_model_measures_the_known_ends(tmp_path):
    folder, _ = spread_folder(tmp_path)
    gain, offset, shift = spread.run_model(str(folder / "tt_low.params"), str(tmp_path / "build"))
    assert gain == pytest.approx(10.0, rel=1e-9)
    assert offset == pytest.approx(-1e-3, rel=1e-9)
    assert shift == pytest.approx(0.15 * -5e-4, rel=1e-9)
    gain, offset, shift = spread.run_model(str(folder / "tt_high.params"), str(tmp_path / "build"))
    assert offset == pytest.approx(5e-3, rel=1e-9)
    assert shift == pytest.approx(0.15 * 1e-4, rel=1e-9)


def test_check_passes_on_matching_files(tmp_path, capsys):
    folder, nominal = spread_folder(tmp_path, corners=("tt", "sf_hot"))
    assert spread.main(["check", str(folder), str(nominal), "--build", str(tmp_path / "build")]) == 0
    assert "the model matches" in capsys.readouterr().out


@pytest.mark.parametrize("file, name, change, said", [
    ("tt_low.params", "offset_v", lambda value: 2 * value, "offset"),
    ("tt_high.params", "offset_v", lambda value: -value, "offset"),
    ("tt_low.params", "cm_vv", lambda value: 2 * value, "shift"),
    ("tt_high.params", "cm_vv", lambda value: -value, "shift"),
    ("tt_low.params", "gain_vv", lambda value: 2 * value, "gain_vv"),
    ("tt_high.params", "pole_hz", lambda value: 1.01 * value, "pole_hz"),
])
def test_check_catches_a_wrong_term(tmp_path, capsys, file, name, change, said):
    folder, nominal = spread_folder(tmp_path)
    edit(folder / file, name, change)
    assert spread.main(["check", str(folder), str(nominal), "--build", str(tmp_path / "build")]) == 1
    failures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("spread: FAIL")]
    assert failures and all(file in line for line in failures)
    assert any(said in line for line in failures)


def test_check_catches_swapped_ends(tmp_path):
    folder, nominal = spread_folder(tmp_path)
    os.rename(folder / "tt_low.params", folder / "swap")
    os.rename(folder / "tt_high.params", folder / "tt_low.params")
    os.rename(folder / "swap", folder / "tt_high.params")
    failures = spread.check(str(folder), str(nominal), str(tmp_path / "build"))
    assert len(failures) == 4


def test_check_catches_statistics_off_their_samples(tmp_path):
    folder, nominal = spread_folder(tmp_path)
    path = folder / "statistics.txt"
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[4] = f"{2 * float(fields[4]):.9g}"
    path.write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    failures = spread.check(str(folder), str(nominal), str(tmp_path / "build"))
    assert any("offset_sigma_v" in line and "samples.txt" in line for line in failures)


def test_check_catches_a_changed_nominal_file(tmp_path):
    folder, nominal = spread_folder(tmp_path)
    edit(nominal / "tt.params", "out_max_v", lambda value: value - 0.1)
    failures = spread.check(str(folder), str(nominal), str(tmp_path / "build"))
    assert len(failures) == 2 and all("out_max_v" in line for line in failures)


@pytest.mark.parametrize("damage", ["missing spread file", "garbled samples", "no header", "missing statistics"])
def test_check_of_broken_files_fails(tmp_path, capsys, damage):
    folder, nominal = spread_folder(tmp_path)
    if damage == "missing spread file":
        os.remove(folder / "tt_high.params")
    elif damage == "garbled samples":
        path = folder / "samples.txt"
        path.write_text(path.read_text().replace(" -300 ", " -3oo "))
    elif damage == "no header":
        path = folder / "statistics.txt"
        path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("corner")))
    else:
        os.remove(folder / "statistics.txt")
    assert spread.main(["check", str(folder), str(nominal), "--build", str(tmp_path / "build")]) == 1
    assert capsys.readouterr().err.startswith("spread: ")


def test_check_without_icarus_fails(tmp_path, monkeypatch):
    folder, nominal = spread_folder(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert spread.main(["check", str(folder), str(nominal), "--build", str(tmp_path / "build")]) == 1
