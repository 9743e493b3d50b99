import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
WELLS = os.path.join(ROOT, "layout", "wells.py")
CASES = os.path.join(HERE, "cases", "wells")
DIODES = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2", "libs.tech", "ngspice", "models",
                      "diodes.lib")
CAPACITOR = re.compile(r"^cnwell\d+ (\S+) vss (\S+)$")

# SG13G2 diode models, doutcaparea_mod at zero bias
AREA_F_PER_UM2 = 70.13e-18
EDGE_F_PER_UM = 471.3e-18

# kit layer numbers, kept apart from the script so that a wrong layer shows
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
}


def junction(area, perimeter):
    return AREA_F_PER_UM2 * area + EDGE_F_PER_UM * perimeter


def read_case(name):
    with open(os.path.join(CASES, name + ".txt")) as handle:
        return [line.split("#")[0].split() for line in handle if line.split("#")[0].strip()]


def write_gds(lines, path, top="gm_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    def box(name, *corners):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*corners))

    for words in lines:
        if words[0] == "tie":
            # n+ tie of 1 um with its contact and a via stack up to metal4
            x, y = float(words[1]), float(words[2])
            box("Activ", x, y, x + 1, y + 1)
            for name in ("Cont", "Via1", "Via2", "Via3"):
                box(name, x + 0.4, y + 0.4, x + 0.6, y + 0.6)
            for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
                box(name, x, y, x + 1, y + 1)
            if words[3] != "-":
                cell.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.DText(words[3], x + 0.5, y + 0.5))
        elif words[0] == "text":
            cell.shapes(layout.layer(*LAYERS[words[1] + ".text"])).insert(
                db.DText(words[2], float(words[3]), float(words[4])))
        else:
            box(words[0], *[float(word) for word in words[1:5]])
    layout.write(str(path))
    return path


def run_wells(gds, netlist, out, cwd=ROOT):
    arguments = []
    for option, value in (("--gds", gds), ("--netlist", netlist), ("--out", out)):
        if value is not None:
            arguments += [option, str(value)]
    return subprocess.run([sys.executable, WELLS, *arguments], cwd=cwd, capture_output=True, text=True)


def capacitors(path):
    found = []
    with open(path) as handle:
        for line in handle:
            match = CAPACITOR.match(line.strip())
            if match:
                found.append((match.group(1), float(match.group(2))))
    return found


def extract(case, tmp_path, netlist="core"):
    gds = write_gds(case if isinstance(case, list) else read_case(case), tmp_path / "case.gds")
    out = tmp_path / "wells.spice"
    result = run_wells(gds, os.path.join(CASES, netlist + ".spice"), out)
    assert result.returncode == 0, result.stderr
    return capacitors(out), result


def failure(case, tmp_path, netlist="core"):
    gds = write_gds(read_case(case), tmp_path / "case.gds")
    out = tmp_path / "wells.spice"
    result = run_wells(gds, os.path.join(CASES, netlist + ".spice"), out)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not out.exists()
    return result.stderr


# kit data

def test_constants_are_the_kits():
    with open(DIODES) as handle:
        text = handle.read()
    model = text[text.index(".model doutcaparea_mod"):]
    model = model[:model.index(".ends")]
    area = float(re.search(r"\+cj=(\S+)", model).group(1))
    edge = float(re.search(r"\+cjsw='\((\d+\.\d+)", model).group(1)) * 1e-18
    assert AREA_F_PER_UM2 == pytest.approx(area, rel=1e-3)
    assert EDGE_F_PER_UM == pytest.approx(edge, rel=1e-3)


# known wells

def test_one_well(tmp_path):
    found, result = extract("one_well", tmp_path)
    assert found == [("xin_vap", pytest.approx(junction(200, 60), rel=1e-4))]
    assert found[0][1] == pytest.approx(42.30e-15, rel=1e-3)
    assert "xin_vap: area 200.000 um2, perimeter 60.000 um, 42.30 fF" in result.stdout


def test_merged_well(tmp_path):
    found, _ = extract("l_well", tmp_path)
    assert found == [("xin_vap", pytest.approx(junction(64, 40), rel=1e-4))]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_two_wells_in_either_order(reverse, swap, tmp_path):
    lines = read_case("two_wells")
    if swap:
        names = {"xin_vap": "xin_van", "xin_van": "xin_vap"}
        lines = [[names.get(word, word) for word in words] for words in lines]
    if reverse:
        lines = lines[2:] + lines[:2]
    found, _ = extract(lines, tmp_path)
    small, large = ("xin_van", "xin_vap") if swap else ("xin_vap", "xin_van")
    assert dict(found) == {small: pytest.approx(junction(200, 60), rel=1e-4),
                           large: pytest.approx(junction(300, 80), rel=1e-4)}


def test_two_wells_of_one_net(tmp_path):
    found, _ = extract("split_well", tmp_path)
    assert found == [("xin_vap", pytest.approx(junction(200, 60), rel=1e-4))] * 2


def test_pplus_in_well_is_no_tie(tmp_path):
    found, _ = extract("pplus_in_well", tmp_path)
    assert found == [("xin_vap", pytest.approx(junction(200, 60), rel=1e-4))]


def test_well_on_substrate_gets_no_capacitor(tmp_path):
    found, result = extract("vss_well", tmp_path)
    assert found == [("xin_vap", pytest.approx(junction(200, 60), rel=1e-4))]
    assert "is on vss, no capacitor" in result.stdout


