#!/usr/bin/env python3
"""Tone amplitudes of a transient record, for the gain and HD3 figures of the transient benches.

A record is ngspice wrdata output with one time column and named columns (wr_singlescale and
wr_vecnames). Each tone is fitted by least squares over a whole number of periods, together with
a DC level and a linear drift, so a slowly settling output offset does not leak into the tones.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: record is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise RecordError(f"{path}: first line is not a header starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds a NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return names, data


def column(names, data, index):
    if not 1 <= index < len(names):
        raise RecordError(f"column {index} is not in the record ({len(names) - 1} signal columns)")
    return data[:, index]


def window(time, start, frequency, periods):
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                          f"({time[0]:.4g} to {time[-1]:.4g} s)")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 40 * periods:
        raise RecordError(f"only {mask.sum()} points in {periods} periods")
    return mask


def tones(time, signal, frequency, harmonics=3):
    """Amplitudes of harmonics 1 to N of a signal with a DC level and a linear drift."""
    # Uniform resampling keeps the fit from favouring the finely stepped clock edges.
    grid = np.linspace(time[0], time[-1], max(len(time), 4000))
    values = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * (grid - grid[0])
    basis = [np.ones_like(grid), (grid - grid.mean()) / (grid[-1] - grid[0])]
    for harmonic in range(1, harmonics + 1):
        basis += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    coefficients = np.linalg.lstsq(np.vstack(basis).T, values, rcond=None)[0]
    return [math.hypot(coefficients[2 * k], coefficients[2 * k + 1]) for k in range(1, harmonics + 1)]


def crossing(time, signal, level):
    above = np.nonzero(signal > level)[0]
    if len(above) == 0:
        raise RecordError(f"signal never rises above {level}")
    return time[above[0]]


def gain_figures(args):
    names, data = read_record(args.record)
    time = data[:, 0]
    start = args.start
    if args.ready_column:
        start = crossing(time, column(names, data, args.ready_column), args.ready_level) + args.after
    mask = window(time, start, args.freq, args.periods)
    vin = tones(time[mask], column(names, data, args.input)[mask], args.freq)[0]
    vout = tones(time[mask], column(names, data, args.output)[mask], args.freq)[0]
    if vin <= 0:
        raise RecordError("no input tone")
    gain = 20 * math.log10(vout / vin)
    return {f"{args.prefix}gain_db": gain, f"{args.prefix}gain_err_db": abs(gain - args.code)}


def settle_figures(args):
    """Time from a release to the last window whose gain is off the final gain by more than tol."""
    names, data = read_record(args.record)
    time = data[:, 0]
    vin_all = column(names, data, args.input)
    vout_all = column(names, data, args.output)
    period = 1 / args.freq
    step = period / args.steps
    end = time[-1] - period
    if end < args.release + 3 * period:
        raise RecordError("record ends less than four periods after the release")
    starts = np.arange(args.release, end + step / 2, step)
    gains = np.array([tone_gain(time, vin_all, vout_all, start, args.freq, 1) for start in starts])
    final = gains[-1]
    off = np.nonzero(np.abs(gains - final) > args.tolerance)[0]
    settled = args.release if len(off) == 0 else starts[off[-1]] + period
    if settled > end:
        raise RecordError("gain has not settled a period before the end of the record")
    mask = window(time, time[-1] - period, args.freq, 1)
    grid = np.linspace(time[mask][0], time[mask][-1], 4000)
    offset = np.interp(grid, time[mask], vout_all[mask]).mean()
    figures = {f"{args.prefix}t_wake_ns": (settled - args.release) * 1e9,
               f"{args.prefix}final_gain_db": final,
               f"{args.prefix}final_offset_mv": offset * 1e3}
    # A wake-up can settle on a wrong gain, so the final gain is also held to the code.
    if args.code is not None:
        figures[f"{args.prefix}final_gain_err_db"] = abs(final - args.code)
    return figures


def offset_figures(args):
    """Output DC level in whole periods of a tone, each window by its own label, and the worst."""
    names, data = read_record(args.record)
    time = data[:, 0]
    signal = column(names, data, args.output)
    figures = {}
    worst = None
    for label, start in (item.split("=", 1) for item in args.windows):
        mask = window(time, float(start), args.freq, args.periods)
        grid = np.linspace(time[mask][0], time[mask][-1], 4000)
        level = abs(np.interp(grid, time[mask], signal[mask]).mean())
        figures[f"dc_{label}_mv"] = level * 1e3
        worst = level if worst is None else max(worst, level)
    figures["dc_mv"] = worst * 1e3
    return figures


def tone_gain(time, vin_all, vout_all, start, frequency, periods):
    mask = window(time, start, frequency, periods)
    vin = tones(time[mask], vin_all[mask], frequency)[0]
    vout = tones(time[mask], vout_all[mask], frequency)[0]
    if vin <= 0:
        raise RecordError(f"no input tone at {start:.4g} s")
    return 20 * math.log10(max(vout, 1e-30) / vin)


def step_figures(args):
    """Output DC in whole periods, as offset does, and the gain's change across a gain step."""
    figures = offset_figures(args)
    names, data = read_record(args.record)
    time = data[:, 0]
    vin_all = column(names, data, args.input)
    vout_all = column(names, data, args.output)
    before = tone_gain(time, vin_all, vout_all, args.before, args.freq, args.periods)
    after = tone_gain(time, vin_all, vout_all, args.after, args.freq, args.periods)
    figures["gain_before_db"] = before
    figures["gain_after_db"] = after
    figures["step_db"] = after - before
    figures["step_err_db"] = abs(after - before - args.change)
    return figures


