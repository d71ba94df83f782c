#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py : Verilog-A filter against the transistor filter
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cosim_bench   # noqa: E402

MODEL        = ROOT / "model" / "lrc_filter.va"
DEVICES      = ROOT / "benches" / "model_devices.sp"
REPLICA      = ROOT / "benches" / "model_replica.sp"
FILTER       = ROOT / "benches" / "filter.sp"
MODEL_FILTER = ROOT / "benches" / "model_filter.sp"

# tt and 27 C values of the devices in benches/model_devices.sp, which the
# model's element values also hold
R1_NOMINAL_OHM = 14015.7
CU_NOMINAL_FF  = 237.62

CLOCK_PERIOD = 50e-9     # s, 20 MHz bench clock, one charge window

# op-amp of the model's run without the op-amp terms
IDEAL_A0  = 1e7
IDEAL_GBW = 1e13
CODES        = 15

SPICEINIT = cosim_bench.SPICEINIT

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAULTS = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|.*simulation\(s\) aborted|.*timestep too small|"
                    r".*no such (vector|command)|.*unable to open|.*singular matrix|.*iteration limit reached)")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def spread(measured, nominal):
    """The ratio of a device's value at the corner to its value at tt."""
    if not measured > 0 or not nominal > 0:
        raise BenchError(f"a spread needs two positive values, not {measured} and {nominal}")
    return measured / nominal


def charge_current(volts, amps):
    """The constant current that charges a capacitor over the ramp in the same time.

    The time to reach the last voltage is C times the integral of dV/I, so the
    equivalent current is the ramp's height over that integral.
    """
    if len(volts) != len(amps) or len(volts) < 2:
        raise BenchError("the ramp needs at least two points of voltage and current")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise BenchError("the ramp's voltages do not rise")
    if min(amps) <= 0:
        raise BenchError("the mirror current is not positive over the whole ramp")
    inverse = sum((v2 - v1) * (1 / i1 + 1 / i2) / 2
                  for v1, v2, i1, i2 in zip(volts, volts[1:], amps, amps[1:]))
    return (volts[-1] - volts[0]) / inverse


def trip_code(current, period, vth, c0, c15):
    """The unrounded replica code at which one window ends exactly at vth."""
    if not (current > 0 and period > 0 and vth > 0 and c15 > c0 > 0):
        raise BenchError("the replica's figures are not positive, or its bank does not grow with the code")
    target = current * period / vth
    return (target - c0) / ((c15 - c0) / CODES)


def search_code(trip):
    """The code that the search keeps, every bit kept while the bank is below its target."""
    return min(CODES, max(0, math.floor(trip)))


def target_code(trip):
    """The unrounded filter code, which the search rounds by truncating the trip code."""
    return trip - 0.5


def error_pct(model, transistor):
    """The magnitude of the model's relative error against the transistor filter."""
    if not model > 0 or not transistor > 0:
        raise BenchError(f"a corner frequency is not positive ({model}, {transistor})")
    return 100 * abs(model - transistor) / transistor


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def read_figures(text, names):
    """The named 'name = number' lines of a run, each printed once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return figures


def read_ramp(text):
    """Voltage and current columns of an ngspice wrdata file."""
    volts, amps = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"ramp line {number} has {len(words)} columns")
        try:
            volts.append(float(words[0]))
            amps.append(float(words[1]))
        except ValueError:
            raise BenchError(f"ramp line {number} is not numeric: {line.strip()}") from None
    return volts, amps


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def set_params(text, values):
    """The deck text with each named .param line given a new value."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^\.param\s+{name}\s*=.*$")
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"the deck has no single .param {name} line")
        text = pattern.sub(f".param {name} = {value}", text)
    return text


def compose(body_path, header, netlist, values=None):
    """A deck of the header, the product netlist, the kit cells it names and a bench body without its title."""
    netlist_text = pathlib.Path(netlist).read_text()
    lines = cosim_bench.inline(body_path).splitlines()
    body = "\n".join(lines[1:])
    if values:
        body = set_params(body, values)
    body = cosim_bench.drop_subckts(body, cosim_bench.subckt_names(netlist_text))
    wanted = set(re.findall(r"\bsky130_fd_sc_hd__\w+", body)) - cosim_bench.subckt_names(netlist_text + body)
    kit = ""
    if wanted:
        try:
            library = (pathlib.Path(os.environ["PDK_ROOT"]) / cosim_bench.KIT_CELLS).read_text()
        except KeyError:
            raise BenchError("PDK_ROOT is not set, so the kit cells cannot be found") from None
        kit = cosim_bench.kit_subckts(library, wanted)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", kit, body]) + "\n"


def simulate(folder, name, text):
    """Runs one deck in its own folder, and returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice ended with {status} on {name}, see {log}")
    fault = FAULTS.search(output)
    if fault:
        raise BenchError(f"{name}: {fault.group(0).strip()}, see {log}")
    return output


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def opamp(folder):
    """A0 in V/V and GBW in Hz of the op-amp in place on lrc_bias."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_bench.py"), "opamp", "benches/opamp.sp"],
                         cwd=ROOT, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "opamp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the op-amp bench ended with {run.returncode}, see {folder / 'opamp.log'}")
    figures = read_figures(run.stdout, ["a0_db", "gbw_mhz"])
    return 10 ** (figures["a0_db"] / 20), figures["gbw_mhz"] * 1e6


