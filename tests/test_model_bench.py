import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_bench  # noqa: E402
from ssf_loop import MeasureError  # noqa: E402

STANDIN = os.path.join(HERE, "cases", "model_bench", "standin.spice")
FLAT = os.path.join(HERE, "cases", "gm_core_flat_case.spice")
CASE = {"gi_case": 100e-6, "go_case": 100e-6, "vos_case": 1e-3, "cm_case": 1e-3,
        "icore_case": 50e-6, "isum_case": 20e-6, "ibias_case": 8e-6}
# stand-in loop: 2 go k rsb gout (rout || rdiv)
T0 = 2 * 100e-6 * 0.1 * 1e6 * 1.4e-3 * (10e3 * 200e3 / 210e3)
SB_POLE = 1 / (2 * math.pi * 1e6 * 100e-12)
OUT_POLE = 1 / (2 * math.pi * (10e3 * 200e3 / 210e3) * 2e-12)


def closed_loop_corner(t0, first, second):
    """-3 dB frequency of T/(1 + T) for a two-pole loop, by bisection on a log scale."""
    def level(f):
        t = t0 / ((1 + 1j * f / first) * (1 + 1j * f / second))
        return abs(t / (1 + t)) / (t0 / (1 + t0))
    low, high = first, 100 * second
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level(middle) > 1 / math.sqrt(2) else (low, middle)
    return low


POLE = closed_loop_corner(T0, SB_POLE, OUT_POLE)

needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                                 reason="ngspice or iverilog is missing")


def run_bench(tmp_path, **case):
    values = dict(CASE, **case)
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        ".param vdd=1.2 " + " ".join(f"{key}={value}" for key, value in values.items()),
        ".subckt rppd a b body",
        "r a b 20k",
        ".ends rppd",
    ]) + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, HOME=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=STANDIN,
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="standin")
    env.pop("SPICE_USERINIT_DIR", None)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_bench.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=600, env=env)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run, figures, folder


def test_tools_are_installed():
    assert shutil.which("ngspice") and shutil.which("iverilog") and shutil.which("vvp")


# whole bench on the stand-in

