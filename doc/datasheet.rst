======================
potter-upmix datasheet
======================

1. Design
=========

potter-upmix is a 1.8 GHz two-step quadrature upconverter IP in IHP SG13G2,
built with sg13_lv MOS only for 1.08 to 1.32 V and -40 to 105 C. Four
degenerated Gilbert cells multiply an 18 MHz quadrature baseband by
quadrature LO1 (450 MHz) and add their currents into two LC tanks, so the
468 MHz IF is in quadrature on X (IFI) and Y (IFQ) without an RC-CR network.
Grounded-source transconductors drive two Gilbert quads on quadrature LO2
(1350 MHz), whose currents add into a floating coil between E and F. A PMOS
negative resistance cancels most of the coil's loss, and an rsil resistor
across the coil sets the tank's Q. The tank gives a single-ended output at F
for a common-source buffer into 50 ohm. The wanted line is LO2 + LO1 + BB
(1818 MHz). Cascode mirrors bias every block from one reference current, and
a test mode puts a detector and copies of the bias currents onto an analog
test bus. The first stage (``upconverter``) is the drawn core. Every other
block is a schematic with estimated wire loads.

The block diagram shows the signal paths of both bands and the test path.

::

                                                                ┌► ssb_mixer ─ E, F ─► dse ─► buffer ─► RF_OUT            BAND low
    BBI, BBQ ─► upconverter ─ IFI, IFQ ─► vi_converter ─ SI, SQ ┤   ▲ LO2 I, Q        cmfb
    LO1 I, Q ─►  (4 cells)    if_load                           └► ssb_mixer ─ E9, F9 ─► dse_900 ─► buffer_900 ─► RF_OUT_900  BAND high
                                                                   ▲ LO2 I, Q (Q swapped)   cmfb
    IREF ─► bias ─► band ─► IB_* to the selected band      RF_OUT, RF_OUT_900 ─► detector ─ DET ─┐
                    IT_* copies of each block's bias ───────────────────────────────────► test_mux ◄─ TSEL0..4
                                                                                              └─► ATEST

1.1 Pins
--------

The IP has the following pins. Baseband, LO1 and LO2 each have Q lagging I
by a quarter period.

.. list-table::
   :header-rows: 1
   :widths: 24 12 34 30

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V, 1.20 V typical
     - Supply of every block
   * - VSS
     - supply
     - 0 V
     - Ground
   * - BBI_P, BBI_N
     - input
     - DC-coupled, 0.90 V common mode, 0.5 Vpp differential
     - Baseband I
   * - BBQ_P, BBQ_N
     - input
     - as BBI
     - Baseband Q
   * - LO1I_P, LO1I_N, LO1Q_P, LO1Q_N
     - input
     - AC-coupled and biased on chip, 0.5 to 0.8 Vpp per pin, 0.6 Vpp
       typical
     - LO1, 450 MHz, quadrature
   * - LO2I_P, LO2I_N, LO2Q_P, LO2Q_N
     - input
     - as LO1
     - LO2, 1350 MHz, quadrature
   * - IREF
     - input
     - 50 uA sunk by the IP
     - Reference of every bias current
   * - RF_OUT
     - output
     - AC-coupled on chip, 50 ohm load to VSS
     - Output at 1818 MHz
   * - RF_OUT_900
     - output
     - AC-coupled on chip, 50 ohm load to VSS
     - Output at 882 MHz
   * - BAND
     - input
     - 0 V or VDD, static, changed between bursts
     - Band select, low for 1818 MHz and high for 882 MHz
   * - TSEL0 to TSEL4
     - input
     - 0 V or VDD, at most one high
     - Test select, all low in normal operation
   * - ATEST
     - analog
     - held at 0.6 V by the tester
     - Test bus, sinks the selected current
   * - DET
     - internal
     - current sunk through the test multiplexer
     - Detector output, reaches a pin only through ATEST

1.2 Operating conditions
------------------------

