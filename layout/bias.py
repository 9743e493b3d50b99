import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, mos_params, read_sizes, size  # noqa: E402

sheet = Sheet("bias")
draw, place, mos, tap, resistor, wire = sheet.draw, sheet.place, sheet.mos, sheet.tap, sheet.resistor, sheet.wire
width, boxes, via, pin = sheet.width, sheet.boxes, sheet.via, sheet.pin

bias = read_sizes("cells/bias.spice")


def narrow(kind, w, l, x, y, drain, gate, source, least=4.0):
    # the straps of mos need fingers of 2 um and gates of 0.3 um, so here the gate takes a poly pad
    # and the drain metal is led up out of the channel
    cell = place(kind, mos_params(w, l, 1), x, y)
    strips = sorted({(box.left, box.bottom, box.right, box.top) for box in boxes(cell, "Metal1", x, y)})
    gate_poly = boxes(cell, "GatPoly", x, y)[0]
    middle = gate_poly.center().x
    draw("GatPoly", min(gate_poly.left, middle - 0.2), y - 0.7, max(gate_poly.right, middle + 0.2), gate_poly.bottom)
    draw("Cont", middle - 0.08, y - 0.62, middle + 0.08, y - 0.46)
    draw("Metal1", middle - 0.2, y - 0.67, middle + 0.2, y - 0.41)
    via("Metal1", "Metal2", middle, y - 0.54)
    pin(gate, middle - 0.2, y - 0.74, middle + 0.2, y - 0.34, least)

    left, bottom, right, top = strips[0]
    centre, level = (left + right) / 2, min((bottom + top) / 2, bottom + 0.25)
    draw("Metal1", centre - 0.145, level - 0.2, centre + 0.145, level + 0.2)
    via("Metal1", "Metal2", centre, level)
    pin(source, centre - 0.2, level - 0.2, centre + 0.2, level + 0.2, least)

    left, bottom, right, top = strips[-1]
    centre, level = (left + right) / 2, top + 0.6
    draw("Metal1", centre - 0.08, top - 0.1, centre + 0.08, level)
    via("Metal1", "Metal2", centre, level)
    pin(drain, centre - 0.2, level - 0.2, centre + 0.2, level + 0.2, least)
    return max(middle, centre) + least / 2


def small_row(kind, devices, x, y, least=4.0):
    # the source strip of every single-finger pcell lies 0.15 um in, so each device is placed
    # where the pins of the one before end
    top = y
    for name, drain, gate, source in devices:
        w, l, ng = size(bias, name)
        if ng != 1:
            raise RuntimeError(f"{name} has ng={ng}, the small rows take single fingers")
        right = narrow(kind, w, l, x, y, drain, gate, source, least)
        top = max(top, y + max(w, 0.3) + 0.8)
        x = right + 0.4 + least / 2 - 0.15
    return right, top


# degeneration and lift units in one row, dummies at the ends
# the four shunt units share their centre with the series and lift units
ends = {"xseries": ("ndeg", "nshunt"), "xshunt1": ("nfoot", "nshunt"), "xshunt2": ("nfoot", "nshunt"),
        "xshunt3": ("nfoot", "nshunt"), "xshunt4": ("nfoot", "nshunt"), "xcaslift": ("nlift", "vss"),
        "dummy": ("vss", "vss")}
order = ["dummy", "xshunt1", "xshunt2", "xseries", "xcaslift", "xshunt3", "xshunt4", "dummy"]
bodies = {name: size(bias, name)[:2] for name in ends if name != "dummy"}
bodies["dummy"] = bodies["xseries"]
resistor_pitch = max(w for w, l in bodies.values()) + 1.4
resistor_y = 0.9
for n, name in enumerate(order):
    w, l = bodies[name]
    resistor(resistor_pitch / 2 + n * resistor_pitch, resistor_y, w, l, *ends[name])
resistor_top = resistor_y + max(l for w, l in bodies.values()) + 0.28
left = len(order) * resistor_pitch + 3.0

# switches and start-up, nmos over a small well of pmos
switch_y = 2.4
switch_top = small_row("nmos", [
    ("xfoot", "nfoot", "en", "vss"), ("xinvn", "enb", "en", "vss"), ("xpulldown", "vbn", "enb", "vss"),
    ("xcasdown", "vbc", "enb", "vss"), ("xkicken", "nkick", "en", "vss"), ("xkick", "vbp", "nstart", "nkick"),
    ("xsink", "nstart", "vbn", "vss"), ("xcastop", "vbc", "vbc", "ncas")], left + 1.0, switch_y)[1]
ties = [0.0, switch_top + 0.9]
well_tap = ties[1] + 2.6
sense_y = well_tap + 3.0
sense_right, sense_top = small_row("pmos", [
    ("xinvp", "enb", "en", "vdd"), ("xpullup", "vbp", "en", "vdd"), ("xsense", "nstart", "vbn", "vbp")],
    left + 1.0, sense_y)
sense_well = (left + 0.4, well_tap - 0.3, sense_right - 1.0, sense_top + 0.5)
tap("ntap1", "vdd", sense_well[0] + 0.4, sense_well[2] - 0.4, well_tap)
draw("NWell", *sense_well)
ties.append(sense_well[3] + 1.6)

