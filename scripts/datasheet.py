#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py : datasheet tables and plots from the sign-off runs
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

import im3_post

ROOT = pathlib.Path(__file__).resolve().parent.parent

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# where each bench's figures come from
SOURCES = {
    "cal":         "schematic, extracted integrator",
    "im3":         "schematic, extracted integrator",
    "idle":        "schematic, extracted integrator, kit-cell logic",
    "startup":     "schematic, extracted integrator, kit-cell logic",
    "cosim":       "schematic, extracted integrator, both logic views",
    "powerup":     "schematic, extracted integrator",
    "dm_loop":     "schematic, extracted integrator",
    "cm_loop":     "schematic, extracted integrator",
    "noise":       "schematic, extracted integrator",
    "offset":      "schematic, extracted integrator",
    "integrator":  "extracted layout",
    "model":       "model against schematic with extracted integrator",
    "vi_loop":     "schematic",
    "bank":        "schematic",
    "replica":     "schematic",
    "logic_tb":    "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow":        "routed layout of the stock flow",
}

PLACEHOLDER = re.compile(r"@@(\w+)@@")
FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows = {}
    path = pathlib.Path(config)
    seen = set()
    while path is not None:
        if path in seen:
            raise DatasheetError(f"{path} includes itself")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            rows[row["name"]] = row
        path = ROOT / data["include"] if "include" in data else None
    if not rows:
        raise DatasheetError(f"{config} has no rows")
    return rows


def read_values(path):
    """The rows of a run's values.csv as (row, where, value, unit)."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not records or records[0][:4] != ["row", "where", "value", "unit"]:
        raise DatasheetError(f"{path} has no header row,where,value,unit")
    values = []
    for number, record in enumerate(records[1:], 2):
        if len(record) < 4:
            raise DatasheetError(f"{path}:{number}: {len(record)} fields")
        try:
            value = float(record[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {record[2]} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {record[2]} is not finite")
        values.append((record[0], record[1], value, record[3]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_figures(text, names):
    """The named 'name = number' lines of a log, each printed once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise DatasheetError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"no {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def verdicts(runs, names):
    """Each configuration's verdict, from its report.json."""
    found = []
    for name in names:
        path = pathlib.Path(runs) / name / "report.json"
        try:
            verdict = json.loads(path.read_text())["verdict"]
        except (OSError, ValueError, KeyError) as error:
            raise DatasheetError(f"{path}: no verdict ({error})") from None
        found.append(f"{name} SIGNOFF {verdict}")
    return ", ".join(found)


