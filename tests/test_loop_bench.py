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
    text, loops, checks = loop_bench.deck("dm", "header.spice", cut.text(), loop_bench.fixture_without(fixture, netlist), chains)
    assert [name for _, _, _, name in loops] == ["loop_dm_int1_code0", "loop_dm_int2_code0",
                                                 "loop_dm_int1_code15", "loop_dm_int2_code15"]
    assert text.count("\nac dec") == 8
    assert "alter v.xdut.xint2.vtian_sumn acphase = 180" in text
    assert "alter i.xdut.xint1.itian_sump acmag = 1" in text
    assert "let tv = -(v(xdut.s2p) - v(xdut.s2n))/(v(xdut.xint2.tian_sump) - v(xdut.xint2.tian_sumn))" in text
    assert text.count("wrdata loop_dm_") == 4
    assert text.count("\nop\n") == 2
    assert ("op_cm_int2_code15", "cm") in checks
    assert ("op_ib_int1_code0", "ib") in checks


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

CHECKS = [("op_cm_int1_code0", "cm"), ("op_ib_int1_code0", "ib"), ("op_cm_int2_code0", "cm"), ("op_ib_int2_code0", "ib")]


def op_log(cm1=0.012, cm2=-0.031, ib1=0.70, ib2=0.69):
    return f"op_cm_int1_code0 = {cm1}\nop_ib_int1_code0 = {ib1}\nop_cm_int2_code0 = {cm2}\nop_ib_int2_code0 = {ib2}\n"


def test_operating_point_within_limits():
    values, worst = loop_bench.op_values(op_log(), CHECKS)
    assert worst == pytest.approx(0.031)
    assert values["op_ib_int2_code0"] == pytest.approx(0.69)


@pytest.mark.parametrize("log", [op_log(cm2=-0.45), op_log(cm1=0.2), op_log(ib1=0.01), op_log(ib2=0.05)])
def test_latched_or_unbiased_integrator_fails(log):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.op_values(log, CHECKS)


def test_missing_or_garbled_operating_point_fails():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.op_values(op_log().replace("op_ib_int2_code0", "op_ib_int3_code0"), CHECKS)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.op_values(op_log(cm2="nothing"), CHECKS)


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


def test_opamp_figures_name_each_loop(tmp_path):
    _, _, chains = places()
    dm = (130e6 / FREQUENCY) * np.exp(-1j * np.radians(115))
    cm = (15e6 / FREQUENCY) * np.exp(-1j * np.radians(117))
    gain = 2000 * np.ones_like(dm)
    write_table(tmp_path / "loop_dm_int1_code0.txt", FREQUENCY, {"tv": dm, "ia": np.ones_like(dm), "av": gain})
    write_table(tmp_path / "loop_cm_int1_code0.txt", FREQUENCY, {"tv": cm, "ia": np.ones_like(cm)})
    loops = [("dm", chains[0], 0, "loop_dm_int1_code0"), ("cm", chains[0], 0, "loop_cm_int1_code0")]
    _, printed = loop_bench.figures("opamp", str(tmp_path), loops, {"op_idd_code0": 6.5e-4}, 0.01)
    figures = dict(printed)
    assert float(figures["a0_db"]) == pytest.approx(66.02, abs=0.01)
    assert float(figures["gbw_mhz"]) == pytest.approx(130.0, rel=1e-3)
    assert float(figures["pm_deg"]) == pytest.approx(65.0, abs=0.01)
    assert float(figures["cm_ugf_mhz"]) == pytest.approx(15.0, rel=1e-3)
    assert float(figures["cm_pm_deg"]) == pytest.approx(63.0, abs=0.01)
    assert float(figures["idd_ma"]) == pytest.approx(0.65)
