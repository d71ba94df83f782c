#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweeps.py : response and two-tone sweeps of the filter model
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import im3_post
import runlog

from im3_post import MeasureError

MODULE   = "lrc_filter_va"
SOURCE   = ROOT / "model" / "lrc_filter.va"
OSDI     = ROOT / "build" / "model" / "lrc_filter.osdi"
OUT      = ROOT / "build" / "model"

# instance parameters of the model and their defaults
PARAMETERS = {
    "code":     6,
    "a0":       1000,
    "gbw":      80e6,
    "rspread":  1.0,
    "cspread":  1.0,
    "vcm":      0.9,
    "rlead":    362.76,
    "vin_lin":  0.112,
    "vout_max": 1.44,
}

VDD        = 1.8
SWEEP      = "dec 1000 10k 100meg"
REFERENCE  = 10e3        # Hz, gain reference of the corner and the attenuation
RIPPLE_TO  = 3.2e6       # Hz
ATTEN_AT   = 8e6         # Hz
CODES      = range(16)
LEVELS_MV  = (25, 50, 100, 150, 200, 300, 400)
STEP       = "0.25n"
FLOOR_HZ   = np.arange(0.5e6, 20e6, 1e6)
MARGIN_DB  = 10          # least height of the 1 MHz product above the floor

# Two whole microseconds after four of settling. After two, the start-up
# transient of code 15 still stood 115 dB below the tones, within 10 dB of
# its product at 25 mV.
WINDOW_S   = (4e-6, 6e-6)

# At reltol 1e-6 ngspice stopped on a timestep too small with a0 = 1e4. The
# IM3 at 1e-5 agrees within 0.003 dB with a run at 1e-6 and half the step.
RELTOL     = 1e-5

# ngspice lines that void a run
FAULTS = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|.*simulation\(s\) aborted|.*timestep too small|"
                    r".*out of bounds|.*no such (vector|command)|warning from checkvalid|.*unable to open|"
                    r".*singular matrix|.*iteration limit reached|.*unknown parameter)")


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Model and runs
# ----------------------------------------------------------------------------

def compile_model(source, osdi):
    """Compile the Verilog-A source into an OSDI library with OpenVAF."""
    osdi = pathlib.Path(osdi)
    osdi.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise RunError(f"openvaf failed on {source}:\n{done.stdout}{done.stderr}")
    return osdi


def instance(parameters):
    """The model's instance and model cards between inp, inn, outp and outn."""
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise RunError(f"unknown model parameters: {', '.join(sorted(unknown))}")
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f"ndut   inp   inn   outp  outn  filter  {values}\n.model filter {MODULE}\n"


def run_deck(text, folder):
    """Run one deck with ngspice in folder, on one thread. Returns the log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    fault = FAULTS.search(log)
    if done.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {done.returncode}"
        raise RunError(f"{folder}: ngspice failed: {reason}")
    try:
        runlog.check_run_log(folder / "run.log")
    except runlog.RunLogError as error:
        raise RunError(str(error)) from None
    return log


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SOURCE_CARDS = f"""\
* mixer output, 1 kOhm each side
vcmsrc vcms  0     {VDD / 2:g}
vinp   srcp  tonep dc 0 ac 0.5      sin(0 {{tone/2}} 8meg)
vtonep tonep vcms  dc 0             sin(0 {{tone/2}} 15meg)
vinn   srcn  tonen dc 0 ac 0.5 180  sin(0 {{-tone/2}} 8meg)
vtonen tonen vcms  dc 0             sin(0 {{-tone/2}} 15meg)
rsrcp  srcp  inp   1k
rsrcn  srcn  inn   1k

