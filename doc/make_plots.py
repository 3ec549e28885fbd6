#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402  tone fits shared with the transient benches
sys.path.insert(0, str(ROOT / "runs"))
import record as run_record  # noqa: E402  the tree state that every record names

CLOCK_MHZ = 50
HD3_CODES = (0, 10, 20, 30, 40)
GAIN_CODES = (0, 20, 40)
TONE_HZ = 5e6
WAKE_RELEASE_S = 100e-9        # PD falls at 100 ns in the wake bench's drive
WAKE_WINDOW_STEP_S = 10e-9
WAKE_OUTPUT_STEP_S = 5e-9


class TableError(Exception):
    pass


# MARKDOWN TABLES
def split_row(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")) or len(line) < 2:
        raise TableError(f"not a table row: {line}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def table_after(lines, start, where):
    """Header and rows of the first table at or after line index start, up to the next heading."""
    index = start
    while index < len(lines) and not lines[index].startswith("|"):
        if lines[index].startswith("#"):
            break
        index += 1
    if index >= len(lines) or not lines[index].startswith("|"):
        raise TableError(f"{where}: no table")
    header = split_row(lines[index])
    if index + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[index + 1].strip()):
        raise TableError(f"{where}: the table has no separator line under its header")
    rows = []
    for number in range(index + 2, len(lines)):
        if not lines[number].startswith("|"):
            break
        cells = split_row(lines[number])
        if len(cells) != len(header):
            raise TableError(f"{where}, line {number + 1}: {len(cells)} cells, header has {len(header)}")
        rows.append(cells)
    if not rows:
        raise TableError(f"{where}: the table has no rows")
    return header, rows


def read_table(path, heading, columns):
    """Named columns, as floats, of the first table under '## heading' in a markdown file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"## {heading}"]
    if len(starts) != 1:
        raise TableError(f"{path}: {len(starts)} sections named '{heading}', expected one")
    header, rows = table_after(lines, starts[0] + 1, f"{path}, section '{heading}'")
    values = {}
    for name in columns:
        if name not in header:
            raise TableError(f"{path}, section '{heading}': no column '{name}'")
        position = header.index(name)
        found = []
        for row in rows:
            try:
                value = float(row[position])
            except ValueError:
                raise TableError(f"{path}, section '{heading}': '{row[position]}' in column '{name}' "
                                 "is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}, section '{heading}': {value} in column '{name}'")
            found.append(value)
        values[name] = found
    return values


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# RUN FOLDERS
def read_columns(path, names):
    """A wrdata record whose header is exactly names, with a rising first column."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such record; the run did not finish")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(names):
        raise TableError(f"{path}: header is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise TableError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is NaN or infinite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TableError(f"{path}: {names[0]} does not rise")
    return data


def run_folder(out, bench):
    folder = Path(out) / "spec" / bench / "tt"
    if not folder.is_dir():
        raise TableError(f"{folder}: no run of {bench} at tt")
    return folder


def netlists(folder):
    """The leaves that a run simulated, as signoff wrote them into its cells file."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\* (vga_\w+)(, extracted by \w+)?", line.strip())
        if match:
            found[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not found:
        raise TableError(f"{path}: names no cell")
    return found


def gain_curves(out):
    folder = run_folder(out, "curve_gain")
    records = [read_columns(folder / f"gain_code{code}.txt", ["frequency", "gain_db"]) for code in GAIN_CODES]
    frequency = records[0][:, 0]
    for code, record in zip(GAIN_CODES, records):
        if len(record) != len(frequency) or not np.allclose(record[:, 0], frequency, rtol=1e-9):
            raise TableError(f"{folder}: code {code} was swept on another grid")
    rows = [[f"{frequency[index] / 1e6:.4g}"] + [f"{record[index, 1]:.3f}" for record in records]
            for index in range(len(frequency))]
    return folder, markdown_table(["Frequency (MHz)"] + [f"Code {code} (dB)" for code in GAIN_CODES], rows)


def noise_curve(out):
    folder = run_folder(out, "curve_noise")
    gain = read_columns(folder / "noise_gain.txt", ["frequency", "gain"])
    noise = read_columns(folder / "noise_out.txt", ["frequency", "onoise_spectrum", "source"])
    if len(gain) != len(noise) or not np.allclose(gain[:, 0], noise[:, 0], rtol=1e-9):
        raise TableError(f"{folder}: the gain and noise sweeps are on different grids")
    if np.any(gain[:, 1] <= 0):
        raise TableError(f"{folder}: a gain of zero or less")
    if np.any(noise[:, 1] < noise[:, 2]):
        raise TableError(f"{folder}: the source resistors make more noise than the whole output")
    referred = np.sqrt(noise[:, 1] ** 2 - noise[:, 2] ** 2) / gain[:, 1]
    rows = [[f"{gain[index, 0] / 1e6:.4g}", f"{20 * math.log10(gain[index, 1]):.3f}",
             f"{noise[index, 1] * 1e9:.1f}", f"{referred[index] * 1e9:.3f}"] for index in range(len(gain))]
    header = ["Frequency (MHz)", "Gain from the pins (dB)", "Output (nV/rtHz)", "Input-referred (nV/rtHz)"]
    return folder, markdown_table(header, rows)


def hd3_points(out):
    folder = run_folder(out, "curve_hd3")
    rows = []
    for code in HD3_CODES:
        path = folder / f"hd3_code{code}.txt"
        try:
            names, data = spectrum.read_record(path)
            time = data[:, 0]
            mask = spectrum.window(time, 400e-9, TONE_HZ, 4)
            vin = spectrum.tones(time[mask], spectrum.column(names, data, 1)[mask], TONE_HZ)[0]
            first, _, third = spectrum.tones(time[mask], spectrum.column(names, data, 2)[mask], TONE_HZ)
        except spectrum.RecordError as error:
            raise TableError(str(error)) from None
        if vin <= 0 or first <= 0:
            raise TableError(f"{path}: no tone")
        rows.append([code, f"{2 * first:.4f}", f"{20 * math.log10(first / vin):.3f}",
                     f"{20 * math.log10(max(third, 1e-30) / first):.2f}"])
    return folder, markdown_table(["Code", "Output (Vpp)", "Gain (dB)", "HD3 (dBc)"], rows)


def wake_curves(out):
    folder = run_folder(out, "wake")
    path = folder / "wake.txt"
    try:
        names, data = spectrum.read_record(path)
        time = data[:, 0]
        vin = spectrum.column(names, data, 1)
        vout = spectrum.column(names, data, 2)
        ready = spectrum.column(names, data, 3)
        t_ready = spectrum.crossing(time, ready, 0.9)
        settle = spectrum.settle_figures(argparse.Namespace(
            record=path, freq=TONE_HZ, release=WAKE_RELEASE_S, tolerance=0.5, steps=10,
            input=1, output=2, prefix="", code=None))
        period = 1 / TONE_HZ
        windows = []
        for start in np.arange(WAKE_RELEASE_S, time[-1] - period + WAKE_WINDOW_STEP_S / 2, WAKE_WINDOW_STEP_S):
            mask = spectrum.window(time, start, TONE_HZ, 1)
            tone_in = spectrum.tones(time[mask], vin[mask], TONE_HZ)[0]
            tone_out = spectrum.tones(time[mask], vout[mask], TONE_HZ)[0]
            if tone_in <= 0:
                raise TableError(f"{path}: no input tone at {start:.4g} s")
            windows.append([f"{(start + period - WAKE_RELEASE_S) * 1e9:.0f}",
                            f"{20 * math.log10(max(tone_out, 1e-30) / tone_in):.3f}"])
    except spectrum.RecordError as error:
        raise TableError(str(error)) from None
    grid = np.arange(time[0], time[-1] + WAKE_OUTPUT_STEP_S / 2, WAKE_OUTPUT_STEP_S)
    output = np.interp(grid, time, vout)
    level = np.interp(grid, time, ready)
    samples = [[f"{(moment - WAKE_RELEASE_S) * 1e9:.0f}", f"{value * 1e3:.2f}", f"{flag:.3f}"]
               for moment, value, flag in zip(grid, output, level)]
    summary = {"ready_ns": (t_ready - WAKE_RELEASE_S) * 1e9, "wake_ns": settle["t_wake_ns"],
               "final_db": settle["final_gain_db"]}
    return (folder, summary, markdown_table(["Window end (ns)", "Gain (dB)"], windows),
            markdown_table(["Time (ns)", "Output (mV)", "READY (V)"], samples))


def tree_state(started):
    try:
        return run_record.tree_state(started)
    except run_record.TreeError as error:
        raise TableError(str(error)) from None


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe_netlists(found):
    extracted = sorted(name for name, kind in found.items() if kind == "extracted")
    drawn = sorted(name for name, kind in found.items() if kind == "schematic")
    parts = []
    if extracted:
        parts.append(f"{listing(extracted)} extracted from their layouts")
    if drawn:
        parts.append(f"{listing(drawn)} as schematics")
    return ", ".join(parts)


def record_curves(out, record, command):
    gain_folder, gain_table = gain_curves(out)
    noise_folder, noise_table = noise_curve(out)
    hd3_folder, hd3_table = hd3_points(out)
    wake_folder, wake, window_table, output_table = wake_curves(out)
    cells = {bench: netlists(folder) for bench, folder in
             (("gain", gain_folder), ("noise", noise_folder), ("HD3", hd3_folder), ("wake-up", wake_folder))}
    decks = [folder / "run.sp" for folder in (gain_folder, noise_folder, hd3_folder, wake_folder)]
    for deck in decks:
        if not deck.is_file():
            raise TableError(f"{deck}: no such deck")
    started = min(deck.stat().st_mtime for deck in decks)
    if len({tuple(sorted(found.items())) for found in cells.values()}) != 1:
        raise TableError("the curve runs simulated different netlists: " +
                         "; ".join(f"{bench}: {describe_netlists(found)}" for bench, found in cells.items()))
    lines = [
        "# Curves at the typical corner", "",
        f"Written by doc/make_plots.py from `{command}` on {tree_state(started)}. Every run is at tt "
        "(1.80 V, 27 C) without mismatch. The analog leaves are transistors: "
        f"{describe_netlists(cells['gain'])}. signoff's own reports word these "
        "netlists \"schematic\". The gain, noise and HD3 runs drive the analog core from the static "
        "control levels of the sequencer's decode. The wake-up run is the whole macro at code 40 with "
        "the sequencer as its netlist of kit cells.", "",
        "## Gain against frequency", "",
        "Differential gain from the LNA's source, through 100 Ohm per side, into 0.5 pF per side.", "",
        *gain_table, "",
        "## Input-referred noise at code 40", "",
        "Output noise of the `.noise` run referred to the input pins by the gain of an AC run on the "
        "same grid, with the source resistors' share removed.", "",
        *noise_table, "",
        "## HD3 against code", "",
        "0.5 Vpp differential output at the nominal gain, 5 MHz, four periods from 400 ns.", "",
        *hd3_table, "",
        "## Wake-up gain", "",
        f"PD falls at 0 ns. READY rose at {wake['ready_ns']:.0f} ns. The gain came within 0.5 dB of its "
        f"final {wake['final_db']:.2f} dB at {wake['wake_ns']:.0f} ns, as the wake row measures it. Each "
        "gain is taken over one period of the 5 MHz tone ending at the time given.", "",
        *window_table, "",
        "## Wake-up output", "",
        "Differential output and READY, sampled every 5 ns.", "",
        *output_table,
    ]
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text("\n".join(lines) + "\n")
    return record


# PLOTS
def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return plt, figure, [row[0] for row in axes]


def plain_ticks(axis):
    from matplotlib.ticker import FormatStrFormatter
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_gain_code(runs, plots):
    table = read_table(Path(runs) / "sweep_all.md", "Every code",
                       ["Code", "tt gain", "ss gain", "ff gain", "tt error", "ss error", "ff error"])
    plt, figure, (gain, error) = new_figure(2)
    for corner in ("tt", "ss", "ff"):
        gain.plot(table["Code"], table[f"{corner} gain"], marker=".", markersize=3, label=corner)
        error.plot(table["Code"], table[f"{corner} error"], marker=".", markersize=3, label=corner)
    gain.plot([0, 40], [0, 40], color="grey", linestyle=":", label="code")
    gain.set_ylabel("Gain (dB)")
    gain.set_title("Gain at 10 MHz, model with parameters at each corner", fontsize=10)
    gain.legend(fontsize=8)
    error.axhspan(-1, 1, color="grey", alpha=0.15)
    error.set_ylabel("Error (dB)")
    error.set_xlabel("Gain code")
    for axis in (gain, error):
        axis.grid(alpha=0.3)
    save(plt, figure, Path(plots) / "gain_vs_code.png")


def plot_gain_frequency(curves, plots):
    columns = ["Frequency (MHz)"] + [f"Code {code} (dB)" for code in GAIN_CODES]
    table = read_table(curves, "Gain against frequency", columns)
    plt, figure, (axis,) = new_figure()
    for code in GAIN_CODES:
        axis.semilogx(table["Frequency (MHz)"], table[f"Code {code} (dB)"], label=f"code {code}")
    axis.axvspan(2, 15, color="grey", alpha=0.15, label="2 to 15 MHz")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Gain against frequency, tt", fontsize=10)
    plain_ticks(axis)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(plt, figure, Path(plots) / "gain_vs_frequency.png")


def plot_hd3(curves, plots):
    table = read_table(curves, "HD3 against code", ["Code", "HD3 (dBc)"])
    plt, figure, (axis,) = new_figure()
    axis.plot(table["Code"], table["HD3 (dBc)"], marker="o", label="tt")
    axis.axhline(-45, color="red", linestyle="--", label="limit")
    axis.axhline(-55, color="red", linestyle=":", label="stretch")
    axis.set_xlabel("Gain code")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_title("HD3 at 0.5 Vpp out and 5 MHz, tt", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(plt, figure, Path(plots) / "hd3_vs_code.png")


def plot_noise(curves, plots):
    table = read_table(curves, "Input-referred noise at code 40", ["Frequency (MHz)", "Input-referred (nV/rtHz)"])
    plt, figure, (axis,) = new_figure()
    axis.semilogx(table["Frequency (MHz)"], table["Input-referred (nV/rtHz)"], label="tt, 27 C")
    axis.plot([5], [25], marker="v", color="red", linestyle="none", label="limit at 5 MHz (ss, 85 C)")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.set_title("Input-referred noise density at code 40", fontsize=10)
    plain_ticks(axis)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(plt, figure, Path(plots) / "noise_density.png")


def plot_wake(curves, plots):
    output = read_table(curves, "Wake-up output", ["Time (ns)", "Output (mV)", "READY (V)"])
    gain = read_table(curves, "Wake-up gain", ["Window end (ns)", "Gain (dB)"])
    plt, figure, (top, bottom) = new_figure(2)
    top.plot(output["Time (ns)"], output["Output (mV)"], linewidth=0.7, label="output")
    ready = np.array(output["READY (V)"])
    if not np.any(ready > 0.9):
        raise TableError(f"{curves}: READY never rises in the wake-up record")
    rise = output["Time (ns)"][int(np.argmax(ready > 0.9))]
    for axis in (top, bottom):
        axis.axvline(rise, color="green", linestyle="--", label="READY")
        axis.grid(alpha=0.3)
    top.set_ylabel("Output (mV)")
    top.set_title("Wake-up at code 40, tt, PD released at 0 ns", fontsize=10)
    top.legend(fontsize=8, loc="upper left")
    final = gain["Gain (dB)"][-1]
    bottom.plot(gain["Window end (ns)"], gain["Gain (dB)"], label="gain")
    bottom.axhspan(final - 0.5, final + 0.5, color="grey", alpha=0.2, label="final +/- 0.5 dB")
    # The clamped windows before READY read tens of dB low; the scale is kept on the settling.
    bottom.set_ylim(final - 10, final + 3)
    bottom.set_ylabel("Gain (dB)")
    bottom.set_xlabel("Time after PD release (ns)")
    bottom.legend(fontsize=8, loc="lower right")
    save(plt, figure, Path(plots) / "wake_up.png")


def make_plots(runs, plots):
    Path(plots).mkdir(parents=True, exist_ok=True)
    curves = Path(runs) / "curves.md"
    plot_gain_code(runs, plots)
    plot_gain_frequency(curves, plots)
    plot_hd3(curves, plots)
    plot_noise(curves, plots)
    plot_wake(curves, plots)


# GENERATED SECTIONS
def replace_section(text, name, body):
    begin = f"<!-- BEGIN {name}: generated by doc/make_plots.py {name} -->"
    end = f"<!-- END {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the datasheet has no single section between '{begin}' and '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + body.strip("\n") + "\n" + end + tail


def rewrite(datasheet, name, body):
    path = Path(datasheet)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    path.write_text(replace_section(path.read_text(), name, body))


# WAKE-UP SEQUENCE
LOCALPARAM = re.compile(r"^\s*localparam\s+(?:int|logic\s*\[[^\]]*\])\s+(\w+)\s*=\s*([^;]+);", re.M)
KNOWN_PARAMS = {"CLAMP_CYCLES", "FAST_CYCLES", "SETTLE_CYCLES", "STEP_SETTLE_CYCLES", "MAX_GAIN"}
SYNC_EDGES = 2     # the two-flop synchroniser raises EN on the second edge


def rtl_params(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    params = {}
    for name, value in LOCALPARAM.findall(path.read_text()):
        match = re.fullmatch(r"(?:\d+'[dD])?(\d+)", value.strip())
        if not match:
            raise TableError(f"{path}: localparam {name} = {value.strip()} is not a plain number")
        params[name] = int(match.group(1))
    unknown = sorted(set(params) - KNOWN_PARAMS)
    missing = sorted(KNOWN_PARAMS - set(params))
    if unknown or missing:
        raise TableError(f"{path}: localparams {', '.join(unknown) or 'none'} are new and "
                         f"{', '.join(missing) or 'none'} are gone, so wake_sequence in "
                         "doc/make_plots.py no longer describes this sequencer")
    return params


def wake_sequence(params):
    """Rising CLK edges after PD release at which each wake-up event happens, and the running windows.

    This is the one place that turns the sequencer's localparams into the datasheet's timing, and it
    follows the structure of the sequence and output registers in the RTL.
    """
    clamp, settle = params["CLAMP_CYCLES"], params["SETTLE_CYCLES"]
    fast, step_settle = params["FAST_CYCLES"], params["STEP_SETTLE_CYCLES"]
    # The code's first coarse change comes on the second gated edge and opens its own windows.
    if not 0 < step_settle < fast:
        raise TableError("STEP_SETTLE_CYCLES must lie between 0 and FAST_CYCLES")
    if not 2 + step_settle <= settle <= clamp:
        raise TableError("the settle phase must outlast the first coarse window and end inside the clamp")
    if not 2 + fast <= clamp:
        raise TableError("FAST of the first coarse change must end inside the clamp")
    wake = [
        ("EN rises and ENB falls: bias generator and leaves start", SYNC_EDGES),
        ("GAIN is first sampled", SYNC_EDGES + 1),
        ("Cell bits and tap follow the code", SYNC_EDGES + 2),
        ("SETTLE falls: the cells' bank filters leave their short", SYNC_EDGES + settle),
        ("CLAMP and FAST fall, READY rises", SYNC_EDGES + clamp),
    ]
    running = [
        ("A new GAIN reaches the cell bits and tap", 2),
        ("FAST after a change of any cell's bits (input blanked)", fast),
        ("SETTLE after a change of any cell's bits", step_settle),
    ]
    return wake, running


def wake_section(rtl):
    wake, running = wake_sequence(rtl_params(rtl))
    period = 1e3 / CLOCK_MHZ
    lines = [f"Numbers are from the localparams of `{Path(rtl).as_posix()}`, at a {CLOCK_MHZ} MHz clock. "
             "PD release is seen on the first rising edge of CLK after PD falls, so each time carries up "
             "to one clock period of uncertainty.", ""]
    lines += markdown_table(["Event after PD release", "Rising edge of CLK", "Time (ns)"],
                            [[event, edge, f"{(edge - 1) * period:.0f} to {edge * period:.0f}"]
                             for event, edge in wake])
    lines += [""]
    lines += markdown_table(["In normal running", "Clocks", "Time (ns)"],
                            [[event, count, f"{count * period:.0f}"] for event, count in running])
    return "\n".join(lines)


# ROWS OF THE LAST RUN
SIGNOFF_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CORE = "extracted core"
MACRO = "extracted core, sequencer"
NETLISTS = {
    "gain": CORE, "tran": CORE, "noise": CORE, "dcop": CORE, "headroom": CORE, "cm_step": CORE,
    "loop_vi": CORE, "loop_cmfb": CORE,
    "pd": MACRO, "wake": MACRO, "func": MACRO, "wake_dc": MACRO, "coarse_step": MACRO,
    "ctrl_pd": "sequencer",
    "loop_bias": "schematic", "startup": "schematic", "input_stage": "schematic", "output_stage": "schematic",
    "gain_cell_p": "extracted cell", "gain_cell_n": "extracted cell",
    "model": "model", "logic": "RTL", "flow": "routed netlist",
}
FIGURE_NETLISTS = {"logic.failures": "model and RTL"}
STATUS = re.compile(r"(met|missed|not measured)(?: on the schematic)?( \(stretch\))?")


def config_rows(path, locked=False, seen=None):
    """Every [[spec]] of a configuration and its includes, with whether it comes from a locked file."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(ROOT / include, include.endswith(".limits.toml"), seen)
    for spec in data.get("spec", []):
        missing = [key for key in ("name", "about", "figure") if key not in spec]
        if missing or ("max" not in spec and "min" not in spec):
            raise TableError(f"{path}: row {spec.get('name', '?')} lacks {', '.join(missing) or 'a limit'}")
        rows.append(dict(spec, locked=locked))
    return rows


def signoff_rows(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("|") and split_row(line) == SIGNOFF_HEADER:
            return table_after(lines, index, str(path))[1]
    raise TableError(f"{path}: no table with signoff's header")


def rows_section(table, config, run):
    specs = config_rows(config)
    by_about = {}
    for spec in specs:
        if spec["about"] in by_about:
            raise TableError(f"two rows are described as '{spec['about']}'")
        by_about[spec["about"]] = spec
    found = {}
    for cells in signoff_rows(table):
        about, limit, worst, unit, where, least, greatest, status = cells
        if about not in by_about:
            raise TableError(f"{table}: row '{about}' is not in {config}")
        match = STATUS.fullmatch(status)
        if not match:
            raise TableError(f"{table}: status '{status}' of row '{about}'")
        if not re.fullmatch(r"at (most|least) \S+", limit):
            raise TableError(f"{table}: limit '{limit}' of row '{about}'")
        found[about] = (limit, worst, least if limit.startswith("at most") else greatest, unit, where,
                        match.group(1) + (match.group(2) or ""))
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        netlist = FIGURE_NETLISTS.get(spec["figure"], NETLISTS.get(bench))
        if netlist is None:
            raise TableError(f"row {spec['name']}: no netlist is known for bench {bench}")
        if spec["about"] in found:
            limit, worst, best, unit, where, status = found[spec["about"]]
        else:
            bound = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
            limit, worst, best, unit, where, status = bound, "", "", spec.get("unit", ""), "", "not in that run"
        if spec.get("out_of_reach"):
            status += ", out of reach"
        rows.append([spec["about"], "specification" if spec["locked"] else "project", limit, worst, best, unit,
                     where, netlist, status])
    lines = [f"Figures are from signoff's table of {run}.", ""]
    lines += markdown_table(["Row", "Set by", "Limit", "Worst", "Best", "Unit", "Worst at", "Netlist", "Status"],
                            rows)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="action", required=True)

    record = commands.add_parser("record", help="tables of the curve runs")
    record.add_argument("out", help="the --out folder of the curve runs")
    record.add_argument("record", help="markdown file to write")
    record.add_argument("--command", required=True, help="the make command that ran them")

    plots = commands.add_parser("plots", help="every plot from the recorded tables")
    plots.add_argument("--runs", default=str(ROOT / "doc" / "runs"))
    plots.add_argument("--out", default=str(ROOT / "doc" / "plots"))

    wakeup = commands.add_parser("wakeup", help="the datasheet's wake-up timing from the sequencer's RTL")
    wakeup.add_argument("rtl")
    wakeup.add_argument("datasheet")

    rows = commands.add_parser("rows", help="the datasheet's table of rows from signoff's spec/table.md")
    rows.add_argument("table", help="signoff's spec/table.md, or any markdown file holding that table")
    rows.add_argument("datasheet")
    rows.add_argument("--run", required=True, help="the run that made the table, as the datasheet names it")
    rows.add_argument("--config", default=str(ROOT / "signoff" / "dulcet_echo.toml"))

    args = parser.parse_args(argv)
    try:
        if args.action == "record":
            record_curves(args.out, args.record, args.command)
        elif args.action == "plots":
            make_plots(args.runs, args.out)
        elif args.action == "wakeup":
            rewrite(args.datasheet, "wakeup", wake_section(args.rtl))
        else:
            rewrite(args.datasheet, "rows", rows_section(args.table, args.config, args.run))
    except (TableError, tomllib.TOMLDecodeError) as error:
        print(f"make_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
