#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cosim_bench.py : one calibration with each view of lrc_search
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "cosim.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VIEWS = {
    "rtl":   ROOT / "cells" / "lrc_search_rtl.sp",
    "cells": ROOT / "build" / "lrc_search.sp",
}
TRIALS = 4

# ngspice drops trtol to 1 wherever XSPICE devices are present, and the RTL
# view needs no more. The kit flops of the other view lose edges without it.
VIEW_OPTIONS = {
    "rtl":   ".option xtrtol=7 sparse",
    "cells": ".option trtol=1 klu",
}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def subckt_names(text):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))


def drop_subckts(text, names):
    """The text without the .subckt blocks whose names are given."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in names:
            skipping = True
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise BenchError("a .subckt block has no .ends")
    return "\n".join(kept)


def inline(path, seen=()):
    """The text of a deck file with every .include resolved from its folder."""
    path = pathlib.Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match:
            lines.append(inline(path.parent / match.group(1).strip("\"'"), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def kit_subckts(library_text, wanted):
    """The .subckt blocks of the kit's cell library that are named in wanted."""
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", library_text):
        if match.group(1) in wanted:
            blocks[match.group(1)] = match.group(0)
    missing = sorted(set(wanted) - set(blocks))
    if missing:
        raise BenchError(f"the kit library lacks {', '.join(missing)}")
    return "\n".join(blocks[name] for name in sorted(blocks))


def compose(view, header, netlist, kit_library):
    """Deck text of one calibration with the given view of lrc_search."""
    netlist_text = pathlib.Path(netlist).read_text()
    own = subckt_names(netlist_text)
    body = inline(VIEWS[view]) + "\n" + inline(BODY)
    body = body.replace("$ROOT", str(ROOT))
    body = drop_subckts(body, own)
    defined = own | subckt_names(body)
    wanted = set(re.findall(r"\bsky130_fd_sc_hd__\w+", body)) - defined
    kit = kit_subckts(kit_library, wanted) if wanted else ""
    return "\n".join([
        f"limner-rc co-simulation, {view} view",
        f".include {header}",
        f".include {netlist}",
        VIEW_OPTIONS[view],
        kit,
        body,
    ]) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_figures(text):
    """code and the charge windows window1..4 from the printed lines of a run."""
    figures = {}
    for match in re.finditer(r"(?m)^\s*(code|window\d)\s*=\s*(\S+)\s*$", text):
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    wanted = ["code"] + [f"window{trial}" for trial in range(1, TRIALS + 1)]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise BenchError(f"code = {code} is no 4-bit code")
    windows = [figures[f"window{trial}"] for trial in range(1, TRIALS + 1)]
    if min(windows) <= 0:
        raise BenchError("a charge window is not positive")
    return int(code), windows


def compare(rtl, cells):
    """Absolute code difference, and the largest absolute window difference."""
    (code_rtl, windows_rtl), (code_cells, windows_cells) = rtl, cells
    code_delta = abs(code_rtl - code_cells)
    window_delta = max(abs(a - b) for a, b in zip(windows_rtl, windows_cells))
    return code_delta, window_delta


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_view(view, folder, header, netlist, kit_library):
    deck = folder / f"cosim_{view}.sp"
    deck.write_text(compose(view, header, netlist, kit_library))
    log = folder / f"cosim_{view}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice ended with {status} on the {view} view, see {log}")
    if "Transient op started" in text:
        raise BenchError(f"the {view} view's operating point fell back to a transient, see {log}")
    return read_figures(text)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        print(f"error: cosim_bench: {error.args[0]} is not set")
        return 1
    try:
        if not VIEWS["cells"].exists():
            raise BenchError(f"{VIEWS['cells']} is missing; run make first")
        kit_library = (pathlib.Path(kit_root) / KIT_CELLS).read_text()
        (folder / ".spiceinit").write_text(SPICEINIT)
        results = {view: run_view(view, folder, header, netlist, kit_library) for view in VIEWS}
        code_delta, window_delta = compare(results["rtl"], results["cells"])
    except (OSError, BenchError) as error:
        print(f"error: cosim_bench: {error}")
        return 1
    for view, (code, windows) in results.items():
        print(f"code_{view} = {code}")
        print(f"window_{view}_ns = {windows[0]:.4f}")
    print(f"code_delta = {code_delta}")
    print(f"window_delta_ns = {window_delta:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
