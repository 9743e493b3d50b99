import collections
import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import startup  # noqa: E402
from ssf_loop import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases", "startup")
KIT = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2", "libs.tech", "ngspice")
EXTRACTED_PROBE = "@n.xdut.xbias.x27.nsg13_lv_nmos[ids]"
KICK = "X27 net_18_76_21_9 nstart vbp vss"


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


def bias_body(text):
    return startup.read_cells(text, "case")["bias"][1]


def write(path, text):
    path.write_text(text)
    return str(path)


def header(tmp_path, *lines):
    return write(tmp_path / "header.spice", "\n".join((".param vdd=1.2",) + lines) + "\n")


def definitions(*texts):
    found = collections.Counter()
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                found[words[1].lower()] += 1
    return found


def deck_figures(name):
    """Names that a deck of benches/ prints, from its meas and echo lines."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        text = handle.read()
    return set(re.findall(r"^meas \w+ (\w+)", text, re.M)) | set(re.findall(r'^echo "(\w+) =', text, re.M))


# the start-up device

def test_schematic_bias_gives_xkick():
    assert startup.start_device(bias_body(read_case("schematic.spice"))) == "xkick"


def test_project_schematic_gives_xkick():
    library = startup.read_cells(startup.schematic_text(startup.SCHEMATIC), "cells")
    assert startup.start_device(library["bias"][1]) == "xkick"


def test_extracted_bias_gives_the_renumbered_device():
    device = startup.start_device(bias_body(read_case("extracted.spice")))
    assert device == "X27"
    assert startup.probe_path(device) == EXTRACTED_PROBE


def test_extracted_device_is_found_either_way_round():
    text = read_case("extracted.spice").replace(KICK, "X27 vbp nstart net_18_76_21_9 vss")
    assert startup.start_device(bias_body(text)) == "X27"


def test_bias_without_a_start_device_fails():
    text = read_case("extracted.spice").replace(KICK, "X27 net_18_76_21_9 vbn vbp vss")
    with pytest.raises(MeasureError):
        startup.start_device(bias_body(text))


def test_bias_with_two_start_devices_fails():
    text = read_case("extracted.spice").replace(
        ".ends bias", "X49 vbp nstart net_18_76_21_9 vss sg13_lv_nmos w=1u l=0.13u pre_layout=0\n.ends bias")
    with pytest.raises(MeasureError, match="X27, X49"):
        startup.start_device(bias_body(text))


# netlist reading

@pytest.mark.parametrize("text", [
    "",
    "\x00\x17\x8f binary\n",
    "* bias\n.subckt bias vdd vss en vbp vbn vbc\nX0 vbp vbp vdd vdd sg13_lv_pmos w=10u l=4u\n",
    ".ends bias\n",
    ".subckt bias vdd vss en vbp vbn vbc\n.subckt inner a b\n.ends inner\n.ends bias\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        startup.read_cells(text, "case")


def test_cell_defined_twice_fails():
    text = read_case("extracted.spice")
    with pytest.raises(MeasureError, match="twice"):
        startup.read_cells(text + text, "case")


def test_port_count_unlike_the_schematic_fails(tmp_path):
    text = read_case("extracted.spice").replace("bias vdd vss en vbp vbn vbc", "bias vdd vss en vbp vbn")
    with pytest.raises(MeasureError, match="ports"):
        startup.startup_deck("startup", header(tmp_path), write(tmp_path / "cells.spice", text))


def run_main(monkeypatch, tmp_path, netlist, *arguments):
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", header(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return startup.main(["startup.py", *arguments]), folder


def test_missing_netlist_fails(monkeypatch, tmp_path):
    code, folder = run_main(monkeypatch, tmp_path, str(tmp_path / "none.spice"))
    assert code == 1 and not os.listdir(folder)


def test_garbled_netlist_stops_the_bench(monkeypatch, tmp_path):
    netlist = write(tmp_path / "cells.spice", read_case("extracted.spice").replace(".ends bias", ""))
    code, folder = run_main(monkeypatch, tmp_path, netlist)
    assert code == 1 and not os.listdir(folder)


def test_unknown_deck_is_refused(monkeypatch, tmp_path):
    code, _ = run_main(monkeypatch, tmp_path, case("extracted.spice"), "startup_fast")
    assert code == 2


def test_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(startup, "simulate", lambda folder, name, text: ("vout_v = 0.4\n", 1))
    code, _ = run_main(monkeypatch, tmp_path, case("extracted.spice"))
    assert code == 1 and "vout_v" not in capsys.readouterr().out


def test_simulation_error_fails(monkeypatch, tmp_path, capsys):
    output = "Error: measure  istart  find(AT) : out of interval\nvout_v = 0.4\nstartup_branch_na = \n"
    monkeypatch.setattr(startup, "simulate", lambda folder, name, text: (output, 0))
    code, _ = run_main(monkeypatch, tmp_path, case("extracted.spice"))
    assert code == 1 and "vout_v" not in capsys.readouterr().out


# the written deck

@pytest.mark.parametrize("name", startup.DECKS)
def test_extracted_deck_probes_the_device_found(tmp_path, name):
    text, device = startup.startup_deck(name, header(tmp_path), case("extracted.spice"))
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        probes = handle.read().count(startup.PROBE)
    assert device == "X27" and probes >= 2
    assert "xkick" not in text.lower()
    assert text.count(EXTRACTED_PROBE) == probes


@pytest.mark.parametrize("name", startup.DECKS)
def test_bias_alone_gets_every_other_block_once(tmp_path, name):
    text, _ = startup.startup_deck(name, header(tmp_path), case("extracted.spice"))
    found = definitions(text, read_case("extracted.spice"))
    assert set(found) == {"bulsia", "gm_core", "ssf", "divider", "chopper", "summer", "bias", "rrl", "clkmon", "chopclk"}
    assert set(found.values()) == {1}
    assert f".include {case('extracted.spice')}" in text.splitlines()


def test_netlist_of_every_block_gets_the_top_level_alone(tmp_path):
    netlist = write(tmp_path / "cells.spice", read_case("blocks.spice") + read_case("extracted.spice"))
    text, _ = startup.startup_deck("startup", header(tmp_path), netlist)
    found = definitions(text, read_case("blocks.spice"), read_case("extracted.spice"))
    assert set(found) == {"bulsia", "gm_core", "summer", "bias", "rrl", "clkmon", "chopclk"}
    assert set(found.values()) == {1}


def test_schematic_deck_keeps_its_probe(tmp_path):
    text, device = startup.startup_deck("startup", header(tmp_path), case("schematic.spice"))
    assert device == "xkick"
    assert text.count(startup.PROBE) == 2


def test_corner_parameters_come_last(tmp_path):
    text, _ = startup.startup_deck("startup_ramp", header(tmp_path, ".param ramp=1m", ".param maxstep=2u"),
                                   case("extracted.spice"))
    lines = text.splitlines()
    assert lines[-3:] == [".param ramp=1m", ".param maxstep=2u", ".end"]
    assert lines.index(".param maxstep=200n") < len(lines) - 3


# figures

def test_figures_are_passed_on_as_printed():
    output = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 8238",
        "out_late            =  4.000958e-01 from=  1.900000e-04 to=  2.000007e-04",
        "vout_v = 0.400096",
        "Note: Simulation executed from .control section",
    ])
    assert startup.figures(output, "case") == [
        "out_late            =  4.000958e-01 from=  1.900000e-04 to=  2.000007e-04", "vout_v = 0.400096"]


@pytest.mark.parametrize("output", ["startup_branch_na = \n", "vout_v = $&vout\n", "Note: nothing\n"])
def test_figure_without_a_number_fails(output):
    with pytest.raises(MeasureError):
        startup.figures(output, "case")


# end to end on the kit's devices, with stand-ins for gm_core and summer

needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not os.path.isdir(KIT),
                               reason="ngspice or the ihp-sg13g2 kit is missing")


@needs_kit
def test_extracted_bias_runs_end_to_end(tmp_path):
    models = os.path.join(KIT, "models")
    deck_header = write(tmp_path / "header.spice", "\n".join([
        f".lib {os.path.join(models, 'cornerMOSlv.lib')} mos_tt",
        f".lib {os.path.join(models, 'cornerRES.lib')} res_typ",
        ".option reltol=1e-4 method=gear",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n")
    osdi = [f"osdi {os.path.join(KIT, 'osdi', name + '.osdi')}" for name in ("psp103", "psp103_nqs", "r3_cmc")]
    spiceinit = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + osdi
    write(tmp_path / ".spiceinit", "\n".join(spiceinit) + "\n")
    netlist = write(tmp_path / "cells.spice", read_case("blocks.spice") + read_case("extracted.spice"))
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, HOME=str(tmp_path), SIGNOFF_HEADER=deck_header, SIGNOFF_NETLIST=netlist,
               SIGNOFF_DIR=str(folder))
    env.pop("SPICE_USERINIT_DIR", None)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "startup.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=120, env=env)
    assert run.returncode == 0, run.stderr

    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value.split()[0])
    assert set(figures) == deck_figures("startup")
    # the swapped device reads the same current as the schematic's, about 19 pA at tt
    assert 0.005 < figures["startup_branch_na"] < 0.1
    assert figures["iref_ratio"] == pytest.approx(1, abs=1e-3)
    assert figures["vout_v"] == pytest.approx(0.4, abs=1e-3)
    assert EXTRACTED_PROBE in (folder / "startup.sp").read_text()
    assert (folder / "startup.log").exists() and (folder / "startup.txt").exists()
