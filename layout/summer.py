import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, TRACK, Sheet, mos_params, read_sizes, size  # noqa: E402

sheet = Sheet("summer")
draw, place, mos, tap, resistor, wire = sheet.draw, sheet.place, sheet.mos, sheet.tap, sheet.resistor, sheet.wire
width, boxes, via, pin, label = sheet.width, sheet.boxes, sheet.via, sheet.pin, sheet.label
PORTS = ["vdd", "vss", "en", "sa", "sb", "out", "vbn", "vref"]
TOP_METAL = (126, 0)

summer = read_sizes("cells/summer.spice")


def stack(bottom, upper, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}, x, y)


def narrow(kind, w, l, x, y, drain, gate, source, least=2.0, reach=None):
    # the gate bar of mos holds no contact on a short gate and its straps need a wide finger, so here
    # the gate takes a poly pad wide enough for its contact, and source and drain rise on metal2
    # to pins above the device, the source pin reaching left (to reach, where given) and the drain pin right
    cell = place(kind, mos_params(w, l, 1), x, y)
    strips = sorted({(box.left, box.right) for box in boxes(cell, "Metal1", x, y)})
    poly = boxes(cell, "GatPoly", x, y)[0]
    middle = poly.center().x
    pad = (min(poly.left, middle - 0.2), max(poly.right, middle + 0.2))
    draw("GatPoly", pad[0], y - 0.7, pad[1], poly.bottom)
    draw("Cont", middle - 0.08, y - 0.62, middle + 0.08, y - 0.46)
    draw("Metal1", pad[0], y - 0.67, pad[1], y - 0.41)
    via("Metal1", "Metal2", middle, y - 0.54)
    pin(gate, pad[0], y - 0.74, pad[1], y - 0.34, least)
    top = y + max(w, 0.3)
    extent = cell.dbbox().moved(x, y)
    for (left, right), name, level, side in ((strips[0], source, top + 0.5, -1), (strips[-1], drain, top + 1.3, 1)):
        centre = (left + right) / 2
        # the strips of a 0.15 um finger are too small for the metal1 area rule, so each via gets a pad
        draw("Metal1", centre - 0.145, y + w / 2 - 0.2, centre + 0.145, y + w / 2 + 0.2)
        via("Metal1", "Metal2", centre, y + w / 2)
        draw("Metal2", centre - 0.15, y + w / 2, centre + 0.15, level + 0.2)
        low, high = sorted((centre - 0.15 * side, centre + least * side))
        if reach is not None and side < 0:
            low = min(low, reach)
        sheet.pins.setdefault(name, []).append(pya.DBox(low, level - 0.2, high, level + 0.2))
        draw("Metal2", low, level - 0.2, high, level + 0.2)
        extent += pya.DBox(low, level - 0.2, high, level + 0.2)
    return extent


def short(kind, w, l, ng, x, y, drain, gate, source, **options):
    # the gate bar of mos is as wide as the gates, too narrow to hold a contact on a 0.13 um gate
    mos(kind, w, l, ng, x, y, drain, gate, source, **options)
    gates = boxes(sheet.variant(kind, mos_params(w, l, ng)), "GatPoly", x, y)
    bar = (min(box.left for box in gates) - 0.1, max(box.right for box in gates) + 0.1)
    draw("GatPoly", bar[0], y - 0.7, bar[1], y - 0.18)
    draw("Metal1", bar[0], y - 0.67, bar[1], y - 0.41)


# Miller capacitor at the bottom, so that every trunk above it has a clear way up on metal5
cap_w, cap_l = size(summer, "xmiller")[:2]
plate = 0.6
gap = 1.0

# lift units and Rz in one column left of the capacitor, Rz beside it
# the column ends under the cascode row, where the lift meets the replica
ends = {"xlift_1": ("nlift1", "vdd"), "xlift_2": ("nlift1", "nlift"), "xnull": ("comp", "sb")}
bodies = {name: size(summer, name)[:2] for name in ends}
resistor_pitch = max(w for w, l in bodies.values()) + 1.4
resistor_y = plate + 2.0
resistor_x = {name: resistor_pitch * (n + 0.5) for n, name in enumerate(ends)}
for name, (bottom, upper) in ends.items():
    resistor(resistor_x[name], resistor_y, *bodies[name], bottom, upper)
