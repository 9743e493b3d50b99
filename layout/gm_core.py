import math
import os

import pya

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal4.text": (50, 25), "NWell": (31, 0)}
# routing grid and wire width, um
TRACK = 0.8
WIRE = 0.3

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gm_core")

pins = {}
taken_columns = {}
taken_rows = {}

# half: cell, side, driver gate, copy cascode drain
halves = {"a": ("xin", "p", "inp", "sa"), "b": ("xin", "n", "inn", "sb"),
          "c": ("xout", "p", "fb", "sb"), "d": ("xout", "n", "vref", "sa")}


def net(half, name):
    cell, side = halves[half][:2]
    return f"{cell}_{name}{side}"


def draw(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def boxes(cell, layer, x, y):
    index = layout.find_layer(*LAYERS[layer])
    found = [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()]
    return [box.moved(x, y) for box in found if not box.empty()]


def via(bottom, upper, x, y, count=1):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": count}, x, y)


def pin(name, x1, y1, x2, y2):
    middle = (x1 + x2) / 2
    x1, x2 = min(x1, middle - 1.0), max(x2, middle + 1.0)
    draw("Metal2", x1, y1, x2, y2)
    pins.setdefault(name, []).append(pya.DBox(x1, y1, x2, y2))


def mos(kind, w, l, ng, x, y, drain, gate, source, well_tie=False):
    cell = place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    finger = w / ng
    strips = sorted({(box.left, box.right) for box in boxes(cell, "Metal1", x, y) if abs(box.height() - finger) < 1e-3})
    gates = sorted({(box.left, box.right) for box in boxes(cell, "GatPoly", x, y) if box.height() > finger})

    # gate bar
    draw("GatPoly", gates[0][0], y - 0.7, gates[-1][1], y - 0.18)
    for left, right in gates:
        middle = (left + right) / 2
        draw("Cont", middle - 0.08, y - 0.62, middle + 0.08, y - 0.46)
        via("Metal1", "Metal2", middle, y - 0.54)
    draw("Metal1", gates[0][0], y - 0.67, gates[-1][1], y - 0.41)
    pin(gate, gates[0][0], y - 0.74, gates[-1][1], y - 0.34)

    # source and drain straps
    band = min(0.8, (finger - 1.0) / 2)
    count = int((band + 0.12) / 0.41)
    for group, terminal, low in ((strips[0::2], source, y + 0.3), (strips[1::2], drain, y + finger - 0.3 - band)):
        for left, right in group:
            via("Metal1", "Metal2", (left + right) / 2, low + band / 2, count)
        end = group[-1][1]
        if well_tie and terminal == source:
            place("ntap1", {"w": "1u", "l": f"{finger}u"}, end + 0.9, y)
            via("Metal1", "Metal2", end + 1.4, low + band / 2, count)
            end += 1.9
            draw("NWell", x - 0.31, y - 0.31, end + 0.31, y + finger + 0.31)
        pin(terminal, group[0][0], low, end, low + band)


def tap(kind, name, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    for n in range(int((x2 - x1 - 0.6) / 2.0) + 1):
        via("Metal1", "Metal2", x1 + 0.4 + n * 2.0, y + 0.5)
    pin(name, x1 + 0.2, y + 0.3, x2 - 0.2, y + 0.7)


def resistor(x, y, bottom, upper):
    place("rppd", {"w": "1u", "l": "77.6u"}, x - 0.5, y)
    for end, name in ((y - 0.28, bottom), (y + 77.88, upper)):
        via("Metal1", "Metal2", x, end)
        pin(name, x - 0.4, end - 0.2, x + 0.4, end + 0.2)


def free(taken, index, low, high, name):
    return all(other == name or high < start or low > end for start, end, other in taken.get(index, []))


def wire(name, y):
    terminals = pins[name]
    row = round(y / TRACK)
    while not free(taken_rows, row, min(box.left for box in terminals) - 2, max(box.right for box in terminals) + 2, name):
        row += 1
    y = row * TRACK

    # one metal3 drop from each pin, in the free column nearest the middle of the net
    target = sum(box.center().x for box in terminals) / len(terminals)
    drops = []
    for box in terminals:
        middle = box.center().y
        low, high = min(middle, y) - 0.5, max(middle, y) + 0.5
        choices = range(math.ceil((box.left + 0.15) / TRACK), math.floor((box.right - 0.15) / TRACK) + 1)
        column = next((index for index in sorted(choices, key=lambda index: abs(index * TRACK - target))
                       if free(taken_columns, index, low, high, name)), None)
        if column is None:
            raise RuntimeError(f"no free column for {name} at {box}")
        taken_columns.setdefault(column, []).append((low, high, name))
        x = column * TRACK
        drops.append(x)
        if abs(middle - y) < 1e-6:
            via("Metal2", "Metal4", x, y)
            continue
        via("Metal2", "Metal3", x, middle)
        via("Metal3", "Metal4", x, y)
        draw("Metal3", x - WIRE / 2, min(middle, y, (middle + y) / 2 - 0.3), x + WIRE / 2, max(middle, y, (middle + y) / 2 + 0.3))

    # metal4 trunk
    start, end = min(drops), max(drops)
    taken_rows.setdefault(row, []).append((start - 0.6, end + 0.6, name))
    draw("Metal4", min(start - 0.2, (start + end) / 2 - 0.5), y - WIRE / 2, max(end + 0.2, (start + end) / 2 + 0.5), y + WIRE / 2)
    top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(pya.DText(name, pya.DTrans(pya.DVector((start + end) / 2, y))))


# p units, common centroid over two columns and four rows, one well
for y, order in ((47.0, "ba"), (59.0, "dc"), (72.5, "cd"), (84.5, "ab")):
    for n, half in enumerate(order):
        mos("pmos", 80, 4, 8, n * 36.4, y, net(half, "va"), "vbp", "vdd")
for y in (44.5, 70.0, 95.5):
    tap("ntap1", "vdd", 0.4, 71.4, y)
draw("NWell", -0.4, 44.2, 72.2, 96.8)

# drivers, cross-quad, each in its own well
for y, order in ((19.0, "ac"), (31.5, "db")):
    for n, half in enumerate(order):
        mos("pmos", 120, 0.5, 12, 1.0 + n * 17.0, y, net(half, "x"), halves[half][2], net(half, "va"), well_tie=True)

# n units, cross-quad
for y, order in ((20.0, "ac"), (26.0, "db")):
    for n, half in enumerate(order):
        mos("nmos", 16, 4, 4, 35.0 + n * 19.5, y, net(half, "x"), "vbn", "vss")

# followers and copies, with their cascodes above
for n, (role, half) in enumerate((role, half) for role in "fl" for half in "abcd"):
    x = 4.0 + n * 8.0
    drain = net(half, "va") if role == "f" else halves[half][3]
    mos("nmos", 12, 0.5, 2, x + 2.2, 8.0, drain, "vbc", net(half, "m" + role))
    mos("nmos", 6, 2.7, 2, x, 3.0, net(half, "m" + role), net(half, "x"), "vss")

# substrate ties
tap("ptap1", "vss", 0.4, 72.0, 0.0)
tap("ptap1", "vss", 0.4, 72.0, 15.5)
tap("ptap1", "vss", 35.0, 72.0, 31.0)

# resistor array, common centroid, dummies at the ends
ends = {"r1a": ("xdiv_n1", "out"), "r1b": ("xdiv_n1", "xdiv_n2"), "r1c": ("xdiv_n3", "xdiv_n2"),
        "r1d": ("xdiv_n3", "xdiv_n4"), "r1e": ("xdiv_n5", "xdiv_n4"), "r1f": ("xdiv_n5", "xdiv_n6"),
        "r1g": ("xdiv_n7", "xdiv_n6"), "r1h": ("xdiv_n7", "xdiv_n8"), "r1i": ("fb", "xdiv_n8"),
        "r2": ("fb", "vref"), "ri": (net("b", "va"), net("a", "va")), "ro": (net("d", "va"), net("c", "va")),
        "dummy": ("vss", "vss")}
order = ["dummy", "r1a", "r1b", "r1c", "r1d", "ro", "ri", "r2", "r1e", "ri", "ro", "r1f", "r1g", "r1h", "r1i", "dummy"]
for n, name in enumerate(order):
    resistor(80.0 + n * 2.4, 10.0, *ends[name])

# narrow pins are wired first, so that the wide straps take the columns left over
wire("vbc", 7.3)
for half in "abcd":
    wire(net(half, "mf"), 7.6)
    wire(net(half, "ml"), 7.6)
for name, y in (("sa", 14.4), ("sb", 15.2), ("inp", 18.0), ("inn", 30.4), ("vref", 8.8), ("fb", 8.0)):
    wire(name, y)
for half, y in zip("abcd", (16.8, 18.4, 29.6, 31.2)):
    wire(net(half, "x"), y)
for half, y in zip("abcd", (45.6, 41.6, 43.2, 39.2)):
    wire(net(half, "va"), y)
wire("vbn", 25.6)
wire("vbp", 60.0)
wire("out", 90.4)
for n in range(1, 9):
    wire(f"xdiv_n{n}", 90.4 if n % 2 == 0 else 8.0)
wire("vss", 16.0)
wire("vdd", 70.4)

options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/gm_core.gds", options)
