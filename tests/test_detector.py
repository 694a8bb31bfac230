# ==============================================================================
#  test_detector.py  --  detector calibration on known responses
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

from potter_upmix import detector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POWERS = [-18.0 + step for step in range(11)]
WIDE_POWERS = [-18.0 + step for step in range(15)]


def levels(response, powers=POWERS):
    return [(power, response(power)) for power in powers]


def square_law(power):
    return 2e-6 * 10 ** ((power + 13) / 10)


def write(path, rows, extra=""):
    text = "ngspice banner\n" + "".join(f"{detector.TAG} {p:.4f} {i:.6e}\n" for p, i in rows) + extra
    path.write_text(text)
    return str(path)


def run_command(path):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "potter_upmix.detector", path],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_square_law_reads_no_error():
    assert max(abs(e) for e in detector.errors_db(levels(square_law))) < 1e-9


def test_linear_detector_reads_half_the_power_slope():
    errors = detector.errors_db(levels(lambda p: 2e-6 * 10 ** ((p + 13) / 20)))
    assert errors[0] == pytest.approx(2.5, abs=1e-6)
    assert errors[-1] == pytest.approx(-2.5, abs=1e-6)


def test_factor_two_current_at_one_end_is_caught():
    rows = levels(square_law)
    rows[-1] = (rows[-1][0], rows[-1][1] * 2)
    assert max(abs(e) for e in detector.errors_db(rows)) == pytest.approx(3.01, abs=0.01)


@pytest.mark.parametrize("bad_index", [0, 10])
def test_worst_error_in_both_orders(bad_index, tmp_path):
    rows = levels(square_law)
    other = 10 - bad_index
    rows[bad_index] = (rows[bad_index][0], rows[bad_index][1] * 10 ** (1.5 / 10))
    rows[other] = (rows[other][0], rows[other][1] * 10 ** (-0.5 / 10))
    result = run_command(write(tmp_path / "run.log", rows))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "error_db = 1.500"


def test_calibration_uses_the_step_nearest_minus_13_dbm():
    rows = levels(square_law)
    rows[5] = (rows[5][0], rows[5][1] * 2)
    errors = detector.errors_db(rows)
    assert errors[5] == pytest.approx(0.0, abs=1e-9)
    assert errors[0] == pytest.approx(-3.01, abs=0.01)


def test_missing_file_fails(tmp_path):
    result = run_command(str(tmp_path / "absent.log"))
    assert result.returncode != 0 and result.stdout == ""


def test_no_levels_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ngspice banner\nno levels here\n")
    result = run_command(str(path))
    assert result.returncode != 0 and result.stdout == ""
    assert "0 levels" in result.stderr


def test_garbled_level_fails(tmp_path):
    result = run_command(write(tmp_path / "run.log", levels(square_law)[:-1], f"{detector.TAG} -8.0 oops\n"))
    assert result.returncode != 0 and result.stdout == ""


def test_short_range_fails(tmp_path):
    rows = [(p - 3, i) for p, i in levels(square_law)]
    result = run_command(write(tmp_path / "run.log", rows))
    assert result.returncode != 0 and result.stdout == ""


def test_negative_current_fails(tmp_path):
    rows = levels(square_law)
    rows[0] = (rows[0][0], -1e-7)
    result = run_command(write(tmp_path / "run.log", rows))
    assert result.returncode != 0 and result.stdout == ""


def test_wide_steps_give_both_figures(tmp_path):
    rows = levels(square_law, WIDE_POWERS)
    rows[-1] = (rows[-1][0], rows[-1][1] * 10 ** (-1.2 / 10))
    rows[12] = (rows[12][0], rows[12][1] * 10 ** (0.4 / 10))
    result = run_command(write(tmp_path / "run.log", rows))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["error_db = 0.000", "error_wide_db = 1.200"]


def test_wide_figure_calibrates_at_minus_13_dbm():
    rows = levels(square_law, WIDE_POWERS)
    rows[5] = (rows[5][0], rows[5][1] * 2)
    results = detector.figures(rows)
    assert results["error_db"] == pytest.approx(3.01, abs=0.01)
    assert results["error_wide_db"] == pytest.approx(3.01, abs=0.01)


def test_locked_steps_alone_give_no_wide_figure():
    assert set(detector.figures(levels(square_law))) == {"error_db"}


def test_wide_steps_that_stop_short_fail(tmp_path):
    rows = levels(square_law, WIDE_POWERS)[:-2]
    result = run_command(write(tmp_path / "run.log", rows))
    assert result.returncode != 0 and result.stdout == ""
    assert "13 levels, not 15" in result.stderr


def test_wide_steps_with_a_gap_fail(tmp_path):
    rows = levels(square_law, WIDE_POWERS)
    del rows[12]
    result = run_command(write(tmp_path / "run.log", rows))
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_wide_level_fails(tmp_path):
    rows = levels(square_law, WIDE_POWERS)[:-1]
    result = run_command(write(tmp_path / "run.log", rows, f"{detector.TAG} -4.0 1.2e-6 3\n"))
    assert result.returncode != 0 and result.stdout == ""