resistor_top = resistor_y + max(l for w, l in bodies.values()) + 0.28
lift_x = (resistor_x["xlift_1"], resistor_x["xlift_2"])
draw("Metal2", lift_x[0] - 0.4, resistor_y - 0.48, lift_x[1] + 0.4, resistor_y - 0.08)
del sheet.pins["nlift1"]
rz_x = resistor_x["xnull"]
comp_y = resistor_y - 0.28

# mirror and output device, common centroid: a b d over d b a, dummies at the row ends
# every source, dummy and the pull-up source join vdd on metal2 through two spines, so only the top tap takes drops
group = {name: size(summer, name) for name in ("xmirror_a1", "xmirror_a2", "xmirror_b1", "xmirror_b2",
                                               "xdrive_1", "xdrive_2")}
terminals = {"a": ("na", "sa"), "b": ("nb", "sa"), "d": ("out", "sb")}
finger = max(w / ng for w, l, ng in group.values())
length = max(l for w, l, ng in group.values())
band = min(0.8, (finger - 1.0) / 2)
unit_width = max(width("pmos", *unit) for unit in group.values())
p_end_width = width("pmos", finger, length, 1)
p_left = rz_x + resistor_pitch / 2 + gap
p_spines = (p_left + 0.5, p_left + 1.5)
# a pmos cell reaches 0.31 um beyond its origin on the left, so 1.31 leaves a 1 um gap to the spine
p_columns = [p_spines[1] + 1.31]
for step in (p_end_width, unit_width, unit_width, unit_width):
    p_columns.append(p_columns[-1] + step + gap)
p_spines += (p_columns[-1] + p_end_width + 0.69, p_columns[-1] + p_end_width + 1.69)
# the well starts above the capacitor, and its replica part above the rppd column
taps = [max(cap_l + 2 * plate + 1.2, resistor_top + 2.1 - 2 * finger - 5.5)]
p_rows = [taps[0] + 2.5, taps[0] + finger + 4.5]
taps.append(taps[0] + 2 * finger + 5.5)
for y, order in zip(p_rows, (("xmirror_a1", "xmirror_b1", "xdrive_1"), ("xdrive_2", "xmirror_b2", "xmirror_a2"))):
    for x, spine in ((p_columns[0], p_spines[0]), (p_columns[4], p_spines[3])):
        mos("pmos", finger, length, 1, x, y, "vdd", "vdd", "vdd")
        draw("Metal2", min(spine, x + 1.0), y - 0.74, max(spine, x + 1.0), y - 0.34)
        draw("Metal2", min(spine, x + 2.0), y + finger - 0.3 - band, max(spine, x + 2.0), y + finger - 0.3)
    for x, name in zip(p_columns[1:4], order):
        drain, gate = terminals[name[-2] if name.startswith("xmirror") else "d"]
        mos("pmos", *group[name], x, y, drain, gate, "ndrive" if name.startswith("xdrive") else "vdd", least=4.0)
    # the source band joins every source but the output device's, which takes its supply through xsupply
    drive_x = p_columns[1 + [name.startswith("xdrive") for name in order].index(True)]
    drive_box = (drive_x - 0.31, drive_x - 0.31 + width("pmos", *group["xdrive_1"]))
    draw("Metal2", p_spines[0], y + 0.3, drive_box[0] - 0.35, y + 0.3 + band)
    draw("Metal2", drive_box[1] + 0.35, y + 0.3, p_spines[3], y + 0.3 + band)

# cascodes in a row of their own above the group, each in two halves mirrored about its centre: D b a a b D
# the b halves stand outside, so that na and nb reach as far as each other
cascodes = {"a": size(summer, "xcasc_a", 2), "b": size(summer, "xcasc_b", 2)}
if cascodes["a"] != cascodes["b"]:
    raise RuntimeError("xcasc_a and xcasc_b differ in size")
