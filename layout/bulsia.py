import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Sheet  # noqa: E402

# metal5 legs from each block's port trunk to a metal4 track of the channel, um
GRID = 0.5
LEG = 0.3
SPACE = 0.7
TRACK_PITCH = 1.2
TRACK = 0.4
SUPPLY = 2.0
SUPPLY_LEG = 1.0
CHANNEL_GAP = 2.0
PORTS = ["vdd", "vss", "en", "inp", "inn", "vref", "out"]
PIN = (50, 2)

sheet = Sheet("bulsia")
layout = sheet.layout
top = sheet.top


def subckt_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            words = raw.split("$")[0].split()
            if words and words[0] == "+" and lines:
                lines[-1] += words[1:]
            elif words and not words[0].startswith("*"):
                lines.append(words)
    return lines


def ports_of(name):
    for words in subckt_lines(f"cells/{name}.spice"):
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise RuntimeError(f"no subcircuit {name} in cells/{name}.spice")


def instances():
    found = {}
    for words in subckt_lines("cells/bulsia.spice"):
        if words[0].lower().startswith("x"):
            cell = words[-1]
            if cell in found:
                raise RuntimeError(f"cells/bulsia.spice places {cell} twice")
            found[cell] = (words[0], words[1:-1])
    return found


def block(name):
    path = f"build/gds/{name}.gds"
    if not os.path.isfile(path):
        raise RuntimeError(f"no GDS at {path}; draw the block first")
    source = pya.Layout()
    source.read(path)
    tops = source.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise RuntimeError(f"{path} must hold exactly one top cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])

    # each label names the metal4 trunk under it
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal4"]))).merged()
    trunks = {}
    for shape in cell.shapes(layout.layer(*LAYERS["Metal4.text"])).each():
        point = pya.Point(shape.text.x, shape.text.y)
        under = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(point)]
        if not under:
            raise RuntimeError(f"{name}: label {shape.text.string} lies on no Metal4")
        trunks.setdefault(shape.text.string, []).append(under[0].to_dtype(layout.dbu))
    upper = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal5"])))
    return cell, trunks, upper


blocks = {name: block(name) for name in ("gm_core", "summer", "bias")}
placed = instances()
for name in blocks:
    if name not in placed:
        raise RuntimeError(f"cells/bulsia.spice does not place {name}")
    if ports_of(name) != placed[name][1]:
        raise RuntimeError(f"{placed[name][0]} of cells/bulsia.spice is not wired port for port")


def place(name, x, y):
    cell, trunks, upper = blocks[name]
    box = cell.dbbox()
    shift = pya.DVector(x - box.left, y - box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift)))
    moved = {net: [trunk.moved(shift) for trunk in boxes] for net, boxes in trunks.items()}
    return box.moved(shift), moved, upper.moved(pya.Vector(round(shift.x / layout.dbu), round(shift.y / layout.dbu)))


# floorplan: summer under the core's sa and sb trunks, bias under its right edge, the channel between
core_box = blocks["gm_core"][0].dbbox()
core_sa = max(blocks["gm_core"][1]["sa"], key=lambda item: item.width()).center().x - core_box.left
summer_sa = max(blocks["summer"][1]["sa"], key=lambda item: item.width()).center().x - blocks["summer"][0].dbbox().left
row = {"summer": place("summer", core_sa - summer_sa, 0.0)}
row["bias"] = place("bias", core_box.width() - blocks["bias"][0].dbbox().width(), 0.0)
if row["summer"][0].right + CHANNEL_GAP > row["bias"][0].left:
    raise RuntimeError("summer and bias overlap under the core")
nets = ["vss", "en", "vbn", "vbc", "vbp", "sb", "sa", "out", "vref", "inn", "inp", "vdd"]
tracks = {}
y = max(box.top for box, _, _ in row.values()) + CHANNEL_GAP
for net in nets:
    width = SUPPLY if net in ("vdd", "vss") else TRACK
    tracks[net] = y + width / 2
    y += width + TRACK_PITCH - TRACK
row["gm_core"] = place("gm_core", 0.0, y + CHANNEL_GAP)
die = pya.DBox()
for box, _, _ in row.values():
    die += box
die_left = die.left - 2.0

blocked = pya.Region()
for _, _, upper in row.values():
    blocked += upper
blocked = blocked.merged().sized(round(SPACE / layout.dbu))
legs = []


def free_column(net, trunk, low, high, width):
    middle = trunk.center().x
    choices = [GRID * step for step in range(int((trunk.left + width / 2 + 0.2) / GRID) + 1,
                                             int((trunk.right - width / 2 - 0.2) / GRID) + 1)]
    # a leg of the same net may share a column, but beside it the two leave a metal5 notch
    for x in sorted(choices, key=lambda value: abs(value - middle)):
        if any((other != net or abs(x - column) > 1e-6) and abs(x - column) < (width + other_width) / 2 + SPACE
               and low < other_high + SPACE and high > other_low - SPACE
               for column, other_low, other_high, other, other_width in legs):
            continue
        strip = pya.DBox(x - width / 2, low, x + width / 2, high).to_itype(layout.dbu)
        if not (blocked & pya.Region(strip)).is_empty():
            continue
        return x
    raise RuntimeError(f"no free metal5 column for {net} at {trunk}")


def leg(net, trunk):
    supply = net in ("vdd", "vss")
    width = SUPPLY_LEG if supply else LEG
    level = trunk.center().y
    low, high = sorted((level, tracks[net]))
    x = free_column(net, trunk, low - 0.2, high + 0.2, width)
    legs.append((x, low - 0.2, high + 0.2, net, width))
    sheet.draw("Metal5", x - width / 2, low - 0.2, x + width / 2, high + 0.2)
    columns = 2 if supply else 1
    sheet.place("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": columns, "vn_rows": 1}, x, level)
    sheet.place("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": columns,
                              "vn_rows": 3 if supply else 1}, x, tracks[net])
    return x


# every block port joins the top net of its own name; the shortest trunks take their columns first
reach = {net: [] for net in nets}
wanted = []
for name, (box, trunks, _) in row.items():
    ports = ports_of(name)
    for net in ports:
        if net not in trunks:
            raise RuntimeError(f"{name} has no labelled trunk for its port {net}")
        if net not in reach:
            raise RuntimeError(f"{name} port {net} has no track in the channel")
        wanted.append((net, max(trunks[net], key=lambda item: item.width())))

    # inner nets keep their flat schematic names, so the extracted top names them
    prefix = placed[name][0]
    for label, boxes in trunks.items():
        if label not in ports:
            centre = boxes[0].center()
            sheet.label("Metal4", f"{prefix}_{label}", centre.x, centre.y)
for net, trunk in sorted(wanted, key=lambda item: item[1].width()):
    reach[net].append(leg(net, trunk))

# channel tracks; the ports run out to the left edge
for net in nets:
    width = SUPPLY if net in ("vdd", "vss") else TRACK
    start = die_left if net in PORTS else min(reach[net]) - 1.0
    end = max(reach[net]) + 1.0
    y = tracks[net]
    sheet.draw("Metal4", start, y - width / 2, end, y + width / 2)
    if net in PORTS:
        top.shapes(layout.layer(*PIN)).insert(pya.DBox(start, y - width / 2, start + 1.0, y + width / 2))
        sheet.label("Metal4", net, start + 0.5, y)
    else:
        sheet.label("Metal4", net, (start + end) / 2, y)

sheet.write("build/gds/bulsia.gds")
