import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, TRACK, Sheet, mos_params, read_sizes, size  # noqa: E402

sheet = Sheet("summer")
draw, place, mos, tap, resistor, wire = sheet.draw, sheet.place, sheet.mos, sheet.tap, sheet.resistor, sheet.wire
width, boxes, via, pin, label = sheet.width, sheet.boxes, sheet.via, sheet.pin, sheet.label
PORTS = ["vdd", "vss", "en", "sa", "sb", "out", "vbn"]
TOP_METAL = (126, 0)

summer = read_sizes("cells/summer.spice")


def stack(bottom, upper, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}, x, y)


def narrow(kind, w, l, x, y, drain, gate, source, least=2.0):
    # a finger this short leaves no room for the straps of mos, so source and drain rise on metal2
    # to pins above the device, the source pin reaching left and the drain pin right
    cell = place(kind, mos_params(w, l, 1), x, y)
    strips = sorted({(box.left, box.right) for box in boxes(cell, "Metal1", x, y)})
    poly = boxes(cell, "GatPoly", x, y)[0]
    middle = poly.center().x
    draw("GatPoly", poly.left, y - 0.7, poly.right, poly.bottom)
    draw("Cont", middle - 0.08, y - 0.62, middle + 0.08, y - 0.46)
    draw("Metal1", poly.left, y - 0.67, poly.right, y - 0.41)
    via("Metal1", "Metal2", middle, y - 0.54)
    pin(gate, poly.left, y - 0.74, poly.right, y - 0.34, least)
    for (left, right), name, level, side in ((strips[0], source, y + w + 0.5, -1), (strips[-1], drain, y + w + 1.3, 1)):
        centre = (left + right) / 2
        via("Metal1", "Metal2", centre, y + w / 2)
        draw("Metal2", centre - 0.15, y + w / 2, centre + 0.15, level + 0.2)
        low, high = sorted((centre - 0.15 * side, centre + least * side))
        sheet.pins.setdefault(name, []).append(pya.DBox(low, level - 0.2, high, level + 0.2))
        draw("Metal2", low, level - 0.2, high, level + 0.2)
    return cell.dbbox().moved(x, y)


# Miller capacitor at the bottom, so that every trunk above it has a clear way up on metal5
cap_w, cap_l = size(summer, "xmiller")[:2]
rz_w, rz_l = size(summer, "xnull")[:2]
plate = 0.6
gap = 1.0

# sinks: two half units a sink in two rows, dummies at the ends, vss spines at the sides
sinks = {name: size(summer, name, 2) for name in ("xsink_1", "xsink_2")}
sink_finger = max(w / ng for w, l, ng in sinks.values())
sink_length = max(l for w, l, ng in sinks.values())
piece_width = max(width("nmos", *piece) for piece in sinks.values())
end_width = width("nmos", sink_finger, sink_length, 1)
spines = (0.5, 1.5)
columns = [spines[1] + 1.0]
for step in (end_width, piece_width, piece_width):
    columns.append(columns[-1] + step + gap)
spines += (columns[-1] + end_width + 1.0, columns[-1] + end_width + 2.0)
to_left, to_right = (spines[0], spines[0]), (spines[3], spines[3])

ties = [cap_l + 2 * plate + 1.2]
sink_rows = [ties[0] + 2.4, ties[0] + 2.4 + sink_finger + 1.6]
for y, order in zip(sink_rows, (("xsink_1", "xsink_2"), ("xsink_2", "xsink_1"))):
    mos("nmos", sink_finger, sink_length, 1, columns[0], y, "vss", "vss", "vss", reach=to_left)
    mos("nmos", sink_finger, sink_length, 1, columns[3], y, "vss", "vss", "vss", reach=to_right)
    for x, name in zip(columns[1:3], order):
        mos("nmos", *sinks[name], x, y, "out", "vbn", "nsink")
ties.append(sink_rows[-1] + sink_finger + 0.9)

