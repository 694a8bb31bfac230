# ==============================================================================
#  test_settle.py  --  band-change settling on synthetic records
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from potter_upmix import settle

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RISE_S = 50e-9
FALL_S = 2.05e-6
STOP_S = 4.05e-6
VDD = 1.2


def times():
    """Steps of 2 ns with 50 ps steps around each edge, as the bench's solver takes."""
    coarse = np.arange(0, STOP_S + 1e-12, 2e-9)
    fine = np.concatenate([np.arange(edge - 5e-9, edge + 20e-9, 50e-12) for edge in (RISE_S, FALL_S)])
    return np.unique(np.round(np.concatenate((coarse, fine)), 15))


def band_of(time):
    return VDD * np.clip(np.interp(time, [RISE_S, RISE_S + 1e-9, FALL_S, FALL_S + 1e-9], [0, 1, 1, 0]), 0, 1)


def step(time, start, final, tau, since):
    """Exponential approach from start to final after since, held at start before."""
    elapsed = np.clip(time - since, 0, None)
    return final + (start - final) * np.exp(-elapsed / tau)


def path(time, on, off, tau_current, tau_tank):
    """One band's current and tank common mode: on from on to off, idle otherwise."""
    current = np.where(time < off, step(time, 0.0, 50e-6, tau_current, on), step(time, 50e-6, 0.0, 5e-9, off))
    tank = np.where(time < off, step(time, VDD, 0.75, tau_tank, on), step(time, 0.75, VDD, 5e-9, off))
    return current, tank


def record(tau_900=(100e-9, 50e-9), tau_1818=(60e-9, 30e-9)):
    time = times()
    current_900, tank_900 = path(time, RISE_S, FALL_S, *tau_900)
    current_1818, tank_1818 = path(time, FALL_S, 1.0, *tau_1818)
    # selected from the operating point until the first edge
    before = time < RISE_S
    current_1818[before], tank_1818[before] = 50e-6, 0.75
    after = (time >= RISE_S) & (time < FALL_S)
    current_1818[after] = step(time[after], 50e-6, 0.0, 5e-9, RISE_S)
    tank_1818[after] = step(time[after], 0.75, VDD, 5e-9, RISE_S)
    return time, {"band": band_of(time), "ib_dse_1818_a": current_1818, "tank_cm_1818_v": tank_1818,
                  "ib_dse_900_a": current_900, "tank_cm_900_v": tank_900}


def write(path, time, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17s}" for name in names) + "\n")
        for index, moment in enumerate(time):
            values = [moment] + [column[index] for column in columns.values()]
            handle.write(" " + " ".join(f"{value: .10e}" for value in values) + "\n")


def run(folder, name="settle.txt"):
    return subprocess.run([sys.executable, "-m", "potter_upmix.settle", name], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figures_of(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


def test_known_settling_times(tmp_path):
    write(tmp_path / "settle.txt", *record())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    # a current to 1 % takes tau ln 100, the tank from 1.2 to 0.75 V to 10 mV takes tau ln 45
    assert figures["settle_900_ns"] == pytest.approx(100 * math.log(100) - 0.5, abs=2)
    assert figures["settle_1818_ns"] == pytest.approx(60 * math.log(100) - 0.5, abs=2)
    assert figures["settle_ns"] == pytest.approx(figures["settle_900_ns"])
    assert "slowest: ib_dse_900_a" in result.stdout


def test_the_tank_can_be_the_slowest(tmp_path):
    write(tmp_path / "settle.txt", *record(tau_900=(20e-9, 200e-9)))
    figures = figures_of(run(tmp_path))
    assert figures["settle_900_ns"] == pytest.approx(200 * math.log(45) - 0.5, abs=3)


def test_the_later_edge_can_set_the_worst(tmp_path):
    write(tmp_path / "settle.txt", *record(tau_1818=(150e-9, 30e-9)))
    figures = figures_of(run(tmp_path))
    assert figures["settle_ns"] == pytest.approx(150 * math.log(100) - 0.5, abs=3)
    assert figures["settle_ns"] == pytest.approx(figures["settle_1818_ns"])


def test_a_quantity_that_never_settles_fails(tmp_path):
    time, columns = record()
    drifting = (time > RISE_S) & (time < FALL_S)
    columns["ib_dse_900_a"][drifting] *= 1 + 0.2 * (time[drifting] - RISE_S) / (FALL_S - RISE_S)
    write(tmp_path / "settle.txt", time, columns)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout
    assert "never settles" in result.stderr


def test_a_path_that_never_turns_on_fails(tmp_path):
    time, columns = record()
    columns["ib_dse_900_a"][:] = 1e-9
    write(tmp_path / "settle.txt", time, columns)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "did not turn on" in result.stderr


def test_a_path_already_at_its_final_level_fails(tmp_path):
    time, columns = record()
    columns["tank_cm_900_v"][:] = 0.75
    write(tmp_path / "settle.txt", time, columns)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "disabled level" in result.stderr


def test_a_record_with_one_edge_fails(tmp_path):
    time, columns = record()
    columns["band"] = np.where(time > RISE_S, VDD, 0.0)
    write(tmp_path / "settle.txt", time, columns)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


def test_a_missing_band_fails(tmp_path):
    time, columns = record()
    del columns["ib_dse_1818_a"], columns["tank_cm_1818_v"]
    write(tmp_path / "settle.txt", time, columns)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "1818 MHz path" in result.stderr


def test_a_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_a_garbled_row_fails(tmp_path):
    write(tmp_path / "settle.txt", *record())
    with open(tmp_path / "settle.txt", "a") as handle:
        handle.write(" 4.06e-06 1.2 nan\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


def test_an_unnamed_column_fails(tmp_path):
    time, columns = record()
    columns["tank_cm"] = columns.pop("tank_cm_900_v")
    write(tmp_path / "settle.txt", time, columns)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "band and a unit" in result.stderr


def test_final_value_is_a_time_weighted_mean():
    time = np.array([0.0, 1e-6, 1.8e-6, 1.9e-6, 2.0e-6])
    values = np.array([0.0, 0.0, 1.0, 1.0, 3.0])
    # 1.8 to 1.9 us at 1, 1.9 to 2.0 us rising from 1 to 3
    assert settle.final_value(time, values, 2.0e-6) == pytest.approx((1.0 + 2.0) / 2)