cascode = cascodes["a"]
cascode_finger = cascode[0] / cascode[2]
cascode_width = width("pmos", *cascode)
cascode_y = taps[1] + 2.5
span = p_columns[4] + p_end_width - p_columns[0]
pitch = round((span - cascode_width) / 5, 2)
cascode_terminals = {"a": ("sa", "vbcp", "na"), "b": ("sb", "vbcp", "nb")}
for n, half in enumerate([None, "b", "a", "a", "b", None]):
    x = p_columns[0] + n * pitch
    if half is None:
        mos("pmos", cascode_finger, cascode[1], 1, x, cascode_y, "vdd", "vdd", "vdd")
        spine = p_spines[0] if n == 0 else p_spines[3]
        for low, high in ((-0.74, -0.34), (0.3, 0.3 + band), (cascode_finger - 0.3 - band, cascode_finger - 0.3)):
            draw("Metal2", min(spine, x + 0.6), cascode_y + low, max(spine, x + 0.6), cascode_y + high)
    else:
        mos("pmos", *cascode, x, cascode_y, *cascode_terminals[half], least=4.0)
taps.append(cascode_y + cascode_finger + 1.0)

# replica in the cascodes' well and orientation, over the top of the rppd column
replica = size(summer, "xreplica")
replica_x = p_spines[0] - 2.8
mos("pmos", *replica, replica_x, cascode_y, "vbcp", "vbcp", "nlift")
well_left = min(replica_x - 1.5, lift_x[0] - 1.0)
# the lift's vdd end rises on metal2 to the tap above it
draw("Metal2", lift_x[0] - 0.2, resistor_top - 0.2, lift_x[0] + 0.2, taps[1] + 0.7)

# the output device's supply switch, the sb switches and the pmos of the release timer beyond the right spine,
# one above another, each vdd source on the spine
# the 3 um gate pins of the narrow switches keep 0.4 um from the spine
logic_x = p_spines[3] + 1.5
# the nmos column stands right of the well at the same heights, so that each net's pins lie level
pairs = [("xoff", ("sb", "en", "vdd"), None, None),
         ("xreset", ("delay", "en", "vdd"), "xtimer", ("delay", "vbn", "vss")),
         ("xsettled_p", ("settled", "delay", "vdd"), "xsettled_n", ("settled", "delay", "vss")),
         ("xhold_p", ("hold", "settled", "vdd"), "xhold_n", ("hold", "settled", "vss")),
         ("xready_p", ("ready", "hold", "vdd"), "xready_n", ("ready", "hold", "vss")),
         ("xpre", ("sb", "ready", "sa"), "xtimecap", ("vss", "delay", "vss")),
         ("xsupply", ("ndrive", "hold", "vdd"), "xclamp", ("out", "hold", "vref"))]
levels = [p_rows[0]]
for p_name, _, n_name, _ in pairs:
    tallest = max(size(summer, name)[0] / size(summer, name)[2] for name in (p_name, n_name) if name)
    levels.append(levels[-1] + max(tallest, 0.3) + 2.7)
if levels[-1] > taps[-1]:
    raise RuntimeError("the switch columns reach past the well's top tap")
logic = pya.DBox(logic_x, levels[0], logic_x, levels[0])
for (name, terminals, _, _), level in zip(pairs, levels):
    if name == "xsupply":
        # two fingers under mos; its 4 um gate pin keeps it clear of the spine
        supply = size(summer, name)
        supply_x = logic_x + 1.5
        supply_finger = supply[0] / supply[2]
        short("pmos", *supply, supply_x, level, *terminals, least=4.0)
        supply_band = min(0.8, (supply_finger - 1.0) / 2)
        draw("Metal2", p_spines[2], level + 0.3, supply_x + 1.0, level + 0.3 + supply_band)
        logic += pya.DBox(supply_x - 0.31, level - 0.74, supply_x - 0.31 + width("pmos", *supply),
                          level + supply_finger)
        continue
    on_spine = terminals[2] == "vdd"
    logic += narrow("pmos", *size(summer, name)[:2], logic_x if on_spine else logic_x + 3.0, level, *terminals,
                    least=3.0, reach=p_spines[2] + 0.2 if on_spine else None)
