import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
MODELS = [os.path.join(CELLS, "verilog", "sg13g2_stdcell.v"), os.path.join(CELLS, "verilog", "sg13g2_udp.v")]
BROKEN = os.path.join(ROOT, "tests", "logic", "broken")
PATCHES = sorted(name for name in os.listdir(BROKEN) if name.endswith(".patch"))
NETLIST = os.path.join(ROOT, "cells", "chopclk.spice")
PORTS = "vdd vss clk chop en alive p1 p2 m1 m2 m1n m2n run"

CHECKS = ["known", "static", "sync", "ratio", "run_rise", "chop_fall", "en_fall", "alive_fall",
          "gap_order", "gap_size", "overlap_order", "overlap_size", "complement", "low_overlap",
          "stopped", "restart"]


class LogReadError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def read_log(text):
    """Check counts and verdict from the testbench output."""
    counts, verdict = {}, None
    for line in text.splitlines():
        if "SDF" in line and ("ERROR" in line or "WARNING" in line):
            raise LogReadError(f"delay annotation failed: {line}")
        if not line.startswith("chopclk_tb: "):
            continue
        body = line[len("chopclk_tb: "):]
        count = re.fullmatch(r"(\w+) (\d+) passed, (\d+) failed", body)
        if count:
            counts[count.group(1)] = (int(count.group(2)), int(count.group(3)))
        elif body in ("PASS", "FAIL"):
            verdict = body
        elif not body.startswith("FAIL "):
            raise LogReadError(f"unparsed testbench line: {line}")
    if verdict is None:
        raise LogReadError("the testbench gave no verdict")
    missing = [name for name in CHECKS if name not in counts]
    if missing:
        raise LogReadError(f"no count for {', '.join(missing)}")
    return counts, verdict


def run_testbench(root, build):
    root, build = os.path.abspath(root), os.path.abspath(build)
    binary = os.path.join(build, "chopclk_tb.vvp")
    sources = [os.path.join(root, "tests", "logic", "chopclk_tb.sv")]
    sources += sorted(os.path.join(root, "rtl", name) for name in os.listdir(os.path.join(root, "rtl"))
                      if name.endswith(".sv"))
    for model in MODELS:
        assert os.path.isfile(model), f"missing cell model {model}"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-s", "chopclk_tb", "-o", binary]
                              + sources + MODELS, cwd=root, capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run([tool("vvp"), "-n", binary], cwd=root, capture_output=True, text=True, timeout=600)
    return ran.returncode, ran.stdout + ran.stderr


def copy_tree(destination):
    for folder in ("rtl", os.path.join("tests", "logic")):
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(destination, folder))


def patch_header(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    breaks = re.fullmatch(r"breaks: (\w+)", lines[1]) if len(lines) > 1 else None
    return lines, breaks.group(1) if breaks else None


# log reader

GOOD_LOG = "\n".join([f"chopclk_tb: {name} 3 passed, 0 failed" for name in CHECKS] + ["chopclk_tb: PASS"])


def test_reader_takes_a_clean_log():
    counts, verdict = read_log(GOOD_LOG)
    assert verdict == "PASS"
    assert counts["sync"] == (3, 0)
    assert len(counts) == len(CHECKS)


def test_reader_keeps_a_failed_count():
    text = GOOD_LOG.replace("ratio 3 passed, 0 failed", "ratio 2 passed, 1 failed").replace("PASS", "FAIL")
    counts, verdict = read_log(text)
    assert verdict == "FAIL"
    assert counts["ratio"] == (2, 1)


@pytest.mark.parametrize("text, message", [
    ("\n".join(GOOD_LOG.splitlines()[:-1]), "no verdict"),
    (GOOD_LOG.replace("chopclk_tb: stopped 3 passed, 0 failed\n", ""), "no count for stopped"),
    (GOOD_LOG.replace("sync 3 passed", "sync three passed"), "unparsed"),
    ("SDF ERROR: chopclk.sdf:5: Unable to match ModPath A -> Y\n" + GOOD_LOG, "delay annotation"),
    ("", "no verdict"),
])
def test_reader_refuses_a_broken_log(text, message):
    with pytest.raises(LogReadError, match=message):
        read_log(text)


# testbench on the design and on its broken copies

def test_clean_copy_passes(tmp_path):
    code, text = run_testbench(ROOT, str(tmp_path))
    counts, verdict = read_log(text)
    assert code == 0 and verdict == "PASS", text
    for name in CHECKS:
        passed, failed = counts[name]
        assert passed > 0 and failed == 0, f"{name}: {passed} passed, {failed} failed"


def test_every_check_has_a_broken_copy():
    covered = {patch_header(os.path.join(BROKEN, name))[1] for name in PATCHES}
    assert sorted(covered) == sorted(CHECKS)


@pytest.mark.parametrize("name", PATCHES)
def test_broken_copy_fails(tmp_path, name):
    path = os.path.join(BROKEN, name)
    lines, breaks = patch_header(path)
    assert lines[0] == "deliberate test bug"
    assert breaks in CHECKS, f"{name} names no check on its second line"

    copy = tmp_path / "copy"
    copy_tree(str(copy))
    shutil.rmtree(copy / "tests" / "logic" / "broken")
    applied = subprocess.run([tool("patch"), "-p1", "--batch", "--forward", "-i", path], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    code, text = run_testbench(str(copy), str(tmp_path))
    counts, verdict = read_log(text)
    assert code != 0 and verdict == "FAIL", text
    assert counts[breaks][1] > 0, f"{name} did not fail {breaks}:\n{text}"


# gate netlist

def test_netlist_is_regenerated_exactly(tmp_path):
    assert os.path.isfile(NETLIST), "cells/chopclk.spice is missing"
    output = tmp_path / "chopclk.spice"
    environment = dict(os.environ, CHOPCLK_SPICE=str(output), TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    made = subprocess.run([tool("yosys"), "-q", "-c", os.path.join(ROOT, "scripts", "synth_chopclk.tcl")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert made.returncode == 0, made.stdout + made.stderr
    with open(NETLIST) as committed:
        assert output.read_text() == committed.read(), "cells/chopclk.spice differs from make logic"


def kit_pins():
    pins = {}
    with open(os.path.join(CELLS, "spice", "sg13g2_stdcell.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def test_netlist_uses_kit_cells_only():
    pins = kit_pins()
    with open(NETLIST) as handle:
        lines = [line.strip() for line in handle]
    assert lines[0].startswith("* generated by make logic")
    body = [line for line in lines if line and not line.startswith("*")]
    assert body[0] == ".SUBCKT chopclk " + PORTS
    assert body[-1] == ".ENDS chopclk"
    flops = 0
    for line in body[1:-1]:
        words = line.split()
        assert words[0][0] in "Xx", f"element other than a cell instance: {line}"
        assert not re.search(r"[\[\]\\$]", line), f"name that ngspice may misread: {line}"
        cell = words[-1]
        assert cell in pins, f"{cell} is not a kit cell"
        nets = words[1:-1]
        assert len(nets) == len(pins[cell]), line
        assert nets[pins[cell].index("VDD")] == "vdd" and nets[pins[cell].index("VSS")] == "vss", line
        flops += cell.startswith("sg13g2_dfrbp")
    assert flops == 8
