# Trim search helpers

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).parent.parent / "benches" / "trim.py"
spec = importlib.util.spec_from_file_location("trim_bench", BENCH)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def family(code, temps):
    # Each code adds a PTAT step, and the middle code's curve bends near 45 C
    kelvin = temps + 273.15
    return 1.2 + 0.0025 * (code - 16) * kelvin / 300.15 - 4e-8 * (temps - 45) ** 2


def test_bits_follow_the_code():
    lines = trim.setting(1, 16, 1.8)
    assert lines == ["alter vrange dc=1.8", "alter vtrim4 dc=1.8", "alter vtrim3 dc=0", "alter vtrim2 dc=0",
                     "alter vtrim1 dc=0", "alter vtrim0 dc=0"]
    assert trim.setting(0, 5, 1.62)[0] == "alter vrange dc=0"
    assert trim.setting(0, 5, 1.62)[3:] == ["alter vtrim2 dc=1.62", "alter vtrim1 dc=0", "alter vtrim0 dc=1.62"]


def test_prediction_is_exact_for_a_ptat_family():
    temps = trim.TEMPS
    outputs = np.array([family(code, 27.0) for code in trim.CODES])
    predicted = trim.predicted_curves(family(16, temps), outputs)
    print("comparing every predicted code with the family")
    for code in trim.CODES:
        assert np.allclose(predicted[int(code)], family(code, temps), rtol=0, atol=1e-12)


def test_prediction_moves_the_flattest_code():
    # A step that is not PTAT must move the predicted TC, or the scale is lost
    temps = trim.TEMPS
    outputs = np.array([family(code, 27.0) for code in trim.CODES])
    predicted = trim.predicted_curves(family(16, temps), outputs)
    flat = trim.predicted_curves(family(16, temps), outputs * 0 + outputs[16])
    assert not np.allclose(predicted[0], flat[0])


def test_log_failures_names_the_point(tmp_path):
    (tmp_path / "points.log").write_text("trim point range 1 code 3\nNote: all good\n"
                                     "trim point range 1 code 4\nNote: Transient op started\n"
                                     "trim sweep range 0 code 17\nError: no such vector vout\n")
    failures = trim.log_failures(tmp_path, "points.log")
    assert len(failures) == 2
    assert failures[0].startswith("point range 1 code 4")
    assert failures[1].startswith("sweep range 0 code 17")


def test_missing_operating_points_fail(tmp_path):
    (tmp_path / trim.OPERATING_POINTS).write_text("".join(f" 1.0 {100 + code} 1.2\n" for code in range(32)))
    with pytest.raises(trim.SearchFailed, match="missing"):
        trim.read_operating_points(tmp_path)


def test_short_sweep_fails(tmp_path):
    (tmp_path / trim.sweep_file(1, 16)).write_text(" -40 1.2\n -35 1.2\n")
    with pytest.raises(trim.SearchFailed, match="temperatures"):
        trim.read_curve(tmp_path, 1, 16)


def test_the_low_range_follows_the_ratio_where_not_simulated(tmp_path):
    lines = [f" 1.0 {100 + code} {1.2 + 0.0025 * (code - 16)}\n" for code in range(32)]
    lines += [" 1.0 16 0.9003\n", " 1.0 20 0.9100\n"]
    (tmp_path / trim.OPERATING_POINTS).write_text("".join(lines))
    outputs, measured = trim.read_operating_points(tmp_path)
    print("checking the scaled 0.9 V outputs")
    assert measured == [16, 20]
    assert outputs[0][16] == pytest.approx(0.9003)
    assert outputs[0][20] == pytest.approx(0.9100)
    assert outputs[0][0] == pytest.approx((1.2 - 0.04) * 0.9003 / 1.2)
    assert outputs[0][31] == pytest.approx((1.2 + 0.0375) * 0.9003 / 1.2)


def test_a_missing_low_range_middle_code_fails(tmp_path):
    (tmp_path / trim.OPERATING_POINTS).write_text("".join(f" 1.0 {100 + code} 1.2\n" for code in range(32)))
    with pytest.raises(trim.SearchFailed, match="range 0 code 16"):
        trim.read_operating_points(tmp_path)


def test_start_nodesets_hold_the_tree_apart_and_move_the_emitters(tmp_path):
    (tmp_path / trim.START_POINT).write_text("vout = 1.2\nxtop.vbg = 1.22\nxtop.e1 = 0.75\nxtop.e8 = 0.70\n"
                                             "xtop.xres.sel0_1 = 0.85\nxtop.inn = 0.85\ntrim4 = 1.8\n"
                                             "m.xtop.xamp.xm1.msky130_fd_pr__nfet_01v8#body = 0\nvsupply#branch = -1e-4\n")
    rest, tree = trim.start_nodesets(tmp_path)
    print("start nodesets", rest, "tree", tree)
    assert sorted(rest) == ["vout", "xtop.e1", "xtop.e8", "xtop.vbg"]
    assert tree == ["xtop.xres.sel0_1", "xtop.inn"]
    cold = (trim.TEMPS[0] + 273.15) / 300.15
    assert rest["xtop.e1"] == pytest.approx(trim.BANDGAP_V - (trim.BANDGAP_V - 0.75) * cold)
    assert rest["xtop.e1"] > 0.75


def test_a_sweep_starts_from_its_own_tree(tmp_path):
    (tmp_path / trim.TREE_FILE.format(3)).write_text("xtop.xres.sel0_1 = 0.0\nxtop.inn = 0.83\nxtop.vbg = 1.2\n")
    found = trim.sweep_nodesets(tmp_path, {"xtop.vbg": 1.22}, ["xtop.xres.sel0_1", "xtop.inn"], 3)
    assert found == {"xtop.vbg": 1.22, "xtop.xres.sel0_1": 0.0, "xtop.inn": 0.83}
    (tmp_path / trim.TREE_FILE.format(4)).write_text("xtop.inn = 0.83\n")
    with pytest.raises(trim.SearchFailed, match="misses 1 tree nodes"):
        trim.sweep_nodesets(tmp_path, {}, ["xtop.xres.sel0_1", "xtop.inn"], 4)


def test_a_start_point_without_vbg_fails(tmp_path):
    (tmp_path / trim.START_POINT).write_text("vout = 1.2\n")
    with pytest.raises(trim.SearchFailed, match="vbg"):
        trim.start_nodesets(tmp_path)
