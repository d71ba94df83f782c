# ----------------------------------------------------------------------------
# test_cosim_bench.py : deck assembly and figures of the cosim bench
# ----------------------------------------------------------------------------

import pathlib

import pytest

import cosim_bench

CASES = pathlib.Path(__file__).parent / "cases"


def test_figures_of_a_run():
    code, windows = cosim_bench.read_figures((CASES / "cosim_run.log").read_text())
    assert code == 6
    assert windows == pytest.approx([50.0123, 50.0124, 50.0123, 50.0125])


def test_code_difference_is_a_magnitude_in_both_orders():
    low = (5, [50.0, 50.0, 50.0, 50.0])
    high = (7, [50.0, 50.0, 50.0, 50.0])
    assert cosim_bench.compare(low, high) == (2, 0.0)
    assert cosim_bench.compare(high, low) == (2, 0.0)


def test_window_difference_is_the_largest_in_both_orders():
    early = (6, [50.00, 50.10, 49.97, 50.00])
    late = (6, [50.02, 50.00, 50.00, 50.00])
    assert cosim_bench.compare(early, late)[1] == pytest.approx(0.10)
    assert cosim_bench.compare(late, early)[1] == pytest.approx(0.10)


def test_missing_window_fails():
    text = (CASES / "cosim_run.log").read_text().replace("window3", "windowx")
    with pytest.raises(cosim_bench.BenchError, match="window3"):
        cosim_bench.read_figures(text)


def test_garbled_code_fails():
    text = (CASES / "cosim_run.log").read_text().replace("code = 6.0000000000e+00", "code = six")
    with pytest.raises(cosim_bench.BenchError):
        cosim_bench.read_figures(text)


def test_code_outside_four_bits_fails():
    text = (CASES / "cosim_run.log").read_text().replace("code = 6.0000000000e+00", "code = 16")
    with pytest.raises(cosim_bench.BenchError, match="4-bit"):
        cosim_bench.read_figures(text)


def test_drop_subckts_keeps_the_others():
    text = ".subckt a x y\nr1 x y 1k\n.ends a\n.subckt b x\nc1 x 0 1p\n.ends b\nv1 x 0 1"
    kept = cosim_bench.drop_subckts(text, {"a"})
    assert ".subckt a" not in kept
    assert ".subckt b x" in kept and "v1 x 0 1" in kept


def test_kit_cell_missing_from_the_library_fails():
    library = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    assert "inv_1" in cosim_bench.kit_subckts(library, {"sky130_fd_sc_hd__inv_1"})
    with pytest.raises(cosim_bench.BenchError, match="buf_2"):
        cosim_bench.kit_subckts(library, {"sky130_fd_sc_hd__buf_2"})


def test_inline_resolves_from_the_including_folder(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "leaf.sp").write_text("r1 a b 1k")
    (tmp_path / "top.sp").write_text("title\n.include sub/leaf.sp\n.end")
    assert cosim_bench.inline(tmp_path / "top.sp") == "title\nr1 a b 1k\n.end"
    with pytest.raises(cosim_bench.BenchError):
        cosim_bench.inline(tmp_path / "nothing.sp")
