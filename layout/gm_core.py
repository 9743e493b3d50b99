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

# n units, three pieces a half in three rows, dummies at the row ends
# Three pieces cannot share the centre of an even row, so each row also holds one dummy inside,
# placed where the columns of every half sum to the middle one.
sink_rows = ["-a-bcd-", "-bd-ca-", "-cda-b-"]
sinks = {half: size(ssf, device("s", half), 3) for half in "abcd"}
sink_piece = sinks["a"]
sink_finger = sink_piece[0] / sink_piece[2]
sink_pitch = max(width("nmos", *piece) for piece in sinks.values()) + 1.4
sink_x = (array_width - len(sink_rows[0]) * sink_pitch + 1.4) / 2
sink_y = ties[-1] + 2.4
for row, order in enumerate(sink_rows):
    y = sink_y + row * (sink_finger + 1.6)
    for n, half in enumerate(order):
        x = sink_x + n * sink_pitch
        if half == "-":
            mos("nmos", *sink_piece, x, y, "vss", "vss", "vss", least=sink_pitch - 2.0)
        else:
            mos("nmos", *sinks[half], x, y, net(half, "x"), "vbn", "vss", least=4.0)
ties.append(sink_y + 2 * (sink_finger + 1.6) + sink_finger + 0.9)
tap("ptap1", "vss", sink_x - 0.6, sink_x + len(sink_rows[0]) * sink_pitch - 0.8, ties[-1])

# drivers, two pieces a half on diagonals, each piece in its own n-well
drivers = {half: size(ssf, device("d", half), 2) for half in "abcd"}
driver_finger = max(w / ng for w, l, ng in drivers.values())
driver_width = max(width("pmos", *piece) for piece in drivers.values())
driver_pitch = driver_width + 6.2
driver_x = (array_width - 3 * driver_pitch - driver_width - 2.2) / 2
driver_y = ties[-1] + 3.0
for row, order in enumerate(("abcd", "dcba")):
    y = driver_y + row * (driver_finger + 3.0)
    for n, half in enumerate(order):
        mos("pmos", *drivers[half], driver_x + n * driver_pitch, y, net(half, "x"), halves[half][2], net(half, "va"),
            well_tie=True, least=5.0)
drivers_top = driver_y + 2 * driver_finger + 3.31

# p units in one well, full units crossed over four rows of two
# Each half unit is split in two, and its pieces cross in the two middle rows with a dummy at each end,
# so that the half units share the centre of the full units.
full_rows = {0: "ba", 1: "dc", 4: "cd", 5: "ab"}
split_rows = {2: "-abcd-", 3: "-dcba-"}
full = {(half, n): size(ssf, f"xmsu{n}{halves[half][1]}") for half in "abcd" for n in (1, 2)}
split = {half: size(ssf, f"xmsu3{halves[half][1]}", 2) for half in "abcd"}
split_piece = split["a"]
source_finger = max(w / ng for w, l, ng in list(full.values()) + list(split.values()))
full_pitch = max(width("pmos", *unit) for unit in full.values()) + 0.44
split_pitch = max(width("pmos", *piece) for piece in split.values()) + 0.44
source_x = (array_width - 2 * full_pitch + 0.44) / 2
split_x = source_x + full_pitch - 3 * split_pitch
base = drivers_top + 2.5
taps = [base + n * (2 * source_finger + 5.5) for n in range(4)]
places = [taps[row // 2] + (2.5 if row % 2 == 0 else source_finger + 4.5) for row in range(6)]
for row, order in full_rows.items():
    for n, half in enumerate(order):
        mos("pmos", *full[(half, 1 if row < 2 else 2)], source_x + n * full_pitch, places[row], net(half, "va"), "vbp",
            "vdd")
for row, order in split_rows.items():
    for n, half in enumerate(order):
        x = split_x + n * split_pitch
        if half == "-":
            mos("pmos", *split_piece, x, places[row], "vdd", "vdd", "vdd")
        else:
            mos("pmos", *split[half], x, places[row], net(half, "va"), "vbp", "vdd", least=4.0)
for y in taps:
    tap("ntap1", "vdd", source_x + 0.4, source_x + 2 * full_pitch - 1.4, y)
draw("NWell", source_x - 0.4, taps[0] - 0.3, source_x + 2 * full_pitch - 0.6, taps[-1] + 1.3)
stack_top = taps[-1] + 1.3

# resistor array, common centroid, dummies at the ends and in the middle
# Groups of five and three share the centre only in an odd row, so the middle slot holds a dummy.
# The right half mirrors the left with ri and ro, r1 and r2 swapped.
ends = {"r1a": ("xdiv_n1", "out"), "r1b": ("xdiv_n1", "xdiv_n2"), "r1c": ("fb", "xdiv_n2"),
        "r2a": ("fb", "vref"), "r2b": ("fb", "vref"), "r2c": ("fb", "vref"),
        "ri": (net("b", "va"), net("a", "va")), "ro": (net("d", "va"), net("c", "va")),
        "end_dummy": ("vss", "vss"), "middle_dummy": ("vss", "vss")}
order = ["end_dummy", "ri", "ro", "ri", "ro", "r1a", "r2a", "ro", "r2b", "middle_dummy",
         "r1b", "ri", "r1c", "r2c", "ri", "ro", "ri", "ro", "end_dummy"]
bodies = {name: size(divider, "x" + name)[:2] for name in ends if name.startswith(("r1", "r2"))}
if {"x" + name for name in bodies} != set(divider):
    raise RuntimeError("the divider's units are not those of the drawn array")
cell_units = [name for name in ssf if name.startswith("xr")]
if len(cell_units) != order.count("ri"):
    raise RuntimeError(f"ssf has {len(cell_units)} resistor units, the array draws {order.count('ri')}")
cell_resistors = {size(ssf, name)[:2] for name in cell_units}
if len(cell_resistors) != 1:
    raise RuntimeError("the resistor units of ssf differ in size")
bodies["ri"] = bodies["ro"] = bodies["end_dummy"] = cell_resistors.pop()
bodies["middle_dummy"] = bodies["r1a"]
resistor_pitch = max(w for w, l in bodies.values()) + 1.4
resistor_x = sheet.top.dbbox().right + 8.0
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
wire("xdiv_n1", divider_low - 2.4)
wire("xdiv_n2", divider_high + 1.6)
wire("vss", ties[2] + 0.4)
wire("vdd", taps[1] + 0.4)

sheet.write("build/gds/gm_core.gds")