Every bench applies the conditions below. Each input is fed through its own
source impedance with real edges.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Condition
     - Bench value
   * - Supply and temperature
     - 1.08 to 1.32 V and -40 to 105 C, at the four corners below
   * - Baseband
     - 18 MHz quadrature tone, 0.5 Vpp differential on each pair (0.125 V
       peak per pin), 0.90 V common mode, 50 ohm per pin
   * - LO1
     - 450 MHz trapezoid, 0.3 V peak per pin around 0 V, 75 ps edges from
       rail to rail (60 ps from 10 to 90 %), 50 ohm per pin. The voltage
       bound is also checked at 0.4 V peak (0.8 Vpp), the top of the LO
       range
   * - LO2
     - 1350 MHz, otherwise as LO1
   * - Reference
     - 50 uA from VDD into IREF, 1 Mohm in parallel with 1 pF to ground
   * - Load
     - 50 ohm from RF_OUT to ground
   * - Supply
     - corner supply through 0.1 ohm, ground return through 0.1 ohm
   * - Test select
     - 0 V or the corner supply through 1 kohm on each TSEL pin
   * - Test bus
     - ATEST held at 0.6 V by a source whose current is read

The benches run at four corners of process, supply, temperature and
passives, listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 105
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs

2. Frequency plan and test mode
===============================

2.1 Frequency plan
------------------

Every line is read from one record of exactly 1000/9 ns, two periods of the
18 MHz grid on which every source of the chain lies. The record is resampled
onto 2048 points, so each line of the plan falls on a 9 MHz bin. The chain
and screen benches start their record after 30 ns of settling and read it
through a Hann window, which reads each line of the 18 MHz grid exactly and
keeps the wanted line's settling envelope out of the lines beside it; the
ripple benches start after 40 ns and read every 9 MHz bin through a
rectangular window. The table gives the lines that the results use.

.. list-table::
   :header-rows: 1
   :widths: 20 12 8 60

   * - Line
     - MHz
     - Bin
     - Origin
   * - Wanted
     - 1818
     - 202
     - LO2 + LO1 + BB
   * - Lower sideband
     - 1782
     - 198
     - LO2 + LO1 - BB, from gain and phase error between the first stage's
       I and Q paths, and from the odd LO1 harmonic paths below
   * - LO1 7th harmonic
     - 1782
     - 198
     - 7 LO1 - BB - LO2, the seventh LO1 harmonic mixed down by LO2, with no
       mismatch
   * - LO1 5th harmonic
     - 1782
     - 198
     - 3 LO2 - (5 LO1 + BB), the fifth LO1 harmonic mixed by the third LO2
       harmonic, with no mismatch
   * - IF image
     - 882
     - 98
     - LO2 - IF, from gain and phase error between the two quads, reduced
       further by the output tank
   * - Carrier
     - 1800
     - 200
     - LO1 + LO2, from the first-stage offset and LO1 feedthrough into the IF
   * - LO2 line
     - 1350
     - 150
     - LO2 feedthrough, from imbalance between the transconductors of a pair,
       which the quads chop
   * - Third-order product
     - 1746
     - 194
     - LO2 + LO1 - 3 BB, from the third-order term of the first stage
   * - Supply spurs
     - 1773, 1863
     - 197, 207
     - 1818 -/+ 45 MHz, from a 10 mVpp square ripple at 45 MHz with 1 ns
       edges on VDD (ripple bench)

Because LO2 is exactly three times LO1, both harmonic paths land on the
lower sideband even in a perfectly matched part. Series rppd resistors at the
LO1 switch gates form a pole near 450 MHz with the gates, which softens the
switching and lowers the fifth and seventh LO1 harmonics on X and Y.

In the 882 MHz band the wanted line is LO2 - LO1 - BB (882 MHz) at
RF_OUT_900. The first-stage sideband falls at 918 MHz, the second-stage
sideband at 1818 MHz, the carrier and twice LO1 at 900 MHz, the
third-order product at 954 MHz and the supply spurs at 837 and 927 MHz.
The fifth LO1 harmonic reaches 918 MHz through the fundamental of LO2,
so that band's sideband floor lies near -45 dBc. The second harmonic of
the output (1764 MHz) lies inside the band's 0.3 to 3 GHz window and is
printed apart.

2.2 Test mode
-------------

The test multiplexer connects one source to ATEST through a transmission
gate. A source that is not selected is steered to VDD, so its current never
stops and its block keeps the same bias in either state. The table gives
what ATEST carries for each select pin. At most one TSEL pin may be high.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - TSEL high
     - ATEST carries
     - Source
   * - none
     - nothing
     - Normal operation. Every source is steered to VDD
   * - TSEL0
     - DET
     - Detector current, the squarer's current less its replica's. It
       rises with the output power from a standing offset, left by
       mismatch of the squarer, its replica and the return mirror, that
       the one-point calibration does not remove.
   * - TSEL1
     - IT_MIX
     - Copy of the first-stage tail bias
   * - TSEL2
     - IT_VI
     - 1:40 copy of one transconductor's bias
   * - TSEL3
     - IT_DSE
     - Copy of the negative-resistance bias
   * - TSEL4
     - IT_BUF
     - Copy of the buffer's bias

