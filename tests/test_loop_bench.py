# ----------------------------------------------------------------------------
# test_loop_bench.py : probe places, operating-point check and least margin
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

import loop_bench
import loop_margin
import netlist_cut
from test_loop_margin import FREQUENCY, write_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def places():
    netlist = netlist_cut.read_circuit(CASES / "integrator_hier.sp")
    fixture = netlist_cut.read_circuit(CASES / "loop_fixture.sp", skip_title=True)
    return netlist, fixture, loop_bench.instances(fixture, netlist, "lrc_integrator")


# ----------------------------------------------------------------------------
# Places and names
# ----------------------------------------------------------------------------

def test_integrators_are_found_inside_the_fixture():
    _, _, chains = places()
    assert [loop_bench.path(chain) for chain in chains] == ["xdut.xint1", "xdut.xint2"]
    assert [loop_bench.position(chain) for chain in chains] == ["int1", "int2"]


def test_nets_are_named_from_the_top():
    _, _, chains = places()
    first, second = chains
    assert loop_bench.vector(first, "sump") == "xdut.s1p"
    assert loop_bench.vector(first, "cmc") == "xdut.xint1.cmc"
    assert loop_bench.vector(second, "outn") == "outn"
    assert loop_bench.vector(second, "vcm") == "vcm"


def test_deck_drives_each_probe_and_writes_each_loop():
    netlist, fixture, chains = places()
    cut, _ = netlist_cut.probed(netlist, "lrc_integrator", ["sump", "sumn"])
    text, loops = loop_bench.deck("dm", "header.spice", cut.text(), loop_bench.fixture_without(fixture, netlist), chains)
    assert [name for _, _, _, name in loops] == ["loop_dm_int1_code0", "loop_dm_int2_code0",
                                                 "loop_dm_int1_code15", "loop_dm_int2_code15"]
    assert text.count("\nac dec") == 8
    assert "alter v.xdut.xint2.vtian_sumn acphase = 180" in text
    assert "alter i.xdut.xint1.itian_sump acmag = 1" in text
    assert "let tv = -(v(xdut.s2p) - v(xdut.s2n))/(v(xdut.xint2.tian_sump) - v(xdut.xint2.tian_sumn))" in text
    assert text.count("wrdata loop_dm_") == 4


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def test_operating_point_within_limit():
    _, _, chains = places()
    values, worst = loop_bench.op_values("op_cm_int1 = 0.012\nop_cm_int2 = -0.031\n", chains, "dm")
    assert worst == pytest.approx(0.031)


def test_latched_integrator_fails():
    _, _, chains = places()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.op_values("op_cm_int1 = 0.012\nop_cm_int2 = -0.45\n", chains, "dm")


def test_missing_or_garbled_operating_point_fails():
    _, _, chains = places()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.op_values("op_cm_int1 = 0.012\n", chains, "dm")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.op_values("op_cm_int1 = 0.012\nop_cm_int2 = nothing\n", chains, "dm")


# ----------------------------------------------------------------------------
# Least margin over the loops
# ----------------------------------------------------------------------------

def write_loops(folder, margins):
    _, _, chains = places()
    loops = []
    for (position, margin), chain in zip(margins, chains):
        gain = (position / FREQUENCY) * np.exp(-1j * np.radians(180 - margin))
        name = f"loop_dm_{loop_bench.position(chain)}_code0"
        write_table(folder / f"{name}.txt", FREQUENCY, {"tv": gain, "ia": np.ones_like(gain), "av": gain})
        loops.append(("dm", chain, 0, name))
    return loops


@pytest.mark.parametrize("margins", [((120e6, 48.0), (180e6, 62.0)), ((120e6, 62.0), (180e6, 48.0))])
def test_least_margin_of_the_loops_in_either_order(tmp_path, margins):
    loops = write_loops(tmp_path, margins)
    lines, printed = loop_bench.figures("dm", str(tmp_path), loops, {}, 0.01)
    figures = dict(printed)
    assert float(figures["pm_deg"]) == pytest.approx(48.0, abs=0.01)
    assert float(figures["ugf_mhz"]) == pytest.approx(120.0, rel=1e-3)
    assert float(figures["pm_int1_code0"]) == pytest.approx(margins[0][1], abs=0.01)
    assert float(figures["pm_int2_code0"]) == pytest.approx(margins[1][1], abs=0.01)
    assert figures["returns"] == "0"


def test_missing_loop_file_fails(tmp_path):
    loops = write_loops(tmp_path, ((120e6, 48.0), (180e6, 62.0)))
    (tmp_path / f"{loops[1][3]}.txt").unlink()
    with pytest.raises(loop_margin.MarginError):
        loop_bench.figures("dm", str(tmp_path), loops, {}, 0.01)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop_bench.main(["loop_bench.py", "dm", str(CASES / "loop_fixture.sp")]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.run(str(tmp_path), "title\n.end\n")
