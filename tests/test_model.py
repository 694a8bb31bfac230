# ==============================================================================
#  test_model.py  --  the model on synthetic block runs
# ==============================================================================

import math

import numpy as np
import pytest

from potter_upmix import model_bench, spectrum
from potter_upmix.model import BlockRun, Model, ModelError

START_S = 151.2e-9 - spectrum.RECORD_S
TIMES = START_S + np.arange(spectrum.POINTS) * spectrum.RECORD_S / spectrum.POINTS
BASEBAND = 0.25
RIPPLE = 0.005


# ------------------------------------------------------------------------------
#  Synthetic upconverter
# ------------------------------------------------------------------------------
# A real-valued forward model: square-law-free cells, LO1 with chosen odd
# harmonics, quads with chosen LO2 harmonics. Lines are formed by products in
# time, so the test shares no algebra with the model.

def lo(t, megahertz, delay, harmonics):
    angle = 2 * math.pi * megahertz * 1e6 * t - 2 * math.pi * delay
    return sum(weight * np.sin(order * angle) for order, weight in harmonics.items())


def synthetic(bbi, bbq, lo2_mhz, lo2i, lo2q, q_gain=1.0, q_phase_deg=0.0, lo1_harmonics=None,
              lo2_harmonics=None, cubic=0.0, ripple=0.0, am_per_v=0.0, q_sign=1, quad_gain=1.0):
    t = TIMES
    rel = t - START_S
    lo1_harmonics = lo1_harmonics or {1: 1.0}
    lo2_harmonics = lo2_harmonics or {1: 1.0}
    i = bbi * np.cos(2 * math.pi * 18e6 * rel)
    q = bbq * np.sin(2 * math.pi * 18e6 * rel)
    i_cell = i + cubic * i ** 3
    q_cell = q_gain * (q + cubic * q ** 3)
    shift = q_phase_deg / 360
    cos1 = lo(t, 450, -0.25, lo1_harmonics)
    sin1 = lo(t, 450, 0.0, lo1_harmonics)
    cos1_q = lo(t, 450, -0.25 + shift, lo1_harmonics)
    sin1_q = lo(t, 450, shift, lo1_harmonics)
    x = i_cell * cos1 - q_cell * sin1_q
    y = i_cell * sin1 + q_cell * cos1_q
    ef = (lo2i * x * lo(t, lo2_mhz, 0.75, lo2_harmonics)
          - q_sign * quad_gain * lo2q * y * lo(t, lo2_mhz, 0.0, lo2_harmonics))
    vdd = 1.2 + ripple * np.sign(np.sin(2 * math.pi * 45e6 * rel) + 1e-12)
    rf = 0.5 * ef * (1 + am_per_v * (vdd - 1.2))
    records = {"x": x, "y": y, "ef": ef, "rf": rf, "bbi": i, "bbq": q, "vdd": vdd}
    return BlockRun(records, START_S, lo2_mhz)


def runs(**options):
    upper = synthetic(BASEBAND, BASEBAND, 1350 + model_bench.LO2_OFFSET_MHZ, 1, 1, **options)
    lower = synthetic(BASEBAND, BASEBAND, 1350 - model_bench.LO2_OFFSET_MHZ, 1, 1, **options)
    mirror = synthetic(BASEBAND, -BASEBAND, 1350, 1, 1, **options)
    half = synthetic(BASEBAND / 2, BASEBAND / 2, 1350, 1, 1, ripple=RIPPLE, **options)
    chain = synthetic(BASEBAND, BASEBAND, 1350, 1, 1, **options)
    return (upper, lower, mirror, half), chain


def build(**options):
    blocks, _ = runs(**options)
    return Model(*blocks, RIPPLE)


def chain_lsb(chain):
    lines = np.abs(chain.lines["rf"])
    return spectrum.db(lines[spectrum.bin_of(1782)] / lines[spectrum.bin_of(1818)])


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_balanced_upconverter_has_no_sideband():
    figures = build().figures()
    assert figures["lsb_dbc"] < -100
    assert figures["image_dbc"] < -100
    assert figures["pout_dbm"] == pytest.approx(spectrum.power_dbm(0.5 * BASEBAND), abs=1e-6)


@pytest.mark.parametrize("error", [0.02, 0.04])
def test_gain_imbalance_gives_its_sideband(error):
    blocks, chain = runs(q_gain=1 + error)
    expected = 20 * math.log10(error / (2 + error))
    assert Model(*blocks, RIPPLE).figures()["lsb_dbc"] == pytest.approx(expected, abs=0.01)
    assert chain_lsb(chain) == pytest.approx(expected, abs=0.01)


