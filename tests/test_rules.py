import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RULES = os.path.join(ROOT, "layout", "rules.py")
CASES = os.path.join(HERE, "cases", "rules")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# kit layer numbers, kept apart from the script so that a wrong layer shows
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

SPACING = ["m1_wide_space_violations", "mn_wide_space_violations",
           "wide10_space_violations", "tm2_wide_space_violations"]


def write_gds(rectangles, path, top="gm_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in rectangles:
        layer = layout.layer(*LAYERS[name])
        cell.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def read_case(name):
    rectangles = []
    with open(os.path.join(CASES, name + ".txt")) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if words:
                rectangles.append((words[0], [float(word) for word in words[1:5]]))
    return rectangles


def run_rules(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, RULES, *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def measure(case, tmp_path):
    return figures(run_rules(write_gds(read_case(case), tmp_path / (case + ".gds"))))


@pytest.mark.parametrize("case, distance, violations", [
    ("tie_19p9", 19.9, 0),
    ("tie_20p1", 20.1, 1),
    ("tie_diagonal_19p92", math.hypot(12, 15.9), 0),
    ("tie_diagonal_20p08", math.hypot(12, 16.1), 1),
    ("tie_worst_near_first", 15.0, 0),
    ("tie_worst_far_first", 15.0, 0),
    ("tie_two_far", 25.0, 2),
    ("tie_long_area", 31.0, 1),
    ("tie_both_ends", math.hypot(24.5, 1.5), 1),
    ("tie_abutted", 9.0, 0),
    ("tie_nwell", 20.1, 1),
    ("tie_pwell_block", 20.1, 1),
    ("tie_only", 0.0, 0),
])
def test_tie_distance(case, distance, violations, tmp_path):
    values = measure(case, tmp_path)
    assert values["lu_b_tie_distance_um"] == pytest.approx(distance, abs=0.0005)
    assert values["lu_b_violations"] == violations


@pytest.mark.parametrize("case, rule, count", [
    ("m1_space_0p21", "m1_wide_space_violations", 1),
    ("m1_space_0p23", "m1_wide_space_violations", 0),
    ("m1_run_0p9", "m1_wide_space_violations", 0),
    ("m1_run_1p0", "m1_wide_space_violations", 0),
    ("m1_run_1p1", "m1_wide_space_violations", 1),
    ("m1_width_0p30", "m1_wide_space_violations", 0),
    ("m1_width_0p31", "m1_wide_space_violations", 1),
    ("m1_width_0p35", "m1_wide_space_violations", 1),
    ("m1_facing", "m1_wide_space_violations", 1),
    ("m1_jog", "m1_wide_space_violations", 1),
    ("m1_notch", "m1_wide_space_violations", 1),
    ("m1_hairpin", "m1_wide_space_violations", 1),
    ("m1_branch", "m1_wide_space_violations", 0),
    ("m2_width_0p35", "mn_wide_space_violations", 0),
    ("m2_space_0p23", "mn_wide_space_violations", 1),
    ("m2_space_0p25", "mn_wide_space_violations", 0),
    ("m5_space_0p23", "mn_wide_space_violations", 1),
    ("tm1_space_0p23", "mn_wide_space_violations", 0),
    ("wide10_space_0p59", "wide10_space_violations", 1),
    ("wide10_space_0p61", "wide10_space_violations", 0),
    ("wide10_run_9p9", "wide10_space_violations", 0),
    ("wide10_width_9p9", "wide10_space_violations", 0),
    ("wide10_m3_space_0p59", "wide10_space_violations", 1),
    ("tm2_space_4p9", "tm2_wide_space_violations", 1),
    ("tm2_space_5p1", "tm2_wide_space_violations", 0),
    ("tm2_run_49", "tm2_wide_space_violations", 0),
    ("tm2_width_4p9", "tm2_wide_space_violations", 0),
])
def test_wide_space(case, rule, count, tmp_path):
    values = measure(case, tmp_path)
    assert values[rule] == count
    for other in SPACING:
        if other != rule:
            assert values[other] == 0, other
    assert values["wide_space_violations"] == count


def test_every_rule_at_once(tmp_path):
    values = measure("mixed", tmp_path)
    assert values == {
        "lu_b_tie_distance_um": pytest.approx(3.0, abs=0.0005),
        "lu_b_violations": 0,
        "m1_wide_space_violations": 1,
        "mn_wide_space_violations": 1,
        "wide10_space_violations": 1,
        "tm2_wide_space_violations": 1,
        "wide_space_violations": 4,
    }


@pytest.mark.parametrize("case, code", [("tie_19p9", 0), ("tie_20p1", 1), ("m1_space_0p23", 0),
                                         ("m1_space_0p21", 1), ("tm2_space_4p9", 1)])
def test_check_gates_on_a_broken_rule(case, code, tmp_path):
    result = run_rules("--check", write_gds(read_case(case), tmp_path / (case + ".gds")))
    assert result.returncode == code, result.stderr
    assert "lu_b_tie_distance_um = " in result.stdout


def test_placed_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gm_core")
    tap = layout.create_cell("tap")
    tap.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 1, 1))
    tap.shapes(layout.layer(*LAYERS["pSD"])).insert(db.DBox(-0.1, -0.1, 1.1, 1.1))
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 2, 1))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(-17.5, 0))))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    values = figures(run_rules(path))
    assert values["lu_b_tie_distance_um"] == pytest.approx(19.5, abs=0.0005)


@pytest.mark.parametrize("case", ["nplus_only", "metal_only"])
def test_nothing_to_measure_fails(case, tmp_path):
    result = run_rules(write_gds(read_case(case), tmp_path / (case + ".gds")))
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr


def test_default_gds_is_the_core(tmp_path):
    result = run_rules(cwd=tmp_path)
    assert result.returncode != 0
    assert "build/gds/gm_core.gds" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run_rules(path).returncode != 0


def test_garbled_file_fails(tmp_path):
    good = write_gds(read_case("tie_19p9"), tmp_path / "good.gds")
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(byte ^ 0x5A for byte in good.read_bytes()))
    result = run_rules(path)
    assert result.returncode != 0
    assert result.stderr.strip()


def test_empty_cell_fails(tmp_path):
    result = run_rules(write_gds([], tmp_path / "blank.gds"))
    assert result.returncode != 0


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run_rules(path).returncode != 0
