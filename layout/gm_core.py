import math
import os

import pya

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal4.text": (50, 25), "NWell": (31, 0)}
# routing grid and wire width, um
TRACK = 0.8
WIRE = 0.3
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}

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


def micrometres(text, where):
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text) * 1e6
    except (ValueError, IndexError):
        raise RuntimeError(f"{where}: cannot read the size {text!r}")


def read_sizes(path):
    sizes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            where = f"{path}:{number}"
            found = {key: micrometres(values[key], where) for key in ("w", "l") if key in values}
            if len(found) < 2:
                raise RuntimeError(f"{where}: {words[0]} has no w and l")
            found["ng"] = int(values.get("ng", "1"))
            sizes[words[0].lower()] = found
    return sizes


def size(sizes, name, parts=1):
    if name not in sizes:
        raise RuntimeError(f"no {name} in the schematic")
    w, l, ng = sizes[name]["w"], sizes[name]["l"], sizes[name]["ng"]
    if ng % parts:
        raise RuntimeError(f"{name} has ng={ng}, which does not split into {parts}")
    return w / parts, l, ng // parts


ssf = read_sizes("cells/ssf.spice")
divider = read_sizes("cells/divider.spice")


def net(half, name):
    cell, side = halves[half][:2]
    return f"{cell}_{name}{side}"