def test_quad_imbalance_gives_the_image():
    blocks, chain = runs(quad_gain=1.02)
    model_ = Model(*blocks, RIPPLE)
    lines = np.abs(chain.lines["rf"])
    expected = spectrum.db(lines[spectrum.bin_of(882)] / lines[spectrum.bin_of(1818)])
    assert expected == pytest.approx(20 * math.log10(0.02 / 2.02), abs=0.01)
    assert model_.figures()["image_dbc"] == pytest.approx(expected, abs=0.01)
    assert model_.figures()["quad_gain_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_cell_imbalance_is_read_per_cell():
    figures = build(q_gain=1.02, q_phase_deg=1.0).figures()
    assert figures["cell_gain_spread_pct"] == pytest.approx(2.0, rel=0.02)
    assert figures["cell_phase_spread_deg"] == pytest.approx(1.0, abs=0.02)


def test_factor_of_two_in_imbalance_is_six_db():
    small = build(q_gain=1.01).figures()["lsb_dbc"]
    large = build(q_gain=1.02).figures()["lsb_dbc"]
    assert large - small == pytest.approx(20 * math.log10(2 * 2.01 / 2.02), abs=0.01)


def test_phase_imbalance_matches_the_transistor_record():
    blocks, chain = runs(q_phase_deg=2.0)
    expected = 10 * math.log10((1 - math.cos(math.radians(2))) / (1 + math.cos(math.radians(2))))
    assert Model(*blocks, RIPPLE).figures()["lsb_dbc"] == pytest.approx(expected, abs=0.05)
    assert chain_lsb(chain) == pytest.approx(expected, abs=0.05)


def test_odd_harmonic_paths_reach_the_lower_sideband():
    options = {"lo1_harmonics": {1: 1.0, 3: 1 / 3, 5: 1 / 5, 7: 1 / 7},
               "lo2_harmonics": {1: 1.0, 3: 1 / 3}}
    blocks, chain = runs(**options)
    figures = Model(*blocks, RIPPLE).figures()
    assert figures["lsb_fundamental_dbc"] < -100
    assert chain_lsb(chain) > -40
    assert figures["lsb_dbc"] == pytest.approx(chain_lsb(chain), abs=0.05)


def test_swapped_cell_sign_puts_the_wanted_on_the_lower_sideband():
    figures = build(q_gain=-1.0).figures()
    assert figures["lsb_dbc"] > 100


def test_swapped_quad_sign_puts_the_wanted_on_the_image():
    figures = build(q_sign=-1).figures()
    assert figures["image_dbc"] > 100


def test_third_order_coefficient_from_two_amplitudes():
    model_ = build(cubic=-0.8)
    assert model_.k3 == pytest.approx(-0.8, rel=0.02)


def test_supply_sensitivity_is_read_as_am():
    model_ = build(am_per_v=0.5)
    assert abs(model_.am_per_v) == pytest.approx(0.5, rel=0.01)
    assert abs(model_.pm_per_v) < 0.05 * abs(model_.am_per_v)


def test_gmsk_third_order_term_spreads_into_the_adjacent_channel():
    model_ = build(cubic=-0.8)
    rate, linear, third = model_.gmsk()
    compressed = 0.5 * BASEBAND * (1 - 0.75 * 0.8 * BASEBAND ** 2)
    assert np.max(np.abs(linear)) == pytest.approx(compressed, rel=0.01)
    adjacent = model_bench.gmsk.adjacent_dbc(linear, third, rate)
    assert -60 < adjacent < -20


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

def test_missing_record_fails():
    blocks, _ = runs()
    del blocks[0].lines["ef"]
    with pytest.raises(ModelError):
        Model(*blocks, RIPPLE)


def test_garbled_record_fails():
    samples = {name: np.zeros(spectrum.POINTS) for name in model_bench.RECORDS}
    samples["x"][5] = np.nan
    with pytest.raises(ModelError):
        BlockRun(samples, START_S, 1377)
    samples["x"] = np.zeros(100)
    with pytest.raises(ModelError):
        BlockRun(samples, START_S, 1377)


def test_mirror_run_without_flipped_q_fails():
    upper, lower, _, half = runs()[0]
    mirror = synthetic(BASEBAND, BASEBAND, 1350, 1, 1)
    with pytest.raises(ModelError):
        Model(upper, lower, mirror, half, RIPPLE)


@pytest.mark.parametrize("text", ["", "noise_floor_dbm_hz = nan\n",
                                  "noise_floor_dbm_hz = -147\nnoise_floor_dbm_hz = -148\n",
                                  "noise_floor_dbm_hz = low\n"])
def test_noise_figure_must_be_printed_once(text):
    with pytest.raises(ModelError):
        model_bench.printed(text, "noise_floor_dbm_hz")
