#!/usr/bin/env python3
"""Figures of the chopped mode from the waveform that the chopped decks write with wrdata.

ngspice steps unevenly, so every mean, fit and moving average weighs a point by the time it covers.
"""

import argparse
import math
import os
import sys

import numpy as np

FILE = "chop.dat"
OUT, VREF, INP, INN = "v(out)", "v(vref)", "v(inp)", "v(inn)"
# wrdata prints nine digits, so a window edge that passes the waveform by less than this share of
# its length is taken as covered and moved onto the first or last point
SLACK = 1e-6
# return fails when the last excursion lies in this share of the run
TAIL = 0.01


class ChopError(Exception):
    pass


class Wave:
    def __init__(self, time, columns, source):
        self.time = time
        self.columns = columns
        self.source = source

    def column(self, name):
        if name not in self.columns:
            raise ChopError(f"{self.source} has no column {name}")
        return self.columns[name]

    def window(self, start, end, what):
        """The window [start, end], checked to lie on the waveform."""
        first, last = self.time[0], self.time[-1]
        slack = SLACK * (last - first)
        if not start < end:
            raise ChopError(f"{what} from {start:g} s to {end:g} s is empty")
        if start < first - slack or end > last + slack:
            raise ChopError(f"{what} from {start:g} s to {end:g} s is not covered by {self.source}, "
                            f"which runs from {first:g} s to {last:g} s")
        return max(start, first), min(end, last)

    def instant(self, moment, what):
        first, last = self.time[0], self.time[-1]
        if not first <= moment < last:
            raise ChopError(f"{what} {moment:g} s is outside {self.source}, "
                            f"which runs from {first:g} s to {last:g} s")
        return moment


def read_wave(path):
    """The waveform of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ChopError(f"{path} is missing")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise ChopError(f"{path} is empty")

    names = [name.lower() for name in lines[0][1]]
    if names[0] != "time":
        raise ChopError(f"{path}: the first column is {names[0]}, not time")
    for name in names:
        if names.count(name) > 1:
            raise ChopError(f"{path}: column {name} appears twice, as wrdata writes it without wr_singlescale")
    if len(lines) < 3:
        raise ChopError(f"{path} holds {len(lines) - 1} time points")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise ChopError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ChopError(f"{path} line {number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ChopError(f"{path} line {number}: {' '.join(words)!r} is not finite")
        rows.append(values)
    data = np.array(rows)

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise ChopError(f"{path} line {number}: time does not increase")
    return Wave(time, {name: data[:, index] for index, name in enumerate(names[1:], start=1)}, path)


# piecewise linear waveform

def integral_at(time, values, points):
    """Integral of the piecewise linear waveform from the first point to each of points."""
    points = np.asarray(points, dtype=float)
    areas = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    into = points - time[index]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    return areas[index] + into * (values[index] + slope * into / 2)


def mean(time, values, start, end):
    area = integral_at(time, values, [start, end])
    return (area[1] - area[0]) / (end - start)


def piece(time, values, start, end):
    """Points of the waveform in [start, end], with both edges interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    return times, np.interp(times, time, values)


def last_excursion(times, deviation, tol):
    """Last time at which |deviation| exceeds tol, None if it never does.

    Between points the deviation is taken as linear, so the time is where the last excursion
    comes back to tol.
    """
    outside = np.abs(deviation) > tol
    if not np.any(outside):
        return None
    last = len(times) - 1 - int(np.argmax(outside[::-1]))
    if last == len(times) - 1:
        return float(times[-1])
    bound = math.copysign(tol, deviation[last])
    share = (deviation[last] - bound) / (deviation[last] - deviation[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]))


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise ChopError(f"{what} must be a positive number, not {value:g}")
    return value


def at_least(value, what, least=1):
    if value < least:
        raise ChopError(f"{what} must be at least {least}, not {value}")
    return value


# modes