def core_area(runs):
    """The drawn integrator's area in um2, from its configuration's report."""
    path = pathlib.Path(runs) / "lrc_integrator" / "report.json"
    try:
        area = float(json.loads(path.read_text())["figures"]["lrc_integrator.area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no area ({error})") from None
    return f"{area:,.0f} um2"


def number(value):
    """A figure to four significant digits, integers as integers."""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {number(row['min'])}")
    if "max" in row:
        parts.append(f"<= {number(row['max'])}")
    if not parts:
        raise DatasheetError(f"row {row['name']} has no limit")
    return ", ".join(parts)


def summarise(values, row_name):
    """Least, typical (tt) and greatest value of a row, and where each was taken."""
    mine = [(where, value) for name, where, value, _ in values if name == row_name]
    if not mine:
        raise DatasheetError(f"row {row_name} has no value")
    least = min(mine, key=lambda item: item[1])
    greatest = max(mine, key=lambda item: item[1])
    typical = next((value for where, value in mine if where == "tt"), None)
    return least, typical, greatest


def status(row, least, greatest):
    """Whether every value of a row lies within its limits."""
    met = ("min" not in row or least >= row["min"]) and ("max" not in row or greatest <= row["max"])
    return "met" if met else "missed"


def row_table(rows, values, names=None):
    """An RST list table of rows with their limits, least, typical and greatest values."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 32 11 9 9 9 6 7 17", "",
             "   * - Row", "     - Limit", "     - Least", "     - tt", "     - Greatest", "     - Unit",
             "     - Status", "     - Bench and source"]
    order = names if names is not None else list(dict.fromkeys(name for name, _, _, _ in values))
    for name in order:
        if name not in rows:
            raise DatasheetError(f"row {name} is in the run but in no configuration")
        row = rows[name]
        (least_where, least), typical, (greatest_where, greatest) = summarise(values, name)
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"bench {bench} has no source")
        about = row["about"] + (" (stretch)" if row.get("stretch") else "")
        spread = least != greatest
        lines += [f"   * - {about} ({name})",
                  f"     - {limit_text(row)}",
                  f"     - {number(least)}" + (f" ({least_where})" if spread else ""),
                  f"     - {number(typical) if typical is not None else ''}",
                  f"     - {number(greatest)}" + (f" ({greatest_where})" if spread else ""),
                  f"     - {row.get('unit', '')}",
                  f"     - {status(row, least, greatest)}",
                  f"     - {bench}, {SOURCES[bench]}"]
    return "\n".join(lines) + "\n"


def sample_ranges(cal_folder, corner="ss_cold"):
    """Least and greatest corner, ripple and code over a corner's mismatch samples."""
    logs = sorted(pathlib.Path(cal_folder).glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise DatasheetError(f"{cal_folder} holds no {corner} samples")
    samples = [read_figures(log.read_text(errors="replace"), ["code", "f3db_mhz", "ripple_db"]) for log in logs]
    ranges = {name: (min(sample[name] for sample in samples), max(sample[name] for sample in samples))
              for name in ("code", "f3db_mhz", "ripple_db")}
    return len(samples), ranges


def codes_text(least, greatest):
    if least == greatest:
        return f"Every sample found code {int(least)}"
    return f"Their codes range from {int(least)} to {int(greatest)}"


def corner_table(model_folder, cal_folder):
    """The model bench's figures at each corner beside the calibration's code, as an RST list table."""
    names = ["code", "target_code", "f3db_transistor_mhz", "f3db_model_mhz", "f3db_err_pct", "opamp_shift_pct",
             "a0_db", "gbw_mhz", "rspread", "cspread"]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code", "     - Calibration's code", "     - Target code", "     - Transistor corner (MHz)",
             "     - Model corner (MHz)", "     - Error (%)", "     - Op-amp shift (%)", "     - A0 (dB)",
             "     - GBW (MHz)",
             "     - R spread", "     - C spread"]
    for corner in CORNERS:
        log = pathlib.Path(model_folder) / corner / "command.log"
        try:
            figures = read_figures(log.read_text(errors="replace"), names)
        except OSError as error:
            raise DatasheetError(f"{log}: {error.strerror}") from None
        cal_log = pathlib.Path(cal_folder) / corner / "run.log"
        try:
            calibrated = read_figures(cal_log.read_text(errors="replace"), ["code"])["code"]
        except OSError as error:
            raise DatasheetError(f"{cal_log}: {error.strerror}") from None
        lines += [f"   * - {corner}", f"     - {int(figures['code'])}", f"     - {int(calibrated)}",
                  f"     - {figures['target_code']:.2f}",
                  f"     - {figures['f3db_transistor_mhz']:.3f}", f"     - {figures['f3db_model_mhz']:.3f}",
                  f"     - {figures['f3db_err_pct']:.2f}", f"     - {figures['opamp_shift_pct']:+.2f}",
                  f"     - {figures['a0_db']:.1f}",
                  f"     - {figures['gbw_mhz']:.1f}", f"     - {figures['rspread']:.3f}",
                  f"     - {figures['cspread']:.3f}"]
    return "\n".join(lines) + "\n"


def csv_table(path):
    """A CSV file as an RST list table."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(records) < 2:
        raise DatasheetError(f"{path} holds no rows")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in records:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {field}" for field in record[1:]]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def read_response(path):
    table = im3_post.read_columns(path, 2)
    return table[:, 0], table[:, 1]


def plot_response(cal_folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in CORNERS:
        frequency, gain = read_response(pathlib.Path(cal_folder) / corner / "response.txt")
        axis.semilogx(frequency / 1e6, gain - gain[0], label=corner)
    axis.set_xlim(0.01, 30)
    axis.set_ylim(-70, 3)
    axis.axhline(-3, color="grey", linewidth=0.5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Gain against DC (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_temperature(csv_path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(csv_path, newline="") as handle:
        records = [record for record in csv.DictReader(handle) if record["code"] != "failed"]
    if not records:
        raise DatasheetError(f"{csv_path} holds no finished run")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for process in sorted({record["process"] for record in records}):
        mine = [record for record in records if record["process"] == process]
        temps = [float(record["temp_c"]) for record in mine]
        upper.plot(temps, [float(record["f3db_model_mhz"]) for record in mine], "o-", label=f"{process}, model")
        upper.plot(temps, [float(record["f3db_transistor_mhz"]) for record in mine], "x--",
                   label=f"{process}, transistors")
        lower.plot(temps, [int(record["code"]) for record in mine], "o", drawstyle="steps-mid", label=process)
    for limit in (3.8, 4.2):
        upper.axhline(limit, color="grey", linewidth=0.5)
    upper.set_ylabel("Calibrated corner (MHz)")
    upper.legend(fontsize=7)
    upper.grid(True, linewidth=0.3)
    lower.set_ylabel("Code")
    lower.set_xlabel("Temperature (C)")
    lower.legend(fontsize=7)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_im3(im3_folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table = im3_post.read_columns(pathlib.Path(im3_folder) / "im3_wave.txt", 4)
    time, signal = table[:, 2], table[:, 3]
    start, stop = im3_post.WINDOW_S
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    samples = signal[inside]
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) * 2 / len(samples)
    frequency = np.arange(len(spectrum)) / (stop - start)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency / 1e6, 20 * np.log10(np.maximum(spectrum, 1e-12)), linewidth=0.8)
    axis.set_xlim(0, 40)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Output, differential (dBV peak)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Render
# ----------------------------------------------------------------------------

def render(template, fields):
    """The template with every @@name@@ replaced, failing on a name without a field."""
    missing = sorted(set(PLACEHOLDER.findall(template)) - set(fields))
    if missing:
        raise DatasheetError(f"the template's {', '.join(missing)} have no field")
    return PLACEHOLDER.sub(lambda match: fields[match.group(1)].rstrip("\n"), template)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet tables and plots from the runs")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff run outputs")
    parser.add_argument("--model", default="build/model", help="folder of the model runs")
    parser.add_argument("--run-name", required=True, help="the run that made the figures")
    parser.add_argument("--template", default="doc/datasheet.in.rst")
    parser.add_argument("--output", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc")
    args = parser.parse_args(argv)

    runs, model, plots = pathlib.Path(args.runs), pathlib.Path(args.model), pathlib.Path(args.plots)
    try:
        main_rows = read_rows("signoff/limner-rc.toml")
        main_values = read_values(runs / "limner-rc" / "spec" / "values.csv")
        crossed_rows = read_rows("signoff/limner-rc-crossed.toml")
        crossed_values = read_values(runs / "limner-rc-crossed" / "spec" / "values.csv")
        core_rows = read_rows("signoff/lrc_integrator.toml")
        core_values = read_values(runs / "lrc_integrator" / "spec" / "values.csv")
        count, ranges = sample_ranges(runs / "limner-rc" / "spec" / "cal")
        locked = [name for name in read_rows("signoff/limner-rc.limits.toml")]
        own = [name for name in dict.fromkeys(name for name, _, _, _ in main_values) if name not in locked]
        fields = {
            "run_name":      args.run_name,
            "verdicts":      verdicts(runs, ["limner-rc", "limner-rc-crossed", "lrc_integrator"]),
            "core_area":     core_area(runs),
            "rows_locked":   row_table(main_rows, main_values, [name for name in locked
                                                                if any(v[0] == name for v in main_values)]),
            "rows_own":      row_table(main_rows, main_values, own),
            "rows_crossed":  row_table(crossed_rows, crossed_values),
            "rows_core":     row_table(core_rows, core_values),
            "samples":       f"{count}",
            "sample_f3db":   f"{ranges['f3db_mhz'][0]:.3f} to {ranges['f3db_mhz'][1]:.3f} MHz",
            "sample_ripple": f"{ranges['ripple_db'][0]:.2f} to {ranges['ripple_db'][1]:.2f} dB",
            "sample_codes":  codes_text(*ranges["code"]),
            "model_corners": corner_table(runs / "limner-rc" / "spec" / "model", runs / "limner-rc" / "spec" / "cal"),
            "temperature":   csv_table(model / "temperature.csv"),
            "model_response": csv_table(model / "response.csv"),
            "model_im3":     csv_table(model / "im3.csv"),
            "temperature_summary": "\n".join(f"- {line}" for line in
                                             (model / "temperature.txt").read_text().splitlines()) + "\n",
        }
        missing_rows = [name for name in locked if not any(v[0] == name for v in main_values)]
        fields["rows_missing"] = ", ".join(missing_rows) if missing_rows else "none"
        template = pathlib.Path(args.template).read_text()
        text = render(template, fields)
        plots.mkdir(parents=True, exist_ok=True)
        plot_response(runs / "limner-rc" / "spec" / "cal", plots / "datasheet_response.png")
        plot_temperature(model / "temperature.csv", plots / "datasheet_temperature.png")
        plot_im3(runs / "limner-rc" / "spec" / "im3" / "tt", plots / "datasheet_im3.png")
    except (OSError, KeyError, im3_post.MeasureError, DatasheetError) as error:
        print(f"error: datasheet: {error}")
        return 1
    pathlib.Path(args.output).write_text(text)
    print(f"wrote {args.output} and its plots in {plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
