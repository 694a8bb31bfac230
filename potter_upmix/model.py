# ==============================================================================
#  model.py  --  behavioural model of the two-step upconverter
# ==============================================================================
"""Compose the upconverter from the gains that its block runs measure.

A line is a complex phasor p of x(t) = Re{p exp(j w (t - t0))}, read from one
record that starts at t0. With z = X + jY the IF pair, Z+(f) = (X + jY) / 2
is its part turning forward at f and Z-(f) = (X* + jY*) / 2 its part turning
backward. The model holds:

    first stage   X(f) = sum over cells c into X of G_c(f) V_c^(n)
    second stage  EF(g) = A(path) Z(f) exp(j m phi)       (g = r f + m LO2 > 0)
                  EF(g) = A(path) Z(f)* exp(-j m phi)     (r f + m LO2 < 0)
    output        RF(g) = T(path) EF(g) + D(g)

V_c^(n) is the cell's baseband phasor raised to the line's order n (a
negative order takes the conjugate). A path takes the part of z that turns
with r = +1 or -1 at f through the LO2 harmonic m (+1, -1 or -3 for a
quadrature square wave) and phi is the phase of LO2 I at t0. A is the
quadrature pair of quads into E - F, T the output stages, and D what reaches
RF_OUT at 4 LO1 with no LO2 product.

The paths onto one output line coincide when LO2 is exactly 3 LO1, so two
block runs with the standard baseband move LO2 by 45 MHz up and then down;
the geometric mean of the two readings of A and T is their value at the
chain's own lines to first order in the offset. A third run flips the Q
baseband, which sets the cells apart, and a fourth halves the baseband for
the third-order coefficient and carries the supply ripple.
"""

import cmath
import math

import numpy as np

from potter_upmix import gmsk, spectrum

LO1_MHZ = 450
LO2_MHZ = 1350
BB_MHZ = 18
RIPPLE_MHZ = 45

# LO2 I is delayed by three quarters of a period in the benches' stimulus
LO2_I_DELAY = 0.75

# ------------------------------------------------------------------------------
#  Frequency plan
# ------------------------------------------------------------------------------
# IF lines on X and Y: MHz and the power of the baseband phasor they follow

IF_LINES = {
    "upper":         (LO1_MHZ + BB_MHZ, 1),
    "lower":         (LO1_MHZ - BB_MHZ, -1),
    "cubic_upper":   (LO1_MHZ + 3 * BB_MHZ, 3),
    "cubic_lower":   (LO1_MHZ - 3 * BB_MHZ, -3),
    "fifth_upper":   (5 * LO1_MHZ + BB_MHZ, 1),
    "fifth_lower":   (5 * LO1_MHZ - BB_MHZ, -1),
    "seventh_upper": (7 * LO1_MHZ + BB_MHZ, 1),
    "seventh_lower": (7 * LO1_MHZ - BB_MHZ, -1),
    "leak":          (LO1_MHZ, 0),
}

# Paths: IF line, turn r of z that the path takes, LO2 harmonic m

PATHS = {
    "wanted":         ("upper", 1, 1),
    "wanted_seventh": ("seventh_upper", -1, 1),
    "wanted_fifth":   ("fifth_lower", 1, -3),
    "lsb":            ("lower", 1, 1),
    "lsb_seventh":    ("seventh_lower", -1, 1),
    "lsb_fifth":      ("fifth_upper", 1, -3),
    "image":          ("upper", 1, -1),
    "carrier":        ("leak", 1, 1),
}

OUTPUT_LINES = {
    "wanted":  ("wanted", "wanted_seventh", "wanted_fifth"),
    "lsb":     ("lsb", "lsb_seventh", "lsb_fifth"),
    "image":   ("image",),
    "carrier": ("carrier",),
}

HARMONIC_PATHS = ("lsb_seventh", "lsb_fifth")