def offset(wave, fchop, periods, gain=10.0):
    positive(fchop, "--fchop")
    at_least(periods, "--periods")
    positive(gain, "--gain")
    end = wave.time[-1]
    start, end = wave.window(end - periods / fchop, end, f"the last {periods} chop periods")
    error = wave.column(OUT) - wave.column(VREF)
    _, values = piece(wave.time, error, start, end)
    return [
        ("offset_uv", 1e6 * mean(wave.time, error, start, end) / gain),
        ("ripple_mvpp", 1e3 * (values.max() - values.min())),
    ]


def moving_average(time, values, period, ends):
    area = integral_at(time, values, ends) - integral_at(time, values, ends - period)
    return area / period


def settle(wave, t0, fchop, tol=50e-6, gain=10.0, final=2):
    positive(fchop, "--fchop")
    positive(tol, "--tol")
    positive(gain, "--gain")
    at_least(final, "--final")
    t0 = wave.instant(t0, "--t0")
    period = 1 / fchop
    end = wave.time[-1]
    final_start, _ = wave.window(end - final / fchop, end, f"the last {final} chop periods")
    if final_start < t0 + period:
        raise ChopError(f"the last {final} chop periods reach back before t0 + 1/fchop ({t0 + period:g} s)")

    error = (wave.column(OUT) - wave.column(VREF)) / gain
    target = mean(wave.time, error, final_start, end)
    first = t0 + period
    # the moving average bends where either edge of its window passes a point
    ends = np.concatenate(([first], wave.time, wave.time + period))
    ends = np.unique(ends[(ends >= first) & (ends <= end)])
    deviation = moving_average(wave.time, error, period, ends) - target

    last = last_excursion(ends, deviation, tol)
    if last is None:
        last = first
    if last > final_start:
        raise ChopError(f"the one-period average still leaves the final value by more than {tol:g} V "
                        f"at {last:g} s, within the last {final} chop periods")
    return [("settle_us", 1e6 * (last - t0)), ("final_offset_uv", 1e6 * target)]


def recovery(wave, t0, ref_from, ref_to, tol=0.5e-3):
    positive(tol, "--tol")
    t0 = wave.instant(t0, "--t0")
    ref_from, ref_to = wave.window(ref_from, ref_to, "the reference window")
    if ref_to > t0:
        raise ChopError(f"the reference window ends at {ref_to:g} s, after t0 {t0:g} s")
    end = wave.time[-1]
    tail = end - TAIL * (end - wave.time[0])
    if t0 >= tail:
        raise ChopError(f"t0 {t0:g} s lies in the last {TAIL:.0%} of {wave.source}, "
                        "which leaves no time to return")

    out = wave.column(OUT)
    reference = mean(wave.time, out, ref_from, ref_to)
    times, values = piece(wave.time, out, t0, end)
    last = last_excursion(times, values - reference, tol)
    if last is None:
        return [("return_us", 0.0)]
    if last > tail:
        raise ChopError(f"out is still more than {tol:g} V from {reference:.6g} V at {last:g} s, "
                        f"in the last {TAIL:.0%} of the run, so it has not returned")
    return [("return_us", 1e6 * (last - t0))]


def harmonic_amplitudes(time, values, freq, start, end, harmonics):
    """Amplitudes at freq to harmonics * freq of a least-squares fit over [start, end].

    Each point is weighted by the time it covers, as the trapezoid rule does.
    """
    times, samples = piece(time, values, start, end)
    steps = np.diff(times)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    phase = 2 * math.pi * freq * (times - start)
    basis = [np.ones_like(times)]
    for order in range(1, harmonics + 1):
        basis += [np.sin(order * phase), np.cos(order * phase)]
    basis = np.column_stack(basis)
    scale = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * scale[:, None], samples * scale, rcond=None)
    if rank < basis.shape[1]:
        raise ChopError(f"the fit over {start:g} s to {end:g} s is singular")
    return np.hypot(solution[1::2], solution[2::2])


