import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import chop_post  # noqa: E402
from chop_post import ChopError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "chop_post.py")
CASES = os.path.join(HERE, "cases", "chop")
HEADER = ("time", "v(out)", "v(vref)", "v(inp)", "v(inn)")
FCHOP = 1e6
PERIOD = 1 / FCHOP
VREF = 0.6
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def grid(*parts):
    """Sorted points without repeats, rounded since sums that reach one corner can differ in the last bit."""
    return np.unique(np.round(np.concatenate([np.atleast_1d(part) for part in parts]), 16))


def uneven_grid(start, end, step, corners=(), seed=1):
    """Points from start to end with steps of 0.3 to 1.7 times step, the corners included."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * (end - start) / step) + 10)
    points = start + np.cumsum(steps)
    points = points[points < end]
    corners = np.asarray(corners, dtype=float)
    corners = corners[(corners > start) & (corners < end)]
    return grid(start, points, corners, end)


def square(time, amplitude, start, edge=2e-9):
    """Chop ripple of the given amplitude from start on, with linear edges, zero before start."""
    phase = ((time - start) * FCHOP) % 1
    share = edge * FCHOP
    levels = [-amplitude, amplitude, amplitude, -amplitude, -amplitude]
    wave = np.interp(phase, [0, share, 0.5, 0.5 + share, 1], levels)
    return np.where(time >= start, wave, 0.0)


def square_corners(start, end, edge=2e-9):
    periods = np.arange(math.ceil((end - start) * FCHOP) + 1) * PERIOD + start
    return np.concatenate([periods + offset for offset in (0, edge, PERIOD / 2, PERIOD / 2 + edge)])


def write(path, time, out, vref=VREF, inp=0.3, inn=0.3, header=HEADER):
    columns = [np.broadcast_to(np.asarray(value, dtype=float), np.shape(time))
               for value in (time, out, vref, inp, inn)]
    lines = ["".join(f" {name:<19}" for name in header)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .12e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def wave(tmp_path, time, out, **columns):
    return chop_post.read_wave(write(tmp_path / "chop.dat", time, out, **columns))


def run(*arguments, folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=env)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


# offset

def offset_wave(tmp_path, offset, gain=10.0, ripple=5e-3, time=None):
    """A different offset in the first 10 us, then gain * offset with the chop ripple until 20 us."""
    if time is None:
        time = uneven_grid(0, 20e-6, 10e-9, square_corners(0, 20e-6))
    out = VREF + np.where(time < 10e-6, -5 * gain * offset, gain * offset) + square(time, ripple, 0)
    return wave(tmp_path, time, out)


@pytest.mark.parametrize("offset", [250e-6, -120e-6])
@pytest.mark.parametrize("gain", [10.0, 20.0])
def test_offset_of_a_square_wave(tmp_path, offset, gain):
    values = dict(chop_post.offset(offset_wave(tmp_path, offset, gain), FCHOP, 4, gain))
    assert values["offset_uv"] == pytest.approx(offset * 1e6, abs=1e-3)
    assert values["ripple_mvpp"] == pytest.approx(10.0, abs=1e-6)


def test_offset_takes_the_last_periods_alone(tmp_path):
    values = dict(chop_post.offset(offset_wave(tmp_path, 100e-6), FCHOP, 10))
    assert values["offset_uv"] == pytest.approx(100.0, abs=1e-3)
    # the jump at 10 us spreads over one step, which moves the mean by a fraction of a microvolt
    values = dict(chop_post.offset(offset_wave(tmp_path, 100e-6), FCHOP, 20))
    assert values["offset_uv"] == pytest.approx(-200.0, abs=0.5)


def test_offset_weighs_points_by_time(tmp_path):
    # points crowd into the high half of each period, so a plain mean of the points reads high
    period = np.arange(200) / 400 * PERIOD
    low = PERIOD / 2 + np.arange(10) / 20 * PERIOD
    time = np.concatenate([start + np.concatenate((period, low)) for start in np.arange(20) * PERIOD])
    time = grid(time, square_corners(0, 20e-6), 20e-6)
    time = time[time <= 20e-6]
    loaded = offset_wave(tmp_path, 50e-6, time=time)
    error = loaded.column("v(out)") - loaded.column("v(vref)")
    assert abs(error[time > 16e-6].mean() / 10 - 50e-6) > 100e-6
    values = dict(chop_post.offset(loaded, FCHOP, 4))
    assert values["offset_uv"] == pytest.approx(50.0, abs=1e-3)
    assert values["ripple_mvpp"] == pytest.approx(10.0, abs=1e-6)


# settle

T0 = 5e-6
TAU = 2e-6
SETTLE_TOL = 50e-6


def settle_wave(tmp_path, final, step, tau=TAU, end=40e-6, ripple=20e-3):
    """Input-referred error final + step before t0, decaying to final after it, with the chop ripple at out."""
    time = uneven_grid(0, end, 25e-9, square_corners(T0, end))
    decay = np.exp(-np.clip(time - T0, 0, None) / tau)
    out = VREF + 10 * (final + step * decay) + square(time, ripple, T0)
    return wave(tmp_path, time, out)


def settle_time(step, tau=TAU, tol=SETTLE_TOL):
    """The one-period average of step * exp(-t / tau) falls to tol at this time after t0."""
    return tau * math.log(abs(step) * tau * (math.exp(PERIOD / tau) - 1) / (PERIOD * tol))


@pytest.mark.parametrize("final", [100e-6, -100e-6])
@pytest.mark.parametrize("step", [1e-3, -1e-3])
def test_settle_of_an_exponential(tmp_path, final, step):
    values = dict(chop_post.settle(settle_wave(tmp_path, final, step), T0, FCHOP))
    assert values["settle_us"] == pytest.approx(settle_time(step) * 1e6, abs=2e-3)
    assert values["final_offset_uv"] == pytest.approx(final * 1e6, abs=1e-3)


def test_settle_tolerance_is_input_referred(tmp_path):
    values = dict(chop_post.settle(settle_wave(tmp_path, 0, 1e-3), T0, FCHOP, tol=20e-6))
    assert values["settle_us"] == pytest.approx(settle_time(1e-3, tol=20e-6) * 1e6, abs=2e-3)


def test_settle_within_tolerance_from_the_start_reads_one_period(tmp_path):
    values = dict(chop_post.settle(settle_wave(tmp_path, 30e-6, 20e-6), T0, FCHOP))
    assert values["settle_us"] == pytest.approx(1.0, abs=1e-9)
    assert values["final_offset_uv"] == pytest.approx(30.0, abs=1e-3)


def test_settle_still_moving_in_the_final_periods_fails(tmp_path):
    loaded = settle_wave(tmp_path, 0, 1e-3)
    loaded.columns["v(out)"] = loaded.column("v(out)") + np.where(loaded.time > 38.5e-6, 10e-3, 0.0)
    with pytest.raises(ChopError, match="final value"):
        chop_post.settle(loaded, T0, FCHOP)


def test_settle_to_a_slow_drift_reads_long(tmp_path):
    values = dict(chop_post.settle(settle_wave(tmp_path, 0, 1e-3, tau=20e-6), T0, FCHOP))
    assert values["settle_us"] > 25


def test_settle_with_t0_outside_the_run_fails(tmp_path):
    with pytest.raises(ChopError, match="outside"):
        chop_post.settle(settle_wave(tmp_path, 0, 1e-3), 45e-6, FCHOP)


# return

RETURN_T0 = 20e-6
RETURN_TOL = 0.5e-3


def return_wave(tmp_path, step, tau=1e-6, shift=0.0):
    """Static out until 10 us, chopped until t0, then a step that decays to the static level plus shift."""
    corners = np.concatenate((square_corners(10e-6, RETURN_T0), [RETURN_T0]))
    time = uneven_grid(0, 50e-6, 20e-9, corners)
    chopped = np.where(time < RETURN_T0, square(time, 30e-3, 10e-6), 0.0)
    decay = np.where(time >= RETURN_T0, shift + step * np.exp(-np.clip(time - RETURN_T0, 0, None) / tau), 0.0)
    return wave(tmp_path, time, VREF + chopped + decay)


@pytest.mark.parametrize("step", [20e-3, -20e-3])
def test_return_after_a_step(tmp_path, step):
    values = dict(chop_post.recovery(return_wave(tmp_path, step), RETURN_T0, 2e-6, 8e-6))
    assert values["return_us"] == pytest.approx(math.log(20e-3 / RETURN_TOL), abs=1e-3)


def test_return_that_never_leaves_reads_zero(tmp_path):
    values = dict(chop_post.recovery(return_wave(tmp_path, 0.3e-3), RETURN_T0, 2e-6, 8e-6))
    assert values["return_us"] == 0.0


def test_reference_window_after_t0_fails(tmp_path):
    with pytest.raises(ChopError, match="after t0"):
        chop_post.recovery(return_wave(tmp_path, 20e-3), RETURN_T0, 2e-6, 25e-6)


@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_return_that_never_comes_back_fails(tmp_path, shift):
    with pytest.raises(ChopError, match="not returned"):
        chop_post.recovery(return_wave(tmp_path, 20e-3, shift=shift), RETURN_T0, 2e-6, 8e-6)


def test_return_late_in_the_run_fails(tmp_path):
    with pytest.raises(ChopError, match="not returned"):
        chop_post.recovery(return_wave(tmp_path, 20e-3, tau=8.1e-6), RETURN_T0, 2e-6, 8e-6)


# tone

FREQ = 10e3
AMPLITUDE = 7.5e-3


def tone_wave(tmp_path, gain, second, third, ripple=0.0):
    """inp - inn of 2 * AMPLITUDE, and out with gain and the given 2nd and 3rd harmonic amplitudes."""
    time = uneven_grid(90e-6, 310e-6, 100e-9)
    # a cluster of points on each rising half makes the spacing strongly uneven
    cluster = np.concatenate([np.linspace(start, start + 25e-6, 2000) for start in (100e-6, 200e-6)])
    time = grid(time, cluster)
    phase = 2 * math.pi * FREQ * time
    source = 2 * AMPLITUDE * np.sin(phase)
    out = (VREF + gain * source + second * np.sin(2 * phase + 0.4) + third * np.cos(3 * phase - 1.1)
           + ripple * np.sin(2 * math.pi * 0.73e6 * time))
    return wave(tmp_path, time, out, inp=0.3 + source / 2, inn=0.3 - source / 2)


def thd(gain, second, third):
    return 20 * math.log10(math.hypot(second, third) / (gain * 2 * AMPLITUDE))


@pytest.mark.parametrize("gain, second, third", [(10.0, 1.5e-3, 0.75e-3), (4.0, 0.02e-3, 0.3e-3)])
def test_tone_gain_and_distortion(tmp_path, gain, second, third):
    values = dict(chop_post.tone(tone_wave(tmp_path, gain, second, third), FREQ, 100e-6, 300e-6))
    assert values["gain_vv"] == pytest.approx(gain, rel=1e-5)
    assert values["thd_db"] == pytest.approx(thd(gain, second, third), abs=0.01)
    assert "bw_khz" not in values


def test_tone_weighs_points_by_time(tmp_path):
    loaded = tone_wave(tmp_path, 10.0, 1.5e-3, 0.75e-3, ripple=20e-3)
    values = dict(chop_post.tone(loaded, FREQ, 100e-6, 300e-6))
    assert values["gain_vv"] == pytest.approx(10.0, rel=1e-4)
    assert values["thd_db"] == pytest.approx(thd(10.0, 1.5e-3, 0.75e-3), abs=0.1)


def test_tone_harmonics_above_the_fit_are_left_out(tmp_path):
    loaded = tone_wave(tmp_path, 10.0, 1.5e-3, 0.75e-3)
    values = dict(chop_post.tone(loaded, FREQ, 100e-6, 300e-6, harmonics=2))
    assert values["thd_db"] == pytest.approx(thd(10.0, 1.5e-3, 0), abs=0.01)


def test_tone_bandwidth_of_one_pole(tmp_path):
    gain = 10 / math.sqrt(1 + (FREQ / 50e3) ** 2)
    values = dict(chop_post.tone(tone_wave(tmp_path, gain, 1e-3, 0), FREQ, 100e-6, 300e-6, dc_gain=10.0))
    assert values["gain_vv"] == pytest.approx(gain, rel=1e-5)
    assert values["bw_khz"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("dc_gain", [10.0, 9.0])
def test_tone_bandwidth_without_a_pole_fails(tmp_path, dc_gain):
    with pytest.raises(ChopError, match="no pole"):
        chop_post.tone(tone_wave(tmp_path, 10.0, 1e-3, 0), FREQ, 100e-6, 300e-6, dc_gain=dc_gain)


def test_tone_window_of_a_part_period_fails(tmp_path):
    with pytest.raises(ChopError, match="whole number"):
        chop_post.tone(tone_wave(tmp_path, 10.0, 1e-3, 0), FREQ, 100e-6, 250e-6)


@pytest.mark.parametrize("silent", ["out", "inp - inn"])
def test_tone_missing_from_a_signal_fails(tmp_path, silent):
    time = np.linspace(0, 200e-6, 4001)
    source = 2 * AMPLITUDE * np.sin(2 * math.pi * FREQ * time)
    if silent == "out":
        loaded = wave(tmp_path, time, VREF + 1e-3, inp=0.3 + source / 2, inn=0.3 - source / 2)
    else:
        loaded = wave(tmp_path, time, VREF + 10 * source, inp=0.3005, inn=0.3)
    with pytest.raises(ChopError, match=f"no tone at 10000 Hz in {re.escape(silent)}$"):
        chop_post.tone(loaded, FREQ, 0, 200e-6)


def test_tone_of_an_ngspice_file():
    """tone.dat is what tone.sp writes with ngspice, its steps uneven around the pulse edges."""
    values = dict(chop_post.tone(chop_post.read_wave(os.path.join(CASES, "tone.dat")), FREQ, 100e-6, 300e-6))
    assert values["gain_vv"] == pytest.approx(10.0, rel=1e-5)
    assert values["thd_db"] == pytest.approx(thd(10.0, 1.5e-3, 0.75e-3), abs=0.01)


# windows

def test_window_past_the_end_by_a_rounding_is_covered(tmp_path):
    loaded = return_wave(tmp_path, 20e-3)
    assert loaded.window(10e-6, 50e-6 * (1 + 1e-9), "case") == (10e-6, 50e-6)


@pytest.mark.parametrize("start, end", [(-1e-6, 10e-6), (10e-6, 51e-6), (10e-6, 10e-6), (20e-6, 10e-6)])
def test_window_off_the_waveform_fails(tmp_path, start, end):
    with pytest.raises(ChopError):
        return_wave(tmp_path, 20e-3).window(start, end, "case")


def test_offset_window_longer_than_the_run_fails(tmp_path):
    with pytest.raises(ChopError, match="not covered"):
        chop_post.offset(offset_wave(tmp_path, 100e-6), FCHOP, 21)


def test_reference_window_before_the_run_fails(tmp_path):
    with pytest.raises(ChopError, match="not covered"):
        chop_post.recovery(return_wave(tmp_path, 20e-3), RETURN_T0, -2e-6, 8e-6)


# broken files

def good_lines():
    time = np.linspace(0, 4e-6, 41)
    out = VREF + 1e-3 + square(time, 5e-3, 0)
    return write_lines(time, out)


def write_lines(time, out):
    constant = [VREF] * len(time), [0.3] * len(time), [0.3] * len(time)
    rows = ["".join(f" {value: .8e} " for value in row) for row in zip(time, out, *constant)]
    return ["".join(f" {name:<15}" for name in HEADER)] + rows


def swap_times(lines):
    first, second = lines[5].split(), lines[6].split()
    first[0], second[0] = second[0], first[0]
    return lines[:5] + [" ".join(first), " ".join(second)] + lines[7:]


BROKEN = {
    "empty": lambda lines: [],
    "blank": lambda lines: ["", "  "],
    "header_only": lambda lines: lines[:1],
    "one_point": lambda lines: lines[:2],
    "garbled_row": lambda lines: lines[:8] + [lines[8].replace("e-01", "e-O1", 1)] + lines[9:],
    "text_row": lambda lines: lines[:8] + ["Note: simulation interrupted"] + lines[9:],
    "short_row": lambda lines: lines[:8] + [lines[8].rsplit(None, 1)[0]] + lines[9:],
    "long_row": lambda lines: lines[:8] + [lines[8] + " 0.3"] + lines[9:],
    "nan": lambda lines: lines[:8] + [lines[8].replace(lines[8].split()[1], "nan")] + lines[9:],
    "inf": lambda lines: lines[:8] + [lines[8].replace(lines[8].split()[1], "-inf")] + lines[9:],
    "missing_column": lambda lines: [" ".join(line.split()[:2] + line.split()[3:]) for line in lines],
    "time_not_first": lambda lines: [lines[0].replace("time", "v(x)")] + lines[1:],
    "repeated_time": lambda lines: lines[:6] + [lines[5]] + lines[6:],
    "time_back": swap_times,
    "two_scales": lambda lines: [lines[0].replace("v(inn)", "time")] + lines[1:],
}


def broken_file(tmp_path, name):
    lines = BROKEN[name](good_lines())
    path = tmp_path / "chop.dat"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    return str(path)


def test_good_lines_measure(tmp_path):
    path = tmp_path / "chop.dat"
    path.write_text("\n".join(good_lines()) + "\n")
    values = dict(chop_post.offset(chop_post.read_wave(str(path)), FCHOP, 2))
    assert values["offset_uv"] == pytest.approx(100.0, abs=1e-3)
    assert values["ripple_mvpp"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_file_fails(tmp_path, name):
    with pytest.raises(ChopError):
        chop_post.offset(chop_post.read_wave(broken_file(tmp_path, name)), FCHOP, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ChopError, match="missing"):
        chop_post.read_wave(str(tmp_path / "chop.dat"))


@pytest.mark.parametrize("column, mode", [("v(out)", "offset"), ("v(vref)", "settle"), ("v(inp)", "tone"),
                                          ("v(inn)", "tone"), ("v(out)", "return")])
def test_missing_column_fails_in_each_mode(tmp_path, column, mode):
    names = tuple("v(other)" if name == column else name for name in HEADER)
    loaded = chop_post.read_wave(write(tmp_path / "chop.dat", np.linspace(0, 40e-6, 4001), VREF, header=names))
    measure = {
        "offset": lambda: chop_post.offset(loaded, FCHOP, 2),
        "settle": lambda: chop_post.settle(loaded, 5e-6, FCHOP),
        "return": lambda: chop_post.recovery(loaded, 20e-6, 2e-6, 8e-6),
        "tone": lambda: chop_post.tone(loaded, 50e3, 0, 40e-6),
    }[mode]
    with pytest.raises(ChopError, match=re.escape(column)):
        measure()


@pytest.mark.parametrize("call", [
    lambda loaded: chop_post.offset(loaded, 0, 2),
    lambda loaded: chop_post.offset(loaded, FCHOP, 0),
    lambda loaded: chop_post.offset(loaded, FCHOP, 2, gain=-10),
    lambda loaded: chop_post.settle(loaded, 1e-6, FCHOP, tol=float("nan")),
    lambda loaded: chop_post.tone(loaded, 250e3, 0, 4e-6, harmonics=1),
])
def test_meaningless_option_fails(tmp_path, call):
    path = tmp_path / "chop.dat"
    path.write_text("\n".join(good_lines()) + "\n")
    with pytest.raises(ChopError):
        call(chop_post.read_wave(str(path)))


# command line

def test_command_line_prints_figures_only(tmp_path):
    offset_wave(tmp_path, -120e-6)
    result = run("offset", "--fchop", "1e6", "--periods", "4", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == pytest.approx({"offset_uv": -120.0, "ripple_mvpp": 10.0}, abs=1e-3)


@pytest.mark.parametrize("mode, arguments, expected", [
    ("settle", ["--t0", "5e-6", "--fchop", "1e6"],
     {"settle_us": settle_time(-1e-3) * 1e6, "final_offset_uv": 100}),
    ("return", ["--t0", "20e-6", "--ref-from", "2e-6", "--ref-to", "8e-6"], {"return_us": math.log(40)}),
    ("tone", ["--freq", "10e3", "--from", "100e-6", "--to", "300e-6", "--dc-gain", "10.5"],
     {"gain_vv": 10.0, "thd_db": thd(10.0, 1.5e-3, 0.75e-3), "bw_khz": 10 / math.sqrt(1.05 ** 2 - 1)}),
])
def test_command_line_of_each_mode(tmp_path, mode, arguments, expected):
    {"settle": lambda: settle_wave(tmp_path, 100e-6, -1e-3),
     "return": lambda: return_wave(tmp_path, -20e-3),
     "tone": lambda: tone_wave(tmp_path, 10.0, 1.5e-3, 0.75e-3)}[mode]()
    result = run(mode, *arguments, "--file", str(tmp_path / "chop.dat"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx(expected, rel=1e-4, abs=2e-3)


def test_command_line_reads_the_ngspice_file():
    result = run("tone", "--freq", "10e3", "--from", "100e-6", "--to", "300e-6",
                 "--file", os.path.join(CASES, "tone.dat"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_vv"] == pytest.approx(10.0, rel=1e-5)


def failed(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.startswith("chop_post")


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_command_line_broken_file_fails(tmp_path, name):
    assert failed(run("offset", "--fchop", "1e6", "--periods", "2", "--file", broken_file(tmp_path, name)))


def test_command_line_missing_file_fails(tmp_path):
    assert failed(run("offset", "--fchop", "1e6", "--periods", "2", folder=tmp_path))


def test_command_line_without_a_folder_fails():
    assert failed(run("offset", "--fchop", "1e6", "--periods", "2"))


@pytest.mark.parametrize("mode, arguments", [
    ("offset", ["--fchop", "1e6", "--periods", "21"]),
    ("settle", ["--t0", "50e-6", "--fchop", "1e6"]),
    ("return", ["--t0", "20e-6", "--ref-from", "2e-6", "--ref-to", "80e-6"]),
    ("return", ["--t0", "60e-6", "--ref-from", "2e-6", "--ref-to", "8e-6"]),
    ("tone", ["--freq", "50e3", "--from", "0", "--to", "40e-6"]),
])
def test_command_line_window_not_covered_fails(tmp_path, mode, arguments):
    offset_wave(tmp_path, 100e-6)
    assert failed(run(mode, *arguments, folder=tmp_path))


def test_command_line_never_returning_fails(tmp_path):
    return_wave(tmp_path, 20e-3, shift=2e-3)
    result = run("return", "--t0", "20e-6", "--ref-from", "2e-6", "--ref-to", "8e-6", folder=tmp_path)
    assert failed(result) and "not returned" in result.stderr


def test_command_line_gain_without_a_pole_fails(tmp_path):
    tone_wave(tmp_path, 10.0, 1e-3, 0)
    result = run("tone", "--freq", "10e3", "--from", "100e-6", "--to", "300e-6", "--dc-gain", "10",
                 folder=tmp_path)
    assert failed(result) and "no pole" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["average"],
    ["offset", "--fchop", "1e6"],
    ["offset", "--fchop", "1e6", "--periods", "2.5"],
    ["offset", "--fchop", "1e6", "--periods", "2", "--gai", "5"],
])
def test_command_line_usage_error_fails(tmp_path, arguments):
    offset_wave(tmp_path, 100e-6)
    result = run(*arguments, folder=tmp_path)
    assert result.returncode == 2 and result.stdout == ""
