import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TRACK, Sheet, read_sizes, size  # noqa: E402

sheet = Sheet("gm_core")
draw, place, mos, tap, resistor, wire = sheet.draw, sheet.place, sheet.mos, sheet.tap, sheet.resistor, sheet.wire
width = sheet.width

# half: cell, side, driver gate, copy cascode drain
halves = {"a": ("xin", "p", "inp", "sa"), "b": ("xin", "n", "inn", "sb"),
          "c": ("xout", "p", "fb", "sb"), "d": ("xout", "n", "vref", "sa")}

ssf = read_sizes("cells/ssf.spice")
divider = read_sizes("cells/divider.spice")


def net(half, name):
    cell, side = halves[half][:2]
    return f"{cell}_{name}{side}"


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

sheet.write("build/gds/gm_core.gds")
