#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tone_gain  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
TESTED_CODES = (0, 10, 20, 30, 40)
BLOCK_FREQ_HZ = 10e6
HD3_PEAK_V = 0.25        # the model's reference for HD3, 0.5 Vpp differential out

# The deck each figure comes from, in the order they run.
DECK_FIGURES = {
    "input_stage": ["gm_in_us"],
    "cell_p": [f"cell{stage}_a{a}" for stage in (1, 3) for a in (1, 2, 4)],
    "cell_n": [f"cell2_a{a}" for a in (1, 2, 4)],
    "output_stage": [f"r_tap{tap}_ohm" for tap in range(6)] + ["pole_hz"],
    "macro_gain": [f"macro_gain_code{code}" for code in TESTED_CODES] + ["noise_nv", "vocm_v", "offset_mv"],
    "macro_hd3": ["hd3_code0_dbc", "hd3_peak_code0_v", "hd3_code40_dbc", "hd3_peak_code40_v"],
}

# signoff's own ngspice settings, so that these decks see the models as its benches do.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)$")


class BenchError(Exception):
    pass


def read_figures(log_path, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {log_path}: {error}")
    for line in text.splitlines():
        if line.startswith("Error") or line.lower().startswith("error:"):
            raise BenchError(f"{log_path}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match["name"] in names:
            try:
                value = float(match["value"])
            except ValueError:
                raise BenchError(f"{log_path}: {match['name']} is not a number: {match['value']}")
            if not math.isfinite(value):
                raise BenchError(f"{log_path}: {match['name']} = {match['value']}")
            figures[match["name"]] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{log_path}: no figure {', '.join(missing)}")
    return figures


def write_deck(name, folder, header, netlist):
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    text = text.replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(name, folder, header, netlist):
    deck = write_deck(name, folder, header, netlist)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with {result.returncode} on {deck}, see {log}")
    return read_figures(log, DECK_FIGURES[name])


def hd3_at_reference(dbc, peak_v):
    """HD3 of a cubic grows with the square of the amplitude, so refer it to HD3_PEAK_V."""
    if peak_v <= 0:
        raise BenchError(f"no fundamental in the HD3 run ({peak_v} V)")
    return dbc + 40 * math.log10(HD3_PEAK_V / peak_v)


def model_params(figures, avdd_v, noise=True):
    params = {
        "avdd_v": avdd_v,
        "vocm_v": figures["vocm_v"],
        "offset_mv": figures["offset_mv"],
        "gm_in_us": figures["gm_in_us"],
    }
    for stage in (1, 2, 3):
        for a in (1, 2, 4):
            params[f"cell{stage}_a{a}"] = figures[f"cell{stage}_a{a}"]
    for tap in range(6):
        params[f"r_tap{tap}_ohm"] = figures[f"r_tap{tap}_ohm"]
    params["block_freq_hz"] = BLOCK_FREQ_HZ
    params["pole_hz"] = figures["pole_hz"]
    for code in (0, 40):
        params[f"hd3_code{code}_dbc"] = hd3_at_reference(figures[f"hd3_code{code}_dbc"],
                                                         figures[f"hd3_peak_code{code}_v"])
    params["noise_nv"] = figures["noise_nv"] if noise else 0.0
    return params


def write_params(path, params, first_line):
    lines = [f"# {first_line}"] + [f"{name} = {value:.7g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params_path, first_code=0, last_code=40):
    binary = folder / "model_tb.vvp"
    compile_log = folder / "model_tb.compile.log"
    sources = [ROOT / "rtl" / "dulcet_ctrl.sv", ROOT / "model" / "dulcet_echo_model.sv", DECKS / "model_tb.sv"]
    with compile_log.open("w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed, see {compile_log}")

    record = folder / "model_tone.txt"
    run_log = folder / "model_tb.log"
    with run_log.open("w") as handle:
        result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", f"+record={record}",
                                 f"+first_code={first_code}", f"+last_code={last_code}"],
                                stdout=handle, stderr=subprocess.STDOUT)
    text = run_log.read_text(errors="replace")
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"the model run failed, see {run_log}")
    return tone_gain.code_gains(tone_gain.read_record(record), BLOCK_FREQ_HZ)


def code_table(model, macro):
    lines = ["| Code | Model (dB) | Transistors (dB) | Difference (dB) |", "|---|---|---|---|"]
    for code in sorted(macro):
        lines.append(f"| {code} | {model[code]:.3f} | {macro[code]:.3f} | {model[code] - macro[code]:+.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing or not args.folder:
        print(f"model_bench.py: {', '.join(missing) or 'SIGNOFF_DIR'} not set; run it as signoff's model bench",
              file=sys.stderr)
        return 1
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    try:
        # BLOCK AND MACRO SIMULATIONS
        figures = {}
        for name in DECK_FIGURES:
            figures.update(simulate(name, folder, header, netlist))

        # PARAMETER FILES
        # Gains are measured with the noise off, so they are exact.
        avdd = float(os.environ["SIGNOFF_VDD"])
        source = (f"Generated by benches/model/model_bench.py from the model bench at corner {corner} "
                  f"({os.environ.get('SIGNOFF_PROCESS', corner)}, {avdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C)")
        write_params(folder / "model_params.txt", model_params(figures, avdd), source)
        write_params(folder / "model_params_quiet.txt", model_params(figures, avdd, noise=False),
                     source + ", noise off")

        # MODEL OVER EVERY CODE
        model = run_model(folder, folder / "model_params_quiet.txt")
        macro = {code: figures[f"macro_gain_code{code}"] for code in TESTED_CODES}
        gain_diff = tone_gain.worst_difference(model, macro)
        step_err = tone_gain.worst_step_error(model)
        gain_err_all = tone_gain.worst_gain_error(model)
        (folder / "codes.md").write_text(code_table(model, macro))
        with (folder / "sweep.csv").open("w") as handle:
            handle.write("code,gain_db,gain_err_db,step_db\n")
            for code in sorted(model):
                step = f"{model[code] - model[code - 1]:.4f}" if code - 1 in model else ""
                handle.write(f"{code},{model[code]:.4f},{model[code] - code:.4f},{step}\n")
    except (BenchError, tone_gain.MeasurementError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    for code in TESTED_CODES:
        print(f"model_gain_code{code} = {model[code]:.4f}")
        print(f"macro_gain_code{code} = {macro[code]:.4f}")
    print(f"gain_diff_db = {gain_diff:.4f}")
    print(f"step_err_db = {step_err:.4f}")
    print(f"gain_err_all_db = {gain_err_all:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
