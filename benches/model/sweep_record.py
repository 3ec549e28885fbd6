#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "runs"))
import record as run_record  # noqa: E402  the tree state that every record names
CODES = range(41)
COLUMNS = ("gain_db", "gain_err_db", "step_db")
STEP_LIMIT_DB = 0.5      # row model_step
AGREEMENT_LIMIT_DB = 0.3  # row model_gain


class RecordError(Exception):
    pass


def read_sweep(path):
    """code -> {gain_db, gain_err_db, step_db}, for every code from 0 to 40."""
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    table = {}
    for number, row in enumerate(rows, start=2):
        try:
            code = int(row["code"])
            table[code] = {name: (float(row[name]) if row[name] else None) for name in COLUMNS}
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path} line {number} is not 'code,gain_db,gain_err_db,step_db': {row}")
        if table[code]["gain_db"] is None or (code > 0 and table[code]["step_db"] is None):
            raise RecordError(f"{path} line {number} lacks a value: {row}")
    missing = [code for code in CODES if code not in table]
    if missing:
        raise RecordError(f"{path} has no codes {missing}")
    return table


def read_rows(out):
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        return []
    return list(csv.DictReader(path.open()))


def corner_result(out, corner):
    """The sweep of one corner, or the reason there is none."""
    folder = Path(out) / "spec" / "model" / corner
    try:
        return read_sweep(folder / "sweep.csv"), None
    except RecordError as error:
        log = folder / "command.log"
        last = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else []
        return None, f"{error}" + (f"; the bench's last line: {last[0]}" if last else "")


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("record", help="markdown file to write")
    parser.add_argument("--command", required=True, help="the make command that ran it")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    try:
        state = run_record.tree_state()
    except run_record.TreeError as error:
        print(f"sweep_record.py: {error}", file=sys.stderr)
        return 1

    results = {corner: corner_result(args.out, corner) for corner in corners}
    figures = {(row["row"], row["where"]): row["value"] for row in read_rows(args.out)}
    failed = [corner for corner in corners if results[corner][0] is None]

    lines = ["# Model sweep over all 41 codes", "",
             f"Written by benches/model/sweep_record.py from `{args.command}` on {state}. At each corner the "
             "model bench simulates its blocks, with the gain cells extracted from their layouts, writes the "
             "model's parameters and runs the model at 10 MHz over codes 0 to 40 with its noise off. Every gain "
             "below is the model's. The agreement column compares it with the whole macro (gain cells "
             "extracted, the other leaves schematic) at codes 0, 10, 20, 30 and 40.", "",
             "## Corners", "",
             "| Corner | Model against transistors (dB) | Worst step error (dB) | Worst gain error (dB) | Result |",
             "|---|---|---|---|---|"]
    for corner in corners:
        sweep, reason = results[corner]
        if sweep is None:
            lines.append(f"| {corner} | | | | failed: {reason} |")
            continue
        steps = [abs(sweep[code]["step_db"] - 1.0) for code in CODES if code > 0]
        errors = [abs(sweep[code]["gain_err_db"]) for code in CODES]
        difference = figures.get(("model_gain", corner))
        misses = []
        if difference is None:
            misses.append("no agreement figure")
        elif float(difference) > AGREEMENT_LIMIT_DB:
            misses.append(f"agreement over {AGREEMENT_LIMIT_DB} dB")
        if max(steps) > STEP_LIMIT_DB:
            worst = max((code for code in CODES if code > 0), key=lambda code: abs(sweep[code]["step_db"] - 1.0))
            misses.append(f"step into code {worst} over {STEP_LIMIT_DB} dB from 1 dB")
        result = "; ".join(misses) if misses else "within both limits"
        lines.append(f"| {corner} | {difference or ''} | {max(steps):.3f} | {max(errors):.3f} | {result} |")

    done = [corner for corner in corners if corner not in failed]
    lines += ["", "## Every code", "",
              "Gain, gain error against the code and the step from the code below, in dB.", ""]
    header = ["Code"] + [f"{corner} {name}" for corner in done for name in ("gain", "error", "step")]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for code in CODES:
        cells = [str(code)]
        for corner in done:
            row = results[corner][0][code]
            cells += [number(row["gain_db"]), number(row["gain_err_db"]), number(row["step_db"])]
        lines.append("| " + " | ".join(cells) + " |")

    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text("\n".join(lines) + "\n")
    print(f"sweep_record.py: wrote {args.record}")
    if failed:
        print(f"sweep_record.py: no sweep at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
