#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_bench.py : op-amp loop margins on the product's integrator netlist
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import loop_margin
import runlog
import netlist_cut

CELL      = "lrc_integrator"
OP_LIMIT  = 0.1        # V, output common mode off vcm that marks a latched integrator
IB_LEAST  = 0.3        # V, least op-amp bias pin voltage with the bias running
CODES     = (0, 15)

# cut nets, whether the diode on the net stays on the driving side, sweep
MODES = {
    "dm":    {"cuts": ["dm"],       "spare": False, "sweep": "dec 40 100k 10g", "codes": CODES},
    "cm":    {"cuts": ["cm"],       "spare": True,  "sweep": "dec 40 100k 10g", "codes": CODES},
    "opamp": {"cuts": ["dm", "cm"], "spare": True,  "sweep": "dec 40 1 10g",    "codes": (0,)},
}
CUT_NETS = {"dm": ["sump", "sumn"], "cm": ["cmc"]}

# ngspice lines that void a run
FAULTS = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|.*simulation\(s\) aborted|.*timestep too small|.*no such (vector|command)|"
                    r"warning from checkvalid|.*unable to open|too (few|many) parameters|.*singular matrix|.*iteration limit reached)")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Places of the integrators in the fixture
# ----------------------------------------------------------------------------

def instances(fixture, netlist, cell):
    """Each instance of cell reached from the fixture's top level, as a chain of (instance, nodes, subcircuit)."""
    found = []

    def walk(lines, chain):
        for line in lines:
            item = netlist_cut.element(line)
            if item is None or item.name[0].lower() != "x":
                continue
            if item.model.lower() == cell.lower():
                found.append(chain + [(item.name.lower(), item.nodes, netlist.find(cell))])
            elif fixture.find(item.model) and not netlist.find(item.model):
                inner = fixture.find(item.model)
                if len(inner.ports) != len(item.nodes):
                    raise BenchError(f"{item.name} gives {len(item.nodes)} nodes to {inner.name}, which has {len(inner.ports)} ports")
                walk(inner.lines, chain + [(item.name.lower(), item.nodes, inner)])

    walk(fixture.cards, [])
    if not found:
        raise BenchError(f"the fixture instantiates no {cell}")
    return found


def vector(chain, net):
    """The ngspice name of a net seen from inside the last instance of chain."""
    net = net.lower()
    for depth in range(len(chain) - 1, -1, -1):
        _, nodes, subcircuit = chain[depth]
        ports = [port.lower() for port in subcircuit.ports]
        if net not in ports:
            return ".".join([name for name, _, _ in chain[:depth + 1]] + [net])
        net = nodes[ports.index(net)].lower()
    return net


def path(chain):
    return ".".join(name for name, _, _ in chain)


def position(chain):
    return re.sub(r"^x", "", chain[-1][0])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def probe(chain, net):
    """Vectors and device names of the probe cut on net in the integrator at chain."""
    new = netlist_cut.probe_name(net)
    source = f"v.{path(chain)}.v{new}"
    return {"up": vector(chain, net), "down": f"{path(chain)}.{new}", "vsource": source,
            "isource": f"i.{path(chain)}.i{new}", "branch": f"{source}#branch"}


def loop_commands(kind, chain, sweep, name, plots):
    """Control lines for the two injections of one loop, writing name.txt. plots counts the AC plots."""
    nets = CUT_NETS[kind]
    probes = [probe(chain, net) for net in nets]
    lines = []

    # voltage injection, antiphase on the second net for the differential loop
    for index, one in enumerate(probes):
        lines.append(f"alter {one['vsource']} acmag = {1 / len(probes):g}")
        lines.append(f"alter {one['vsource']} acphase = {180 * index}")
    lines.append(f"ac {sweep}")
    plots.append(plots[-1] + 1 if plots else 1)
    voltage = f"ac{plots[-1]}"
    if kind == "dm":
        up = f"(v({probes[0]['up']}) - v({probes[1]['up']}))"
        down = f"(v({probes[0]['down']}) - v({probes[1]['down']}))"
        out = f"(v({vector(chain, 'outp')}) - v({vector(chain, 'outn')}))"
    else:
        up, down, out = f"v({probes[0]['up']})", f"v({probes[0]['down']})", ""
    lines.append(f"let tv = -{up}/{down}")
    if out:
        lines.append(f"let av = {out}/{down}")
    for one in probes:
        lines.append(f"alter {one['vsource']} acmag = 0")

    # current injection
    for index, one in enumerate(probes):
        lines.append(f"alter {one['isource']} acmag = 1")
        lines.append(f"alter {one['isource']} acphase = {180 * index}")
    lines.append(f"ac {sweep}")
    plots.append(plots[-1] + 1)
    if kind == "dm":
        lines.append(f"let ia = (i({probes[0]['vsource']}) - i({probes[1]['vsource']}))/2")
    else:
        lines.append(f"let ia = i({probes[0]['vsource']})")
    for one in probes:
        lines.append(f"alter {one['isource']} acmag = 0")
    lines.append(f"let tv = {voltage}.tv")
    columns = "tv ia"
    if out:
        lines.append(f"let av = {voltage}.av")
        columns += " av"
    lines.append(f"wrdata {name}.txt {columns}")
    return lines


