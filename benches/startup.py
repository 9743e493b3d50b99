#!/usr/bin/env python3
"""The startup benches on any netlist of bias, schematic or extracted.

Extraction renumbers the devices, so the start-up device is found by its terminals and the deck's
probe is pointed at it. Blocks that the netlist lacks come from their schematics in cells/.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from model_bench import bench_deck, check_run, simulate  # noqa: E402
from ssf_loop import MeasureError, instance_nodes, logical_lines, subckts  # noqa: E402

DECKS = ("startup", "startup_ramp")
SCHEMATIC = os.path.join(ROOT, "cells", "bulsia.spice")
TOP = "bulsia"
NMOS = "sg13_lv_nmos"
PROBE = "@n.xdut.xbias.xkick.nsg13_lv_nmos[ids]"
FIGURE = re.compile(r"^(\w+)\s+=(.*)$")


def read_cells(text, source):
    """Subcircuits of a netlist as subckts() gives them, refusing one left open or defined twice."""
    names = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{source}: .subckt inside {current}")
            if len(words) < 2:
                raise MeasureError(f"{source}: .subckt without a name")
            current = words[1].lower()
            if current in names:
                raise MeasureError(f"{source}: {current} is defined twice")
            names.append(current)
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{source}: .ends outside a subcircuit")
            current = None
    if current is not None:
        raise MeasureError(f"{source}: {current} has no .ends")
    if not names:
        raise MeasureError(f"{source}: no subcircuit")
    return subckts(text)


def schematic_text(path, depth=0):
    """A schematic file with its includes read in place."""
    if depth > 5:
        raise MeasureError(f"{path}: includes nest too deep")
    with open(path) as handle:
        lines = handle.read().splitlines()
    text = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            text.append(schematic_text(os.path.join(os.path.dirname(path), name), depth + 1))
        else:
            text.append(line)
    return "\n".join(text)


def models(body):
    for line in body:
        words = line.split()
        if words and words[0][0].lower() == "x":
            yield instance_nodes(words)[1].lower()


def missing_cells(netlist, library, top=TOP):
    """Names of the schematic subcircuits that top needs and the netlist lacks, top first."""
    if top not in netlist and top not in library:
        raise MeasureError(f"no subcircuit {top} in the netlist or the schematics")
    added = []
    seen = set()
    waiting = [top]
    while waiting:
        name = waiting.pop(0)
        if name in seen:
            continue
        seen.add(name)
        if name in netlist:
            body = netlist[name][1]
        elif name in library:
            body = library[name][1]
            added.append(name)
        else:
            continue
        waiting += models(body)
    return added


def check_ports(netlist, library):
    for name, (ports, _) in netlist.items():
        if name in library and len(ports) != len(library[name][0]):
            raise MeasureError(f"{name} has {len(ports)} ports in the netlist "
                               f"and {len(library[name][0])} in its schematic")


def cell_text(name, cell):
    ports, body = cell
    return "\n".join([" ".join([".subckt", name] + ports)] + body + [f".ends {name}"])


def start_device(body):
    """Name of the one sg13_lv_nmos with its gate on nstart and its drain or source on vbp.

    Extraction may swap drain and source, so either side may be vbp. PSP gives ids the same sign
    either way round, so the probe needs no sign change.
    """
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes, model = instance_nodes(words)
        if model.lower() != NMOS or len(nodes) != 4:
            continue
        drain, gate, source = (node.lower() for node in nodes[:3])
        if gate == "nstart" and (drain == "vbp") != (source == "vbp"):
            found.append(words[0])
    if len(found) != 1:
        listed = f" ({', '.join(found)})" if found else ""
        raise MeasureError(f"{len(found)} {NMOS} in bias with gate nstart and drain or source on vbp{listed}; "
                           "the start-up device must be exactly one")
    return found[0]


def probe_path(device):
    return PROBE.replace(".xkick.", f".{device.lower()}.")


def mend(body, device, parameters):
    """Point the start-up probe at the device found, and state the corner's parameters again at the end.

    signoff states them last in a plain deck too, so that an --at value wins over the deck's own
    default (maxstep in startup_ramp).
    """
    if PROBE not in body:
        raise MeasureError(f"the deck has no probe {PROBE}")
    lines = body.replace(PROBE, probe_path(device)).splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise MeasureError("the deck has no .end")
    return "\n".join(lines[:ends[-1]] + parameters + lines[ends[-1]:])


def startup_deck(name, header, netlist):
    """The deck text and the start-up device's name in the netlist's bias."""
    with open(netlist) as handle:
        cells = read_cells(handle.read(), netlist)
    library = read_cells(schematic_text(SCHEMATIC), SCHEMATIC)
    check_ports(cells, library)

    added = missing_cells(cells, library)
    bias = cells.get("bias") or library.get("bias")
    if bias is None:
        raise MeasureError("no subcircuit bias in the netlist or the schematics")
    device = start_device(bias[1])

    with open(header) as handle:
        parameters = [line for line in handle.read().splitlines() if line.lower().startswith(".param")]
    schematic = "\n".join(cell_text(cell, library[cell]) for cell in added)
    text = bench_deck(name, header, netlist, cells=schematic, mend=lambda body: mend(body, device, parameters))
    return text, device


def figures(output, source):
    """The figure lines that ngspice printed, as printed."""
    lines = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        try:
            float(words[0] if words else "")
        except ValueError:
            raise MeasureError(f"{source}: no number in {line.strip()!r}") from None
        lines.append(line.rstrip())
    if not lines:
        raise MeasureError(f"{source}: no figure printed")
    return lines


def main(argv):
    name = argv[1] if len(argv) > 1 else "startup"
    if len(argv) > 2 or name not in DECKS:
        print(f"usage: startup.py [{' | '.join(DECKS)}]", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"startup: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        text, _ = startup_deck(name, header, netlist)
        output, returncode = simulate(folder, name, text)
        check_run(output, f"{name}.log", returncode)
        lines = figures(output, f"{name}.log")
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
