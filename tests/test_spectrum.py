# ==============================================================================
#  test_spectrum.py  --  spectrum measurement on synthetic tones
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from synthetic import simulator_times, write_record
from potter_upmix import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETTLE_S = 30e-9
TWO_PI = 2 * math.pi


# ------------------------------------------------------------------------------
#  Synthetic records
# ------------------------------------------------------------------------------

def lines_of(times, values, plan=spectrum.PLAN_1818):
    """Lines of a record, read through the window that the plan's rows use."""
    return spectrum.amplitudes(spectrum.resample(times, values), plan["window"])


def modulator(times, gain_error=0.0, phase_error=0.0, sign=1.0, amplitude=0.28):
    """Quadrature modulator with an imbalanced Q path, carrier 1800 MHz, tone 18 MHz."""
    base = TWO_PI * 18e6 * times
    carrier = TWO_PI * 1800e6 * times
    in_phase = (1 + gain_error) * np.cos(base) * np.cos(carrier)
    quadrature = np.sin(base + phase_error) * np.sin(carrier)
    return amplitude * (in_phase - sign * quadrature)


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_error, phase_error_deg", [(0.05, 0.0), (0.0, 3.0), (0.03, -2.0), (0.2, 10.0)])
def test_sideband_of_known_imbalance(gain_error, phase_error_deg):
    times = simulator_times()
    phase = math.radians(phase_error_deg)
    measured = spectrum.chain_figures(lines_of(times, modulator(times, gain_error, phase)))
    wanted = abs((1 + gain_error) + np.exp(1j * phase))
    unwanted = abs((1 + gain_error) - np.exp(1j * phase))
    assert measured["lsb_dbc"] == pytest.approx(20 * math.log10(unwanted / wanted), abs=0.1)


def test_swapped_quadrature_sign_is_caught():
    times = simulator_times()
    measured = spectrum.chain_figures(lines_of(times, modulator(times, sign=-1.0)))
    assert measured["lsb_dbc"] > 60
    assert measured["wanted_margin_db"] < -60


def test_output_power_of_known_amplitude():
    times = simulator_times()
    tone = 0.28 * np.cos(TWO_PI * 1818e6 * times + 0.4)
    measured = spectrum.chain_figures(lines_of(times, tone))
    assert measured["pout_dbm"] == pytest.approx(10 * math.log10(0.28 ** 2 / 2 / 50 / 1e-3), abs=0.02)


def test_factor_two_amplitude_is_caught():
    times = simulator_times()
    single = spectrum.chain_figures(lines_of(times, 0.1 * np.cos(TWO_PI * 1818e6 * times)))
    double = spectrum.chain_figures(lines_of(times, 0.2 * np.cos(TWO_PI * 1818e6 * times)))
    assert double["pout_dbm"] - single["pout_dbm"] == pytest.approx(6.02, abs=0.02)
    assert single["pout_dbm"] == pytest.approx(-10.0, abs=0.02)


def test_factor_two_frequency_is_caught():
    times = simulator_times()
    half = spectrum.chain_figures(lines_of(times, 0.28 * np.cos(TWO_PI * 909e6 * times)))
    assert half["wanted_margin_db"] < -60
    assert half["pout_dbm"] < -80


def test_pure_tone_leaks_under_80_dbc_into_carrier_bin():
    times = simulator_times()
    tone = 0.28 * np.cos(TWO_PI * 1818e6 * times + 1.1)
    measured = spectrum.chain_figures(lines_of(times, tone))
    assert measured["carrier_dbc"] < -80
    assert measured["lsb_dbc"] < -80
    assert measured["wanted_margin_db"] > 80


def test_lo2_line_of_known_level():
    times = simulator_times()
    wanted = 0.28 * np.cos(TWO_PI * 1818e6 * times)
    leak = 0.028 * np.cos(TWO_PI * 1350e6 * times + 0.7)
    measured = spectrum.chain_figures(lines_of(times, wanted + leak))
    assert measured["lo2_leak_dbc"] == pytest.approx(-20.0, abs=0.05)
    doubled = spectrum.chain_figures(lines_of(times, wanted + 2 * leak))
    assert doubled["lo2_leak_dbc"] - measured["lo2_leak_dbc"] == pytest.approx(6.02, abs=0.05)


def test_record_cut_at_111_1_ns_would_leak():
    times = simulator_times()
    tone = np.cos(TWO_PI * 1818e6 * times)
    grid = times[-1] - 111.1e-9 + np.arange(spectrum.POINTS) * 111.1e-9 / spectrum.POINTS
    leaked = spectrum.amplitudes(np.interp(grid, times, tone))
    assert spectrum.dbc(leaked, 1800) > -50


