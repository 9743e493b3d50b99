import importlib.util
import math
import os
import shutil

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "noise")

spec = importlib.util.spec_from_file_location("noise_groups", os.path.join(HERE, "..", "benches", "noise_groups.py"))
noise_groups = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_groups)


def case(name):
    return os.path.join(CASES, name)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# known answers

def test_band_reads_device_totals_only():
    total, devices = noise_groups.read_band(case("low.txt"))
    assert total == 5e-6
    assert devices == {"xdut.xcore.xin.xmdp": 3e-6, "xdut.xcore.xin.xmsp": 2.4e-6,
                       "xdut.xcore.xout.xmsn": 3.2e-6, "xdut.xcore.xdiv.xr1a": 0.0}


def test_groups_add_in_squares():
    groups = noise_groups.split(*noise_groups.read_band(case("low.txt")))
    assert groups["md"] == pytest.approx(3e-6)
    assert groups["ms"] == pytest.approx(4e-6)
    assert groups["divider"] == 0.0


@pytest.mark.parametrize("device, group", [("xdut.xcore.xin.xmsu1p", "msu"), ("xdut.xcore.xout.xmsn", "ms"),
                                           ("xdut.xcore.xin.xmfcp", "cascode"), ("xdut.xcore.xin.xmfp", "mf"),
                                           ("xdut.xcore.xout.xmlcn", "cascode"), ("xdut.xcore.xout.xmln", "ml"),
                                           ("xdut.xcore.xin.xr3", "r"), ("xdut.xcore.xdiv.xr2b", "divider"),
                                           ("xdut.xsum.xmirror_b1", "mirror"), ("xdut.xsum.xdrive_1", "summer"),
                                           ("xdut.xbias.xref", "bias"), ("xdut.xspare", "other")])
def test_group_of_each_device(device, group):
    assert noise_groups.group_of(device) == group


def test_main_prints_both_bands(tmp_path, capsys):
    shutil.copy(case("low.txt"), tmp_path / "noise_low.txt")
    shutil.copy(case("high.txt"), tmp_path / "noise_high.txt")
    noise_groups.main(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["md_low_uv"] == pytest.approx(3.0)
    assert values["md_high_uv"] == 0.0
    assert values["r_high_uv"] == pytest.approx(12.0)
    assert values["msu_uv"] == pytest.approx(5.0)
    assert values["ms_uv"] == pytest.approx(4.0)
    assert values["total_low_uv"] == pytest.approx(5.0)
    assert values["total_high_uv"] == pytest.approx(13.0)
    assert values["total_uv"] == pytest.approx(math.hypot(5.0, 13.0), abs=1e-3)


# inputs that must fail

def test_devices_short_of_the_total_fail():
    with pytest.raises(noise_groups.SplitError):
        noise_groups.split(*noise_groups.read_band(case("half.txt")))


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "no_total.txt", "negative.txt"])
def test_bad_band_fails(name):
    with pytest.raises(noise_groups.SplitError):
        noise_groups.read_band(case(name))


def test_missing_band_fails(tmp_path):
    shutil.copy(case("low.txt"), tmp_path / "noise_low.txt")
    with pytest.raises(noise_groups.SplitError):
        noise_groups.main(str(tmp_path))