def tone(wave, freq, start, end, harmonics=9, dc_gain=None):
    positive(freq, "--freq")
    at_least(harmonics, "--harmonics", least=2)
    start, end = wave.window(start, end, "the tone window")
    periods = (end - start) * freq
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise ChopError(f"the tone window holds {periods:.4f} periods of {freq:g} Hz, not a whole number")
    inside = wave.time[(wave.time >= start) & (wave.time <= end)]
    step = np.diff(np.concatenate(([start], inside, [end]))).max()
    if step > 1 / (2 * harmonics * freq):
        raise ChopError(f"a step of {step:g} s in the tone window is too coarse for harmonic {harmonics} "
                        f"of {freq:g} Hz")

    signals = (("out", wave.column(OUT)), ("inp - inn", wave.column(INP) - wave.column(INN)))
    fits = []
    for name, values in signals:
        amplitudes = harmonic_amplitudes(wave.time, values, freq, start, end, harmonics)
        # wrdata keeps nine digits, so a tone under a millionth of the peak is taken as rounding
        if not amplitudes[0] > 1e-6 * np.abs(values).max():
            raise ChopError(f"no tone at {freq:g} Hz in {name}")
        fits.append(amplitudes)
    out, source = fits
    distortion = math.sqrt(float(np.sum(out[1:] ** 2)))
    if distortion <= 0:
        raise ChopError("the harmonics of out are exactly zero, so thd_db is not defined")
    gain = float(out[0] / source[0])
    figures = [("gain_vv", gain), ("thd_db", 20 * math.log10(distortion / out[0]))]

    if dc_gain is not None:
        positive(dc_gain, "--dc-gain")
        if gain >= dc_gain:
            raise ChopError(f"gain {gain:.6g} at {freq:g} Hz is not below the dc gain {dc_gain:.6g}, "
                            "so no pole is seen and bw_khz cannot be estimated")
        figures.append(("bw_khz", freq / math.sqrt((dc_gain / gain) ** 2 - 1) / 1e3))
    return figures


# command line

def parser():
    top = argparse.ArgumentParser(prog="chop_post.py", allow_abbrev=False)
    modes = top.add_subparsers(dest="mode", required=True)

    def mode(name):
        sub = modes.add_parser(name, allow_abbrev=False)
        sub.add_argument("--file", help=f"waveform, $SIGNOFF_DIR/{FILE} when not given")
        return sub

    sub = mode("offset")
    sub.add_argument("--fchop", type=float, required=True)
    sub.add_argument("--periods", type=int, required=True)
    sub.add_argument("--gain", type=float, default=10.0)

    sub = mode("settle")
    sub.add_argument("--t0", type=float, required=True)
    sub.add_argument("--fchop", type=float, required=True)
    sub.add_argument("--tol", type=float, default=50e-6)
    sub.add_argument("--gain", type=float, default=10.0)
    sub.add_argument("--final", type=int, default=2)

    sub = mode("return")
    sub.add_argument("--t0", type=float, required=True)
    sub.add_argument("--ref-from", type=float, required=True)
    sub.add_argument("--ref-to", type=float, required=True)
    sub.add_argument("--tol", type=float, default=0.5e-3)

    sub = mode("tone")
    sub.add_argument("--freq", type=float, required=True)
    sub.add_argument("--from", dest="start", type=float, required=True)
    sub.add_argument("--to", dest="end", type=float, required=True)
    sub.add_argument("--harmonics", type=int, default=9)
    sub.add_argument("--dc-gain", type=float)
    return top


def measure(options):
    path = options.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ChopError("SIGNOFF_DIR is not set and no --file is given")
        path = os.path.join(os.environ["SIGNOFF_DIR"], FILE)
    wave = read_wave(path)
    if options.mode == "offset":
        return offset(wave, options.fchop, options.periods, options.gain)
    if options.mode == "settle":
        return settle(wave, options.t0, options.fchop, options.tol, options.gain, options.final)
    if options.mode == "return":
        return recovery(wave, options.t0, options.ref_from, options.ref_to, options.tol)
    return tone(wave, options.freq, options.start, options.end, options.harmonics, options.dc_gain)


def main(argv):
    options = parser().parse_args(argv[1:])
    try:
        figures = measure(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise ChopError(f"{name} is {value}")
    except (ChopError, OSError, UnicodeDecodeError) as error:
        print(f"chop_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
