# ==============================================================================
#  gmsk.py  --  GMSK baseband and channel power
# ==============================================================================
"""GMSK baseband of one pattern period and the power in its channels.

    bits = bit_pattern()                       # +1/-1, fixed seed
    rate, u = baseband(bits)                   # u = exp(j phi), |u| = 1
    freq, power = power_spectrum(u, rate)      # power per bin, centred
    channel_power(u, rate, centre_hz, width_hz)
    adjacent_dbc(wanted, third, rate)          # worst adjacent channel, dBc

The record is exactly one period of a cyclic pattern, so every figure is
read from an unwindowed FFT.
"""

import math

import numpy as np

BIT_RATE_HZ       = 1625e3 / 6
BT                = 0.3
MODULATION_INDEX  = 0.5
SEED              = 1818
CHANNEL_HZ        = 200e3


# ------------------------------------------------------------------------------
#  Baseband
# ------------------------------------------------------------------------------

def bit_pattern(count=512, seed=SEED):
    """Random +1/-1 bits whose phase closes after one period."""
    if count < 2 or count % 2:
        raise ValueError(f"a closing pattern needs an even bit count, not {count}")
    bits = np.random.default_rng(seed).choice([-1, 1], size=count)

    # The pattern repeats, so its total phase step of pi/2 per bit must be a
    # whole number of turns, or the unwindowed FFT of one period leaks.
    if bits.sum() % 4:
        bits[-1] = -bits[-1]
    return bits


def baseband(bits, samples_per_bit=16):
    """Sample rate and complex envelope exp(j phi) of the GMSK pattern."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.abs(bits) == 1):
        raise ValueError("bits must be a non-empty row of +1 and -1")
    if bits.sum() % 4:
        raise ValueError("the pattern's phase does not close after one period")
    sample_rate = BIT_RATE_HZ * samples_per_bit

    # Gaussian filter on the NRZ bits, circular because the pattern repeats
    nrz = np.repeat(bits.astype(float), samples_per_bit)
    frequency = np.fft.fftfreq(nrz.size, 1 / sample_rate)
    gaussian = np.exp(-math.log(2) / 2 * (frequency / (BT * BIT_RATE_HZ)) ** 2)
    pulse = np.fft.ifft(np.fft.fft(nrz) * gaussian).real

    # phase, pi h per bit
    phase = np.cumsum(pulse) * math.pi * MODULATION_INDEX / samples_per_bit
    return sample_rate, np.exp(1j * phase)


# ------------------------------------------------------------------------------
#  Spectrum and channels
# ------------------------------------------------------------------------------

def power_spectrum(signal, sample_rate):
    """Centred bin frequencies and power per bin of one unwindowed period."""
    signal = np.asarray(signal)
    frequency = np.fft.fftshift(np.fft.fftfreq(signal.size, 1 / sample_rate))
    power = np.abs(np.fft.fftshift(np.fft.fft(signal))) ** 2 / signal.size ** 2
    return frequency, power


def channel_power(signal, sample_rate, centre_hz, width_hz):
    """Sum of the bins centred in [centre - width/2, centre + width/2)."""
    low, high = centre_hz - width_hz / 2, centre_hz + width_hz / 2
    if low < -sample_rate / 2 or high > sample_rate / 2:
        raise ValueError(f"the channel {low / 1e3:g} to {high / 1e3:g} kHz leaves "
                         f"the {sample_rate / 1e3:g} kHz sample rate")
    frequency, power = power_spectrum(signal, sample_rate)
    return power[(frequency >= low) & (frequency < high)].sum()


def adjacent_dbc(wanted, third, sample_rate, spacing_hz=CHANNEL_HZ, width_hz=CHANNEL_HZ):
    """Third-order power in the worse adjacent channel over wanted power in its own."""
    wanted, third = np.asarray(wanted), np.asarray(third)
    if wanted.ndim != 1 or wanted.size == 0 or wanted.shape != third.shape:
        raise ValueError(f"records of {wanted.shape} and {third.shape} samples do not match")
    if not (np.all(np.isfinite(wanted)) and np.all(np.isfinite(third))):
        raise ValueError("a record holds a value that is not finite")
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise ValueError(f"sample rate {sample_rate} is not a positive number")

    wanted_power = channel_power(wanted, sample_rate, 0.0, width_hz)
    third_power = max(channel_power(third, sample_rate, sign * spacing_hz, width_hz)
                      for sign in (1, -1))
    if not wanted_power > 0:
        raise ValueError("the wanted term has no power in its channel")
    if not third_power > 0:
        raise ValueError("the third-order term has no power in the adjacent channels")
    return 10 * math.log10(third_power / wanted_power)