The gain screen selects DET and drives the baseband at 0.112 Vpp
differential, 13 dB below the rated 0.5 Vpp, so that the output of every
good part lies inside the detector's range of -18 to -8 dBm. The 882 MHz
band is screened at 0.131 Vpp, 11.6 dB below the rated level, because its
output is lowest at ss_hot. The detector is also calibrated from -18 to
-4 dBm, and each band's screen level must lie at least 1 dB inside that
range at every corner, the crossed ones included. Each output has its own
squarer, and only the selected band's squarer is biased. The detector is
calibrated at one point, -13 dBm, at each corner. The step nearest -13 dBm
gives the calibration power P_cal and current I_cal, and every other current
I is read as the power P_cal + 10 log10(I / I_cal). The detector error is
given without mismatch. With mismatch the reading fails at the low end of
the range on some parts, where the DET current can be at or below zero. The
detector bench drives the buffer directly at 1818 MHz, sets RF_OUT in 1 dB
steps from -18 to -4 dBm and reads the current at ATEST with TSEL0 high. The
detector error is the largest difference between the power so read and the
power measured at RF_OUT, from -18 to -8 dBm and over the wide range.

3. Results
==========

The 882 MHz band and the 1818 MHz rows with that band's blocks present and
idle are given in the README's results, which name their runs. Both output
stages and the idle-tank holds were changed later to keep every device
inside the kit's 1.6 V bound, and the README's results give the figures of
that design. The table below gives every row of the earlier single-band IP
at the four corners. The transistor figures are from the CI run of commit
b854f5b (``.ci/run`` on a fresh clone with an empty HOME, 2026-12-20). Rows
with mismatch give the worst of six fixed-seed samples, and the model's rows
the worst of its three. The detector rows are of this revision's detector,
from the CI run of commit 6b10ec5 (``.ci/run`` on a fresh clone with an
empty HOME, pinned to two cores). The two own detector rows are held at
ff_cold's process and passives at 105 C, at 1.08 V and at 1.32 V, so their
figures stand under ff_cold. Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 8 8 12 20

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Netlist
     - Run
   * - Wanted line over every other line, 0.5 to 3 GHz, tt alone (dB)
     - at least 20
     - 36.1
     -
     -
     -
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Wanted line over every other line, 0.5 to 3 GHz (dB)
     - at least 20
     - 36.1
     - 42.5
     - 37.6
     - 33.2
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Output at 1818 MHz (dBm)
     - at least -8
     - 1.6
     - -2.6
     - 1.2
     - 3.0
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Lower sideband, 6 samples (dBc)
     - at most -30
     - -52.3
     - -51.3
     - -56.6
     - -50.7
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Lower sideband, 6 samples, stretch (dBc)
     - at most -40
     - -52.3
     - -51.3
     - -56.6
     - -50.7
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - IF image, 6 samples (dBc)
     - at most -30
     - -67.6
     - -65.7
     - -68.2
     - -68.6
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - IF image, 6 samples, stretch (dBc)
     - at most -40
     - -67.6
     - -65.7
     - -68.2
     - -68.6
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Third-order product (dBc)
     - at most -35
     - -50.0
     - -51.1
     - -49.0
     - -48.1
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Carrier, 6 samples (dBc)
     - at most -30
     - -40.8
     - -39.8
     - -39.5
     - -40.5
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - LO2 line, 6 samples (dBc), own row
     - at most -30
     - -40.5
     - -38.5
     - -39.5
     - -40.4
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Supply spurs (dBc)
     - at most -40
     - -43.5
     - -43.6
     - -43.5
     - -43.7
     - extracted core
     - CI run of commit b854f5b, ripple bench
   * - Power (mW)
     - at most 50 at tt
     - 31.4
     -
     -
     -
     - extracted core
     - CI run of commit b854f5b, chain bench
   * - Detector error (dB)
     - at most 1
     - 0.032
     - 0.262
     - 0.112
     - 0.078
     - schematic
     - CI run of commit 6b10ec5, detector bench
   * - Detector error at ff, 1.08 V, 105 C (dB), own row
     - at most 1
     -
     -
     -
     - 0.130
     - schematic
     - CI run of commit 6b10ec5, detector bench
   * - Detector error at ff, 1.32 V, 105 C (dB), own row
     - at most 1
     -
     -
     -
     - 0.526
     - schematic
     - CI run of commit 6b10ec5, detector bench
   * - Test-mode bias shift (%)
     - at most 1
     - 0.784
     - 0.78
     - 0.842
     - 0.851
     - extracted core
     - CI run of commit b854f5b, testmode bench
   * - Test-mode control run with TSEL low (%), own row
     - at most 0.1
     - 0.037
     - 0.07
     - 0.0618
     - 0.0159
     - extracted core
     - CI run of commit b854f5b, testmode bench
   * - Common-mode loop phase margin (deg)
     - at least 45
     - 99.6
     - 106.7
     - 104.4
     - 95.2
     - schematic
     - CI run of commit b854f5b, cmfb bench
   * - Ringdown, envelope 5 ns over 1 ns after a kick
     - at most 0.5
     - 0.000565
     - 0.00108
     - 0.00069
     - 0.000464
     - extracted core
     - CI run of commit b854f5b, ringdown bench
   * - Output at the screen level, 0.112 Vpp (dBm), own row
     - -18 to -8
     - -10.6
     - -15.0
     - -10.9
     - -9.2
     - extracted core
     - CI run of commit b854f5b, screen bench
   * - Model against transistors, lower sideband, 3 samples (dB)
     - at most 2
     - 1.03
     -
     -
     -
     - model and extracted core
     - CI run of commit b854f5b, model bench
   * - Model's own lower sideband, nominal (dBc)
     - at most -40
     - -56.6
     -
     -
     -
     - model
     - CI run of commit b854f5b, model bench
   * - Adjacent-channel spread of the third-order term, GMSK, stretch (dBc)
     - printed
     - -46.9
     -
     -
     -
     - model
     - CI run of commit b854f5b, model bench