def draw(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def variant(kind, params):
    return layout.create_cell(kind, "SG13_dev", params)


def place(name, params, x, y):
    cell = variant(name, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def mos_params(w, l, ng):
    return {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}


def width(kind, w, l, ng):
    return variant(kind, mos_params(w, l, ng)).dbbox().width()


def boxes(cell, layer, x, y):
    index = layout.find_layer(*LAYERS[layer])
    found = [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()]
    return [box.moved(x, y) for box in found if not box.empty()]


def via(bottom, upper, x, y, count=1):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": count}, x, y)


def pin(name, x1, y1, x2, y2, least=2.0):
    middle = (x1 + x2) / 2
    x1, x2 = min(x1, middle - least / 2), max(x2, middle + least / 2)
    draw("Metal2", x1, y1, x2, y2)
    pins.setdefault(name, []).append(pya.DBox(x1, y1, x2, y2))


def mos(kind, w, l, ng, x, y, drain, gate, source, well_tie=False, reach=None, least=2.0):
    cell = place(kind, mos_params(w, l, ng), x, y)
    finger = w / ng
    strips = sorted({(box.left, box.right) for box in boxes(cell, "Metal1", x, y) if abs(box.height() - finger) < 1e-3})
    gates = sorted({(box.left, box.right) for box in boxes(cell, "GatPoly", x, y) if box.height() > finger})

    def strap(name, x1, y1, x2, y2):
        # vss straps of an array run out to its side spines, so they take no drop
        if reach and name == "vss":
            draw("Metal2", min(x1, reach[0]), y1, max(x2, reach[1]), y2)
        else:
            pin(name, x1, y1, x2, y2, least)

    # gate bar
    draw("GatPoly", gates[0][0], y - 0.7, gates[-1][1], y - 0.18)
    for left, right in gates:
        middle = (left + right) / 2
        draw("Cont", middle - 0.08, y - 0.62, middle + 0.08, y - 0.46)
        via("Metal1", "Metal2", middle, y - 0.54)
    draw("Metal1", gates[0][0], y - 0.67, gates[-1][1], y - 0.41)
    strap(gate, gates[0][0], y - 0.74, gates[-1][1], y - 0.34)

    # source and drain straps
    band = min(0.8, (finger - 1.0) / 2)
    count = int((band + 0.12) / 0.41)
    for group, terminal, low in ((strips[0::2], source, y + 0.3), (strips[1::2], drain, y + finger - 0.3 - band)):
        for left, right in group:
            via("Metal1", "Metal2", (left + right) / 2, low + band / 2, count)
        end = group[-1][1]
        if well_tie and terminal == source:
            # with an odd finger count the last strip is a drain, so the tie goes past it
            end = strips[-1][1]
            place("ntap1", {"w": "1u", "l": f"{finger:g}u"}, end + 0.9, y)
            via("Metal1", "Metal2", end + 1.4, low + band / 2, count)
            end += 1.9
            draw("NWell", x - 0.31, y - 0.31, end + 0.31, y + finger + 0.31)
        strap(terminal, group[0][0], low, end, low + band)


def tap(kind, name, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    for n in range(int((x2 - x1 - 0.6) / 2.0) + 1):
        via("Metal1", "Metal2", x1 + 0.4 + n * 2.0, y + 0.5)
    pin(name, x1 + 0.2, y + 0.3, x2 - 0.2, y + 0.7)


def resistor(x, y, w, l, bottom, upper):
    place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"}, x - w / 2, y)
    for end, name in ((y - 0.28, bottom), (y + l + 0.28, upper)):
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


def device(role, half):
    return {"f": "xmf", "l": "xml", "fc": "xmfc", "lc": "xmlc", "d": "xmd", "s": "xms"}[role] + halves[half][1]


# followers and copies, two units a device in eight rows of two
# Each half has one unit of each device in either column, and its four units run MF ML ML MF up the array,
# so the MF pair and the ML pair of every half lie on diagonals about the one centre of the array.
rows = [("fa", "fb"), ("fc", "fd"), ("lb", "la"), ("ld", "lc"), ("lc", "ld"), ("la", "lb"), ("fd", "fc"), ("fb", "fa")]
units = {(role, half): size(ssf, device(role, half), 2) for role in "fl" for half in "abcd"}
unit_width = max(width("nmos", *unit) for unit in units.values())
finger = max(w / ng for w, l, ng in units.values())
length = max(l for w, l, ng in units.values())
end_width = width("nmos", finger, length, 1)
pitch = finger + 1.6
gap = 1.0
spines = (0.5, 1.5)
columns = [spines[1] + 1.0]
for step in (end_width, unit_width, unit_width):
    columns.append(columns[-1] + step + gap)
spines += (columns[-1] + end_width + 1.0, columns[-1] + end_width + 2.0)
array_width = spines[3] + 0.5
to_left, to_right, across = (spines[0], spines[0]), (spines[3], spines[3]), (spines[0], spines[3])


def array_row(y, names):
    # end dummies of one finger, at the same gap as the units, so the outer fingers see what the inner ones do
    mos("nmos", finger, length, 1, columns[0], y, "vss", "vss", "vss", reach=to_left)
    mos("nmos", finger, length, 1, columns[3], y, "vss", "vss", "vss", reach=to_right)
    for x, name in zip(columns[1:3], names):
        if name is None:
            mos("nmos", *units[("f", "a")], x, y, "vss", "vss", "vss", reach=across)
            continue
        role, half = name
        mos("nmos", *units[(role, half)], x, y, net(half, "m" + role), net(half, "x"), "vss", reach=across)


# two blocks of four rows, each between dummy rows, with a tie strip below, between and above
ties = [0.0]
for block in (rows[:4], rows[4:]):
    y = ties[-1] + 2.4
    for names in [(None, None)] + block + [(None, None)]:
        array_row(y, names)
        y += pitch
    ties.append(y - pitch + finger + 0.9)

# cascodes in a row of their own, dummies at the ends
cascodes = [("f", "a"), ("l", "a"), ("l", "b"), ("f", "b"), ("f", "c"), ("l", "c"), ("l", "d"), ("f", "d")]
cascode = {half: size(ssf, device("fc", half)) for half in "abcd"}
cascode_finger = max(w / ng for w, l, ng in cascode.values())
cascode_length = max(l for w, l, ng in cascode.values())
cascode_pitch = 6.0
cascode_y = ties[-1] + 2.4
start = array_width / 2 - cascode_pitch * (len(cascodes) + 1) / 2
mos("nmos", cascode_finger, cascode_length, 1, start, cascode_y, "vss", "vss", "vss", reach=to_left)
for n, (role, half) in enumerate(cascodes, 1):
    drain = net(half, "va") if role == "f" else halves[half][3]
    mos("nmos", *size(ssf, device(role + "c", half)), start + n * cascode_pitch, cascode_y, drain, "vbc",
        net(half, "m" + role), least=4.0)
mos("nmos", cascode_finger, cascode_length, 1, start + (len(cascodes) + 1) * cascode_pitch, cascode_y, "vss", "vss",
    "vss", reach=to_right)
ties.append(cascode_y + cascode_finger + 0.9)

for y in ties:
    tap("ptap1", "vss", 0.0, array_width, y)
draw("Metal2", spines[0], ties[0] + 0.3, spines[1], ties[-1] + 0.7)
draw("Metal2", spines[2], ties[0] + 0.3, spines[3], ties[-1] + 0.7)

# drivers, two pieces a half on diagonals, each piece in its own n-well
drivers = {half: size(ssf, device("d", half), 2) for half in "abcd"}
driver_finger = max(w / ng for w, l, ng in drivers.values())
driver_pitch = max(width("pmos", *piece) for piece in drivers.values()) + 6.2
driver_y = ties[-1] + 3.0
for row, order in enumerate(("abcd", "dcba")):
    y = driver_y + row * (driver_finger + 3.0)
    for n, half in enumerate(order):
        mos("pmos", *drivers[half], 1.0 + n * driver_pitch, y, net(half, "x"), halves[half][2], net(half, "va"),
            well_tie=True, least=5.0)
drivers_top = driver_y + 2 * driver_finger + 3.31

# n units, two pieces a half, in the same order
sinks = {half: size(ssf, device("s", half), 2) for half in "abcd"}
sink_finger = max(w / ng for w, l, ng in sinks.values())
sink_x = 1.0 + 4 * driver_pitch + 1.0
sink_pitch = max(width("nmos", *piece) for piece in sinks.values()) + 1.4
sink_y = ties[-1] + 2.4
for row, order in enumerate(("abcd", "dcba")):
    y = sink_y + row * (sink_finger + 1.6)
    for n, half in enumerate(order):
        mos("nmos", *sinks[half], sink_x + n * sink_pitch, y, net(half, "x"), "vbn", "vss", least=4.0)
tap("ptap1", "vss", sink_x - 0.6, sink_x + 4 * sink_pitch, sink_y + 2 * sink_finger + 2.5)

# p units, common centroid over two columns and four rows, one well
p_units = {(half, n): size(ssf, f"xmsu{n}{halves[half][1]}") for half in "abcd" for n in (1, 2)}
source_finger = max(w / ng for w, l, ng in p_units.values())
source_pitch = max(width("pmos", *unit) for unit in p_units.values()) + 0.44
base = drivers_top + 2.5
taps = [base, base + 2 * source_finger + 5.5, base + 4 * source_finger + 11.0]
places = [taps[0] + 2.5, taps[0] + source_finger + 4.5, taps[1] + 2.5, taps[1] + source_finger + 4.5]
for y, order in zip(places, ("ba", "dc", "cd", "ab")):
    for n, half in enumerate(order):
        unit = p_units[(half, 1 if y < taps[1] else 2)]
        mos("pmos", *unit, n * source_pitch, y, net(half, "va"), "vbp", "vdd")
for y in taps:
    tap("ntap1", "vdd", 0.4, 2 * source_pitch - 1.4, y)
draw("NWell", -0.4, taps[0] - 0.3, 2 * source_pitch - 0.6, taps[-1] + 1.3)
stack_top = taps[-1] + 1.3

# resistor array, common centroid, dummies at the ends
ends = {"r1a": ("xdiv_n1", "out"), "r1b": ("xdiv_n1", "xdiv_n2"), "r1c": ("xdiv_n3", "xdiv_n2"),
        "r1d": ("xdiv_n3", "xdiv_n4"), "r1e": ("xdiv_n5", "xdiv_n4"), "r1f": ("xdiv_n5", "xdiv_n6"),
        "r1g": ("xdiv_n7", "xdiv_n6"), "r1h": ("xdiv_n7", "xdiv_n8"), "r1i": ("fb", "xdiv_n8"),
        "r2": ("fb", "vref"), "ri": (net("b", "va"), net("a", "va")), "ro": (net("d", "va"), net("c", "va")),
        "dummy": ("vss", "vss")}
order = ["dummy", "r1a", "r1b", "r1c", "r1d", "ro", "ri", "r2", "r1e", "ri", "ro", "r1f", "r1g", "r1h", "r1i", "dummy"]
bodies = {name: size(divider, "x" + name)[:2] for name in ends if name.startswith("r1") or name == "r2"}
bodies["ri"] = bodies["ro"] = size(ssf, "xr1")[:2]
if size(ssf, "xr2")[:2] != bodies["ri"]:
    raise RuntimeError("xr1 and xr2 of ssf differ in size")
bodies["dummy"] = bodies["r1a"]
resistor_pitch = max(w for w, l in bodies.values()) + 1.4
resistor_x = max(array_width, sink_x + 4 * sink_pitch, 2 * source_pitch) + 8.0
centre = stack_top / 2
for n, name in enumerate(order):
    w, l = bodies[name]
    resistor(resistor_x + n * resistor_pitch, centre - l / 2, w, l, *ends[name])
divider_low = centre - max(bodies[name][1] for name in bodies if name.startswith("r1")) / 2 - 0.28
divider_high = 2 * centre - divider_low

# narrow pins are wired first, so that the wide straps take the columns left over
# drivers, cascodes and n units get wide pins, because drops of other nets pass over them
wire("vbc", cascode_y - 1.6)
for half in "abcd":
    wire(net(half, "mf"), ties[2] - 8.0)
    wire(net(half, "ml"), ties[2] - 8.0)
for name in ("sa", "sb"):
    wire(name, cascode_y + cascode_finger)
# va trunks two tracks apart, to cut their coupling
for n, half in enumerate("abcd"):
    wire(net(half, "va"), drivers_top + 0.8 + 2 * n * TRACK)
for name in ("inp", "inn", "fb", "vref"):
    wire(name, driver_y + driver_finger + 0.8)
for half in "abcd":
    wire(net(half, "x"), driver_y + driver_finger + 0.8)
wire("vbn", sink_y - 1.6)
wire("vbp", places[1] + source_finger + 0.8)
wire("out", divider_high + 1.6)
for n in range(1, 9):
    wire(f"xdiv_n{n}", divider_high + 1.6 if n % 2 == 0 else divider_low - 2.4)
wire("vss", ties[2] + 0.4)
wire("vdd", taps[1] + 0.4)

# variants measured for their widths and never placed are dropped
for cell in layout.top_cells():
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())

options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/gm_core.gds", options)
