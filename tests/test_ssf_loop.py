import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import ssf_loop  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# netlist rewrite

def mf_gates(text):
    """Map each device line's name to its gate net."""
    return {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("x")}


def test_probe_moves_every_mf_gate_and_nothing_else():
    text = ssf_loop.probe_core(read_case("gm_core_case.spice"))
    lines = text.splitlines()
    assert lines[0].split()[:13] == [".subckt", "gm_core_probe", "vdd", "vss", "inp", "inn", "out", "vref",
                                     "sa", "sb", "vbp", "vbn", "vbc"]
    assert lines[0].split()[13:] == ["xin_xp", "xin_xp_mf", "xin_xn", "xin_xn_mf",
                                     "xout_xp", "xout_xp_mf", "xout_xn", "xout_xn_mf"]
    gates = mf_gates(text)
    for cell in ("xin", "xout"):
        for side in ("p", "n"):
            assert gates[f"xmf_{side}_{cell}"] == f"{cell}_x{side}_mf"
            assert gates[f"xml_{side}_{cell}"] == f"{cell}_x{side}"
            assert gates[f"xmfc_{side}_{cell}"] == "vbc"
    assert sum(gate.endswith("_mf") for gate in gates.values()) == 4
    assert lines[-1] == ".ends gm_core_probe"


def test_probe_keeps_the_cell_wiring():
    lines = {line.split()[0]: line.split() for line in ssf_loop.probe_core(read_case("gm_core_case.spice")).splitlines()}
    assert lines["xmd_p_xout"][1:4] == ["xout_xp", "fb", "xout_vap"]
    assert lines["xmd_n_xout"][2] == "vref"
    assert lines["xmlc_p_xin"][1] == "sa" and lines["xmlc_n_xin"][1] == "sb"
    assert lines["xmlc_p_xout"][1] == "sb" and lines["xmlc_n_xout"][1] == "sa"
    assert lines["cwire_xin"][1:3] == ["xin_vap", "vss"]
    assert lines["xr1_xdiv"][1:3] == ["out", "fb"]


def test_probe_finds_mf_in_a_flat_extracted_core():
    text = ssf_loop.probe_core(read_case("gm_core_flat_case.spice"))
    gates = mf_gates(text)
    assert [gates[name] for name in ("x6", "x13", "x20", "x27")] == ["xin_xp_mf", "xin_xn_mf", "xout_xp_mf", "xout_xn_mf"]
    assert [gates[name] for name in ("x7", "x14", "x21", "x28")] == ["xin_xp", "xin_xn", "xout_xp", "xout_xn"]
    assert "c1 xin_xp vss 3.1f" in text.splitlines()


def test_probe_finds_mf_without_a_cascode():
    text = read_case("gm_core_case.spice").replace("xmf_n mfn xn", "xmf_n van xn")
    gates = mf_gates(ssf_loop.probe_core(text))
    assert gates["xmf_n_xin"] == "xin_xn_mf" and gates["xmf_n_xout"] == "xout_xn_mf"


def test_probe_fails_without_mf():
    text = read_case("gm_core_flat_case.spice").replace("x27 vss xout_xn a_13_14#", "x27 vss xout_xn a_99#")
    with pytest.raises(ssf_loop.MeasureError):
        ssf_loop.probe_core(text)


def test_probe_fails_without_gm_core():
    with pytest.raises(ssf_loop.MeasureError):
        ssf_loop.probe_core(".subckt other a b\nr1 a b 1k\n.ends other\n")


def test_probe_fails_on_a_port_count_mismatch():
    text = read_case("gm_core_case.spice").replace("xdiv out fb vref vss divider", "xdiv out fb vref divider")
    with pytest.raises(ssf_loop.MeasureError):
        ssf_loop.probe_core(text)


# tian return ratio on a unilateral loop with a known answer

def unilateral_runs(gm, yx, yy):
    total = yx + gm + yy
    b = -(gm + yy) / total
    c = -yy / total
    return b, c


@pytest.mark.parametrize("gm", [1e-3, 2e-3])
def test_tian_recovers_known_return_ratio(gm):
    omega = 2 * math.pi * 1e6
    yx = 1 / 50e3 + 1j * omega * 1e-12
    yy = 1 / 50e3 + 1j * omega * 0.5e-12
    b, c = unilateral_runs(gm, yx, yy)
    expected = gm / (yx + yy)
    assert abs(ssf_loop.tian(b, c) - expected) < 1e-9 * abs(expected)


def test_tian_sees_a_factor_of_two():
    yx, yy = 1 / 50e3, 1 / 50e3
    one = ssf_loop.tian(*unilateral_runs(1e-3, yx, yy))
    two = ssf_loop.tian(*unilateral_runs(2e-3, yx, yy))
    assert abs(two / one - 2) < 1e-9


# phase margin of a two-pole loop

def two_pole(gain, pole1, pole2, freq):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freq]


def analytic_margin(gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (mid / pole1) ** 2) * (1 + (mid / pole2) ** 2))
        low, high = (mid, high) if magnitude > 1 else (low, mid)
    crossover = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2)), crossover


FREQ = [10 ** (1 + k / 40) for k in range(9 * 40)]


def test_margin_of_a_known_loop():
    margin, crossover = ssf_loop.phase_margin(FREQ, two_pole(1000, 1e3, 2e6, FREQ))
    expected, expected_crossover = analytic_margin(1000, 1e3, 2e6)
    assert abs(margin - expected) < 0.5
    assert abs(crossover / expected_crossover - 1) < 0.02


def test_margin_sees_a_factor_of_two():
    one, _ = ssf_loop.phase_margin(FREQ, two_pole(1000, 1e3, 2e6, FREQ))
    two, _ = ssf_loop.phase_margin(FREQ, two_pole(2000, 1e3, 2e6, FREQ))
    assert one - two > 5


def test_positive_feedback_gives_no_margin():
    loop = [-value for value in two_pole(1000, 1e3, 2e6, FREQ)]
    margin, _ = ssf_loop.phase_margin(FREQ, loop)
    assert margin < 0


def test_loop_that_never_crosses_fails():
    with pytest.raises(ssf_loop.MeasureError):
        ssf_loop.phase_margin(FREQ[:40], two_pole(1000, 1e3, 2e6, FREQ[:40]))


def test_worst_in_both_orders():
    low = ("antiphase", (45.0, 3e7))
    high = ("inphase", (70.0, 5e7))
    assert ssf_loop.worst([low, high]) == low
    assert ssf_loop.worst([high, low]) == low


# simulation output

def test_missing_output_fails(tmp_path):
    with pytest.raises(ssf_loop.MeasureError):
        ssf_loop.read_columns(str(tmp_path / "absent.txt"), 2)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" frequency re_v im_v\n 1e3 0.5 -0.1\n 2e3 0.4 nan?\n 3e3 0.3 -0.2\n")
    with pytest.raises(ssf_loop.MeasureError):
        ssf_loop.read_columns(str(path), 2)


def test_output_without_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 1e3 0.5 -0.1\n 2e3 0.4 -0.1\n 3e3 0.3 -0.2\n")
    with pytest.raises(ssf_loop.MeasureError):
        ssf_loop.read_columns(str(path), 2)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert ssf_loop.main() != 0
