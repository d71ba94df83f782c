#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# temperature.py : calibrated corner against temperature, from model runs
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import model_bench

TARGET_MHZ = 4.0
FOLDER     = re.compile(r"^(?P<corner>[a-z]+_[a-z]+)_temp_(?P<temp>-?\d+(\.\d+)?)$")
NAMES      = ["code", "target_code", "f3db_model_mhz", "f3db_transistor_mhz", "f3db_err_pct"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_runs(root):
    """Each model run under a signoff sim folder as (process, temp, figures), figures None where it failed.

    The runs take a corner's process, supply and skew, and the temperature of
    --at, so the corner's own temperature in the folder's name is dropped.
    """
    runs = []
    for folder in sorted(pathlib.Path(root).iterdir()):
        match = FOLDER.match(folder.name)
        if not match or not folder.is_dir():
            continue
        log = folder / "command.log"
        try:
            figures = model_bench.read_figures(log.read_text(errors="replace"), NAMES)
        except (OSError, model_bench.BenchError):
            figures = None
        runs.append((match.group("corner").split("_")[0], float(match.group("temp")), figures))
    if not runs:
        raise model_bench.BenchError(f"{root} holds no model runs at a temperature")
    return sorted(runs, key=lambda run: (run[0], run[1]))


def corner_error_pct(f3db_mhz):
    return 100 * (f3db_mhz - TARGET_MHZ) / TARGET_MHZ


def code_steps(runs):
    """(corner, temp_low, temp_high, code_low, code_high) wherever the code moves between neighbours."""
    steps = []
    for first, second in zip(runs, runs[1:]):
        if first[0] != second[0] or first[2] is None or second[2] is None:
            continue
        if first[2]["code"] != second[2]["code"]:
            steps.append((first[0], first[1], second[1], int(first[2]["code"]), int(second[2]["code"])))
    return steps


def worst(runs, key):
    """The run whose figure key has the largest magnitude, among those that finished."""
    finished = [run for run in runs if run[2] is not None]
    if not finished:
        raise model_bench.BenchError("no run finished")
    return max(finished, key=lambda run: abs(key(run[2])))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def table(runs):
    lines = ["process,temp_c,code,target_code,f3db_model_mhz,error_model_pct,f3db_transistor_mhz,error_transistor_pct,model_vs_transistor_pct"]
    for process, temp, figures in runs:
        if figures is None:
            lines.append(f"{process},{temp:g},failed,,,,,,")
            continue
        lines.append(",".join([
            process, f"{temp:g}", f"{int(figures['code'])}", f"{figures['target_code']:.3f}",
            f"{figures['f3db_model_mhz']:.4f}", f"{corner_error_pct(figures['f3db_model_mhz']):+.2f}",
            f"{figures['f3db_transistor_mhz']:.4f}", f"{corner_error_pct(figures['f3db_transistor_mhz']):+.2f}",
            f"{figures['f3db_err_pct']:.2f}"]))
    return "\n".join(lines) + "\n"


def summary(runs):
    lines = []
    for corner, low, high, code_low, code_high in code_steps(runs):
        lines.append(f"{corner}: model code {code_low} to {code_high} between {low:g} C and {high:g} C")
    model = worst(runs, lambda figures: corner_error_pct(figures["f3db_model_mhz"]))
    transistor = worst(runs, lambda figures: corner_error_pct(figures["f3db_transistor_mhz"]))
    lines.append(f"worst model corner error = {corner_error_pct(model[2]['f3db_model_mhz']):+.2f} % "
                 f"({model[0]} at {model[1]:g} C, code {int(model[2]['code'])})")
    lines.append(f"worst transistor corner error at the model's code = "
                 f"{corner_error_pct(transistor[2]['f3db_transistor_mhz']):+.2f} % "
                 f"({transistor[0]} at {transistor[1]:g} C, code {int(transistor[2]['code'])})")
    failed = [f"{corner} at {temp:g} C" for corner, temp, figures in runs if figures is None]
    if failed:
        lines.append(f"failed runs: {', '.join(failed)}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="calibrated corner against temperature")
    parser.add_argument("runs", help="the bench folder of a signoff sim of model with --at temp")
    parser.add_argument("--output", required=True, help="folder for temperature.csv and temperature.txt")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.runs)
        text = summary(runs)
    except (OSError, model_bench.BenchError) as error:
        print(f"error: temperature: {error}")
        return 1
    output = pathlib.Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "temperature.csv").write_text(table(runs))
    (output / "temperature.txt").write_text(text)
    print(table(runs) + "\n" + text, end="")
    return 1 if any(figures is None for _, _, figures in runs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
