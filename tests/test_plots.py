# ==============================================================================
#  test_plots.py  --  readers of the datasheet plots
# ==============================================================================

import math
import os

import numpy as np
import pytest

from synthetic import simulator_times, write_record
from potter_upmix import detector, plots
from potter_upmix.records import RecordError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TWO_PI = 2 * math.pi


def two_tones(folder, lsb_dbc, amplitude=0.3):
    """RF_OUT record with the wanted line and a lower sideband of known level."""
    os.makedirs(folder, exist_ok=True)
    times = simulator_times()
    values = amplitude * (np.cos(TWO_PI * 1818e6 * times)
                          + 10 ** (lsb_dbc / 20) * np.cos(TWO_PI * 1782e6 * times))
    write_record(os.path.join(folder, "rf_out.txt"), times, values)


# ------------------------------------------------------------------------------
#  Chain runs of a corner
# ------------------------------------------------------------------------------

def test_nominal_then_samples_in_order(tmp_path):
    two_tones(tmp_path / "chain" / "tt", -50.0)
    two_tones(tmp_path / "chain" / "tt_sample_10", -42.0)
    two_tones(tmp_path / "chain" / "tt_sample_2", -61.0)
    two_tones(tmp_path / "chain" / "ss_hot_sample_1", -30.0)
    runs = plots.chain_runs(str(tmp_path), "tt")
    assert [sample for sample, _ in runs] == [None, 2, 10]
    assert [figures["lsb_dbc"] for _, figures in runs] == pytest.approx([-50.0, -61.0, -42.0], abs=0.1)
    assert runs[0][1]["pout_dbm"] == pytest.approx(10 * math.log10(0.3 ** 2 / 2 / 50 / 1e-3), abs=0.05)


def test_corner_without_nominal_run_fails(tmp_path):
    two_tones(tmp_path / "chain" / "tt_sample_1", -50.0)
    with pytest.raises(RecordError):
        plots.chain_runs(str(tmp_path), "tt")


def test_netlist_kind(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench chain\n* upconverter, extracted by the project\n")
    assert plots.netlist_kind(str(tmp_path)) == "extracted core"
    (tmp_path / "cells.spice").write_text("* The cells of bench chain\n* upconverter\n")
    assert plots.netlist_kind(str(tmp_path)) == "schematic"
    with pytest.raises(RecordError):
        plots.netlist_kind(str(tmp_path / "absent"))


# ------------------------------------------------------------------------------
#  Mismatch run and record
# ------------------------------------------------------------------------------

def test_mismatch_from_sample_records(tmp_path):
    two_tones(tmp_path / "mismatch" / "spec" / "chain" / "tt_sample_2", -45.0)
    two_tones(tmp_path / "mismatch" / "spec" / "chain" / "tt_sample_1", -55.0)
    two_tones(tmp_path / "mismatch" / "spec" / "chain" / "tt", -70.0)
    (tmp_path / "mismatch.log").write_text("commit 1234abc, with uncommitted changes\n$ signoff sim\n")
    values, commit = plots.mismatch_from_runs(str(tmp_path / "mismatch"))
    assert commit == "1234abc, with uncommitted changes"
    assert [sample for sample, _ in values["tt"]] == [1, 2]
    assert [value for _, value in values["tt"]] == pytest.approx([-55.0, -45.0], abs=0.1)


def test_missing_mismatch_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="make mismatch"):
        plots.mismatch_from_runs(str(tmp_path / "mismatch"))


def test_mismatch_record_holds_every_sample():
    values, commit = plots.mismatch_from_record(os.path.join(CASES, "mismatch_record.rst"))
    assert commit == "1234abc"
    assert values["ss_hot"] == [(1, -60.10), (2, -51.32), (3, -56.01)]
    assert [value for _, value in values["tt"]] == [-60.32, -52.28, -57.32]


@pytest.mark.parametrize("old, new", [
    ("   tt, 2, 1.92, -52.28, -80.57, -54.23, -45.87\n", ""),
    ("Every sample gave all its figures.", "- tt sample 4: no lsb_dbc"),
    ("-52.28", "garbled"),
])
def test_incomplete_or_garbled_record_fails(old, new, tmp_path):
    with open(os.path.join(CASES, "mismatch_record.rst")) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "record.rst"
    path.write_text(text.replace(old, new))
    with pytest.raises(RecordError):
        plots.mismatch_from_record(str(path))


# ------------------------------------------------------------------------------
#  Detector and GMSK spectrum
# ------------------------------------------------------------------------------

def test_missing_detector_corner_fails(tmp_path):
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = tmp_path / "detector" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"{detector.TAG} -13.0 2e-6\n")
    with pytest.raises(RecordError, match="ss_cold"):
        plots.detector_runs(str(tmp_path))


def square_law_levels(steps):
    return [(-18.0 + step, 2e-6 * 10 ** ((step - 5) / 10)) for step in range(steps)]


@pytest.mark.parametrize("steps", [11, 15])
def test_detector_errors_over_the_steps_given(steps):
    assert plots.detector_errors(square_law_levels(steps)) == pytest.approx([0.0] * steps, abs=1e-9)


def test_detector_errors_catch_a_factor_two_at_the_wide_end():
    levels = square_law_levels(15)
    power, current = levels[-1]
    levels[-1] = (power, 2 * current)
    assert plots.detector_errors(levels)[-1] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_detector_errors_of_a_short_run_fail():
    with pytest.raises(RecordError, match="13 levels"):
        plots.detector_errors(square_law_levels(13))


def test_gmsk_spectrum_columns():
    offsets, wanted, third = plots.read_gmsk(os.path.join(CASES, "gmsk_spectrum.txt"))
    assert len(offsets) == 41
    row = list(offsets).index(200e3)
    assert wanted[row] == pytest.approx(-20.0)
    assert third[row] == pytest.approx(-50.0)


def test_gmsk_spectrum_with_the_model_bench_header(tmp_path):
    path = tmp_path / "gmsk_spectrum.txt"
    with open(os.path.join(CASES, "gmsk_spectrum.txt")) as handle:
        path.write_text("# offset_hz wanted_db third_db\n" + handle.read())
    offsets, _, third = plots.read_gmsk(str(path))
    assert len(offsets) == 41
    assert third[list(offsets).index(200e3)] == pytest.approx(-50.0)


@pytest.mark.parametrize("text", [
    "-1e6 -100 -90\n0 0\n1e6 -100 -90\n",
    "-1e6 -100 -90\n1e6 -100 -90\n0 0 -40\n",
    "-5e5 -50 -65\n0 0 -40\n5e5 -50 -65\n",
    "",
])
def test_garbled_gmsk_spectrum_fails(text, tmp_path):
    path = tmp_path / "gmsk_spectrum.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        plots.read_gmsk(str(path))


def test_missing_gmsk_spectrum_stops_its_plot(tmp_path):
    with pytest.raises(RecordError, match="model bench"):
        plots.draw_gmsk(str(tmp_path), "label", str(tmp_path))
