# ==============================================================================
#  test_mismatch.py  --  mismatch record on made-up run folders
# ==============================================================================

import os
import subprocess
import sys

import pytest

from potter_upmix import mismatch
from potter_upmix.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = {"pout_dbm": -3.25, "lsb_dbc": -51.5, "image_dbc": -60.0, "carrier_dbc": -44.0,
           "lo2_leak_dbc": -38.75}


def make_sample(root, name, figures=FIGURES, post=True, bench="chain"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("power_mw = 29.5\nsome ngspice line\n")
    if post:
        lines = [f"{key} = {value}" for key, value in figures.items()]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def run(root, output_lines=("commit 1234abc", "$ signoff sim cfg chain", "row lsb, met: -51.5 dBc"), bench=()):
    output = root / "sim.log"
    output.write_text("\n".join(output_lines) + "\n")
    target = root / "record.rst"
    result = subprocess.run([sys.executable, "-m", "potter_upmix.mismatch", str(root), str(output), "0",
                             str(target), *bench], capture_output=True, text=True, cwd=ROOT)
    return result, target


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_every_sample_in_order(tmp_path):
    make_sample(tmp_path, "ss_hot_sample_2")
    make_sample(tmp_path, "tt_sample_10", dict(FIGURES, lsb_dbc=-47.0))
    make_sample(tmp_path, "tt_sample_9")
    make_sample(tmp_path, "tt")
    rows = mismatch.collect(str(tmp_path / "spec" / "chain"))
    assert [(corner, sample) for corner, sample, _, _ in rows] == [("ss_hot", 2), ("tt", 9), ("tt", 10)]
    assert rows[2][2]["lsb_dbc"] == -47.0
    assert rows[1][2]["pout_dbm"] == -3.25


def test_record_holds_figures_and_verdicts(tmp_path):
    make_sample(tmp_path, "tt_sample_1")
    result, target = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "   tt, 1, -3.25, -51.50, -60.00, -44.00, -38.75" in text
    assert "row lsb, met: -51.5 dBc" in text
    assert "``signoff sim cfg chain`` on commit 1234abc" in text


def test_band_900_reads_its_own_bench_and_figures(tmp_path):
    figures = {"pout_dbm": -4.5, "lsb_dbc": -45.25, "usb_dbc": -70.0, "carrier_dbc": -52.0, "lo2_leak_dbc": -41.5}
    make_sample(tmp_path, "ss_hot_sample_3", figures, bench="chain_900")
    make_sample(tmp_path, "tt_sample_3", bench="chain")
    result, target = run(tmp_path, bench=("chain_900",))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "882 MHz chain" in text
    assert "   ss_hot, 3, -4.50, -45.25, -70.00, -52.00, -41.50" in text
    assert "tt, 3" not in text


def test_band_900_without_its_sideband_is_a_failed_run(tmp_path):
    make_sample(tmp_path, "tt_sample_1", bench="chain_900")
    result, target = run(tmp_path, bench=("chain_900",))
    assert result.returncode == 1
    assert "no usb_dbc" in target.read_text()


def test_unknown_bench_is_refused(tmp_path):
    make_sample(tmp_path, "tt_sample_1")
    result, target = run(tmp_path, bench=("chain_1900",))
    assert result.returncode == 2
    assert not target.exists()


# ------------------------------------------------------------------------------
#  Missing and garbled input
# ------------------------------------------------------------------------------

def test_sample_without_post_log_is_a_failed_run(tmp_path):
    make_sample(tmp_path, "tt_sample_1")
    make_sample(tmp_path, "tt_sample_2", post=False)
    result, target = run(tmp_path)
    assert result.returncode == 1
    assert "tt sample 2:" in target.read_text()
    assert "no such file" in target.read_text()


def test_sample_without_a_figure_is_a_failed_run(tmp_path):
    figures = dict(FIGURES)
    del figures["lo2_leak_dbc"]
    make_sample(tmp_path, "tt_sample_1", figures)
    result, target = run(tmp_path)
    assert result.returncode == 1
    assert "no lo2_leak_dbc" in target.read_text()


def test_garbled_value_fails(tmp_path):
    folder = make_sample(tmp_path, "tt_sample_1")
    (folder / "post.log").write_text("lsb_dbc = -4x2\n")
    with pytest.raises(RecordError):
        mismatch.read_figures(str(folder))


def test_missing_run_folder_fails(tmp_path):
    result, target = run(tmp_path)
    assert result.returncode == 1
    assert "no such folder" in result.stderr
    assert not target.exists()


# ------------------------------------------------------------------------------
#  Against an earlier record
# ------------------------------------------------------------------------------

def earlier(root, lsb_moves):
    """An earlier record of the same samples, each lsb lower by its move."""
    for name, move in lsb_moves.items():
        make_sample(root / "before", name, dict(FIGURES, lsb_dbc=FIGURES["lsb_dbc"] - move))
    result, target = run(root / "before")
    assert result.returncode == 0, result.stderr
    return target


@pytest.mark.parametrize("moves", [{"tt_sample_1": 1.5, "tt_sample_2": -0.25}, {"tt_sample_1": -0.25, "tt_sample_2": 1.5}])
def test_moves_against_an_earlier_record_in_both_orders(tmp_path, moves):
    previous = earlier(tmp_path, moves)
    make_sample(tmp_path, "tt_sample_1")
    make_sample(tmp_path, "tt_sample_2")
    make_sample(tmp_path, "tt_sample_3")
    result, target = run(tmp_path, bench=("chain", str(previous)))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "in the record of commit 1234abc" in text
    for name, move in moves.items():
        assert f"   tt, {name[-1]}, +0.00, {move:+.2f}, +0.00, +0.00, +0.00" in text
    assert "   lsb_dbc, +1.50, -51.25, -51.50" in text
    assert "2 samples are in both records and 0 of the earlier ones are not compared." in text


def test_earlier_record_without_a_table_fails(tmp_path):
    make_sample(tmp_path, "tt_sample_1")
    (tmp_path / "old.rst").write_text("a record\n")
    result, target = run(tmp_path, bench=("chain", str(tmp_path / "old.rst")))
    assert result.returncode != 0 and "no table" in result.stderr


def test_garbled_earlier_row_fails(tmp_path):
    previous = earlier(tmp_path, {"tt_sample_1": 1.0})
    previous.write_text(previous.read_text().replace("   tt, 1, -3.25", "   tt, 1, -3..25"))
    make_sample(tmp_path, "tt_sample_1")
    result, _ = run(tmp_path, bench=("chain", str(previous)))
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_missing_earlier_record_fails(tmp_path):
    make_sample(tmp_path, "tt_sample_1")
    result, _ = run(tmp_path, bench=("chain", str(tmp_path / "absent.rst")))
    assert result.returncode != 0 and "no such file" in result.stderr


def test_the_committed_record_reads():
    names, samples = mismatch.read_record(open(os.path.join(ROOT, "doc", "mismatch.rst")).read())
    assert names[:2] == ["pout_dbm", "lsb_dbc"] and len(samples) == 60
