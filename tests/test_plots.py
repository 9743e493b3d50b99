import cmath
import importlib.util
import math
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "plots")
LOOP = ("frequency", "tdb", "tph")

spec = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def case(name):
    return os.path.join(CASES, name)


# readers

def test_good_file_reads_back():
    frequency, gain_db, phase_deg = plots.read_columns(case("loop_good.txt"), LOOP)
    assert frequency == [1e5, 1e6, 1e7]
    assert gain_db == [20.0, 10.0, -10.0]
    assert phase_deg == [-85.0, -95.0, -135.0]


def test_transfer_record_reads_back():
    vd, out = plots.read_columns(case("transfer_good.txt"), plots.TRANSFER_HEADER)
    assert vd == [-0.015, 0.0, 0.015]
    assert out == [0.15, 0.3, 0.45]


@pytest.mark.parametrize("name", ["missing.txt", "loop_no_header.txt", "loop_garbled.txt",
                                  "loop_short_row.txt"])
def test_bad_file_fails(name):
    with pytest.raises(plots.DataError):
        plots.read_columns(case(name), LOOP)


def test_wrong_header_fails():
    with pytest.raises(plots.DataError):
        plots.read_columns(case("transfer_good.txt"), LOOP)


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("vd_v out_v\n-0.01 0.2\n0 nan\n0.01 0.4\n")
    with pytest.raises(plots.DataError):
        plots.read_columns(str(path), plots.TRANSFER_HEADER)


def test_falling_scale_fails(tmp_path):
    path = tmp_path / "falling.txt"
    path.write_text("vd_v out_v\n0.01 0.4\n0 0.3\n")
    with pytest.raises(plots.DataError):
        plots.read_columns(str(path), plots.TRANSFER_HEADER)


def test_printed_figure_reads_back():
    assert plots.read_figure(case("loop_run.log"), "ugf_mhz") == 1.75219
    with pytest.raises(plots.DataError):
        plots.read_figure(case("loop_run.log"), "bw_mhz")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.DataError):
        plots.read_runs(str(tmp_path), "loop")


def test_missing_transfer_record_fails(tmp_path):
    (tmp_path / "transfer_tt_vcm0.30.txt").write_text(open(case("transfer_good.txt")).read())
    with pytest.raises(plots.DataError):
        plots.read_transfer(str(tmp_path))


# crossover

def test_crossover_of_the_case_file():
    frequency, phase = plots.crossover(*plots.read_columns(case("loop_good.txt"), LOOP))
    assert frequency == pytest.approx(10 ** 6.5, rel=1e-9)
    assert phase == pytest.approx(-115.0)


def test_crossover_of_a_one_pole_loop():
    # 60 dB with a pole at 1 kHz crosses at 1 MHz with -90 deg
    frequency = [10 * 10 ** (k / 40) for k in range(321)]
    loop = [1000 / (1 + 1j * f / 1e3) for f in frequency]
    gain_db = [20 * math.log10(abs(t)) for t in loop]
    phase_deg = [math.degrees(cmath.phase(t)) for t in loop]
    f_cross, phase = plots.crossover(frequency, gain_db, phase_deg)
    assert f_cross == pytest.approx(1e6, rel=0.01)
    assert phase == pytest.approx(-90.0, abs=0.5)


def test_loop_that_never_crosses_fails():
    with pytest.raises(plots.DataError):
        plots.crossover([1e3, 1e4, 1e5], [40.0, 30.0, 20.0], [0.0, -45.0, -90.0])
