#!/usr/bin/env python3
"""Figures of the model records written by make model_records."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

NOMINAL_GAIN = 10.0
FULL_SCALE_V = 0.3
COMMON_MODES = ("0.30", "0.45")
COMMON_MODE_STEP_V = 0.15
SINE_HZ = 10e3
SINE_AMPLITUDE_V = 15e-3
HARMONICS = range(2, 10)
MIN_TRANSFER_POINTS = 11
MIN_PERIODS = 8


class RecordError(Exception):
    pass


def read_columns(path, header):
    """Return the two columns of a record as arrays, after its header line."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    content = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not content or content[0][1].split() != header.split():
        raise RecordError(f"{path}: header '{header}' missing")
    for number, line in content[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path} line {number}: unparsed: {line!r}")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def fit_line(vd, out):
    """Least-squares gain, intercept and largest deviation in % of full scale."""
    if len(vd) < MIN_TRANSFER_POINTS:
        raise RecordError(f"{len(vd)} transfer points, at least {MIN_TRANSFER_POINTS} are needed")
    if np.ptp(vd) == 0:
        raise RecordError("the transfer curve has a single input level")
    gain, intercept = np.polyfit(vd, out, 1)
    deviation = np.max(np.abs(out - (intercept + gain * vd)))
    return gain, intercept, 100.0 * deviation / FULL_SCALE_V


def out_at_zero(vd, out):
    zero = np.flatnonzero(np.abs(vd) < 1e-9)
    if len(zero) != 1:
        raise RecordError("the transfer curve has no single point at vd = 0")
    return out[zero[0]]


def spectrum(time, out, hz=SINE_HZ):
    """Signed fundamental amplitude and harmonic amplitudes over whole periods.

    The sign is that of the in-phase part against sin(2 pi hz t), t being the time column.
    """
    count = len(time)
    if count < 2:
        raise RecordError(f"{count} spectrum samples")
    step = (time[-1] - time[0]) / (count - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise RecordError("the spectrum samples are not uniform in time")
    periods = count * step * hz
    whole = round(periods)
    if abs(periods - whole) > 1e-6:
        raise RecordError(f"the spectrum covers {periods:.6f} periods, not a whole number")
    if whole < MIN_PERIODS:
        raise RecordError(f"the spectrum covers {whole} periods, at least {MIN_PERIODS} are needed")
    if max(HARMONICS) * whole >= count / 2:
        raise RecordError(f"{count} samples over {whole} periods are too few for harmonic {max(HARMONICS)}")

    bins = np.fft.rfft(out - np.mean(out))
    amplitude = 2.0 * np.abs(bins[whole]) / count
    in_phase = 2.0 * np.mean(out * np.sin(2.0 * math.pi * hz * time))
    harmonics = np.array([2.0 * np.abs(bins[order * whole]) / count for order in HARMONICS])
    return math.copysign(amplitude, in_phase), harmonics


def thd_db(fundamental, harmonics):
    total = math.sqrt(float(np.sum(np.square(harmonics))))
    if fundamental == 0:
        raise RecordError("the fundamental is zero")
    if total == 0:
        return -math.inf
    return 20.0 * math.log10(total / abs(fundamental))


def worst(items, badness):
    """The (label, value) pair of items with the largest badness(value); the first one on a tie."""
    items = list(items)
    if not items:
        raise RecordError("nothing to compare")
    return max(items, key=lambda item: badness(item[1]))


def corner_figures(folder, corner):
    figures = {}
    for common in COMMON_MODES:
        vd, out = read_columns(os.path.join(folder, f"transfer_{corner}_vcm{common}.txt"), "vd_v out_v")
        gain, _, deviation = fit_line(vd, out)
        figures[f"gain_{common}"] = gain
        figures[f"deviation_{common}"] = deviation
        figures[f"zero_{common}"] = out_at_zero(vd, out)
    shift = figures[f"zero_{COMMON_MODES[1]}"] - figures[f"zero_{COMMON_MODES[0]}"]
    figures["shift"] = shift
    gain = figures[f"gain_{COMMON_MODES[0]}"]
    figures["cmrr"] = math.inf if shift == 0 else 20.0 * math.log10(abs(gain * COMMON_MODE_STEP_V / shift))

    time, out = read_columns(os.path.join(folder, f"spectrum_{corner}.txt"), "time_s out_v")
    fundamental, harmonics = spectrum(time, out)
    figures["fundamental"] = fundamental
    figures["sine_gain"] = fundamental / SINE_AMPLITUDE_V
    figures["thd"] = thd_db(fundamental, harmonics)
    return figures


def corners_in(folder):
    names = set()
    for path in glob.glob(os.path.join(folder, "*_*.txt")):
        match = re.match(r"(?:transfer_(.+)_vcm[\d.]+|spectrum_(.+))\.txt$", os.path.basename(path))
        if match:
            names.add(match.group(1) or match.group(2))
    return sorted(names)


def report(folder, corners):
    results = {corner: corner_figures(folder, corner) for corner in corners}

    print(f"model records in {folder}")
    print(f"{'corner':<12}{'gain 0.30':>11}{'gain 0.45':>11}{'dev 0.30':>10}{'dev 0.45':>10}"
          f"{'shift':>10}{'cmrr':>8}{'fund':>10}{'sine gain':>11}{'thd':>9}")
    print(f"{'':<12}{'V/V':>11}{'V/V':>11}{'% fs':>10}{'% fs':>10}{'mV':>10}{'dB':>8}{'mV':>10}{'V/V':>11}{'dB':>9}")
    for corner, figures in results.items():
        print(f"{corner:<12}{figures['gain_0.30']:>11.5f}{figures['gain_0.45']:>11.5f}"
              f"{figures['deviation_0.30']:>10.3g}{figures['deviation_0.45']:>10.3g}"
              f"{1e3 * figures['shift']:>+10.4f}{figures['cmrr']:>8.1f}{1e3 * figures['fundamental']:>10.4f}"
              f"{figures['sine_gain']:>11.5f}{figures['thd']:>9.1f}")

    gains = [(f"{corner}, vcm {common} V", figures[f"gain_{common}"])
             for corner, figures in results.items() for common in COMMON_MODES]
    deviations = [(f"{corner}, vcm {common} V", figures[f"deviation_{common}"])
                  for corner, figures in results.items() for common in COMMON_MODES]
    rows = [
        ("transfer gain", "V/V", "{:.5f}", worst(gains, lambda value: abs(value - NOMINAL_GAIN))),
        ("deviation from the line", "% fs", "{:.3g}", worst(deviations, abs)),
        ("common-mode shift at vd = 0", "mV", "{:+.4f}",
         worst([(corner, 1e3 * figures["shift"]) for corner, figures in results.items()], abs)),
        ("sine gain", "V/V", "{:.5f}",
         worst([(corner, figures["sine_gain"]) for corner, figures in results.items()],
               lambda value: abs(value - NOMINAL_GAIN))),
        ("thd", "dB", "{:.1f}",
         worst([(corner, figures["thd"]) for corner, figures in results.items()], lambda value: value)),
    ]
    print("worst over corners")
    for name, unit, form, (label, value) in rows:
        print(f"  {name:<30}{form.format(value):>12} {unit:<5} {label}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the records")
    parser.add_argument("corners", nargs="*", help="corner names; every corner with a record by default")
    args = parser.parse_args(argv)
    corners = args.corners or corners_in(args.folder)
    if not corners:
        print(f"records: no record in {args.folder}", file=sys.stderr)
        return 1
    try:
        report(args.folder, corners)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
