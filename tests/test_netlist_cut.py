# ----------------------------------------------------------------------------
# test_netlist_cut.py : Tian probes cut into flat and hierarchical netlists
# ----------------------------------------------------------------------------

import pathlib

import pytest

import netlist_cut

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def lines_of(circuit, name):
    return [" ".join(netlist_cut.words(line)) for line in circuit.find(name).lines]


def gate(circuit, cell, device):
    for line in circuit.find(cell).lines:
        item = netlist_cut.element(line)
        if item and item.name.lower() == device.lower():
            return item.nodes[1]
    raise AssertionError(f"{device} not in {cell}")


# ----------------------------------------------------------------------------
# Flat, as extracted
# ----------------------------------------------------------------------------

def test_flat_differential_cut_moves_the_input_gates_only():
    circuit = netlist_cut.read_circuit(CASES / "integrator_flat.sp")
    cut, moved = netlist_cut.probed(circuit, "lrc_integrator", ["sump", "sumn"])
    assert moved == {"sump": ["X0", "X1"], "sumn": ["X2", "X3"]}
    assert [gate(cut, "lrc_integrator", name) for name in ("X0", "X1", "X2", "X3")] == \
        ["tian_sump", "tian_sump", "tian_sumn", "tian_sumn"]
    before = lines_of(circuit, "lrc_integrator")
    after = lines_of(cut, "lrc_integrator")
    changed = [line for line in after if line not in before]
    assert len(changed) == 4 + 4
    assert "vtian_sump tian_sump sump dc 0 ac 0" in after
    assert "itian_sump 0 tian_sump dc 0 ac 0" in after
    assert "C0 sump vss 4.1f" in after
    assert "X9 sump leadp vss sky130_fd_pr__res_high_po w=5.73 l=2.24" in after


def test_flat_common_mode_cut_spares_the_diode():
    circuit = netlist_cut.read_circuit(CASES / "integrator_flat.sp")
    cut, moved = netlist_cut.probed(circuit, "lrc_integrator", ["cmc"], spare_diodes=True)
    assert moved == {"cmc": ["X4", "X5"]}
    assert gate(cut, "lrc_integrator", "X6") == "cmc"
    assert gate(cut, "lrc_integrator", "X7") == "xcmfb_sense"
    assert "C1 cmc xamp_firstp 0.8f" in lines_of(cut, "lrc_integrator")


def test_flat_common_mode_cut_without_spare_takes_the_diode_too():
    circuit = netlist_cut.read_circuit(CASES / "integrator_flat.sp")
    _, moved = netlist_cut.probed(circuit, "lrc_integrator", ["cmc"])
    assert moved == {"cmc": ["X4", "X5", "X6"]}


def test_mosfet_lines_are_cut_too():
    circuit = netlist_cut.read_circuit(CASES / "integrator_flat.sp")
    cut, moved = netlist_cut.probed(circuit, "lrc_integrator", ["xamp_firstp"])
    assert moved == {"xamp_firstp": ["M8"]}
    assert gate(cut, "lrc_integrator", "M8") == "tian_xamp_firstp"


# ----------------------------------------------------------------------------
# Hierarchical, as the schematic
# ----------------------------------------------------------------------------

def test_hierarchical_cut_copies_the_amplifier():
    circuit = netlist_cut.read_circuit(CASES / "integrator_hier.sp")
    cut, moved = netlist_cut.probed(circuit, "lrc_integrator", ["sump", "sumn", "cmc"], spare_diodes=True)
    assert moved == {"sump": ["xamp.xm1"], "sumn": ["xamp.xm2"], "cmc": ["xamp.xm5", "xamp.xm6"]}
    instance = netlist_cut.element(cut.find("lrc_integrator").lines[0])
    copy = cut.find(instance.model)
    assert copy.name != "amp"
    assert instance.nodes[-3:] == ["tian_sump", "tian_sumn", "tian_cmc"]
    assert copy.ports[-3:] == ["tian_inp", "tian_inn", "tian_cmc"]
    assert [gate(cut, copy.name, name) for name in ("xm1", "xm2", "xm5", "xm6", "xm7")] == \
        ["tian_inp", "tian_inn", "tian_cmc", "tian_cmc", "casp"]
    assert "cwc cmc vss 3f" in lines_of(cut, copy.name)


def test_hierarchical_cut_leaves_the_original_and_its_other_users():
    circuit = netlist_cut.read_circuit(CASES / "integrator_hier.sp")
    cut, _ = netlist_cut.probed(circuit, "lrc_integrator", ["sump", "sumn"])
    assert lines_of(cut, "amp") == lines_of(circuit, "amp")
    assert lines_of(cut, "other") == lines_of(circuit, "other")
    assert lines_of(cut, "cmfb") == lines_of(circuit, "cmfb")
    assert gate(cut, "bank", "xsw") == "b"
    text = cut.text()
    assert text.count(".subckt amp ") == 1
    assert "xbankp sump outn b vdd vss bank scale=2" in text


def test_hierarchical_diode_in_a_subcircuit_is_spared():
    circuit = netlist_cut.read_circuit(CASES / "integrator_hier.sp")
    cut, moved = netlist_cut.probed(circuit, "lrc_integrator", ["cmc"], spare_diodes=True)
    assert not any(name.startswith("xcmfb") for name in moved["cmc"])
    xcmfb = netlist_cut.element(cut.find("lrc_integrator").lines[1])
    assert xcmfb.model == "cmfb"


def test_parameters_of_a_copied_subcircuit_are_kept(tmp_path):
    source = (CASES / "integrator_hier.sp").read_text()
    path = tmp_path / "bank_cut.sp"
    path.write_text(source)
    circuit = netlist_cut.read_circuit(path)
    cut, moved = netlist_cut.probed(circuit, "lrc_integrator", ["b"])
    assert moved == {"b": ["xbankp.xsw", "xbankn.xsw"]}
    line = cut.find("lrc_integrator").lines[2]
    assert line.endswith("scale=2")
    copy = cut.find(netlist_cut.element(line).model)
    assert copy.params == "scale=1"
    assert "w={20*scale}" in copy.lines[0]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist_cut.CutError):
        netlist_cut.read_circuit(tmp_path / "absent.sp")


def test_missing_cell_fails():
    circuit = netlist_cut.read_circuit(CASES / "integrator_hier.sp")
    with pytest.raises(netlist_cut.CutError):
        netlist_cut.probed(circuit, "nokit_integrator", ["sump"])


def test_net_without_gates_fails():
    circuit = netlist_cut.read_circuit(CASES / "integrator_flat.sp")
    with pytest.raises(netlist_cut.CutError):
        netlist_cut.probed(circuit, "lrc_integrator", ["leadp"])


def test_absent_net_fails():
    circuit = netlist_cut.read_circuit(CASES / "integrator_flat.sp")
    with pytest.raises(netlist_cut.CutError):
        netlist_cut.probed(circuit, "lrc_integrator", ["firstp"])


def test_garbled_netlists_fail(tmp_path):
    garbled = {
        "unclosed.sp": ".subckt lrc_integrator a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n",
        "nested.sp": ".subckt lrc_integrator a b\n.subckt inner c\n.ends\n.ends\n",
        "braces.sp": ".subckt lrc_integrator a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 w={1 l=1\n.ends\n",
        "ports.sp": ".subckt inner c d\n.ends\n.subckt lrc_integrator a b\nx1 a b a inner\n.ends\n",
    }
    for name, text in garbled.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(netlist_cut.CutError):
            circuit = netlist_cut.read_circuit(path)
            netlist_cut.probed(circuit, "lrc_integrator", ["a"])
