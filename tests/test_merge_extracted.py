# ----------------------------------------------------------------------------
# test_merge_extracted.py : merging of parallel fingers and MIM units
# ----------------------------------------------------------------------------

import pathlib

import pytest

import merge_extracted

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def text():
    return (CASES / "extracted_small.spice").read_text()


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            name, nodes, model, values = merge_extracted.parse(line)
            found[name] = (nodes, model, values)
    return found


def merged(text):
    head, body, tail = merge_extracted.read(text)
    return devices(merge_extracted.merge(body)), merge_extracted.merge(body)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_parallel_fingers_add_width_and_count(text):
    found, _ = merged(text)
    nodes, model, values = found["X0"]
    assert (nodes, model) == (["a", "g", "b", "vss"], "sky130_fd_pr__nfet_01v8")
    assert float(values["w"]) == 30
    assert values["nf"] == "3"
    assert "X1" not in found and "X2" not in found


def test_reversed_finger_adds_its_junctions_to_the_right_side(text):
    values = merged(text)[0]["X0"][2]
    # X1 has its drain on b, so its as and ps belong to the merged drain on a
    assert float(values["ad"]) == 1 + 5 + 7
    assert float(values["as"]) == 2 + 3 + 11
    assert float(values["pd"]) == 4 + 12 + 16
    assert float(values["ps"]) == 6 + 8 + 20


def test_other_width_and_model_stay_apart(text):
    found, _ = merged(text)
    assert float(found["X3"][2]["w"]) == 4 and found["X3"][2]["nf"] == "1"
    assert found["X4"][1] == "sky130_fd_pr__nfet_01v8_lvt" and float(found["X4"][2]["w"]) == 10


def test_mim_units_multiply_by_plate_order(text):
    found, _ = merged(text)
    assert found["X5"][0] == ["a", "b"] and found["X5"][2]["m"] == "2"
    assert found["X6"][0] == ["b", "a"] and found["X6"][2]["m"] == "1"


def test_resistors_and_wires_are_kept(text):
    found, lines = merged(text)
    assert "X8" in found and "X9" in found
    assert "Cw0 a vss 1.5e-15" in lines and "Cw1 a b 2e-16" in lines


def test_order_of_fingers_does_not_change_the_sums(text):
    head, body, tail = merge_extracted.read(text)
    reordered = [body[2], body[1], body[0]] + body[3:]
    first = devices(merge_extracted.merge(body))["X0"][2]
    second = devices(merge_extracted.merge(reordered))["X2"][2]
    assert float(first["w"]) == float(second["w"]) == 30
    assert float(first["ad"]) + float(first["as"]) == float(second["ad"]) + float(second["as"])


def test_written_file_keeps_the_subcircuit(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_extracted.main([str(CASES / "extracted_small.spice"), "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[2] == ".subckt lrc_small a b g vss" and lines[-1] == ".ends lrc_small"
    # three fingers, two other transistors, the MIM units, and X8 and X9 joined
    assert sum(line.startswith("X") for line in lines) == 6
    assert "X8 a b vss sky130_fd_pr__res_high_po_0p35 l=30" in lines


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert merge_extracted.main([str(tmp_path / "none.spice"), "--output", str(tmp_path / "out.spice")]) == 1


def test_two_subcircuits_fail(text, tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(text + text)
    assert merge_extracted.main([str(path), "--output", str(tmp_path / "out.spice")]) == 1


def test_garbled_size_fails(text, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace("w=10 l=0.5\nX1", "w=1O l=0.5\nX1"))
    assert merge_extracted.main([str(path), "--output", str(tmp_path / "out.spice")]) == 1


def test_transistor_without_body_fails(text, tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(text.replace("X3 a g b vss", "X3 a g b"))
    assert merge_extracted.main([str(path), "--output", str(tmp_path / "out.spice")]) == 1


# ----------------------------------------------------------------------------
# Reduction for simulation
# ----------------------------------------------------------------------------

def test_shorted_dummy_goes_and_a_mos_capacitor_stays():
    body = ["X0 a a a vss sky130_fd_pr__nfet_01v8 w=1 l=1",
            "X1 a g a vss sky130_fd_pr__nfet_01v8 w=1 l=1"]
    assert merge_extracted.drop_shorted(body) == body[1:]


def test_series_segments_join_and_split_their_capacitance():
    body = ["X8 a net_1 vss sky130_fd_pr__res_high_po_0p35 l=15",
            "X9 net_1 b vss sky130_fd_pr__res_high_po_0p35 l=20",
            "Cw5 net_1 vss 4e-15",
            "Cw6 c net_1 2e-15"]
    lines = merge_extracted.merge_series(body, {"a", "b", "c", "vss"})
    resistors = [line for line in lines if line.startswith("X")]
    assert resistors == ["X8 a b vss sky130_fd_pr__res_high_po_0p35 l=35"]
    caps = sorted(line.split() for line in lines if line.startswith("C"))
    assert caps == [["Cw5_a", "a", "vss", "2e-15"], ["Cw5_b", "b", "vss", "2e-15"],
                    ["Cw6_a", "a", "c", "1e-15"], ["Cw6_b", "b", "c", "1e-15"]]


def test_series_merge_stops_at_a_port_and_at_a_third_device():
    body = ["X8 a p vss sky130_fd_pr__res_high_po_0p35 l=15",
            "X9 p b vss sky130_fd_pr__res_high_po_0p35 l=15"]
    assert merge_extracted.merge_series(body, {"a", "b", "p"}) == body
    tapped = body + ["X10 p g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"]
    assert merge_extracted.merge_series(tapped, {"a", "b"}) == tapped


def test_series_merge_keeps_other_widths_apart():
    body = ["X8 a n vss sky130_fd_pr__res_high_po_0p35 l=15",
            "X9 n b vss sky130_fd_pr__res_high_po_1p41 l=15"]
    assert merge_extracted.merge_series(body, {"a", "b"}) == body


def test_small_coupling_goes_to_ground_at_both_ends():
    body = ["Cw0 a b 2e-16", "Cw1 a b 6e-15", "Cw2 a vss 1e-15", "Cw3 c b 3e-16"]
    lines = merge_extracted.ground_coupling(body, 5e-15)
    assert lines[:2] == ["Cw1 a b 6e-15", "Cw2 a vss 1e-15"]
    grounded = {line.split()[1]: float(line.split()[3]) for line in lines[2:]}
    assert grounded == pytest.approx({"a": 2e-16, "b": 5e-16, "c": 3e-16})


def test_garbled_capacitor_fails():
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.ground_coupling(["Cw0 a b"], 5e-15)
