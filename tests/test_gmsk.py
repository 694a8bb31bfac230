# ==============================================================================
#  test_gmsk.py  --  GMSK baseband and adjacent channel power
# ==============================================================================

import math

import numpy as np
import pytest

from potter_upmix import gmsk


@pytest.fixture(scope="module")
def envelope():
    return gmsk.baseband(gmsk.bit_pattern())


def tone(sample_rate, size, hertz, amplitude=1.0):
    """Complex tone on the bin nearest to the given frequency."""
    bin_hz = sample_rate / size
    return amplitude * np.exp(2j * math.pi * round(hertz / bin_hz) * np.arange(size) / size)


def occupied_bandwidth(signal, sample_rate, share):
    """Width of the centred band that holds the given share of the power."""
    frequency, power = gmsk.power_spectrum(signal, sample_rate)
    order = np.argsort(np.abs(frequency), kind="stable")
    index = np.searchsorted(np.cumsum(power[order]), share * power.sum())
    return 2 * abs(frequency[order][index])


# ------------------------------------------------------------------------------
#  Pattern and envelope
# ------------------------------------------------------------------------------

def test_pattern_is_fixed_and_closes():
    bits = gmsk.bit_pattern()
    assert bits.size >= 500
    assert set(np.unique(bits)) == {-1, 1}
    assert bits.sum() % 4 == 0
    assert np.array_equal(bits, gmsk.bit_pattern())


def test_envelope_has_unit_magnitude(envelope):
    _, u = envelope
    assert np.allclose(np.abs(u), 1.0, atol=1e-12)


def test_phase_advances_a_quarter_turn_per_bit(envelope):
    _, u = envelope
    bits = gmsk.bit_pattern()
    steps = np.angle(np.roll(u, -1) * np.conj(u))
    assert steps.sum() == pytest.approx(math.pi / 2 * bits.sum(), abs=1e-9)
    assert np.max(np.abs(steps)) < math.pi / 16


def test_open_pattern_is_refused():
    with pytest.raises(ValueError):
        gmsk.baseband(np.ones(510))


# ------------------------------------------------------------------------------
#  Spectrum
# ------------------------------------------------------------------------------

def test_bins_hold_the_record_power(envelope):
    rate, u = envelope
    _, power = gmsk.power_spectrum(u, rate)
    assert power.sum() == pytest.approx(1.0, abs=1e-12)


def test_channel_edges_are_half_open():
    signal = np.exp(2j * math.pi * 3 * np.arange(64) / 64)
    assert gmsk.channel_power(signal, 1024.0, 32.0, 32.0) == pytest.approx(0.0, abs=1e-20)
    assert gmsk.channel_power(signal, 1024.0, 64.0, 32.0) == pytest.approx(1.0)


# Murota and Hirade, "GMSK modulation for digital mobile radio telephony"
# (IEEE Transactions on Communications, 1981), table of occupied bandwidth:
# the band holding 99 % of the power, in bit rates, for each BbT. These
# figures were typed in as recalled; the paper was not at hand to check them.
OCCUPIED_99 = {0.2: 0.79, 0.25: 0.86, 0.5: 1.04}


@pytest.mark.parametrize("bt", sorted(OCCUPIED_99))
def test_occupied_bandwidth_of_table_rows(monkeypatch, bt):
    monkeypatch.setattr(gmsk, "BT", bt)
    rate, u = gmsk.baseband(gmsk.bit_pattern())
    width = occupied_bandwidth(u, rate, 0.99) / gmsk.BIT_RATE_HZ
    assert width == pytest.approx(OCCUPIED_99[bt], abs=0.02)


def test_occupied_bandwidth_of_bt_0_3(envelope):
    # The table has no 0.3 row, and the bandwidth grows with BT, so the
    # neighbouring rows bound it.
    rate, u = envelope
    width = occupied_bandwidth(u, rate, 0.99) / gmsk.BIT_RATE_HZ
    assert OCCUPIED_99[0.25] < width < OCCUPIED_99[0.5]


# ------------------------------------------------------------------------------
#  Adjacent channel
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_hz", [200e3, -200e3])
def test_tone_in_adjacent_channel(envelope, offset_hz):
    rate, u = envelope
    third = tone(rate, u.size, offset_hz)
    own_split = -10 * math.log10(gmsk.channel_power(u, rate, 0.0, 200e3))
    assert gmsk.adjacent_dbc(u, third, rate) == pytest.approx(own_split, abs=1e-9)
    assert abs(gmsk.adjacent_dbc(u, third, rate)) < 0.3


def test_doubled_third_order_term_adds_6_db(envelope):
    rate, u = envelope
    third = np.conj(u) ** 3
    step = gmsk.adjacent_dbc(u, 2 * third, rate) - gmsk.adjacent_dbc(u, third, rate)
    assert step == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_swapped_terms_are_caught(envelope):
    rate, u = envelope
    third = np.conj(u) ** 3
    assert abs(gmsk.adjacent_dbc(third, u, rate) - gmsk.adjacent_dbc(u, third, rate)) > 3


def test_third_order_spreads_into_adjacent_channels(envelope):
    rate, u = envelope

    def adjacent_share(signal):
        return max(gmsk.channel_power(signal, rate, sign * 200e3, 200e3) for sign in (1, -1))

    assert adjacent_share(np.conj(u) ** 3) > 2 * adjacent_share(u)


def test_garbled_records_raise(envelope):
    rate, u = envelope
    third = np.conj(u) ** 3
    with_nan = third.copy()
    with_nan[100] = np.nan
    cases = [
        (u, with_nan, rate),
        (u, third[:-1], rate),
        (np.zeros_like(u), third, rate),
        (u[:0], third[:0], rate),
        (u, third, float("nan")),
        (u, np.zeros_like(u), rate),
    ]
    for wanted, third_order, sample_rate in cases:
        with pytest.raises(ValueError):
            gmsk.adjacent_dbc(wanted, third_order, sample_rate)


def test_channel_outside_the_record_raises(envelope):
    rate, u = envelope
    with pytest.raises(ValueError):
        gmsk.channel_power(u, rate, rate / 2, 200e3)
