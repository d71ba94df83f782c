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
    assert sum(line.startswith("X") for line in lines) == 7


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