p_right = logic.right + 2.5
tap("ntap1", "vdd", p_left + 0.4, p_right - 0.4, taps[0])
# the middle tap stops at the spine, clear of the switch column, which the outer two taps hold
tap("ntap1", "vdd", well_left + 0.4, p_spines[3] + 0.3, taps[1])
tap("ntap1", "vdd", well_left + 0.4, p_right - 0.4, taps[-1])
if len(taps) != 3:
    raise RuntimeError("the well has a tap row the switch column was not placed around")


def upright_tap(kind, x, low, high):
    # a tap standing up the side of a column, for LU.b, with a metal2 strip that joins the tap rows at its ends;
    # it keeps 2 um from them, because an ntap's buried layer needs 1.5 um (NBL.b)
    place(kind, {"w": "1u", "l": f"{high - low - 5.0:.2f}u"}, x, low + 3.0)
    for n in range(int((high - low - 5.6) / 2.0) + 1):
        via("Metal1", "Metal2", x + 0.5, low + 3.4 + n * 2.0)
    draw("Metal2", x + 0.1, low + 0.3, x + 0.9, high + 0.7)


upright_tap("ntap1", p_right - 1.9, taps[0], taps[-1])
draw("NWell", p_left, taps[0] - 0.3, p_right, taps[-1] + 1.3)
draw("NWell", well_left, taps[1] - 0.3, p_left, taps[-1] + 1.3)
draw("Metal2", p_spines[0], taps[0] + 0.3, p_spines[1], taps[-1] + 0.7)
draw("Metal2", p_spines[2], taps[0] + 0.3, p_spines[3], taps[-1] + 0.7)

# sinks and the cascode bias sink, n half units in two rows over the well: D s1 s2 C D over D s2 s1 D D
# the sinks keep their common centre, and C sees the same neighbours as they do
pieces = {name: size(summer, name, 2) for name in ("xsink_1", "xsink_2")}
pieces["xcasbias"] = size(summer, "xcasbias")
sink_finger = max(w / ng for w, l, ng in pieces.values())
sink_length = max(l for w, l, ng in pieces.values())
piece_width = max(width("nmos", *piece) for piece in pieces.values())
end_width = width("nmos", sink_finger, sink_length, 1)
spines = (0.5, 1.5)
columns = [spines[1] + 1.0]
for step in (end_width, piece_width, piece_width, piece_width):
    columns.append(columns[-1] + step + gap)
spines += (columns[-1] + end_width + 1.0, columns[-1] + end_width + 2.0)
to_left, to_right = (spines[0], spines[0]), (spines[3], spines[3])
n_terminals = {"xsink_1": ("out", "vbn", "nsink"), "xsink_2": ("out", "vbn", "nsink"),
               "xcasbias": ("vbcp", "vbn", "vss")}

ties = [taps[-1] + 3.0]
sink_rows = [ties[0] + 2.4, ties[0] + 2.4 + sink_finger + 1.6]
for y, order in zip(sink_rows, (("xsink_1", "xsink_2", "xcasbias"), ("xsink_2", "xsink_1", None))):
    mos("nmos", sink_finger, sink_length, 1, columns[0], y, "vss", "vss", "vss", reach=to_left)
    mos("nmos", sink_finger, sink_length, 1, columns[4], y, "vss", "vss", "vss", reach=to_right)
    for x, name in zip(columns[1:4], order):
        if name is None:
            mos("nmos", *pieces["xsink_1"], x, y, "vss", "vss", "vss", reach=to_right)
        else:
            mos("nmos", *pieces[name], x, y, *n_terminals[name], reach=to_right)