# power-down switch beyond the right spine
switch_x = spines[3] + 1.5
switch = size(summer, "xsinkoff")
mos("nmos", *switch, switch_x, sink_rows[0], "nsink", "en", "vss", reach=(spines[2], spines[2]))
# the gate bar of mos is as wide as the gates, too narrow to hold a contact on a 0.13 um gate
gates = boxes(sheet.variant("nmos", mos_params(*switch)), "GatPoly", switch_x, sink_rows[0])
bar = (min(box.left for box in gates) - 0.1, max(box.right for box in gates) + 0.1)
draw("GatPoly", bar[0], sink_rows[0] - 0.7, bar[1], sink_rows[0] - 0.18)
draw("Metal1", bar[0], sink_rows[0] - 0.67, bar[1], sink_rows[0] - 0.41)
n_right = switch_x + width("nmos", *switch) + 1.0
for y in ties:
    tap("ptap1", "vss", 0.0, n_right, y)
draw("Metal2", spines[0], ties[0] + 0.3, spines[1], ties[-1] + 0.7)
draw("Metal2", spines[2], ties[0] + 0.3, spines[3], ties[-1] + 0.7)

# mirror and output device, common centroid: a b d over d b a, dummies at the row ends
# every source, dummy and the pull-up source join vdd on metal2 through two spines, so only the top tap takes drops
group = {name: size(summer, name) for name in ("xmirror_a1", "xmirror_a2", "xmirror_b1", "xmirror_b2",
                                               "xdrive_1", "xdrive_2")}
terminals = {"a": ("sa", "sa"), "b": ("sb", "sa"), "d": ("out", "sb")}
finger = max(w / ng for w, l, ng in group.values())
length = max(l for w, l, ng in group.values())
band = min(0.8, (finger - 1.0) / 2)
unit_width = max(width("pmos", *unit) for unit in group.values())
p_end_width = width("pmos", finger, length, 1)
array_width = 2 * p_end_width + 3 * unit_width + 4 * gap
p_left = (columns[0] + spines[2]) / 2 - array_width / 2 - 2.5
p_spines = (p_left + 0.5, p_left + 1.5)
# a pmos cell reaches 0.31 um beyond its origin on the left, so 1.31 leaves a 1 um gap to the spine
p_columns = [p_spines[1] + 1.31]
for step in (p_end_width, unit_width, unit_width, unit_width):
    p_columns.append(p_columns[-1] + step + gap)
p_spines += (p_columns[-1] + p_end_width + 0.69, p_columns[-1] + p_end_width + 1.69)
taps = [ties[-1] + 3.0]
p_rows = [taps[0] + 2.5, taps[0] + finger + 4.5]
taps.append(taps[0] + 2 * finger + 5.5)
for y, order in zip(p_rows, (("xmirror_a1", "xmirror_b1", "xdrive_1"), ("xdrive_2", "xmirror_b2", "xmirror_a2"))):
    for x, spine in ((p_columns[0], p_spines[0]), (p_columns[4], p_spines[3])):
        mos("pmos", finger, length, 1, x, y, "vdd", "vdd", "vdd")
        draw("Metal2", min(spine, x + 1.0), y - 0.74, max(spine, x + 1.0), y - 0.34)
        draw("Metal2", min(spine, x + 2.0), y + finger - 0.3 - band, max(spine, x + 2.0), y + finger - 0.3)
    for x, name in zip(p_columns[1:4], order):
        drain, gate = terminals[name[-2] if name.startswith("xmirror") else "d"]
        mos("pmos", *group[name], x, y, drain, gate, "vdd")
    draw("Metal2", p_spines[0], y + 0.3, p_spines[3], y + 0.3 + band)

# pull-up on sb beyond the right spine, its source pin on the spine
pullup = narrow("pmos", *size(summer, "xoff")[:2], p_spines[3] + 1.0, p_rows[0] + 4.0, "sb", "en", "vdd")
p_right = pullup.right + 2.5
for y in taps:
    tap("ntap1", "vdd", p_left + 0.4, p_right - 0.4, y)