* next stage
vcm    vcm   0     {{vcm}}
rlp    outp  vcm   10k
rln    outn  vcm   10k
clp    outp  vcm   1p
cln    outn  vcm   1p
"""


def response_deck(osdi, parameters):
    """AC deck that writes the complex response from the sources' EMF to the output."""
    return (f"lrc_filter_va differential response at code {parameters['code']:g}\n"
            f".param tone = 0\n.param vcm = {parameters['vcm']:.10g}\n\n"
            + SOURCE_CARDS + "\n" + instance(parameters) + f"""
.control
set num_threads=1
pre_osdi {osdi}
ac {SWEEP}
let response = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
wrdata response.txt response
.endc
.end
""")


def im3_deck(osdi, parameters, tone):
    """Two-tone deck at tone volts peak differential a tone, and the 1 MHz gain."""
    return (f"lrc_filter_va two tones of {tone * 1e3:g} mV at code {parameters['code']:g}\n"
            f".param tone = {tone:.10g}\n.param vcm = {parameters['vcm']:.10g}\n\n"
            + SOURCE_CARDS + "\n" + instance(parameters) + f"""
.control
set num_threads=1
pre_osdi {osdi}
ac lin 1 1meg 1meg
let gain_1mhz = abs(v(outp) - v(outn)) / abs(v(srcp) - v(srcn))
print gain_1mhz > im3_gain.txt

option reltol={RELTOL:g}
tran {STEP} {WINDOW_S[1]:g} 0 {STEP}
linearize srcp srcn outp outn
let vin  = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata im3_wave.txt vin vout
.endc
.end
""")


# ----------------------------------------------------------------------------
# Response measures
# ----------------------------------------------------------------------------

def gain_db(table):
    """Frequencies and gain in dB from wrdata columns of frequency, real and imaginary part."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 3:
        raise MeasureError("a response needs rows of frequency, real and imaginary part")
    freq = table[:, 0]
    magnitude = np.hypot(table[:, 1], table[:, 2])
    if not np.all(np.isfinite(table)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the response is not finite or its frequencies do not rise")
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero at some frequency")
    return freq, 20 * np.log10(magnitude)


def gain_at(freq, gain, at):
    """Gain at one frequency, interpolated on a log frequency axis."""
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz is outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), gain))


def corner_hz(freq, gain, reference=REFERENCE):
    """First frequency where the gain falls 3 dB below its value at reference."""
    target = gain_at(freq, gain, reference) - 3
    start = np.searchsorted(freq, reference)
    below = np.nonzero(gain[start:] < target)[0]
    if len(below) == 0 or start + below[0] == 0:
        raise MeasureError("the gain never falls 3 dB")
    i = start + below[0]
    span = (target - gain[i - 1]) / (gain[i] - gain[i - 1])
    return float(10 ** (math.log10(freq[i - 1]) + span * math.log10(freq[i] / freq[i - 1])))


def ripple_db(freq, gain, start=REFERENCE, stop=RIPPLE_TO):
    """Maximum minus minimum gain from start to stop."""
    inside = (freq >= start) & (freq <= stop)
    values = np.concatenate([gain[inside], [gain_at(freq, gain, start), gain_at(freq, gain, stop)]])
    return float(np.max(values) - np.min(values))


def attenuation_db(freq, gain, at=ATTEN_AT, reference=REFERENCE):
    """Gain at reference minus gain at at."""
    return gain_at(freq, gain, reference) - gain_at(freq, gain, at)


def notch_hz(freq, gain, above):
    """First local minimum of the gain above a frequency, refined on the power
    gain, which is quadratic in frequency near a transmission zero."""
    first = int(np.searchsorted(freq, above))
    for i in range(max(first, 1), len(freq) - 1):
        if gain[i] < gain[i - 1] and gain[i] <= gain[i + 1]:
            f = freq[i - 1:i + 2]
            power = 10 ** (gain[i - 1:i + 2] / 10)
            a, b, _ = np.polyfit(f - f[1], power, 2)
            shift = -b / (2 * a) if a > 0 else 0.0
            return float(f[1] + min(max(shift, f[0] - f[1]), f[2] - f[1]))
    raise MeasureError(f"no notch above {above:g} Hz")


def response_figures(table):
    """Corner, ripple, attenuation at 8 MHz and notch of one response."""
    freq, gain = gain_db(table)
    corner = corner_hz(freq, gain)
    return {
        "f3db_mhz":  corner / 1e6,
        "ripple_db": ripple_db(freq, gain),
        "atten8_db": attenuation_db(freq, gain),
        "notch_mhz": notch_hz(freq, gain, corner) / 1e6,
        "gain_db":   gain_at(freq, gain, REFERENCE),
    }


def worst(rows, key, largest):
    """The row with the largest (or smallest) value of key."""
    if not rows:
        raise MeasureError("no rows to judge")
    for row in rows:
        if not math.isfinite(row[key]):
            raise MeasureError(f"{key} is not finite")
    pick = max if largest else min
    return pick(rows, key=lambda row: row[key])


# ----------------------------------------------------------------------------
# Two-tone measure
# ----------------------------------------------------------------------------

def floor_amplitude(time, signal, window=WINDOW_S):
    """RMS amplitude of the bins at half a megahertz off every whole one,
    which no product of the 8 and 15 MHz tones reaches."""
    return float(np.sqrt(np.mean(np.square(im3_post.amplitudes(time, signal, window, FLOOR_HZ)))))


def im3_figures(folder):
    """Input-referred IM3 and simulation floor, in dB below the weaker tone,
    from a two-tone run's files."""
    folder = pathlib.Path(folder)
    gain = im3_post.read_value(folder / "im3_gain.txt", "gain_1mhz")
    table = im3_post.read_columns(folder / "im3_wave.txt", 4)
    time, source, output = table[:, 0], table[:, 1], table[:, 3]
    im3 = im3_post.im3_below_tones(time, source, output, gain, WINDOW_S)
    tone = min(im3_post.amplitudes(time, source, WINDOW_S, im3_post.TONES_HZ))
    floor = max(floor_amplitude(time, output) / gain, 1e-18)
    return im3, 20 * math.log10(tone / floor)