# 4 LO1 reaches RF_OUT with no LO2 product. The block runs read it where it
# falls; 4 LO1 +- BB is left out, because there 2 LO2 - 2 IF products of the
# offset LO2 fall on it instead.
DIRECT_MHZ = {"carrier": 4 * LO1_MHZ}

CELLS = {"XI": ("x", "I"), "YI": ("y", "I"), "XQ": ("x", "Q"), "YQ": ("y", "Q")}


class ModelError(Exception):
    """A block run lacks a line, or a figure cannot be formed."""


def signed_output_mhz(path, lo2_mhz):
    line, turn, harmonic = PATHS[path]
    return turn * IF_LINES[line][0] + harmonic * lo2_mhz


def output_mhz(path, lo2_mhz):
    return abs(signed_output_mhz(path, lo2_mhz))


# ------------------------------------------------------------------------------
#  Phasors of one block run
# ------------------------------------------------------------------------------

class BlockRun:
    """Complex lines of every record of one run, on the spectrum grid."""

    def __init__(self, records, start_s, lo2_mhz):
        self.lines = {}
        for node, samples in records.items():
            samples = np.asarray(samples, dtype=float)
            if len(samples) != spectrum.POINTS or not np.all(np.isfinite(samples)):
                raise ModelError(f"record {node} is not {spectrum.POINTS} finite points")
            self.lines[node] = np.fft.rfft(samples) * 2 / spectrum.POINTS
        self.start_s = start_s
        self.lo2_mhz = lo2_mhz

    def at(self, node, megahertz):
        if node not in self.lines:
            raise ModelError(f"the run has no record {node}")
        return complex(self.lines[node][spectrum.bin_of(megahertz)])

    def lo2_phase(self):
        return lo2_phase(self.lo2_mhz, self.start_s)

    def drive(self, baseband):
        return self.at("bb" + baseband.lower(), BB_MHZ)


def lo2_phase(lo2_mhz, start_s):
    return 2 * math.pi * (lo2_mhz * 1e6 * start_s - LO2_I_DELAY)


def power(phasor, order):
    value = phasor if order >= 0 else phasor.conjugate()
    return value ** abs(order)


def turning(x, y, turn):
    """Z+ or Z- of the pair from the phasors of X and Y."""
    if turn > 0:
        return (x + 1j * y) / 2
    return (x.conjugate() + 1j * y.conjugate()) / 2


def path_drive(nodes, path, phase, lo2_mhz):
    """Z(f) exp(j m phi), conjugated where the product lands below zero."""
    line, turn, harmonic = PATHS[path]
    value = turning(nodes["x"][line], nodes["y"][line], turn) * cmath.exp(1j * harmonic * phase)
    return value if signed_output_mhz(path, lo2_mhz) > 0 else value.conjugate()


def geometric_mean(values):
    """Mean of log magnitude and of unwrapped phase."""
    values = np.asarray(values, dtype=complex)
    if np.any(values == 0):
        raise ModelError("a gain of zero cannot be averaged")
    phases = np.unwrap(np.angle(values))
    return complex(np.exp(np.mean(np.log(np.abs(values)))) * np.exp(1j * np.mean(phases)))


# ------------------------------------------------------------------------------
#  Parameters from the block runs
# ------------------------------------------------------------------------------

def measured_nodes(run):
    """X and Y lines of one run, as read."""
    return {node: {line: run.at(node, megahertz) for line, (megahertz, _) in IF_LINES.items()}
            for node in ("x", "y")}