ties.append(sink_rows[-1] + sink_finger + 0.9)

# sink switch beyond the right spine
switch_x = spines[3] + 1.5
switch = size(summer, "xsinkoff")
short("nmos", *switch, switch_x, sink_rows[0], "nsink", "ready", "vss", reach=(spines[2], spines[2]))

# the timer, the clamp and the nmos of the release timer in a column right of the well, beside the pmos,
# each vss source on a spine of the column's own that rises to the sinks' lower tie
column_spine = p_right + 1.5
column_x = column_spine + 2.0
column = pya.DBox(column_spine, levels[0], column_spine, levels[0])
for (_, _, name, terminals), level in zip(pairs, levels):
    if name == "xtimecap":
        timecap = size(summer, name)
        mos("nmos", *timecap, column_x, level, *terminals, reach=(column_spine, column_spine))
        column += pya.DBox(column_x - 0.31, level - 0.74, column_x - 0.31 + width("nmos", *timecap), level + timecap[0])
    elif name:
        on_spine = terminals[2] == "vss"
        column += narrow("nmos", *size(summer, name)[:2], column_x if on_spine else column_x + 2.0, level,
                         *terminals, reach=column_spine + 0.2 if on_spine else None)
if column.top > taps[-1]:
    raise RuntimeError("the timer column reaches past the well's top tap")
tap("ptap1", "vss", column_spine - 0.5, column.right + 0.5, taps[0])
upright_tap("ptap1", column_spine, taps[0], ties[0])
draw("Metal2", column_spine, taps[0] + 0.3, column_spine + 1.0, ties[0] + 0.7)
n_right = max(switch_x + width("nmos", *switch) + 1.0, column.right + 1.0)
for y in ties:
    tap("ptap1", "vss", 0.0, n_right, y)
draw("Metal2", spines[0], ties[0] + 0.3, spines[1], ties[-1] + 0.7)
draw("Metal2", spines[2], ties[0] + 0.3, spines[3], ties[-1] + 0.7)

# capacitor under the transistors, flush with the right edge
# bottom plate (metal5) on out, top plate (topmetal1) led out to a topvia1 over the rz end
block_right = max(p_left + cap_w + 2 * plate, n_right)
cap_x = block_right - plate - cap_w
place("cmim", {"w": f"{cap_w:g}u", "l": f"{cap_l:g}u"}, cap_x, plate)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 1, "vt1_rows": 1}, rz_x, comp_y)
sheet.top.shapes(sheet.layout.layer(*TOP_METAL)).insert(
    pya.DBox(rz_x - 0.9, comp_y - 0.9, cap_x + 2.0, comp_y + 0.9))
label("Metal4", "comp", rz_x, comp_y)
cap_box = pya.DBox(rz_x - 0.9, 0.0, cap_x + cap_w + plate, cap_l + 2 * plate)

# out reaches the bottom plate through stacks left of its drop, clear of the drop's via2
# the drop rises at the right edge, clear of the transistors
out_y = cap_l + plate - 1.0
middle = TRACK * math.floor((cap_x + cap_w - 0.8) / TRACK)
draw("Metal2", middle - 6.6, out_y - 0.4, middle + 0.6, out_y + 0.4)
pin("out", middle - 0.4, out_y - 0.4, middle + 0.4, out_y + 0.4)
for x in (middle - 6.0, middle - 4.8, middle - 3.6):
    stack("Metal2", "Metal5", x, out_y, 2, 2)

# the spines already join the sources, dummies and every tap, so vdd and vss drop only at the ends of one tap each,
# which also gives their trunks the length that the level above needs
sheet.pins["vdd"] = [pya.DBox(well_left + 0.6, taps[-1] + 0.3, well_left + 3.0, taps[-1] + 0.7),
                     pya.DBox(p_right - 3.0, taps[-1] + 0.3, p_right - 0.6, taps[-1] + 0.7)]