def im3_figure(folder):
    """IM3 and floor of a two-tone run, whose product must stand clear of the floor."""
    im3, floor = im3_figures(folder)
    if im3 > floor - MARGIN_DB:
        raise MeasureError(f"{folder}: the 1 MHz product ({im3:.1f} dB below the tones) is within "
                           f"{MARGIN_DB:g} dB of the simulation's floor ({floor:.1f} dB)")
    return im3, floor


def iip3_mv(tone_mv, im3_db):
    """Input third-order intercept, peak differential, of a weakly nonlinear product."""
    return tone_mv * 10 ** (im3_db / 40)


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def described(parameters):
    return " ".join(f"{name}={value:g}" for name, value in parameters.items() if name != "code")


def sweep_response(osdi, parameters, out):
    rows = []
    for code in CODES:
        one = dict(parameters, code=code)
        folder = out / "response" / f"code_{code:02d}"
        run_deck(response_deck(osdi, one), folder)
        figures = response_figures(im3_post.read_columns(folder / "response.txt", 3))
        rows.append({"code": code, **{name: round(value, 5) for name, value in figures.items()}})

    ripple = worst(rows, "ripple_db", largest=True)
    atten = worst(rows, "atten8_db", largest=False)
    lines = [f"lrc_filter_va response, {described(parameters)}", "",
             f"{'code':>4} {'f3db_mhz':>9} {'ripple_db':>9} {'atten8_db':>9} {'notch_mhz':>9} {'gain_db':>8}"]
    for row in rows:
        lines.append(f"{row['code']:>4} {row['f3db_mhz']:>9.4f} {row['ripple_db']:>9.3f} "
                     f"{row['atten8_db']:>9.2f} {row['notch_mhz']:>9.3f} {row['gain_db']:>8.3f}")
    lines += ["", f"worst ripple    {ripple['ripple_db']:.3f} dB at code {ripple['code']}",
              f"least atten8    {atten['atten8_db']:.2f} dB at code {atten['code']}"]
    write_csv(out / "response.csv", rows)
    return lines


