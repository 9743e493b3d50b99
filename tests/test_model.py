import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

import records  # noqa: E402

CASES = os.path.join("tests", "cases", "model")
VD = np.arange(-40, 41) * 0.5e-3


def sine(amplitudes, periods=64, per_period=1000, hz=10e3, start=200e-6, phases=None):
    """Samples of a sum of harmonics of hz, uniform over whole periods."""
    time = start + np.arange(periods * per_period) / (per_period * hz)
    phases = phases or [0.0] * len(amplitudes)
    out = 0.3 + sum(amplitude * np.sin(2 * math.pi * order * hz * time + phase)
                    for order, (amplitude, phase) in enumerate(zip(amplitudes, phases), 1))
    return time, out


def write_record(path, header, first, second):
    lines = [header] + [f"{a:.12e} {b:.9f}" for a, b in zip(first, second)]
    path.write_text("\n".join(lines) + "\n")


def write_corner(folder, corner, gain, shift=1.5e-3, bow=0.0, second=0.0):
    for common, offset in (("0.30", 0.0), ("0.45", shift)):
        write_record(folder / f"transfer_{corner}_vcm{common}.txt", "vd_v out_v", VD,
                     0.3 + offset + gain * VD + bow * VD ** 2)
    time, out = sine([gain * 15e-3, second])
    write_record(folder / f"spectrum_{corner}.txt", "time_s out_v", time, out)


# transfer curve

@pytest.mark.parametrize("gain", [10.0, -10.0, 20.0, 9.95])
def test_gain_of_a_known_line(gain):
    measured, intercept, deviation = records.fit_line(VD, 0.31 + gain * VD)
    assert measured == pytest.approx(gain, abs=1e-9)
    assert intercept == pytest.approx(0.31, abs=1e-12)
    assert deviation < 1e-9


def test_deviation_of_a_bow():
    bow = 50.0
    _, _, deviation = records.fit_line(VD, 0.3 + 10 * VD + bow * VD ** 2)
    expected = 100 * bow * (np.max(VD ** 2) - np.mean(VD ** 2)) / 0.3
    assert deviation == pytest.approx(expected, rel=1e-6)
    assert deviation > 0.5


def test_too_few_transfer_points():
    with pytest.raises(records.RecordError, match="transfer points"):
        records.fit_line(VD[:5], 0.3 + 10 * VD[:5])


def test_out_at_zero():
    assert records.out_at_zero(VD, 0.31 + 10 * VD) == pytest.approx(0.31)
    with pytest.raises(records.RecordError, match="vd = 0"):
        records.out_at_zero(VD[VD != 0], 0.3 + 10 * VD[VD != 0])


# spectrum

def test_thd_of_known_harmonics():
    time, out = sine([0.15, 1.5e-3, 0.75e-3], phases=[0.0, 0.7, -1.9])
    fundamental, harmonics = records.spectrum(time, out)
    expected = 20 * math.log10(math.hypot(1.5e-3, 0.75e-3) / 0.15)
    assert fundamental == pytest.approx(0.15, rel=1e-6)
    assert records.thd_db(fundamental, harmonics) == pytest.approx(expected, abs=0.5)
    assert harmonics[0] == pytest.approx(1.5e-3, rel=1e-6)
    assert harmonics[1] == pytest.approx(0.75e-3, rel=1e-6)


def test_thd_of_a_pure_sine_is_at_the_floor():
    time, out = sine([0.15])
    fundamental, harmonics = records.spectrum(time, out)
    assert records.thd_db(fundamental, harmonics) < -200


@pytest.mark.parametrize("amplitude", [0.15, -0.15, 0.3])
def test_sign_and_size_of_the_fundamental(amplitude):
    time, out = sine([amplitude])
    fundamental, _ = records.spectrum(time, out)
    assert fundamental == pytest.approx(amplitude, rel=1e-6)


def test_broken_period_fails():
    time, out = sine([0.15])
    with pytest.raises(records.RecordError, match="whole number"):
        records.spectrum(time[:-250], out[:-250])


def test_too_few_periods_fail():
    time, out = sine([0.15], periods=4)
    with pytest.raises(records.RecordError, match="periods"):
        records.spectrum(time, out)


def test_uneven_samples_fail():
    time, out = sine([0.15])
    time[100] += 30e-9
    with pytest.raises(records.RecordError, match="uniform"):
        records.spectrum(time, out)


# worst over corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain_in_both_orders(order):
    items = [("tt", 9.963), ("fast_hot", 9.942), ("slow_cold", 10.01)][::order]
    assert records.worst(items, lambda value: abs(value - 10)) == ("fast_hot", 9.942)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_thd_in_both_orders(order):
    items = [("tt", -85.3), ("fast_hot", -67.3)][::order]
    assert records.worst(items, lambda value: value) == ("fast_hot", -67.3)


def test_report_picks_the_worst_corner(tmp_path, capsys):
    write_corner(tmp_path, "tt", 9.963, bow=1.0, second=1e-5)
    write_corner(tmp_path, "fast_hot", 9.942, shift=-2e-3, bow=-5.0, second=1e-4)
    for corners in (["tt", "fast_hot"], ["fast_hot", "tt"]):
        assert records.main([str(tmp_path)] + corners) == 0
        text = capsys.readouterr().out
        assert "transfer gain" in text
        worst_lines = text.split("worst over corners")[1]
        for name in ("transfer gain", "deviation", "common-mode shift", "sine gain", "thd"):
            line = next(line for line in worst_lines.splitlines() if name in line)
            assert "fast_hot" in line, line
    results = records.report(str(tmp_path), ["tt"])
    assert results["tt"]["sine_gain"] == pytest.approx(9.963, rel=1e-6)
    assert results["tt"]["cmrr"] == pytest.approx(20 * math.log10(9.963 * 0.15 / 1.5e-3), abs=1e-3)


# broken records

def test_missing_file_fails(tmp_path, capsys):
    write_corner(tmp_path, "tt", 10.0)
    os.remove(tmp_path / "spectrum_tt.txt")
    assert records.main([str(tmp_path), "tt"]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_header_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    write_record(path, "", VD, 0.3 + 10 * VD)
    with pytest.raises(records.RecordError, match="header"):
        records.read_columns(str(path), "vd_v out_v")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    write_record(path, "vd_v out_v", VD, 0.3 + 10 * VD)
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace(" ", " 0.3x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError, match="line 21"):
        records.read_columns(str(path), "vd_v out_v")


def test_empty_folder_fails(tmp_path):
    assert records.main([str(tmp_path)]) == 1


# the model itself, through the step testbench of the comparison bench

def run_steps(tmp_path, params):
    binary = str(tmp_path / "steps")
    subprocess.run(["iverilog", "-g2012", "-s", "steps_tb", "-P", f'steps_tb.PARAMS="{params}"', "-o", binary,
                    "model/bulsia.sv", "model/tb/steps_tb.sv"], cwd=ROOT, check=True, timeout=60)
    return subprocess.run(["vvp", "-n", binary], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_steps_of_the_known_set(tmp_path):
    run = run_steps(tmp_path, os.path.join(CASES, "known.params"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == ["gain_vv = 10.000000", "out_low_v = 0.160000", "out_high_v = 0.460000"]


def test_steps_of_a_garbled_set_fail(tmp_path):
    run = run_steps(tmp_path, os.path.join(CASES, "garbled.params"))
    assert run.returncode != 0
    assert "bulsia: " in run.stdout + run.stderr
    assert "gain_vv =" not in run.stdout