def cell_gains(standard, mirror):
    """G_c(f): each cell's line on its IF node per unit baseband phasor.

    The Q baseband is flipped in the mirror run, so the two runs give two
    independent equations for the I and Q cells on each node and line.
    """
    gains = {cell: {} for cell in CELLS}
    for line, (megahertz, order) in IF_LINES.items():
        if order == 0:
            continue
        drives = np.array([[power(run.drive(baseband), order) for baseband in "IQ"] for run in (standard, mirror)])
        if abs(np.linalg.det(drives)) < 1e-9 * np.abs(drives).max() ** 2:
            raise ModelError(f"the standard and mirror runs do not set the cells apart at {megahertz} MHz")
        for node in ("x", "y"):
            solved = np.linalg.solve(drives, [standard.at(node, megahertz), mirror.at(node, megahertz)])
            for baseband, gain in zip("IQ", solved):
                gains[f"{node.upper()}{baseband}"][line] = complex(gain)
    return gains


def leak_lines(runs):
    """LO1 line on X and Y from the first stage's DC imbalance, the runs averaged."""
    return {node: complex(np.mean([run.at(node, LO1_MHZ) for run in runs])) for node in ("x", "y")}


def pair_gains(run):
    """A(path) and T(path) read in one run with the standard baseband."""
    gains, transfer = {}, {}
    nodes = measured_nodes(run)
    for path in PATHS:
        megahertz = output_mhz(path, run.lo2_mhz)
        drive = path_drive(nodes, path, run.lo2_phase(), run.lo2_mhz)
        output = run.at("ef", megahertz)
        if abs(drive) == 0 or abs(output) == 0:
            raise ModelError(f"no signal on path {path}")
        gains[path] = output / drive
        transfer[path] = run.at("rf", megahertz) / output
    return gains, transfer


def direct_lines(run):
    """RF at the lines that no LO2 product reaches in an offset run."""
    return {name: run.at("rf", megahertz) for name, megahertz in DIRECT_MHZ.items()}


def lo2_leak(run):
    """LO2 line at RF_OUT, referred to the phase of LO2 I."""
    return run.at("rf", run.lo2_mhz) * cmath.exp(-1j * run.lo2_phase())


def third_order(full, half):
    """k3 of i = g1 (v + k3 v^3) from the wanted IF at two baseband amplitudes."""
    amplitude_full, amplitude_half = abs(full.drive("I")), abs(half.drive("I"))
    if not 0 < amplitude_half < amplitude_full:
        raise ModelError("the half-amplitude run does not hold a smaller baseband")
    gain_full = if_wanted(measured_nodes(full)) / full.drive("I")
    gain_half = if_wanted(measured_nodes(half)) / half.drive("I")
    slope = (gain_full - gain_half) / (amplitude_full ** 2 - amplitude_half ** 2)
    linear = gain_half - slope * amplitude_half ** 2
    return 4 * slope / (3 * linear), abs(gain_full / linear)


def supply_sensitivity(run):
    """AM and PM per volt of VDD, from the lines 45 MHz either side of the wanted."""
    ripple = run.at("vdd", RIPPLE_MHZ)
    megahertz = output_mhz("wanted", run.lo2_mhz)
    wanted = run.at("rf", megahertz)
    if abs(ripple) == 0 or abs(wanted) == 0:
        raise ModelError("the ripple run has no ripple or no wanted line")
    upper = 2 * run.at("rf", megahertz + RIPPLE_MHZ) / (wanted * ripple)
    lower = 2 * run.at("rf", megahertz - RIPPLE_MHZ) / (wanted * ripple.conjugate())
    return (upper + lower.conjugate()) / 2, (upper - lower.conjugate()) / 2j


# ------------------------------------------------------------------------------
#  Composition
# ------------------------------------------------------------------------------

def first_stage(cells, drives, leaks):
    """IF lines on X and Y for baseband phasors drives["I"] and drives["Q"]."""
    nodes = {"x": {}, "y": {}}
    for line, (_, order) in IF_LINES.items():
        for node in nodes:
            if order == 0:
                nodes[node][line] = leaks[node]
                continue
            nodes[node][line] = sum(cells[cell][line] * power(drives[baseband], order)
                                    for cell, (cell_node, baseband) in CELLS.items() if cell_node == node)
    return nodes


