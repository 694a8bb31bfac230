# ==============================================================================
#  test_quadrature.py  --  IF sideband measurement on synthetic X and Y
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from synthetic import simulator_times, write_record
from potter_upmix import quadrature, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TWO_PI = 2 * math.pi


# ------------------------------------------------------------------------------
#  Synthetic records
# ------------------------------------------------------------------------------

def first_stage(times, gain=1.0, phase_deg=0.0, sign=1.0, amplitude=0.13):
    """X and Y of the four cells, with the Y path scaled and delayed."""
    baseband = TWO_PI * 18e6 * times
    lo = TWO_PI * 450e6 * times
    in_phase, quadrature_bb = np.cos(baseband), np.sin(baseband)
    x = in_phase * np.cos(lo) - quadrature_bb * np.sin(lo)
    lo_y = lo + math.radians(phase_deg)
    y = sign * gain * (in_phase * np.sin(lo_y) + quadrature_bb * np.cos(lo_y))
    return amplitude * x, amplitude * y


def figure(times, x, y):
    grid = times[-1] - spectrum.RECORD_S
    lines = quadrature.complex_lines(spectrum.resample(times, x, grid), spectrum.resample(times, y, grid))
    return quadrature.sideband_dbc(lines)


def image_dbc(gain, phase_deg):
    rotation = gain * np.exp(1j * math.radians(phase_deg))
    return 20 * math.log10(abs(1 - rotation) / abs(1 + rotation))


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, phase_deg", [(1.05, 0.0), (1.0, 3.0), (0.97, -2.0), (1.2, 10.0)])
def test_sideband_of_known_imbalance(gain, phase_deg):
    times = simulator_times(seed=2)
    x, y = first_stage(times, gain, phase_deg)
    assert figure(times, x, y) == pytest.approx(image_dbc(gain, phase_deg), abs=0.1)


def test_balanced_stage_is_clean():
    times = simulator_times(seed=2)
    assert figure(times, *first_stage(times)) < -80


def test_lower_if_line_is_read():
    times = simulator_times(seed=2)
    x, y = first_stage(times)
    lower = TWO_PI * 432e6 * times
    x = x + 0.0013 * np.cos(lower)
    y = y + 0.0013 * np.sin(lower)
    assert figure(times, x, y) == pytest.approx(-40.0, abs=0.05)


def test_swapped_sign_of_y_is_caught():
    times = simulator_times(seed=2)
    assert figure(times, *first_stage(times, sign=-1.0)) > 60


def test_factor_two_amplitude_is_caught():
    times = simulator_times(seed=2)
    assert figure(times, *first_stage(times, gain=2.0)) == pytest.approx(image_dbc(2.0, 0.0), abs=0.05)
    assert image_dbc(2.0, 0.0) == pytest.approx(-9.54, abs=0.01)


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

def run_command(*arguments):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "potter_upmix.quadrature", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_command_prints_the_figure(tmp_path):
    times = simulator_times(seed=2)
    x, y = first_stage(times, 1.05)
    result = run_command(write_record(tmp_path / "x.txt", times, x), write_record(tmp_path / "y.txt", times, y))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["if_sideband_dbc"]) == pytest.approx(image_dbc(1.05, 0.0), abs=0.1)


def test_missing_file_fails(tmp_path):
    times = simulator_times(seed=2)
    x, _ = first_stage(times)
    result = run_command(write_record(tmp_path / "x.txt", times, x), str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    times = simulator_times(seed=2)
    x, _ = first_stage(times)
    result = run_command(write_record(tmp_path / "x.txt", times, x), os.path.join(CASES, "garbled_y.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert ":3:" in result.stderr


def test_records_of_different_length_fail(tmp_path):
    times = simulator_times(seed=2)
    x, y = first_stage(times)
    result = run_command(write_record(tmp_path / "x.txt", times, x),
                         write_record(tmp_path / "y.txt", times[:-50], y[:-50]))
    assert result.returncode != 0
    assert result.stdout == ""
