#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_reset.py : runs the reset test of lrc_cal
# ----------------------------------------------------------------------------

import pathlib
import sys

import logic_tb
from logic_tb import BenchError

ROOT    = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic/lrc_cal_reset_tb.sv", "rtl/lrc_search.sv", "rtl/lrc_cal.sv"]
BUILD   = "build/logic_reset"


def unknown_outputs(text):
    """The count of the bench's one closing line 'unknown_outputs = N'."""
    return logic_tb.closing_count(text, "unknown_outputs")


def run(root, sources, build):
    """Compiles and runs a bench under root, and returns its unknown outputs."""
    return unknown_outputs(logic_tb.simulate(root, sources, build))


def main():
    try:
        count = run(ROOT, SOURCES, BUILD)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