sheet.pins["vss"] = [pya.DBox(0.2, ties[-1] + 0.3, 2.6, ties[-1] + 0.7),
                     pya.DBox(n_right - 2.6, ties[-1] + 0.3, n_right - 0.2, ties[-1] + 0.7)]

# trunks, narrow pins first
# na and nb run on neighbouring tracks between the group and the cascodes, so both stay short
# the vdd trunk lies a track off its pins, because a bare via stack leaves metal3 below its minimum area
trunks = [("nlift", resistor_top + 0.8), ("vbcp", cascode_y - 1.2),
          ("na", taps[1] - 0.4), ("nb", taps[1] + 0.4), ("vbn", ties[0] + 0.4),
          ("nsink", sink_rows[0] + sink_finger + 0.4), ("out", sink_rows[1] + sink_finger + 0.4),
          ("sa", p_rows[0] + finger + 0.4), ("sb", p_rows[1] + finger - 4.0),
          ("vss", ties[-1] + 0.5), ("vdd", taps[-1] + 1.3)]
# the release nets and en run level with their pins in the inverter rows, so that only the gates
# of the switches drop far to them
def level_with(name):
    low = [box.center().y for box in sheet.pins[name] if box.center().y < levels[5]] or \
        [box.center().y for box in sheet.pins[name]]
    return sum(low) / len(low)


trunks[:0] = [(name, level_with(name)) for name in ("vref", "hold", "ndrive", "en", "ready", "settled", "delay")]
trunks = [item for n, item in enumerate(trunks) if item[0] not in [name for name, y in trunks[:n]]]
# comp reaches the capacitor on topmetal1 and takes no trunk
unwired = set(sheet.pins) - {name for name, y in trunks} - {"comp"}
if unwired:
    raise RuntimeError(f"nets with no trunk: {sorted(unwired)}")
for name, y in trunks:
    y = wire(name, y)
    if name not in PORTS:
        continue
    # a port trunk with its drops in one column is too short for the via4 of the level above, so it grows to 2.5 um
    texts = [shape.text for shape in sheet.top.shapes(sheet.layout.layer(*LAYERS["Metal4.text"])).each()
             if shape.text.string == name]
    middle = texts[0].x * sheet.layout.dbu
    row = round(y / TRACK)
    if not all(other == name or middle + 1.85 < start or middle - 1.85 > end
               for start, end, other in sheet.taken_rows.get(row, [])):
        raise RuntimeError(f"no room to lengthen the {name} trunk")
    sheet.taken_rows[row].append((middle - 1.85, middle + 1.85, name))
    draw("Metal4", middle - 1.25, y - 0.15, middle + 1.25, y + 0.15)

# every port trunk needs 2 um of metal4 clear of metal5 for the via4 of the level above
metal = pya.Region(sheet.top.begin_shapes_rec(sheet.layout.layer(*LAYERS["Metal4"]))).merged()
upper = pya.Region(sheet.top.begin_shapes_rec(sheet.layout.layer(*LAYERS["Metal5"]))).merged()
texts = sheet.top.shapes(sheet.layout.layer(*LAYERS["Metal4.text"]))
for name in PORTS:
    found = [shape.text for shape in texts.each() if shape.text.string == name]
    if not found:
        raise RuntimeError(f"port {name} has no trunk")
    point = pya.Point(found[0].x, found[0].y)
    trunk = next((polygon for polygon in metal.each() if polygon.bbox().contains(point)), None)
    clear = (pya.Region(trunk) - upper).merged() if trunk else pya.Region()
    longest = max((piece.bbox().width() for piece in clear.each()), default=0) * sheet.layout.dbu
    if longest < 2.0 or trunk.bbox().to_dtype(sheet.layout.dbu).overlaps(cap_box):
        raise RuntimeError(f"port {name} trunk has {longest:.2f} um clear of metal5 or lies over the capacitor")
    print(f"{name} trunk {trunk.bbox().to_dtype(sheet.layout.dbu)}")
print(f"cmim box {cap_box}")

sheet.write("build/gds/summer.gds")