Every row is met, and the run ended in ``SIGNOFF PASS`` for the IP and for
the core's own configuration. There the drawn core passed DRC, LVS and
extraction, and the largest unwanted line of X + jY (-468, +432 and
-432 MHz) against the +468 MHz line was at most -52.7 dBc with 6 samples,
against a limit of -30 dBc.

3.1 Model
---------

The behavioural model is composed from four block runs of the same top,
corner and seed as the chain: the standard baseband with LO2 45 MHz above
and below the plan, the Q baseband flipped, and half the baseband with the
supply ripple. The table gives its figures at tt from the same CI run, on
the nominal netlist and for the three mismatch samples, beside the
transistors' lower sideband from the chain deck run with the same seed.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Nominal
     - Seed 1
     - Seed 2
     - Seed 3
   * - Lower sideband, model (dBc)
     - -56.6
     - -59.3
     - -52.4
     - -57.1
   * - Lower sideband, transistors (dBc)
     - -56.4
     - -60.3
     - -52.3
     - -57.3
   * - Fundamental path alone, model (dBc)
     - -91.5
     - -60.0
     - -58.8
     - -71.7
   * - Odd LO1 harmonic paths alone, model (dBc)
     - -56.7
     - -56.3
     - -57.0
     - -56.9
   * - Output at 1818 MHz, model (dBm)
     - 1.5
     - 1.8
     - 1.8
     - 1.2
   * - Third-order product, model (dBc)
     - -49.1
     - -49.6
     - -49.0
     - -49.0
   * - Supply spur, model (dBc)
     - -42.6
     - -43.1
     - -43.8
     - -42.4
   * - Spread of the four cells' gain (%)
     - 0.03
     - 0.29
     - 0.38
     - 0.15
   * - Spread of the four cells' phase (deg)
     - 0.12
     - 0.12
     - 0.15
     - 0.25
   * - First stage's third-order coefficient k3 (1/V2)
     - 0.32
     - 0.30
     - 0.32
     - 0.32
   * - Third-order term's adjacent-channel power, GMSK (dBc)
     - -46.7
     - -47.4
     - -47.0
     - -46.9
   * - Output noise floor, estimate from .noise (dBc/Hz)
     - -149.1
     - -149.1
     - -149.2
     - -149.0

