import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
IDEAL = os.path.join(HERE, "cases", "ideal_bulsia.spice")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

DEFAULTS = {"gain_case": 10.0, "offset_case": 0.0, "hd2_case": 0.0, "acm_case": 0.0,
            "pole_case": 1e9, "idd_case": 100e-6, "vdd": 1.2, "vicm": 0.3}


class BenchFailed(Exception):
    pass


def run_bench(name, tmp_path, include=IDEAL, **case):
    """Run a product bench on a stand-in amplifier and return its printed figures."""
    values = dict(DEFAULTS, **case)
    with open(os.path.join(BENCHES, name + ".sp")) as handle:
        lines = handle.read().splitlines()
    lines = [f".include {include}" if line.startswith(".include ../cells/") else line
             for line in lines]
    params = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    deck = tmp_path / (name + ".sp")
    deck.write_text("\n".join([lines[0], params] + lines[1:]) + "\n")
    env = dict(os.environ, HOME=str(tmp_path))
    env.pop("SPICE_USERINIT_DIR", None)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300, env=env)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchFailed(f"unparsed figure line {line!r}") from None
    if run.returncode != 0 or not figures or re.search(r"^Error", run.stdout + run.stderr, re.M):
        raise BenchFailed(run.stdout[-2000:] + run.stderr[-2000:])
    return figures


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed by every bench"


@needs_ngspice
@pytest.mark.parametrize("gain", [10.3, 9.8, -10.0])
def test_gain_error_of_a_known_gain(tmp_path, gain):
    figures = run_bench("gain", tmp_path, gain_case=gain)
    assert abs(figures["error_pct"] - 100 * (gain / 10 - 1)) < 0.02


@needs_ngspice
@pytest.mark.parametrize("gain", [10.0, 20.0])
def test_function_gain(tmp_path, gain):
    assert abs(run_bench("function", tmp_path, gain_case=gain)["gain_vv"] - gain) < 0.01 * gain


@needs_ngspice
@pytest.mark.parametrize("offset", [2e-3, -1e-3])
def test_offset_sign_and_size(tmp_path, offset):
    assert abs(run_bench("offset", tmp_path, offset_case=offset)["vos_mv"] - offset * 1e3) < 0.01


@needs_ngspice
@pytest.mark.parametrize("hd2,expected", [(13.333, -40.0), (26.667, -33.98)])
def test_thd_of_a_known_second_harmonic(tmp_path, hd2, expected):
    # out = 10 vd + a2 vd^2 with vd = 15 mV peak: HD2 = a2 * 15 mV / (2 * 10)
    assert abs(run_bench("thd", tmp_path, hd2_case=hd2)["thd_db"] - expected) < 0.3


@needs_ngspice
def test_thd_of_a_clean_amplifier_is_low(tmp_path):
    assert run_bench("thd", tmp_path)["thd_db"] < -80


@needs_ngspice
@pytest.mark.parametrize("pole", [2e6, 4e6])
def test_bandwidth_of_a_known_pole(tmp_path, pole):
    assert abs(run_bench("ac", tmp_path, pole_case=pole)["bw_mhz"] - pole / 1e6) < 0.02 * pole / 1e6


@needs_ngspice
@pytest.mark.parametrize("acm", [1e-3, -1e-2])
def test_cmrr_of_a_known_common_mode_gain(tmp_path, acm):
    expected = 20 * math.log10(10 / abs(acm))
    assert abs(run_bench("cmrr", tmp_path, acm_case=acm)["cmrr_db"] - expected) < 0.1


@needs_ngspice
@pytest.mark.parametrize("idd", [100e-6, 50e-6])
def test_supply_current(tmp_path, idd):
    assert abs(run_bench("supply", tmp_path, idd_case=idd)["idd_ua"] - idd * 1e6) < 0.01


@needs_ngspice
def test_missing_amplifier_fails(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench("gain", tmp_path, include=str(tmp_path / "absent.spice"))


@needs_ngspice
def test_garbled_amplifier_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt bulsia vdd vss en inp inn vref out\nbamp out vss v = v(inp,\n.ends bulsia\n")
    with pytest.raises(BenchFailed):
        run_bench("gain", tmp_path, include=str(garbled))


def linear_loop_margin(gl, gmo):
    """Return ratio gl * Zsb * gmo * (rout || rdiv || cload) of the linear stand-in."""
    def loop(freq):
        s = 2j * math.pi * freq
        zsb = 1 / (1 / 1e6 + s * 1e-12)
        zout = 1 / (1 / 100e3 + 1 / 200e3 + s * 2e-12)
        return gl * zsb * gmo * zout
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(loop(mid)) > 1 else (low, mid)
    return 180 + math.degrees(math.atan2(loop(low).imag, loop(low).real)), low


def run_loop(tmp_path, **case):
    return run_bench("loop", tmp_path, include=os.path.join(HERE, "cases", "linear_loop.spice"),
                     **dict({"loop_sign": 1, "gl_case": 1e-4, "gmo_case": 1e-3}, **case))


@needs_ngspice
@pytest.mark.parametrize("gl", [1e-4, 4e-4])
def test_loop_margin_of_a_known_loop(tmp_path, gl):
    figures = run_loop(tmp_path, gl_case=gl)
    margin, crossover = linear_loop_margin(gl, 1e-3)
    assert abs(figures["pm_deg"] - margin) < 1.0
    assert abs(figures["ugf_mhz"] / (crossover / 1e6) - 1) < 0.03


@needs_ngspice
def test_loop_with_positive_feedback_has_no_margin(tmp_path):
    assert run_loop(tmp_path, loop_sign=-1)["pm_deg"] < 0


@needs_ngspice
@pytest.mark.parametrize("resistance", [1e6, 4e6])
def test_noise_of_a_known_resistor(tmp_path, resistance):
    # 4kTR over 10 Hz to 1 MHz at 27 C, referred to the input
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance * (1e6 - 10)) * 1e6
    figures = run_bench("noise", tmp_path, include=os.path.join(HERE, "cases", "noisy_bulsia.spice"),
                        noise_r_case=resistance)
    assert abs(figures["vn_uvrms"] / expected - 1) < 0.01


HEADROOM = os.path.join(HERE, "cases", "headroom_bulsia.spice")


@needs_ngspice
@pytest.mark.parametrize("low,dip", [(1, 0.1), (4, 0.2), (3, 0.05)])
def test_headroom_takes_the_least_driver_vsd(tmp_path, low, dip):
    figures = run_bench("headroom", tmp_path, include=HEADROOM, va_case=0.6, x_case=0.3, low_case=low, dip_case=dip)
    assert abs(figures["driver_vsd_v"] - (0.3 - dip)) < 1e-3
    assert abs(figures["msu_vsd_v"] - 0.6) < 1e-3
    assert abs(figures["ms_vds_v"] - 0.3) < 1e-3


@needs_ngspice
def test_headroom_without_core_nets_fails(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench("headroom", tmp_path)