def deck(mode, header, netlist_text, fixture_text, chains):
    """The deck, its loops as (kind, chain, code, file name), and the operating-point values it prints."""
    settings = MODES[mode]
    saves, body, plots, loops, checks = [], [], [], [], []
    for chain in chains:
        for kind in settings["cuts"]:
            for net in CUT_NETS[kind]:
                one = probe(chain, net)
                saves += [f"v({one['up']})", f"v({one['down']})", one["branch"]]
        saves += [f"v({vector(chain, port)})" for port in ("outp", "outn", "vcm", "ib")]
    if mode == "opamp":
        saves.append("vdd#branch")

    # every code gets its own checked operating point, which its AC runs repeat
    for code in settings["codes"]:
        body += [f"alter vcode dc = {'$&vdd_level' if code else 0}", "op"]
        for chain in chains:
            outp, outn, vcm, ib = (vector(chain, port) for port in ("outp", "outn", "vcm", "ib"))
            tag = f"{position(chain)}_code{code}"
            body += [f"let op_value = (v({outp}) + v({outn}))/2 - v({vcm})", f'echo "op_cm_{tag} = $&op_value"',
                     f"let op_value = v({ib})", f'echo "op_ib_{tag} = $&op_value"']
            checks += [(f"op_cm_{tag}", "cm"), (f"op_ib_{tag}", "ib")]
        if mode == "opamp":
            body += ["let op_value = -i(vdd)", f'echo "op_idd_code{code} = $&op_value"']
            checks.append((f"op_idd_code{code}", "idd"))
        for chain in chains:
            for kind in settings["cuts"]:
                name = f"loop_{kind}_{position(chain)}_code{code}"
                body += loop_commands(kind, chain, settings["sweep"], name, plots)
                loops.append((kind, chain, code, name))

    text = [f"{CELL} loop bench: {mode} loops with Tian probes on the product netlist",
            f'.include "{header}"', netlist_text, fixture_text, ".csparam vdd_level = {vdd}",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(dict.fromkeys(saves)), *body, ".endc", ".end"]
    return "\n".join(text) + "\n", loops, checks


def fixture_without(fixture, netlist):
    """The fixture's cards and its own subcircuits, less any that the product netlist defines."""
    kept = [key for key in fixture.order if key not in netlist.subcircuits]
    text = [netlist_cut.subcircuit_text(fixture.subcircuits[key]) for key in kept]
    return "\n".join(text + fixture.cards)


# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

def run(folder, text):
    """The ngspice log of the deck, which must show no transient fallback of an operating point."""
    deck_path, log_path = os.path.join(folder, "loops.sp"), os.path.join(folder, "loops.log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    for name in os.listdir(folder):
        if name.startswith("loop_") and name.endswith(".txt"):
            os.remove(os.path.join(folder, name))
    # Line buffering keeps a message on stderr from landing inside a printed number.
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error.strerror}") from None
    with open(log_path, errors="replace") as handle:
        log_text = handle.read()
    faults = [match.group(0).strip() for match in FAULTS.finditer(log_text)]
    if done.returncode != 0 or faults:
        raise BenchError(f"ngspice exited with {done.returncode}: {faults[0] if faults else 'no message'}; see {log_path}")
    fallbacks = runlog.operating_point_fallbacks(log_text)
    if fallbacks:
        raise BenchError(f"an operating point fell back to ngspice's transient operating point "
                         f"(line {fallbacks[0]} of {log_path})")
    return log_text, 0


