#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_tb.py : runs the self-checking testbench of lrc_cal
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic/lrc_cal_tb.sv", "rtl/lrc_search.sv", "rtl/lrc_cal.sv"]
BUILD   = "build/logic_tb"

# The bench ends itself by its own watchdog, so this only guards a hung vvp.
TIMEOUT_S = 300


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Closing line
# ----------------------------------------------------------------------------

def closing_count(text, name):
    """The count of the bench's one closing line 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    closing = [line for line in lines if line.startswith(name)]
    if not closing:
        raise BenchError(f"the bench printed no '{name} = N' line, so it did not finish")
    if len(closing) > 1:
        raise BenchError(f"the bench printed {len(closing)} closing lines")
    found = re.fullmatch(re.escape(name) + r" = (\d+)", closing[0])
    if not found:
        raise BenchError(f"garbled closing line: {closing[0]}")
    if lines[-1] != closing[0]:
        raise BenchError(f"output goes on after the closing line: {lines[-1]}")
    return int(found.group(1))


def failures(text):
    """The count of the bench's one closing line 'failures = N'."""
    return closing_count(text, "failures")


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def simulate(root, sources, build):
    """Compiles and runs a bench under root, and returns what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    build = root / build
    build.mkdir(parents=True, exist_ok=True)
    image = build / "bench.vvp"
    if image.exists():
        image.unlink()

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + sources,
        cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (build / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    try:
        simulated = subprocess.run(
            ["vvp", "-n", str(image)],
            cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish within {TIMEOUT_S} s") from None
    (build / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")

    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return simulated.stdout


def run(root, sources, build):
    """Compiles and runs a bench under root, and returns its failure count."""
    return failures(simulate(root, sources, build))


def main():
    try:
        count = run(ROOT, SOURCES, BUILD)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