def sweep_im3(osdi, parameters, out, levels_mv):
    rows = []
    for level in levels_mv:
        folder = out / "im3" / f"tone_{level:g}mv"
        run_deck(im3_deck(osdi, parameters, level / 1e3), folder)
        im3, floor = im3_figure(folder)
        rows.append({"tone_mv": level, "im3_db": round(im3, 3), "iip3_mv": round(iip3_mv(level, im3), 1),
                     "floor_db": round(floor, 1)})

    lines = [f"lrc_filter_va two tones at 8 and 15 MHz, code {parameters['code']:g}, {described(parameters)}", "",
             f"{'tone_mv':>7} {'im3_db':>8} {'iip3_mv':>8} {'floor_db':>8}"]
    for row in rows:
        lines.append(f"{row['tone_mv']:>7g} {row['im3_db']:>8.2f} {row['iip3_mv']:>8.1f} {row['floor_db']:>8.1f}")
    least = worst(rows, "im3_db", largest=False)
    lines += ["", f"least im3       {least['im3_db']:.2f} dB at {least['tone_mv']:g} mV"]
    write_csv(out / "im3.csv", rows)
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def levels(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of levels: {text}") from None
    if not values or any(not (math.isfinite(value) and value > 0) for value in values):
        raise argparse.ArgumentTypeError(f"levels must be positive: {text}")
    return values


def bench_parameters(path):
    """A0, GBW and the spreads that a model bench run printed."""
    import model_bench
    try:
        figures = model_bench.read_figures(pathlib.Path(path).read_text(errors="replace"),
                                           ["a0_db", "gbw_mhz", "rspread", "cspread"])
    except (OSError, model_bench.BenchError) as error:
        raise argparse.ArgumentTypeError(f"{path}: {error}") from None
    return {"a0": 10 ** (figures["a0_db"] / 20), "gbw": figures["gbw_mhz"] * 1e6,
            "rspread": figures["rspread"], "cspread": figures["cspread"]}


def arguments(argv):
    parser = argparse.ArgumentParser(description="Sweeps of the Verilog-A filter model")
    parser.add_argument("sweep", choices=["response", "im3"])
    parser.add_argument("--bench-log", type=bench_parameters, default={},
                        help="a model bench log whose A0, GBW and spreads replace the defaults")
    for name, value in PARAMETERS.items():
        if name != "code":
            parser.add_argument("--" + name.replace("_", "-"), dest=name, type=float, default=value)
    parser.add_argument("--code", type=float, default=PARAMETERS["code"], help="code of the im3 sweep")
    parser.add_argument("--levels", type=levels, default=list(LEVELS_MV), help="tone levels, mV peak differential")
    parser.add_argument("--osdi", type=pathlib.Path, default=OSDI)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    args = parser.parse_args(argv)
    given = {name for name in PARAMETERS if any(word.split("=")[0] == "--" + name.replace("_", "-") for word in argv)}
    for name, value in args.bench_log.items():
        if name not in given:
            setattr(args, name, value)
    return args


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    parameters = {name: getattr(args, name) for name in PARAMETERS}
    osdi = args.osdi.resolve()
    out = args.out.resolve()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if not osdi.is_file():
            raise RunError(f"{osdi} does not exist, so the model is not compiled")
        out.mkdir(parents=True, exist_ok=True)
        for suffix in (".csv", ".txt"):
            (out / (args.sweep + suffix)).unlink(missing_ok=True)
        if args.sweep == "response":
            lines = sweep_response(osdi, parameters, out)
        else:
            lines = sweep_im3(osdi, parameters, out, args.levels)
    except (OSError, RunError, MeasureError, runlog.RunLogError) as error:
        print(f"error: sweeps {args.sweep}: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime
    lines.append(f"ngspice cpu      {cpu:.1f} s")
    text = "\n".join(lines) + "\n"
    (out / f"{args.sweep}.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