def op_values(log_text, checks):
    """The printed operating-point values, checked against a latched integrator and an unbiased op-amp."""
    found = dict(re.findall(r"(?m)^(op_\w+) = (\S+)\s*$", log_text))
    values = {}
    for name, kind in checks:
        if name not in found:
            raise BenchError(f"the operating point printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} is not a number") from None
        if kind == "cm" and abs(values[name]) > OP_LIMIT:
            raise BenchError(f"{name}: an integrator's output common mode sits {values[name]:.3f} V off vcm")
        if kind == "ib" and values[name] < IB_LEAST:
            raise BenchError(f"{name}: the op-amp's bias pin sits at {values[name]:.3f} V, so its bias is off")
    worst = max(abs(values[name]) for name, kind in checks if kind == "cm")
    return values, worst


def figures(mode, folder, loops, values, worst, fallbacks=0):
    printed, lines, results = [], [], []
    for kind, chain, code, name in loops:
        columns = ["tv", "ia"] + ["av"] * (kind == "dm")
        frequency, vectors = loop_margin.read_table(os.path.join(folder, f"{name}.txt"), columns)
        loop = loop_margin.analyse(frequency, loop_margin.tian(vectors["tv"], vectors["ia"]))
        lines += loop_margin.describe(f"{kind} loop of {position(chain)} at code {code}", loop)
        results.append((kind, chain, code, loop, vectors.get("av")))

    if mode == "opamp":
        for kind, _, _, loop, gain in results:
            if kind == "dm":
                printed += [("a0_db", f"{20 * math.log10(abs(gain[0])):.3f}"), ("gbw_mhz", f"{loop.ugf / 1e6:.4f}"),
                            ("pm_deg", f"{loop.margin_deg:.3f}"), ("dm_returns", f"{loop.returns}")]
            else:
                printed += [("cm_ugf_mhz", f"{loop.ugf / 1e6:.4f}"), ("cm_pm_deg", f"{loop.margin_deg:.3f}"),
                            ("cm_returns", f"{loop.returns}")]
        printed.append(("idd_ma", f"{values['op_idd_code0'] * 1e3:.4f}"))
    else:
        for kind, chain, code, loop, _ in results:
            tag = f"{position(chain)}_code{code}"
            printed += [(f"pm_{tag}", f"{loop.margin_deg:.3f}"), (f"ugf_mhz_{tag}", f"{loop.ugf / 1e6:.4f}"),
                        (f"returns_{tag}", f"{loop.returns}")]
        least = min(results, key=lambda result: result[3].margin_deg)
        printed = [("pm_deg", f"{least[3].margin_deg:.3f}"),
                   ("ugf_mhz", f"{min(result[3].ugf for result in results) / 1e6:.4f}"),
                   ("returns", f"{sum(result[3].returns for result in results)}")] + printed
        lines.append(f"least margin in the {mode} loop of {position(least[1])} at code {least[2]}")
    if fallbacks:
        lines.append(f"{fallbacks} operating points converged only by the transient fallback; "
                     "each code's was checked for its output common mode and bias")
    printed += [("op_cm_mv", f"{worst * 1e3:.3f}"), ("op_fallbacks", f"{fallbacks}")]
    return lines, printed


def main(argv):
    if len(argv) != 3 or argv[1] not in MODES:
        print(f"usage: loop_bench.py {'|'.join(MODES)} FIXTURE")
        return 2
    mode, fixture_path = argv[1], argv[2]
    try:
        try:
            netlist_path, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        settings = MODES[mode]
        netlist = netlist_cut.read_circuit(netlist_path)
        nets = [net for kind in settings["cuts"] for net in CUT_NETS[kind]]
        cut, moved = netlist_cut.probed(netlist, CELL, nets, settings["spare"])
        fixture = netlist_cut.read_circuit(fixture_path, skip_title=True)
        chains = instances(fixture, netlist, CELL)
        text, loops, checks = deck(mode, header, cut.text(), fixture_without(fixture, netlist), chains)
        for net, devices in moved.items():
            print(f"cut on {net}: the gates of {', '.join(devices)}")
        log_text, fallbacks = run(folder, text)
        values, worst = op_values(log_text, checks)
        lines, printed = figures(mode, folder, loops, values, worst, fallbacks)
    except (BenchError, netlist_cut.CutError, loop_margin.MarginError) as error:
        print(f"error: loop_bench: {error}")
        return 1
    for line in lines:
        print(line)
    for name, value in printed:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
