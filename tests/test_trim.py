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
    # Slope falls through zero near code 19 and the output rises with code
    slope = 40e-6 * (code - 19) / 19 - 2e-6 * ((code - 19) / 19) ** 2
    return 1.2 * (1 + 0.002 * (code - 16) + slope * (temps - 27) - 4e-8 * (temps - 45) ** 2)


def test_bits_follow_the_code():
    lines = trim.setting(1, 16, 1.8)
    assert lines == ["alter vrange dc=1.8", "alter vtrim4 dc=1.8", "alter vtrim3 dc=0", "alter vtrim2 dc=0",
                     "alter vtrim1 dc=0", "alter vtrim0 dc=0"]
    assert trim.setting(0, 5, 1.62)[0] == "alter vrange dc=0"
    assert trim.setting(0, 5, 1.62)[3:] == ["alter vtrim2 dc=1.62", "alter vtrim1 dc=0", "alter vtrim0 dc=1.62"]


def test_prediction_is_exact_for_a_quadratic_family():
    temps = trim.COARSE_TEMPS
    sampled = {code: family(code, temps) for code in trim.SAMPLED_CODES}
    predicted = trim.predicted_curves(sampled)
    for code in trim.CODES:
        assert np.allclose(predicted[int(code)], family(code, temps), rtol=0, atol=1e-12)


def test_log_failures_names_the_point(tmp_path):
    (tmp_path / trim.LOG).write_text("trim point range 1 code 3\nNote: all good\n"
                                     "trim point range 1 code 4\nNote: Transient op started\n"
                                     "trim sweep range 0 code 17\nError: no such vector vout\n")
    failures = trim.log_failures(tmp_path)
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