# ------------------------------------------------------------------------------
#  Worst of two spurs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lower, upper", [(0.01, 0.005), (0.005, 0.01)])
def test_worst_spur_in_both_orders(lower, upper):
    times = simulator_times()
    tone = (np.cos(TWO_PI * 1818e6 * times)
            + lower * np.cos(TWO_PI * 1773e6 * times)
            + upper * np.cos(TWO_PI * 1863e6 * times))
    measured = spectrum.ripple_figures(lines_of(times, tone, spectrum.RIPPLE_1818))
    assert measured["spur_dbc"] == pytest.approx(-40.0, abs=0.05)


# ------------------------------------------------------------------------------
#  Windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("plan", [spectrum.PLAN_1818, spectrum.PLAN_900])
def test_every_chain_line_lies_on_an_even_bin(plan):
    """The Hann window reads a line exactly only on the 18 MHz grid."""
    assert plan["window"] == "hann" and plan["grid_mhz"] == 18
    for line in [plan["wanted"], *plan["lines"].values()]:
        assert spectrum.bin_of(line) % 2 == 0


def test_settling_envelope_stays_out_of_the_lines_beside_it():
    """A wanted line still settling by 1 % with a 40 ns time constant."""
    times = simulator_times()
    tone = (1 - 0.01 * np.exp(-times / 40e-9)) * np.cos(TWO_PI * 1818e6 * times)
    samples = spectrum.resample(times, tone)
    rectangular = spectrum.chain_figures(spectrum.amplitudes(samples, "rectangular"))
    hann = spectrum.chain_figures(spectrum.amplitudes(samples, "hann"))
    assert rectangular["carrier_dbc"] > -72
    assert hann["carrier_dbc"] < -78
    assert hann["lsb_dbc"] < -95
    assert hann["pout_dbm"] == pytest.approx(10 * math.log10(1 / 2 / 50 / 1e-3), abs=0.02)


def test_ripple_keeps_the_lower_sideband_out_of_the_spur_beside_it():
    """At 882 MHz the 927 MHz spur is one bin from the 918 MHz sideband."""
    times = simulator_times()
    tone = np.cos(TWO_PI * 882e6 * times) + 0.01 * np.cos(TWO_PI * 918e6 * times)
    measured = spectrum.ripple_figures(lines_of(times, tone, spectrum.RIPPLE_900), spectrum.RIPPLE_900)
    assert measured["spur_dbc"] < -80
    through_hann = spectrum.ripple_figures(spectrum.amplitudes(spectrum.resample(times, tone), "hann"),
                                           spectrum.RIPPLE_900)
    assert through_hann["spur_dbc"] > -50


def test_unknown_window_is_refused():
    with pytest.raises(ValueError):
        spectrum.amplitudes(np.zeros(spectrum.POINTS), "flat")


# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

def run_command(*arguments):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "potter_upmix.spectrum", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_command_prints_every_chain_figure(tmp_path):
    times = simulator_times()
    path = write_record(tmp_path / "rf_out.txt", times, modulator(times, 0.05, 0.0))
    result = run_command("chain", path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["wanted_margin_db", "pout_dbm", "lsb_dbc", "image_dbc", "im3_dbc", "carrier_dbc",
                     "lo2_leak_dbc"]


def test_missing_file_fails(tmp_path):
    result = run_command("chain", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    result = run_command("chain", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "too few" in result.stderr


def test_garbled_line_fails(tmp_path):
    times = simulator_times()
    path = write_record(tmp_path / "rf_out.txt", times, np.cos(TWO_PI * 1818e6 * times))
    lines = open(path).read().splitlines()
    lines[5000] = " 5.0e-08  nan-ish"
    open(path, "w").write("\n".join(lines) + "\n")
    result = run_command("chain", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert ":5001:" in result.stderr


def test_short_record_fails(tmp_path):
    times = simulator_times()
    keep = times < 100e-9
    path = write_record(tmp_path / "rf_out.txt", times[keep], np.cos(TWO_PI * 1818e6 * times[keep]))
    result = run_command("chain", path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_coarse_steps_fail():
    times = np.linspace(0, SETTLE_S + spectrum.RECORD_S, 1500)
    with pytest.raises(spectrum.RecordError, match="coarser"):
        spectrum.resample(times, np.cos(TWO_PI * 1818e6 * times))


def test_line_off_grid_is_refused():
    with pytest.raises(ValueError):
        spectrum.bin_of(1817)
