#!/usr/bin/env python3
"""Generates the datasheet's PNGs in doc/ from runs of the bulsia benches."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/bulsia.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
RUNS = os.path.join(ROOT, "build", "runs", "plots")
RECORDS = os.path.join(ROOT, "build", "runs", "model_records")
DOC = os.path.join(ROOT, "doc")

COLORS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
FIGSIZE = (6.4, 4.2)
DPI = 100

# bench, file it writes into its run folder, header of that file
DATA = {
    "ac": ("closed_loop_gain.txt", ("frequency", "gain_db")),
    "loop": ("icf_loop.txt", ("frequency", "tdb", "tph")),
    "startup": ("startup.txt", ("time", "v(out)", "v(vdd)")),
}
TRANSFER_HEADER = ("vd_v", "out_v")
TRANSFER_VCM = ("0.30", "0.45")


class DataError(Exception):
    pass


# readers

def read_columns(path, names):
    """Return the columns of a file whose first line names them, as lists of floats."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].split() != list(names):
        raise DataError(f"{path}: the first line is not the header '{' '.join(names)}'")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value not finite in {line.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < 2:
        raise DataError(f"{path}: fewer than two rows of data")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise DataError(f"{path}: the first column does not rise")
    return columns


def read_figure(path, name):
    """Return the value that a run log prints as 'name = value'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise DataError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise DataError(f"{path}: {name} = {found[0]} is not a number") from None


def read_runs(runs, bench):
    """Return the data of one bench at every corner, or fail on the first gap."""
    filename, names = DATA[bench]
    data = {}
    for corner in CORNERS:
        folder = os.path.join(runs, "spec", bench, corner)
        if not os.path.isdir(folder):
            raise DataError(f"{folder}: run folder is missing")
        data[corner] = read_columns(os.path.join(folder, filename), names)
    return data


def read_transfer(records):
    data = {}
    for corner in CORNERS:
        for vcm in TRANSFER_VCM:
            path = os.path.join(records, f"transfer_{corner}_vcm{vcm}.txt")
            data[corner, vcm] = read_columns(path, TRANSFER_HEADER)
    return data


# figures computed from the curves

def crossover(frequency, gain_db, phase_deg):
    """Return the frequency and phase where the loop gain first falls through 0 dB.

    Gain and phase are interpolated linearly against log frequency between the two
    points that bracket the crossing.
    """
    for index in range(len(frequency) - 1):
        upper, lower = gain_db[index], gain_db[index + 1]
        if upper >= 0 > lower:
            fraction = upper / (upper - lower)
            log_f = (math.log10(frequency[index])
                     + fraction * (math.log10(frequency[index + 1]) - math.log10(frequency[index])))
            phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
            return 10 ** log_f, phase
    raise DataError("the loop gain never falls through 0 dB")


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    shown = os.path.relpath(path, ROOT)
    if shown.startswith(".."):
        shown = os.path.abspath(path)
    print(f"plots: wrote {shown} ({os.path.getsize(path) // 1024} kB)")


def draw_closed_loop(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGSIZE)
    for corner in CORNERS:
        frequency, gain_db = data[corner]
        axes.semilogx(frequency, gain_db, color=COLORS[corner], label=corner)
    axes.set_ylim(-30, 30)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("closed-loop gain (dB)")
    axes.legend(title="corner")
    save(plt, figure, path)


def draw_loop(data, crossings, path):
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE)
    for corner in CORNERS:
        frequency, gain_db, phase_deg = data[corner]
        f_cross, phase_cross = crossings[corner]
        color = COLORS[corner]
        label = f"{corner}, {f_cross / 1e6:.2f} MHz, {180 + phase_cross:.1f} deg"
        magnitude.semilogx(frequency, gain_db, color=color, label=label)
        phase.semilogx(frequency, phase_deg, color=color)
        for axes in (magnitude, phase):
            axes.axvline(f_cross, color=color, linestyle=":", linewidth=0.8)
        magnitude.plot(f_cross, 0, "o", color=color, markersize=6, markerfacecolor="none")
        phase.plot(f_cross, phase_cross, "o", color=color, markersize=6, markerfacecolor="none")
    magnitude.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 0)
    phase.set_yticks([-270, -180, -90, 0])
    magnitude.legend(title="corner, crossover, phase margin", fontsize=8)
    save(plt, figure, path)


def draw_startup(data, path):
    plt = pyplot()
    figure, (supply, output) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE,
                                            gridspec_kw={"height_ratios": [1, 2]})
    for corner in CORNERS:
        time, out, vdd = data[corner]
        time_us = [value * 1e6 for value in time]
        supply.plot(time_us, vdd, color=COLORS[corner], label=corner)
        output.plot(time_us, out, color=COLORS[corner], label=corner)
    supply.set_ylabel("vdd (V)")
    output.set_ylabel("out (V)")
    output.set_xlabel("time (us)")
    output.set_xlim(0, 200)
    output.legend(title="corner", loc="lower right")
    save(plt, figure, path)


def draw_transfer(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGSIZE)
    styles = {"0.30": "-", "0.45": "--"}
    for corner in CORNERS:
        for vcm in TRANSFER_VCM:
            vd, out = data[corner, vcm]
            axes.plot([value * 1e3 for value in vd], out, color=COLORS[corner],
                      linestyle=styles[vcm], label=f"{corner}, vcm {vcm} V")
    axes.set_xlabel("vd = v(inp) - v(inn) (mV)")
    axes.set_ylabel("out (V)")
    axes.legend(title="corner, common mode", fontsize=8)
    save(plt, figure, path)


# steps

def simulate(runs):
    out = os.path.relpath(runs, ROOT)
    if out.startswith(".."):
        out = os.path.abspath(runs)
    command = ["signoff", "sim", CONFIG, "ac", "loop", "startup",
               "--corner", ",".join(CORNERS), "-j", "2", "--out", out]
    print("plots: " + " ".join(command), flush=True)
    try:
        run = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise DataError(f"signoff: {error.strerror}") from None
    if run.returncode != 0:
        raise DataError(f"signoff sim exited with {run.returncode}")


def bench_plots(runs, doc):
    ac = read_runs(runs, "ac")
    loop = read_runs(runs, "loop")
    startup = read_runs(runs, "startup")

    # the marked crossover must be the one that the bench prints
    crossings = {}
    for corner in CORNERS:
        crossings[corner] = crossover(*loop[corner])
        printed = read_figure(os.path.join(runs, "spec", "loop", corner, "run.log"), "ugf_mhz")
        if abs(crossings[corner][0] / 1e6 / printed - 1) > 0.01:
            raise DataError(f"loop {corner}: crossover {crossings[corner][0] / 1e6:.4g} MHz "
                            f"from the curve, {printed:.4g} MHz printed")

    draw_closed_loop(ac, os.path.join(doc, "closed_loop_gain.png"))
    draw_loop(loop, crossings, os.path.join(doc, "icf_loop.png"))
    draw_startup(startup, os.path.join(doc, "startup.png"))


def model_plot(records, doc):
    draw_transfer(read_transfer(records), os.path.join(doc, "model_transfer.png"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=("benches", "model"), default="benches",
                        help="benches: run ac, loop and startup and draw their plots; "
                             "model: draw the model's transfer curve from its records")
    parser.add_argument("--no-sim", action="store_true",
                        help="draw from the runs already in --runs")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--records", default=RECORDS)
    parser.add_argument("--doc", default=DOC, help="folder that receives the PNGs")
    args = parser.parse_args()

    try:
        if args.step == "model":
            model_plot(args.records, args.doc)
        else:
            if not args.no_sim:
                simulate(args.runs)
            bench_plots(args.runs, args.doc)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