def wake_offset_figures(args):
    """Output DC over one period of the tone from a fixed delay after READY, in each record, and the worst."""
    figures = {}
    worst = None
    for item in args.records:
        label, spec = item.split("=", 1)
        path, frequency = spec.rsplit("@", 1)
        frequency = float(frequency)
        names, data = read_record(path)
        time = data[:, 0]
        start = crossing(time, column(names, data, args.ready_column), args.ready_level) + args.after
        mask = window(time, start, frequency, args.periods)
        grid = np.linspace(time[mask][0], time[mask][-1], 4000)
        level = abs(np.interp(grid, time[mask], column(names, data, args.output)[mask]).mean())
        figures[f"dc_wake_{label}_mv"] = level * 1e3
        worst = level if worst is None else max(worst, level)
    figures["dc_wake_mv"] = worst * 1e3
    return figures


def hd3_figures(args):
    figures = {}
    worst = None
    for label, path in (item.split("=", 1) for item in args.records):
        names, data = read_record(path)
        time = data[:, 0]
        start = args.start
        if args.ready_column:
            start = crossing(time, column(names, data, args.ready_column), args.ready_level) + args.after
        mask = window(time, start, args.freq, args.periods)
        first, _, third = tones(time[mask], column(names, data, args.output)[mask], args.freq)
        if first <= 0:
            raise RecordError(f"{path}: no fundamental")
        hd3 = 20 * math.log10(max(third, 1e-30) / first)
        figures[f"hd3_dbc_{label}"] = hd3
        figures[f"vout_pp_{label}"] = 2 * first
        worst = hd3 if worst is None else max(worst, hd3)
    figures["hd3_dbc"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    gain = commands.add_parser("gain", help="gain of one tone from input to output")
    gain.add_argument("record")
    gain.add_argument("--freq", type=float, required=True)
    gain.add_argument("--periods", type=int, default=2)
    gain.add_argument("--code", type=float, required=True, help="nominal gain in dB")
    gain.add_argument("--input", type=int, default=1, help="column of the input")
    gain.add_argument("--output", type=int, default=2, help="column of the output")
    gain.add_argument("--start", type=float, default=0.0)
    gain.add_argument("--ready-column", type=int, default=0, help="start after this column rises")
    gain.add_argument("--ready-level", type=float, default=0.9)
    gain.add_argument("--after", type=float, default=100e-9, help="wait after the rise, s")
    gain.add_argument("--prefix", default="")

    hd3 = commands.add_parser("hd3", help="HD3 of each record and the worst of them")
    hd3.add_argument("records", nargs="+", help="LABEL=FILE")
    hd3.add_argument("--freq", type=float, required=True)
    hd3.add_argument("--periods", type=int, default=4)
    hd3.add_argument("--output", type=int, default=2)
    hd3.add_argument("--start", type=float, default=0.0)
    hd3.add_argument("--ready-column", type=int, default=0, help="start after this column rises")
    hd3.add_argument("--ready-level", type=float, default=0.9)
    hd3.add_argument("--after", type=float, default=100e-9, help="wait after the rise, s")

    settle = commands.add_parser("settle", help="time for the gain to reach its final value")
    settle.add_argument("record")
    settle.add_argument("--freq", type=float, required=True)
    settle.add_argument("--release", type=float, required=True, help="time of the release, s")
    settle.add_argument("--tolerance", type=float, default=0.5, help="dB")
    settle.add_argument("--steps", type=int, default=10, help="windows per period")
    settle.add_argument("--code", type=float, help="gain code in dB, to print the final gain's error")
    settle.add_argument("--input", type=int, default=1)
    settle.add_argument("--output", type=int, default=2)
    settle.add_argument("--prefix", default="")

    offset = commands.add_parser("offset", help="output DC level over whole periods of a tone")
    offset.add_argument("record")
    offset.add_argument("windows", nargs="+", help="LABEL=START, start in s")
    offset.add_argument("--freq", type=float, required=True)
    offset.add_argument("--periods", type=int, default=1)
    offset.add_argument("--output", type=int, default=2)

    step = commands.add_parser("step", help="output DC over whole periods and the gain's change across a step")
    step.add_argument("record")
    step.add_argument("windows", nargs="+", help="LABEL=START of a DC window, start in s")
    step.add_argument("--freq", type=float, required=True)
    step.add_argument("--periods", type=int, default=1)
    step.add_argument("--before", type=float, required=True, help="start of the gain window before the step, s")
    step.add_argument("--after", type=float, required=True, help="start of the gain window after the step, s")
    step.add_argument("--change", type=float, required=True, help="nominal change of the gain, dB")
    step.add_argument("--input", type=int, default=1)
    step.add_argument("--output", type=int, default=2)

    wake = commands.add_parser("wake-offset", help="output DC after READY in several records, and the worst")
    wake.add_argument("records", nargs="+", help="LABEL=FILE@FREQ, the tone's frequency in Hz")
    wake.add_argument("--ready-column", type=int, required=True)
    wake.add_argument("--ready-level", type=float, default=0.9)
    wake.add_argument("--after", type=float, default=55e-9, help="wait after the rise, s")
    wake.add_argument("--periods", type=int, default=1)
    wake.add_argument("--output", type=int, default=2)

    args = parser.parse_args(argv)
    # A run that signoff sweeps over codes carries its own code in SIGNOFF_CODE.
    if args.command == "settle" and args.code is not None and "SIGNOFF_CODE" in os.environ:
        args.code = float(os.environ["SIGNOFF_CODE"])
    run = {"gain": gain_figures, "hd3": hd3_figures, "settle": settle_figures,
           "offset": offset_figures, "step": step_figures, "wake-offset": wake_offset_figures}[args.command]
    try:
        figures = run(args)
    except (RecordError, ValueError) as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
