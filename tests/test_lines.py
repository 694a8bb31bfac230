# ==============================================================================
#  test_lines.py  --  stage lines on synthetic records
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from potter_upmix import lines, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWO_PI = 2 * math.pi


def times():
    return np.arange(0, 40e-9 + spectrum.RECORD_S + 20e-12, 5e-12)


def test_known_line_at_the_quad_output():
    t = times()
    record = np.cos(TWO_PI * 1818e6 * t) + 0.01 * np.cos(TWO_PI * 1764e6 * t + 0.3)
    found = lines.node_lines(spectrum.amplitudes(spectrum.resample(t, record)), "quad")
    assert found["quad_carrier_less_2bb_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert found["quad_carrier_plus_2bb_dbc"] < -80


def test_if_line_is_read_against_468_mhz_and_catches_a_factor_two():
    t = times()
    record = 0.5 * np.cos(TWO_PI * 468e6 * t) + 0.01 * np.cos(TWO_PI * 414e6 * t)
    found = lines.node_lines(spectrum.amplitudes(spectrum.resample(t, record)), "if_i")
    assert found["if_i_lo1_less_2bb_dbc"] == pytest.approx(-33.98, abs=0.05)
    record = 0.5 * np.cos(TWO_PI * 468e6 * t) + 0.02 * np.cos(TWO_PI * 414e6 * t)
    doubled = lines.node_lines(spectrum.amplitudes(spectrum.resample(t, record)), "if_i")
    assert doubled["if_i_lo1_less_2bb_dbc"] - found["if_i_lo1_less_2bb_dbc"] == pytest.approx(6.02, abs=0.05)


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "potter_upmix.lines", "quad"], capture_output=True, text=True,
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1 and result.stdout == ""
    assert "no such file" in result.stderr


def test_unknown_node_is_refused():
    result = subprocess.run([sys.executable, "-m", "potter_upmix.lines", "mixer"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 2