draw("NWell", p_left, taps[0] - 0.3, p_right, taps[-1] + 1.3)
draw("Metal2", p_spines[0], taps[0] + 0.3, p_spines[1], taps[-1] + 0.7)
draw("Metal2", p_spines[2], taps[0] + 0.3, p_spines[3], taps[-1] + 0.7)
# the spines already join the sources, dummies and both taps, so vdd and vss drop only at the ends of one tap each,
# which also gives their trunks the length that the level above needs
sheet.pins["vdd"] = [pya.DBox(p_left + 0.6, taps[-1] + 0.3, p_left + 3.0, taps[-1] + 0.7),
                     pya.DBox(p_right - 3.0, taps[-1] + 0.3, p_right - 0.6, taps[-1] + 0.7)]
sheet.pins["vss"] = [pya.DBox(0.2, ties[-1] + 0.3, 2.6, ties[-1] + 0.7),
                     pya.DBox(n_right - 2.6, ties[-1] + 0.3, n_right - 0.2, ties[-1] + 0.7)]

# Rz up the right side, its comp end beside the capacitor and its sb end beside the mirror
rz_x = TRACK * round((max(n_right, p_right) + 1.2) / TRACK)
rz_y = plate + 2.0
resistor(rz_x, rz_y, rz_w, rz_l, "comp", "sb")
comp_y = rz_y - 0.28

# capacitor: bottom plate (metal5) on out, top plate (topmetal1) led out to a topvia1 over the rz end
cap_x = rz_x - 1.4 - plate - cap_w
place("cmim", {"w": f"{cap_w:g}u", "l": f"{cap_l:g}u"}, cap_x, plate)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 1, "vt1_rows": 1}, rz_x, comp_y)
sheet.top.shapes(sheet.layout.layer(*TOP_METAL)).insert(
    pya.DBox(cap_x + cap_w - 2.0, comp_y - 0.9, rz_x + 0.9, comp_y + 0.9))
label("Metal4", "comp", rz_x, comp_y)
cap_box = pya.DBox(cap_x - plate, 0.0, rz_x + 0.9, cap_l + 2 * plate)

# out reaches the bottom plate through stacks beside its drop, clear of the drop's via2
out_y = cap_l + plate - 1.0
middle = TRACK * round((cap_x + cap_w / 2) / TRACK)
draw("Metal2", middle - 6.0, out_y - 0.4, middle + 6.0, out_y + 0.4)
pin("out", middle - 2.0, out_y - 0.4, middle + 2.0, out_y + 0.4)
for x in (middle - 4.8, middle - 3.6, middle + 3.6, middle + 4.8):
    stack("Metal2", "Metal5", x, out_y, 2, 2)

# trunks, narrow pins first
for name, y in [("en", ties[-1] + 1.0), ("vbn", ties[0] + 0.4), ("nsink", sink_rows[0] + sink_finger + 0.4),
                ("out", ties[0] + 0.4), ("sa", p_rows[0] + finger + 0.4), ("sb", p_rows[1] + finger - 4.0),
                ("vss", ties[-1] + 0.5), ("vdd", taps[1] + 0.5)]:
    wire(name, y)

# every port trunk needs 2 um of metal4 clear of metal5 for the via4 of the level above
metal = pya.Region(sheet.top.begin_shapes_rec(sheet.layout.layer(*LAYERS["Metal4"]))).merged()
texts = sheet.top.shapes(sheet.layout.layer(*LAYERS["Metal4.text"]))
for name in PORTS:
    found = [shape.text for shape in texts.each() if shape.text.string == name]
    if not found:
        raise RuntimeError(f"port {name} has no trunk")
    point = pya.Point(found[0].x, found[0].y)
    trunk = next((polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(point)), pya.Box())
    if trunk.width() < 2000 or trunk.to_dtype(sheet.layout.dbu).overlaps(cap_box):
        raise RuntimeError(f"port {name} trunk {trunk} is too short or lies under metal5")
    print(f"{name} trunk {trunk.to_dtype(sheet.layout.dbu)}")
print(f"cmim box {cap_box}")

sheet.write("build/gds/summer.gds")