# ratio pair, reference in the centre of a three by three block of n half units
# the lift diode is the same unit, in the row below with dummies beside it
units = {name: size(bias, name) for name in ["xref", "xcasbot"] + [f"xwide{n}" for n in range(1, 9)]}
if len(set(units.values())) != 1:
    raise RuntimeError("the ratio devices, xref and xcasbot differ in size")
unit = units["xref"]
unit_width = width("nmos", *unit)
finger = unit[0] / unit[2]
length = unit[1]
end_width = width("nmos", finger, length, 1)
pitch = finger + 1.6
gap = 1.0
spines = (left + 0.5, left + 1.5)
columns = [spines[1] + 1.0]
for step in (end_width, unit_width, unit_width, unit_width):
    columns.append(columns[-1] + step + gap)
spines += (columns[-1] + end_width + 1.0, columns[-1] + end_width + 2.0)
right = spines[3] + 0.5
to_left, to_right, across = (spines[0], spines[0]), (spines[3], spines[3]), (spines[0], spines[3])

rows = [(None, "xcasbot", None), ("xwide1", "xwide2", "xwide3"), ("xwide4", "xref", "xwide5"),
        ("xwide6", "xwide7", "xwide8"), (None, None, None)]
terminals = {"xref": ("vbn", "vbn", "vss"), "xcasbot": ("ncas", "ncas", "nlift")}
for n in range(1, 9):
    terminals[f"xwide{n}"] = ("vbp", "vbn", "ndeg")
array_y = ties[-1] + 2.4
y = array_y
for names in rows:
    mos("nmos", finger, length, 1, columns[0], y, "vss", "vss", "vss", reach=to_left)
    mos("nmos", finger, length, 1, columns[4], y, "vss", "vss", "vss", reach=to_right)
    for n, name in enumerate(names):
        if name is None:
            reach = across if not any(names) else (to_left if n == 0 else to_right)
            mos("nmos", *unit, columns[n + 1], y, "vss", "vss", "vss", reach=reach)
        else:
            mos("nmos", *unit, columns[n + 1], y, *terminals[name], least=4.0)
    y += pitch
ties.append(y - pitch + finger + 0.9)
draw("Metal2", spines[0], ties[-2] + 0.3, spines[1], ties[-1] + 0.7)
draw("Metal2", spines[2], ties[-2] + 0.3, spines[3], ties[-1] + 0.7)
for y in ties:
    tap("ptap1", "vss", left, right, y)

# p half units in two rows, each device on a diagonal, dummies at the ends
p_units = {name: size(bias, name, 2) for name in ("xdiode", "xmirror", "xcasp")}
p_finger = max(w / ng for w, l, ng in p_units.values())
p_length = max(l for w, l, ng in p_units.values())
p_unit_width = max(width("pmos", *piece) for piece in p_units.values())
p_end_width = width("pmos", p_finger, p_length, 1)
p_terminals = {"xdiode": ("vbp", "vbp", "vdd"), "xmirror": ("vbn", "vbp", "vdd"), "xcasp": ("vbc", "vbp", "vdd")}
p_columns = [left + 1.0]
for step in (p_end_width, p_unit_width, p_unit_width, p_unit_width):
    p_columns.append(p_columns[-1] + step + gap)
p_right = p_columns[-1] + p_end_width + 1.0
channel = ties[-1] + 1.0
base = channel + 4.0
n_taps = [base, base + 2 * p_finger + 5.5]
for y, names in ((base + 2.5, ("xdiode", "xmirror", "xcasp")), (base + p_finger + 4.5, ("xcasp", "xmirror", "xdiode"))):
    mos("pmos", p_finger, p_length, 1, p_columns[0], y, "vdd", "vdd", "vdd")
    mos("pmos", p_finger, p_length, 1, p_columns[4], y, "vdd", "vdd", "vdd")
    for n, name in enumerate(names):
        mos("pmos", *p_units[name], p_columns[n + 1], y, *p_terminals[name], least=4.0)
for y in n_taps:
    tap("ntap1", "vdd", left + 0.4, p_right - 0.4, y)
draw("NWell", left, n_taps[0] - 0.3, p_right, n_taps[-1] + 1.3)

# trunks, narrow pins first
# the small rows' nets run between the two rows, the bias lines in the channel under the p well
trunks = [("nkick", ties[1] + 0.4), ("nstart", ties[1] + 0.4), ("enb", ties[1] + 0.4), ("en", ties[1] + 0.4),
          ("vbp", channel), ("vbn", channel), ("vbc", channel), ("ncas", array_y - 1.6), ("nlift", array_y - 1.6),
          ("nfoot", resistor_y - 0.28), ("ndeg", array_y + 2 * pitch + 2.0), ("nshunt", resistor_top),
          ("vss", ties[1] + 0.4), ("vdd", n_taps[1] + 0.4)]
unwired = set(sheet.pins) - {name for name, y in trunks}
if unwired:
    raise RuntimeError(f"nets with no trunk: {sorted(unwired)}")
for name, y in trunks:
    wire(name, y)

sheet.write("build/gds/bias.gds")