def devices(folder, header, netlist):
    figures = read_figures(simulate(folder, "devices", compose(DEVICES, header, netlist)), ["r1_ohm", "cu_ff"])
    return spread(figures["r1_ohm"], R1_NOMINAL_OHM), spread(figures["cu_ff"], CU_NOMINAL_FF)


def replica(folder, header, netlist):
    """The replica's unrounded trip code, and the figures behind it."""
    output = simulate(folder, "replica", compose(REPLICA, header, netlist))
    figures = read_figures(output, ["vth_v", "c0_ff", "c15_ff"])
    ramp = folder / "ramp.txt"
    if not ramp.exists():
        raise BenchError(f"the replica run wrote no {ramp}")
    current = charge_current(*read_ramp(ramp.read_text()))
    trip = trip_code(current, CLOCK_PERIOD, figures["vth_v"], figures["c0_ff"] * 1e-15, figures["c15_ff"] * 1e-15)
    return trip, current, figures


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "lrc_filter.osdi"
    run = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed on {MODEL}:\n{run.stdout}{run.stderr}")
    return osdi


def transistor_filter(folder, header, netlist, code):
    text = compose(FILTER, header, netlist, {"code": code})
    return read_figures(simulate(folder, "filter", text), ["f3db_mhz", "ripple_db", "atten8_db"])


def shift_pct(with_terms, without_terms):
    """The corner's shift from the op-amp terms, against the corner without them."""
    if not with_terms > 0 or not without_terms > 0:
        raise BenchError(f"a corner frequency is not positive ({with_terms}, {without_terms})")
    return 100 * (with_terms / without_terms - 1)


def model_filter(folder, header, osdi, code, a0, gbw, rspread, cspread, name="model"):
    values = {"code": code, "a0": f"{a0:.6g}", "gbw": f"{gbw:.6g}",
              "rspread": f"{rspread:.6f}", "cspread": f"{cspread:.6f}"}
    lines = cosim_bench.inline(MODEL_FILTER).splitlines()
    body = set_params("\n".join(lines[1:]), values)
    load = f".control\npre_osdi {osdi}\n.endc"
    text = "\n".join([lines[0], load, f".include {header}", body]) + "\n"
    return read_figures(simulate(folder, name, text), ["f3db_mhz", "ripple_db", "atten8_db"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: model_bench: {error.args[0]} is not set")
        return 1
    try:
        osdi = compile_model(folder / "model")
        a0, gbw = opamp(folder / "opamp")
        rspread, cspread = devices(folder / "devices", header, netlist)
        trip, current, replica_figures = replica(folder / "replica", header, netlist)
        code = search_code(trip)
        transistor = transistor_filter(folder / "filter", header, netlist, code)
        model = model_filter(folder / "model", header, osdi, code, a0, gbw, rspread, cspread)
        ideal = model_filter(folder / "model", header, osdi, code, IDEAL_A0, IDEAL_GBW, rspread, cspread, "ideal")
        error = error_pct(model["f3db_mhz"], transistor["f3db_mhz"])
        shift = shift_pct(model["f3db_mhz"], ideal["f3db_mhz"])
    except (OSError, BenchError, cosim_bench.BenchError) as failure:
        print(f"error: model_bench: {failure}")
        return 1

    printed = [
        ("a0_db",              f"{20 * math.log10(a0):.3f}"),
        ("gbw_mhz",            f"{gbw / 1e6:.3f}"),
        ("rspread",            f"{rspread:.5f}"),
        ("cspread",            f"{cspread:.5f}"),
        ("vth_v",              f"{replica_figures['vth_v']:.5f}"),
        ("charge_ua",          f"{current * 1e6:.4f}"),
        ("crep0_pf",           f"{replica_figures['c0_ff'] / 1e3:.5f}"),
        ("crep15_pf",          f"{replica_figures['c15_ff'] / 1e3:.5f}"),
        ("target_code",        f"{target_code(trip):.4f}"),
        ("code",               f"{code}"),
        ("f3db_model_mhz",     f"{model['f3db_mhz']:.5f}"),
        ("f3db_transistor_mhz", f"{transistor['f3db_mhz']:.5f}"),
        ("f3db_ideal_mhz",     f"{ideal['f3db_mhz']:.5f}"),
        ("opamp_shift_pct",    f"{shift:.4f}"),
        ("ripple_model_db",    f"{model['ripple_db']:.4f}"),
        ("ripple_transistor_db", f"{transistor['ripple_db']:.4f}"),
        ("atten8_model_db",    f"{model['atten8_db']:.3f}"),
        ("atten8_transistor_db", f"{transistor['atten8_db']:.3f}"),
        ("f3db_err_pct",       f"{error:.4f}"),
    ]
    for name, value in printed:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