def test_placed_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gm_core")
    driver = layout.create_cell("driver")
    driver.shapes(layout.layer(*LAYERS["NWell"])).insert(db.DBox(0, 0, 10, 20))
    driver.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(2, 2, 3, 3))
    driver.shapes(layout.layer(*LAYERS["Cont"])).insert(db.DBox(2.4, 2.4, 2.6, 2.6))
    driver.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(2, 2, 3, 3))
    top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(40, 0))))
    for name in ("Via1", "Via2", "Via3"):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(37.4, 2.4, 37.6, 2.6))
    for name in ("Metal2", "Metal3", "Metal4"):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(37, 2, 38, 3))
    top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.DText("xin_van", 37.5, 2.5))
    gds = tmp_path / "placed.gds"
    layout.write(str(gds))
    out = tmp_path / "wells.spice"
    result = run_wells(gds, os.path.join(CASES, "core.spice"), out)
    assert result.returncode == 0, result.stderr
    assert capacitors(out) == [("xin_van", pytest.approx(junction(200, 60), rel=1e-4))]


@pytest.mark.parametrize("top_label", ["xin_van", None])
def test_labels_of_a_placed_block_name_nothing(top_label, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gm_core")
    block = layout.create_cell("block")
    lines = read_case("one_well")
    for words in lines:
        if words[0] == "NWell":
            block.shapes(layout.layer(*LAYERS["NWell"])).insert(db.DBox(*[float(word) for word in words[1:5]]))
    block.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(2, 2, 3, 3))
    for name in ("Cont", "Via1", "Via2", "Via3"):
        block.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(2.4, 2.4, 2.6, 2.6))
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        block.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(2, 2, 3, 3))
    block.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.DText("xin_vap", 2.5, 2.5))
    top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(10, 0))))
    if top_label:
        top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.DText(top_label, 12.5, 2.5))
    gds = tmp_path / "placed.gds"
    layout.write(str(gds))
    out = tmp_path / "wells.spice"
    result = run_wells(gds, os.path.join(CASES, "core.spice"), out)
    if top_label:
        assert result.returncode == 0, result.stderr
        assert capacitors(out) == [("xin_van", pytest.approx(junction(200, 60), rel=1e-4))]
    else:
        assert result.returncode != 0
        assert "tied to no labelled net" in result.stderr


# written netlist

def test_netlist_is_copied_with_the_junctions_before_its_end(tmp_path):
    extract("two_wells", tmp_path)
    with open(os.path.join(CASES, "core.spice")) as handle:
        source = handle.read().splitlines()
    with open(tmp_path / "wells.spice") as handle:
        written = handle.read().splitlines()
    assert written[0].startswith("* generated by layout/wells.py from ")
    assert "Magic's netlist" in written[0]
    added = [line for line in written[1:] if line.startswith("cnwell") or line.startswith("* n-well")]
    assert len(added) == 4
    assert [line for line in written[1:] if line not in added] == source
    assert written.index(added[-1]) == written.index(".ends gm_core") - 1


# wells that can't be placed

@pytest.mark.parametrize("case, message", [
    ("no_label", "tied to no labelled net"),
    ("no_tie", "tied to no labelled net"),
    ("unknown_net", "xin_vaq is not in"),
    ("shorted", "xin_van, xin_vap"),
    ("no_well", "no NWell"),
])
def test_unplaced_well_fails(case, message, tmp_path):
    assert message in failure(case, tmp_path)


def test_missing_substrate_net_fails(tmp_path):
    assert "substrate net vss" in failure("one_well", tmp_path, netlist="no_substrate")


# missing or garbled inputs

def test_missing_gds_fails(tmp_path):
    result = run_wells(tmp_path / "absent.gds", os.path.join(CASES, "core.spice"), tmp_path / "out.spice")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    result = run_wells(gds, os.path.join(CASES, "core.spice"), tmp_path / "out.spice")
    assert result.returncode != 0
    assert result.stderr.strip()


def test_garbled_gds_fails(tmp_path):
    good = write_gds(read_case("one_well"), tmp_path / "good.gds")
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(byte ^ 0x5A for byte in good.read_bytes()))
    result = run_wells(gds, os.path.join(CASES, "core.spice"), tmp_path / "out.spice")
    assert result.returncode != 0
    assert result.stderr.strip()


def test_missing_netlist_fails(tmp_path):
    gds = write_gds(read_case("one_well"), tmp_path / "case.gds")
    result = run_wells(gds, tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


def test_empty_netlist_fails(tmp_path):
    gds = write_gds(read_case("one_well"), tmp_path / "case.gds")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("")
    result = run_wells(gds, netlist, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "empty" in result.stderr


@pytest.mark.parametrize("netlist, message", [
    ("garbled", "garbled.spice:5"),
    ("unfinished", "no complete subcircuit gm_core"),
    ("other_cell", "no complete subcircuit gm_core"),
    ("twice", "twice.spice:5: a second subcircuit gm_core"),
])
def test_garbled_netlist_fails(netlist, message, tmp_path):
    assert message in failure("one_well", tmp_path, netlist=netlist)


def test_defaults_are_the_core(tmp_path):
    result = subprocess.run([sys.executable, WELLS], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "build/gds/gm_core.gds" in result.stderr


def test_failure_removes_an_old_netlist(tmp_path):
    gds = write_gds(read_case("no_label"), tmp_path / "case.gds")
    out = tmp_path / "wells.spice"
    out.write_text("* an earlier netlist\n")
    result = run_wells(gds, os.path.join(CASES, "core.spice"), out)
    assert result.returncode != 0
    assert not out.exists()