@needs_tools
def test_standin_gives_its_figures_back(tmp_path):
    run, figures, folder = run_bench(tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["divider_ratio"] == pytest.approx(0.1, rel=1e-4)
    assert figures["gm_in_us"] == pytest.approx(100, rel=1e-3)
    assert figures["gm_out_us"] == pytest.approx(100, rel=1e-3)
    assert figures["t0_db"] == pytest.approx(20 * math.log10(T0), abs=0.05)
    assert figures["offset_uv"] == pytest.approx(1000, rel=1e-3)
    assert figures["cm_uvv"] == pytest.approx(1000, rel=1e-3)
    assert figures["pole_mhz"] == pytest.approx(POLE / 1e6, rel=0.02)
    # the mirror carries the sa current twice, and sa gives up gi * vos at balance
    assert figures["idd_ua"] == pytest.approx(50 + 2 * (16 - 0.1) + 20 + 8 + 0.006 + 0.004, rel=1e-4)
    assert figures["idd_off_na"] == pytest.approx(10, rel=0.01)
    # out = 0.3 - gout (rout || rdiv) (v(sb) - 0.6), with sb driven from 0 to vdd
    assert figures["out_min_v"] == pytest.approx(0.3 - 0.6 * 1.4e-3 * 10e3 * 200e3 / 210e3, abs=0.01)
    assert figures["out_max_v"] == pytest.approx(0.3 + 0.6 * 1.4e-3 * 10e3 * 200e3 / 210e3, abs=0.01)
    assert figures["parameter_gain_vv"] == pytest.approx(10 * T0 / (1 + T0), rel=1e-4)
    # the stand-in's own gain differs from the model's only by the 100 ohm vref source
    assert abs(figures["gain_diff_pct"]) < 0.1
    assert (folder / "bulsia.params").exists()


@needs_tools
def test_unequal_cells_move_the_model_gain(tmp_path):
    run, figures, _ = run_bench(tmp_path, gi_case=110e-6)
    assert run.returncode == 0, run.stderr
    assert figures["parameter_gain_vv"] == pytest.approx(11 * T0 / (1 + T0), rel=1e-3)
    assert abs(figures["gain_diff_pct"]) < 0.1


@needs_tools
def test_negative_offset_keeps_its_sign(tmp_path):
    run, figures, _ = run_bench(tmp_path, vos_case=-2e-3, cm_case=-3e-3)
    assert run.returncode == 0, run.stderr
    assert figures["offset_uv"] == pytest.approx(-2000, rel=1e-3)
    assert figures["cm_uvv"] == pytest.approx(-3000, rel=1e-3)


@needs_tools
def test_swapped_output_cell_fails(tmp_path):
    run, figures, _ = run_bench(tmp_path, go_case=-100e-6)
    assert run.returncode != 0
    assert "gain_diff_pct" not in figures


@needs_tools
def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    env = dict(os.environ, HOME=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_bench.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=env)
    assert run.returncode != 0


# netlist split

def test_split_moves_the_divider_off_fb():
    with open(FLAT) as handle:
        text = model_bench.split_core(handle.read())
    lines = text.splitlines()
    assert lines[0].split()[-2:] == ["fb", "fb_div"]
    on_fb_div = [line for line in lines[1:] if " fb_div " in f" {line} "]
    assert len(on_fb_div) == 2 and all("rppd" in line for line in on_fb_div)
    gates = [line.split()[2] for line in lines if "sg13_lv_pmos" in line]
    assert "fb" in gates and "fb_div" not in gates


def test_split_moves_every_divider_unit_on_fb():
    with open(FLAT) as handle:
        text = handle.read().replace(".ends gm_core", "x99 fb dangling vss rppd w=1u l=77.6u\n.ends gm_core")
    lines = model_bench.split_core(text).splitlines()
    assert sum(" fb_div " in f" {line} " for line in lines[1:]) == 3


def test_split_without_a_divider_fails():
    with open(FLAT) as handle:
        text = "\n".join(line for line in handle.read().splitlines() if "rppd" not in line)
    with pytest.raises(MeasureError):
        model_bench.split_core(text)


# parameters from raw figures

RAW = {"d_bal": 2e-9, "d_inp": 2 * 90e-6 * 0.015 + 2e-9, "d_inn": -2 * 90e-6 * 0.015 + 2e-9,
       "d_fbp": -2 * 80e-6 * 0.015 + 2e-9, "d_fbn": 2 * 80e-6 * 0.015 + 2e-9, "d_cm": 2e-9 + 2 * 90e-6 * 0.15 * 4e-4,
       "fbdiv_outlo": -0.0165, "fbdiv_outhi": 0.0165}


def test_cell_parameters_of_known_currents():
    cells = model_bench.cell_parameters(RAW)
    assert cells["gm_in"] == pytest.approx(90e-6)
    assert cells["gm_out"] == pytest.approx(80e-6)
    assert cells["divider_ratio"] == pytest.approx(0.11)
    assert cells["offset_v"] == pytest.approx(2e-9 / 180e-6)
    assert cells["cm_vv"] == pytest.approx(4e-4)
    loop = {"t0": 99.0}
    assert model_bench.model_gain(cells, loop) == pytest.approx(90 / 80 / 0.11 * 0.99)


def test_swapped_input_cell_fails():
    raw = dict(RAW, d_inp=RAW["d_inn"], d_inn=RAW["d_inp"])
    with pytest.raises(MeasureError):
        model_bench.cell_parameters(raw)


def test_missing_measure_fails():
    raw = dict(RAW)
    del raw["d_fbn"]
    with pytest.raises(MeasureError):
        model_bench.cell_parameters(raw)


def single_pole(t0, pole, frequencies):
    return [t0 / (1 + 1j * f / pole) for f in frequencies]


def test_loop_parameters_of_a_single_pole():
    frequencies = [10 ** (1 + n / 40) for n in range(321)]
    loop = model_bench.loop_parameters(frequencies, single_pole(300.0, 5e3, frequencies))
    assert loop["t0"] == pytest.approx(300, rel=1e-3)
    assert loop["ugf_hz"] == pytest.approx(5e3 * math.sqrt(300 ** 2 - 1), rel=0.01)
    assert loop["pole_hz"] == pytest.approx(5e3 * 301, rel=0.01)
    assert loop["pm_deg"] == pytest.approx(90, abs=0.5)


def test_positive_loop_fails():
    frequencies = [10 ** (1 + n / 40) for n in range(321)]
    with pytest.raises(MeasureError):
        model_bench.loop_parameters(frequencies, single_pole(-300.0, 5e3, frequencies))


# ngspice output

def test_raw_values_are_read():
    values = model_bench.parse_raw("raw d_bal = 1.5E-09\nraw done = 1\n", "done", "case")
    assert values["d_bal"] == 1.5e-9


@pytest.mark.parametrize("output", [
    "raw d_bal = \nraw done = 1\n",
    "raw d_bal = 1e-9\n",
    "Error: RHS \"v(b)\" invalid\nraw done = 1\n",
    "raw d_bal = 1e-9x\nraw done = 1\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(MeasureError):
        model_bench.parse_raw(output, "done", "case")


def test_failed_run_fails():
    with pytest.raises(MeasureError):
        model_bench.parse_raw("raw done = 1\n", "done", "case", returncode=1)


def test_parameter_file_needs_every_parameter(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.write_parameters(str(tmp_path / "p.params"), {"gain_vv": 10.0}, "case", "stand-in")


@pytest.mark.parametrize("headers, said", [
    (["* gm_core, extracted by the project", "* summer, extracted by Magic", "* bias, extracted by Magic"],
     "gm_core, summer and bias from the extracted layout"),
    (["* bias, extracted by Magic"], "bias from the extracted layout, gm_core and summer from the schematic"),
    (["* gm_core of the schematic"], "gm_core, summer and bias from the schematic"),
])
def test_parameter_file_names_the_extracted_blocks(headers, said):
    assert model_bench.netlist_source("\n".join(headers + [".subckt gm_core vdd", ".ends gm_core"])) == said
