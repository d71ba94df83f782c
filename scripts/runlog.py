#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# runlog.py : operating-point check of an ngspice run log
# ----------------------------------------------------------------------------

import os
import sys

FALLBACK = "Transient op started"
SOLVED = ("gmin stepping completed", "source stepping completed", "No. of Data Rows")


class RunLogError(Exception):
    pass


def operating_point_fallbacks(text):
    """Lines of an ngspice log where an operating point fell back to a transient."""
    return [number for number, line in enumerate(text.splitlines(), 1) if FALLBACK in line]


def check_run_log(path):
    """Raise unless the log exists, shows a finished run, and no operating
    point fell back to ngspice's transient operating point."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise RunLogError(f"{path}: {error.strerror}") from None
    if not any(mark in text for mark in SOLVED):
        raise RunLogError(f"{path}: no finished analysis in the log")
    lines = operating_point_fallbacks(text)
    if lines:
        where = ", ".join(str(number) for number in lines)
        raise RunLogError(f"{path}: an operating point fell back to ngspice's transient operating point (line {where})")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("runlog: SIGNOFF_DIR is not set and no log was given", file=sys.stderr)
            return 1
        path = os.path.join(folder, "run.log")
    try:
        check_run_log(path)
    except RunLogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("op_fallbacks = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
