# ==============================================================================
#  test_headroom.py  --  saturation margins on synthetic group files
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from potter_upmix import headroom

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMES = np.arange(40e-9, 151e-9, 10e-12)


def write(path, devices):
    """devices: list of (margin, current) arrays over TIMES."""
    with open(path, "w") as handle:
        for index, time in enumerate(TIMES):
            fields = []
            for margin, current in devices:
                fields += [f"{time:.12e}", f"{margin[index]:.9e}", f"{time:.12e}", f"{current[index]:.9e}"]
            handle.write(" ".join(fields) + "\n")


def crossing_dips(period, depth):
    """A narrow dip of the given depth at every half period."""
    phase = (TIMES / (period / 2)) % 1.0
    return -depth * (np.abs(phase - 0.5) < 0.01)


def all_groups(folder, gm_margin=0.1, switch_margin=0.2):
    baseband = np.sin(2 * math.pi * 18e6 * TIMES)
    current = np.full(TIMES.shape, 250e-6)
    gm = 0.15 - (0.15 - gm_margin) * baseband + crossing_dips(1 / 450e6, 0.2)
    write(folder / "gm.txt", [(gm, current), (gm + 0.05, current)])
    transconductor = np.full(TIMES.shape, 0.08) + crossing_dips(1 / 1350e6, 0.15)
    write(folder / "transconductor.txt", [(transconductor, current)])
    on = np.sin(2 * math.pi * 450e6 * TIMES) > 0
    switch = np.where(on, switch_margin, -0.3)
    write(folder / "lo1_switch.txt", [(switch, np.where(on, 250e-6, 1e-9))])
    on = np.sin(2 * math.pi * 1350e6 * TIMES) > 0
    write(folder / "lo2_switch.txt", [(np.where(on, 0.12, -0.3), np.where(on, 1e-3, 1e-9))])


def run(folder):
    return subprocess.run([sys.executable, "-m", "potter_upmix.headroom"], capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figures_of(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_margins(tmp_path):
    all_groups(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    # averaging over an LO1 period spreads the crossing dips into a small offset
    offset = 1000 * crossing_dips(1 / 450e6, 0.2).mean()
    assert figures["headroom_gm_mv"] == pytest.approx(100 + offset, abs=2)
    assert figures["headroom_gm_instant_mv"] == pytest.approx(-100, abs=5)
    offset = 1000 * crossing_dips(1 / 1350e6, 0.15).mean()
    assert figures["headroom_transconductor_mv"] == pytest.approx(80 + offset, abs=2)
    assert figures["headroom_transconductor_instant_mv"] == pytest.approx(-70, abs=1)
    assert figures["headroom_lo1_switch_mv"] == pytest.approx(200, abs=1)
    assert figures["headroom_lo2_switch_mv"] == pytest.approx(120, abs=1)


def test_the_worse_device_sets_the_group_in_either_order(tmp_path):
    current = np.full(TIMES.shape, 1e-3)
    low, high = np.full(TIMES.shape, 0.03), np.full(TIMES.shape, 0.09)
    for order in ([low, high], [high, low]):
        write(tmp_path / "gm.txt", [(margin, current) for margin in order])
        _, margins, currents = headroom.read_group(str(tmp_path / "gm.txt"))
        assert headroom.least_margins(margins, currents, 1 / 450e6)[0] == pytest.approx(0.03)


def test_factor_two_in_margin_is_caught(tmp_path):
    all_groups(tmp_path)
    single = figures_of(run(tmp_path))["headroom_gm_mv"]
    all_groups(tmp_path, gm_margin=0.05)
    assert single - figures_of(run(tmp_path))["headroom_gm_mv"] == pytest.approx(50, abs=1)


def test_missing_group_fails(tmp_path):
    all_groups(tmp_path)
    os.remove(tmp_path / "lo2_switch.txt")
    result = run(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "no such file" in result.stderr


def test_garbled_group_fails(tmp_path):
    all_groups(tmp_path)
    with open(tmp_path / "gm.txt", "a") as handle:
        handle.write("1.5e-7 0.1 1.5e-7\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "columns" in result.stderr