The odd LO1 harmonic paths set the nominal lower sideband, as design review
R7 foresaw, and mismatch adds the fundamental path to them. The noise floor
is the output noise at the operating point with every switch half on,
referred to the model's output at 1818 MHz. It leaves out the noise that
the mixers fold, so the real floor is higher. The quads' imbalance is read
from the image path only as an upper bound (at most 0.055 % of gain), since
the first stage's own backward-turning 468 MHz part falls on the same line.
The planted fault that shortens the QQ cell's degeneration resistor by 20 %
moved the model's lower sideband to -33.2 dBc, and the model's own row
failed as it must.

4. Curves
=========

The curves are drawn by ``make plots`` from the run folder of the CI run of
commit b854f5b, the run of section 3, and each plot's title names that run
and the netlist it simulated. The mismatch plot is drawn from the values of
the potter-upmix mismatch record, which names its own run.

.. figure:: plots/chain_spectrum_tt.png

   Output spectrum at tt without mismatch, extracted core, chain bench.

.. figure:: plots/chain_corners.png

   Output and lower sideband at the four corners, nominal and with each of
   the 6 mismatch samples, extracted core, chain bench.

.. figure:: plots/mismatch_lsb.png

   Lower sideband of every sample of the 30-seed mismatch run of commit
   d266673 at tt and ss_hot (``make mismatch``), extracted core. The test
   multiplexer was resized while that run went on, which the chain does not
   see because it holds every TSEL low.

.. figure:: plots/detector_error.png

   Detector current at ATEST against the power at RF_OUT, and the error
   after the one-point calibration at -13 dBm, at the four corners,
   schematic, detector bench.

.. figure:: plots/gmsk_spectrum.png

   Output spectrum of the model with a GMSK baseband at tt on the nominal
   netlist, wanted and third-order terms, with the adjacent channels at
   +/-200 kHz shaded, model bench.

.. figure:: plots/upconverter_layout.png

   Layout of the drawn core, drawn from the GDS of the same commit.

5. Power, area and limitations
==============================

5.1 Power by block
------------------

The table gives the supply current of each block at tt without mismatch,
with the extracted core, from the chain bench of the CI run of commit
b854f5b. The
negative resistance draws its current through the second stage's
transconductors, so it is part of the second stage and is not added again.
Bias and the rest is the supply current less the first stage, the second
stage and the buffer, and power is each current at the bench's 1.20 V. The
first stage is read as the DC in its IF coils, the second stage as the sum
of its four transconductors, and the total as the supply current.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Current (mA)
     - Power at 1.20 V (mW)
   * - First stage
     - 1.97
     - 2.36
   * - Second stage
     - 5.43
     - 6.52
   * - Negative resistance, within the second stage
     - 2.42
     - 2.91
   * - Buffer
     - 17.86
     - 21.43
   * - Bias and the rest
     - 0.90
     - 1.08
   * - Total
     - 26.16
     - 31.39

5.2 Area
--------

The drawn core occupies 248.9 by 249.5 um (62,101 um2), from the layout of
commit b854f5b. The coils, the tank capacitors and the other blocks are
not drawn, so the area of the whole IP is not known yet.

5.3 Known limitations
---------------------

The wanted line's margin over every other line is held on the nominal
netlist only. The largest other line there is 1764 MHz (2 LO2 - 2 IF), made
at E and F by the nonlinear charge of the switch drains and the dse devices.

The first-stage Gm devices enter triode by about 29 mV at the baseband peak
at ss_hot, which costs 0.43 dB of compression there (headroom bench, commit
9e9e11b).

The LO2 line with mismatch meets its own row at -30 dBc but misses the
reference design's -40 dBc at ss_hot. The worst of the 30 samples of the
mismatch run of commit d266673 is -37.6 dBc.

Only the first stage is drawn. The second stage, the output stage and the
test blocks keep estimated wire loads.

The output tank and buffer are assumed to keep lines above 9.2 GHz, which
would fold into the 2048-point record, far below the band's lines. This was
not checked.

The model's noise floor is an estimate from ``.noise``, because ngspice has
no periodic noise analysis and its devices are silent in a transient run.

The model reads its paths with LO2 45 MHz above and below the plan of
section 2.1 and takes the geometric mean of the two readings, which is exact
only where the gain's logarithm is straight over that span.