def if_wanted(nodes):
    return turning(nodes["x"]["upper"], nodes["y"]["upper"], 1)


def second_stage(nodes, gains, transfer, phase, paths, lo2_mhz=LO2_MHZ):
    """RF phasor of the sum of the given paths through the quad pair."""
    return sum(transfer[path] * gains[path] * path_drive(nodes, path, phase, lo2_mhz) for path in paths)


class Model:
    """The upconverter as measured by four block runs.

    upper, lower: the standard baseband with LO2 45 MHz above and below its
    plan. mirror: the Q baseband flipped. half: half the baseband, with a
    square ripple of ripple_v peak on VDD.
    """

    def __init__(self, upper, lower, mirror, half, ripple_v):
        self.cells = cell_gains(upper, mirror)
        self.leaks = leak_lines((upper, mirror))
        gains_upper, transfer_upper = pair_gains(upper)
        gains_lower, transfer_lower = pair_gains(lower)
        self.gains = {path: geometric_mean([gains_upper[path], gains_lower[path]]) for path in PATHS}
        self.transfer = {path: geometric_mean([transfer_upper[path], transfer_lower[path]]) for path in PATHS}

        # The standard baseband leaves almost nothing at 432 MHz to read the
        # sideband's own path by, while the mirror run makes it the main line.
        self.gains["lsb"], self.transfer["lsb"] = (values["lsb"] for values in pair_gains(mirror))
        direct_upper, direct_lower = direct_lines(upper), direct_lines(lower)
        self.direct = {name: (direct_upper[name] + direct_lower[name]) / 2 for name in DIRECT_MHZ}
        self.lo2_leak = geometric_mean([lo2_leak(upper), lo2_leak(lower)])
        self.drives = {baseband: upper.drive(baseband) for baseband in "IQ"}
        self.k3, self.compression = third_order(upper, half)
        self.am_per_v, self.pm_per_v = supply_sensitivity(half)
        self.ripple = ripple_v * 4 / math.pi
        self.phase = lo2_phase(LO2_MHZ, upper.start_s)

    def lines(self, drives=None, paths_of=OUTPUT_LINES, leaks=None, direct=True):
        """RF phasors at the standard stimulus, or at other baseband phasors."""
        drives = drives or self.drives
        nodes = first_stage(self.cells, drives, self.leaks if leaks is None else leaks)
        lines = {name: second_stage(nodes, self.gains, self.transfer, self.phase, paths)
                 for name, paths in paths_of.items()}
        if direct:
            for name in lines:
                lines[name] += self.direct_line(name, drives, leaks is None)
        return lines

    def direct_line(self, name, drives, with_leak):
        if name == "carrier" and with_leak:
            return self.direct[name]
        return 0j

    def im3(self):
        """1746 MHz line; the 396 MHz IF takes the gains of the 432 MHz path."""
        nodes = first_stage(self.cells, self.drives, self.leaks)
        moved = {node: dict(lines, lower=lines["cubic_lower"]) for node, lines in nodes.items()}
        return second_stage(moved, self.gains, self.transfer, self.phase, ("lsb",))

    def lo2_line(self):
        return self.lo2_leak * cmath.exp(1j * self.phase)

    def cell_imbalance(self):
        """Spread of the four cells' gain and phase at 468 MHz, each turned to XI's place."""
        turned = np.array([self.cells["XI"]["upper"], 1j * self.cells["YI"]["upper"],
                           -1j * self.cells["XQ"]["upper"], self.cells["YQ"]["upper"]])
        magnitude = np.abs(turned)
        phase = np.degrees(np.angle(turned / turned[0]))
        return 100 * (magnitude.max() - magnitude.min()) / magnitude.mean(), phase.max() - phase.min()

    def quad_imbalance(self):
        """Gain ratio and phase error of quad Q against quad I, from the image path.

        The 882 MHz line also holds the first stage's backward-turning part at
        468 MHz, which a single cell's error raises, so this bounds the quads'
        imbalance from above.
        """
        rejection = self.gains["image"] / self.gains["wanted"]
        ratio = (1 - rejection) / (1 + rejection)
        return abs(ratio), math.degrees(cmath.phase(ratio))

    def figures(self):
        lines = self.lines()
        wanted = abs(lines["wanted"])
        harmonic = self.lines(paths_of={"lsb": HARMONIC_PATHS}, direct=False)["lsb"]
        fundamental = self.lines(paths_of={"lsb": ("lsb",)}, direct=False)["lsb"]
        spur = abs(self.am_per_v + 1j * self.pm_per_v) * self.ripple / 2
        spur_low = abs(self.am_per_v.conjugate() + 1j * self.pm_per_v.conjugate()) * self.ripple / 2
        gain_ratio, phase_error = self.quad_imbalance()
        cell_gain, cell_phase = self.cell_imbalance()
        return {
            "pout_dbm": spectrum.power_dbm(wanted),
            "lsb_dbc": spectrum.db(abs(lines["lsb"]) / wanted),
            "lsb_fundamental_dbc": spectrum.db(abs(fundamental) / wanted),
            "lsb_harmonic_dbc": spectrum.db(abs(harmonic) / wanted),
            "image_dbc": spectrum.db(abs(lines["image"]) / wanted),
            "carrier_dbc": spectrum.db(abs(lines["carrier"]) / wanted),
            "lo2_leak_dbc": spectrum.db(abs(self.lo2_line()) / wanted),
            "im3_dbc": spectrum.db(abs(self.im3()) / wanted),
            "spur_dbc": spectrum.db(max(spur, spur_low)),
            "am_pct_per_v": 100 * abs(self.am_per_v),
            "pm_deg_per_v": math.degrees(abs(self.pm_per_v)),
            "k3_per_v2": abs(self.k3),
            "compression_db": -spectrum.db(self.compression),
            "cell_gain_spread_pct": cell_gain,
            "cell_phase_spread_deg": cell_phase,
            "quad_gain_error_pct": 100 * (gain_ratio - 1),
            "quad_phase_error_deg": phase_error,
        }

    # --------------------------------------------------------------------------
    #  GMSK baseband
    # --------------------------------------------------------------------------

    def cell_responses(self):
        """K+ and K- of each baseband: RF at 1818 per unit V and at 1782 per unit V*."""
        responses = {}
        zero = {"x": 0j, "y": 0j}
        for baseband in "IQ":
            drives = {"I": 0j, "Q": 0j, baseband: 1 + 0j}
            lines = self.lines(drives=drives, leaks=zero)
            responses[baseband] = (lines["wanted"], lines["lsb"])
        return responses

    def gmsk(self, bits=None):
        """Envelopes about 1800 MHz of the linear and third-order terms."""
        rate, envelope = gmsk.baseband(gmsk.bit_pattern() if bits is None else bits)
        amplitude = abs(self.drives["I"])
        inputs = {"I": amplitude * envelope.real, "Q": amplitude * envelope.imag}
        linear = np.zeros(len(envelope), dtype=complex)
        third = np.zeros(len(envelope), dtype=complex)
        for baseband, (upper, lower) in self.cell_responses().items():
            positive = analytic(inputs[baseband])
            linear += 2 * (upper * positive + lower * positive.conjugate())
            cubed = analytic(inputs[baseband] ** 3)
            third += 2 * self.k3 * (upper * cubed + lower * cubed.conjugate())
        return rate, linear, third


def analytic(signal):
    """Positive-frequency half of a real record, so that signal = a + conj(a)."""
    count = len(signal)
    keep = np.zeros(count)
    keep[1:(count + 1) // 2] = 1
    if count % 2 == 0:
        keep[count // 2] = 0.5
    keep[0] = 0.5
    return np.fft.ifft(np.fft.fft(signal) * keep)
