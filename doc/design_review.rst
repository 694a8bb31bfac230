======================================
potter-upmix design review of the plan
======================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, from the specification and
the plan alone, with each case worked by hand. A second reading of the plan
later added two cases (S1 and S2). The table lists every finding, its
severity, the fix that the design carries and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The floating coil shorts E to F at DC. A PMOS diode there sits near
       0.45 V at ss_cold, and current sources alone leave the node undefined.
     - Serious
     - PMOS current-source loads on CMC and a common-mode loop (cmfb) that
       holds E and F near 0.75 V.
     - cmfb row at every corner; chain bench prints e_dc_v and f_dc_v
   * - R2
     - A ringdown bench without the quads' DC left the PMOS devices in triode,
       so it passed whatever the stage did.
     - Serious
     - The ringdown bench runs the whole top with LO and baseband quiet.
     - ringdown row at every corner
   * - R3
     - The test-mode figure read signal instead of bias, so states differed by
       tens of percent with nothing switched.
     - Serious
     - Baseband held at its common mode, only DC branches read, averaged over
       whole LO1 periods, and a control run with TSEL held low.
     - testmode row; testmode_control row (under 0.1 %)
   * - R4
     - Output power at ss_hot falls 5 to 7.5 dB below tt, so a -5 dBm target
       at tt misses -8 dBm.
     - Serious
     - Levels aim at -1 dBm at tt with a 13 mA buffer.
     - pout row at every corner
   * - R5
     - The buffer's Vgs left its mirror feed no headroom at 1.08 V with 0.2 V
       peak at F.
     - Serious
     - F near 0.1 V peak and the buffer at gm/ID near 5, AC-coupled, with its
       gate biased from its own mirror.
     - chain at ss_cold (function and pout rows)
   * - R6
     - Supply ripple reaches the transconductor gates through the IF coils and
       gives spurs near -37 dBc.
     - Serious
     - A high-pass at the transconductor gates (near 250 MHz), a shared
       source resistor that degenerates only common mode, and the loop's
       reference, loads and negative-resistance source referred to VDD.
     - supply_spur row at every corner. The transconductors run in weak
       inversion for headroom, which the high-pass alone did not cover, so
       their sources also share a resistor that degenerates common mode only
   * - R7
     - Odd LO1 harmonics land on 1782 MHz with no mismatch, near -46 to
       -50 dBc, which a fundamental-only model cannot reproduce.
     - Serious
     - The model carries the 7 LO1 - BB - LO2 and 3 LO2 - (5 LO1 + BB)
       paths. They coincide on 1782 MHz with the fundamental path, so the
       model reads them in block runs with LO2 moved 45 MHz up and down,
       and prints them apart as lsb_harmonic_dbc.
     - model bench (lsb_harmonic_dbc, nominal at tt, and model_agreement
       with 3 samples); the chain prints the nominal lsb at tt
   * - R8
     - A record cut at 111.1 ns puts 1818 MHz at bin 201.98 and leaks -40 dBc
       into the carrier bin.
     - Serious
     - A record is exactly 1000/9 ns on a 2048-point grid, resampled by cubic
       interpolation.
     - spectrum tests (pure tone under -80 dBc in bin 200, and the 111.1 ns
       cut shown to leak)
   * - R9
     - The model fault could not reach the simulated netlist once the core is
       extracted.
     - Serious
     - The fault shortens the QQ cell's degeneration resistor in both the
       schematic and the layout script, and its build step redraws and
       extracts the core.
     - the fault's own entry in signoff/upmix.toml, which the model's own
       row model_lsb must catch
   * - R10
     - The CI time table left out the extracted core, the model run and the
       planted faults.
     - Minor
     - Recounted; the README records the measured CPU time of the chain and
       the wall time of a whole CI run.
     - README results table
   * - R11
     - The stated sizes gave 1.7 mV of offset per cell against a 1.5 mV
       budget.
     - Minor
     - The offset budget is 1.5 mV sigma per cell, tails included.
     - carrier row with mismatch at every corner
   * - R12
     - The detector's calibration point was not on its 2 dB grid.
     - Minor
     - 1 dB steps from -18 to -8 dBm.
     - detector bench
   * - R13
     - The power table counted the negative-resistance stage twice.
     - Minor
     - dse's loads sit inside the second stage's current.
     - power row at tt
   * - S1
     - A kick on one LO2 pin cancels in the balanced quads, so the tank is
       kicked only in common mode, and an oscillating stage could pass.
     - Serious
     - The ringdown bench kicks the tank differentially with a current pulse
       between E and F through 20 kohm, and gives no figure when the ring is
       too small to read.
     - ringdown row
   * - S2
     - At the rated baseband level good parts sit up to 13 dB above the
       detector's checked range, so the gain screen is unchecked where it
       is used.
     - Serious
     - The gain screen runs at a baseband 13 dB down (0.112 Vpp
       differential), and the output must then lie from -18 to -8 dBm.
       The corner spread was narrowed first (R14).
     - screen bench and screen_range row at every corner

2. Review of the first cut
==========================

The first cut on the schematic was read as netlists and run over every
corner and mismatch sample. Its findings and the crossed corners are listed
below with the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - pout at ss_hot was -7.30 dBm, 0.7 dB above its row before the
       core's parasitics, and the output spanned 12.3 dB over the corners,
       so no single screen level fitted the detector's range.
     - Serious
     - The output tank is centred near 1.94 GHz at tt and loaded by an
       rsil resistor whose value rises with temperature and the wcs corner,
       so it gives the most gain where the earlier stages give the least.
       The buffer device is wider at the same current.
     - pout row on the extracted core; screen_range row; stages bench
   * - R15
     - With mismatch the LO2 line at 1350 MHz reached -24.4 dBc: the
       minimum-length transconductors' length and threshold mismatch gave
       4 to 15 % P/N imbalance, which the quads chop.
     - Serious
     - Transconductors at L = 0.2 um, each with its own source resistor
       and a capacitor across each pair's sources for the IF.
     - lo2_leak row (6 samples a corner); imbalance bench
   * - R16
     - The first-stage Gm devices leave saturation at the baseband peak at
       the slow corners.
     - Minor
     - Margins measured. At ss_hot the Gm devices are 29 mV into triode at
       the baseband peak, averaged over an LO1 period, and the LO1 switches
       keep 30 mV. The whole chain compresses 0.43 dB at ss_hot and
       0.75 dB at ss_cold, and im3 stays 14 dB inside its row, so the
       margin was not raised. The input common mode, set by the bench, and
       the LO1 bias at VDD leave no lever short of a lower input common
       mode.
     - headroom bench; the README's headroom table
   * - R17
     - The nominal netlist has a line at 1764 MHz, the carrier less twice
       the baseband (-38.9 dBc at ff_cold), with no known path.
     - Minor
     - Path found. The line is absent at the IF (414 MHz at -90 dBc) and
       in the quads' channel currents (-70 dBc), but present at E - F
       (-41.5 dBc) even with a clean 468 MHz IF. It is made at E and F by
       the nonlinear charge of the switch drains and the dse and cmfb
       devices, as 2 LO2 - 2 IF. That mechanism is inferred from the
       stage levels and was not checked device by device. It is no row.
     - lines and second_stage benches at ff_cold on the nominal netlist
   * - X1
     - At the crossed corners the detector missed its row: 4.9 dB at ff,
       1.08 V and 105 C, and 1.23 dB at sf, 1.08 V and 105 C, from PMOS
       leakage onto ATEST.
     - Serious
     - Transmission-gate PMOS devices at 6 um by 0.3 um and a 0.5 um
       steering device on DET, which cut the leakage to 24 nA.
     - detector_hot row (ff, 1.08 V, 105 C); make crossed
   * - X2
     - At ff, 1.32 V and 105 C the detector read 2.5 and 3.0 dB low, from
       a standing DET current of -0.22 uA.
     - Serious
     - Longer return mirror, both cascodes saturated, lower squarer
       drains (failure note 1.48).
     - detector_hot_high and detector_900_hot_high rows

3. Review of the built 1818 MHz IP
==================================

The landed 1818 MHz IP was read as netlists and layout and run on a fresh
clone, at crossed corners, at mismatch seeds that no project run uses and
with the LO phase, LO level, baseband common mode and reference current
moved. Every locked row held wherever it was run. The table lists the three
findings with the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - CI failed twice on a fresh clone. The planted resistor fault's build
       stopped in the kit's PCell library, because two layout builds at
       once overwrite and delete each other's preprocessed PCell modules in
       the shared temporary folder (8 builds at once: 9 failures in 48).
     - Serious
     - The layout script makes a temporary folder of its own before it
       imports the PCell library (failure note 1.32).
     - ``make layout-concurrent`` (eight builds at once in separate copies,
       all must succeed), run by CI; the committed script failed 10 times
       in 48 the same way
   * - R19
     - At ff, 1.32 V, -40 C with slow passives the screen baseband gave
       -6.8 dBm, above the detector's -8 dBm end, and at ss, 1.08 V, 105 C
       with fast passives -16.3 dBm. ``make crossed`` ran the block benches
       only.
     - Serious
     - The detector is calibrated from -18 to -4 dBm (own rows
       detector_wide and detector_900_wide, 1 dB, every corner), and the
       screen must sit 1 dB inside that range (own rows screen_margin and
       screen_margin_900, -17 to -5 dBm). The 882 MHz band is screened
       with a baseband 2 dB higher. ``make crossed`` runs the chain,
       ripple and screen benches of both bands.
     - screen_margin, screen_margin_900 and the detector rows; the crossed
       table of the README
   * - R20
     - The lower sideband moves with the phase of LO2 against LO1 (one
       sample at ss_hot: -51.3, -58.4 and -49.8 dBc at delays of 0, 1/8 and
       1/4 of the LO2 period).
     - Minor
     - Not yet run. The sweep is left for the datasheet work of the second
       stage.
     - listed as not run in the README

4. Review of the 900 MHz band plan
==================================

The plan of the 882 MHz band was read by a reviewer who had no part in it.
The plan carries each fix, and the table names the run or row that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The band's rows add about 37 chain-length runs, and a band-change
       bench of over 1 us with the LOs running would take 11 to 19 minutes.
     - Serious
     - band_settle runs with the LOs and baseband quiet at a 2 ns step
       (about 22 s). The isolation figures come from the chain runs. The
       LO pins are now breakpoint-free trapezoids, which cut the chain's
       time points by 30 %, and the test-mode bench steps 40 ps.
     - band_settle row; the CI time in the README
   * - R22
     - A 882 MHz tank of the 1818 MHz tank's capacitance swings 0.2 V,
       starves the loads at ss_cold, raises the buffer's 1764 MHz harmonic
       and oscillates at ff_cold.
     - Serious
     - The tank has twice L and its capacitors are sized for the least
       spread over the crossed corners (3.8 pF, centre near 913 MHz with
       LO quiet). The buffer_900 choke is smaller than planned (6 nH), with
       a series trap at 1764 MHz that also tunes 882 MHz.
     - function_900, ringdown_900 and pout_900 rows; chain_900 prints the
       second harmonic
   * - R23
     - The 918 MHz floor lies near -48 dBc, about 9 dB above the 1782 MHz
       floor, through the fifth LO1 harmonic.
     - Minor
     - None needed for the -30 dBc row. The nominal 918 MHz line reads
       -42 to -48 dBc over the corners.
     - lsb_900 row (6 samples a corner); lsb_900_stretch printed
   * - R24
     - The 1 and 5 ns ringdown window does not fit 882 MHz.
     - Minor
     - ringdown_900 reads the envelope over one period at 2 and 10 ns after
       a kick of twice the charge.
     - ringdown_900 row
   * - R25
     - Devices added to an early block, or a second modulator ahead of
       dse, shift every later mismatch draw.
     - Minor
     - band and every 882 MHz instance come after every existing instance.
       No device was added to an existing block that has later instances
       after it, except at the end of the detector, whose only later
       instance is test_mux. The enables of ssb_mixer, cmfb, dse and buffer
       feed existing resistors from EN_1818 or EN_900 instead of VDD.
     - The 1818 MHz record of commit 5eaf44e compared sample by sample
       with that of commit d266673 (``doc/mismatch.rst`` section 5, R27)

5. Review of the built 882 MHz band
===================================

The built dual-band IP was read as netlists and run, with the kit's own
voltage check switched on at the fast cold corner. The table names the fix
and the run or row that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The output devices exceed the kit's 1.6 V bound on every terminal
       pair: buffer_900's drain peaked at 1.71 V at ff_cold and 1.79 V at
       ff, 1.32 V, -40 C with slow passives and 0.8 Vpp LO, the 1818 MHz
       buffer's at 1.63 V there. At 0.8 Vpp LO the idle modulator's quads
       reached 1.64 V gate to drain.
     - Serious
     - Each buffer has a larger coupling capacitor and a larger choke,
       whose drop lowers the drain DC where the stage draws most (failure
       note 1.42). The idle tank is held at VSS instead of VDD (note 1.43).
       Every device peaks at 1.584 V or less at that crossing, and the
       output devices at 1.50 V.
     - device_voltage and device_voltage_900 rows at every corner;
       ``make soa`` with the kit's check on (README section 1.7); the
       crossing with 0.8 Vpp LO in ``make crossed``
   * - R34
     - CI fails on a machine with 2 cores: fixed job counts put twelve
       simulations on two cores and a core run outran its time-out.
     - Serious
     - Job counts come from nproc and the configurations run one after
       the other. The test-mode records share one transient, the core
       and loop benches use the breakpoint-free LO and every transient
       solves with KLU, which took CI's user time under 12,000 s
       (failure note 1.44).
     - The whole CI run of README section 1.5, pinned to 2 cores
   * - R27
     - The table named a 1818 MHz mismatch record on the dual-band
       netlists as the run that covers R25, but none had been run. The
       detector's new devices also sit before test_mux, whose draws
       therefore moved.
     - Minor
     - The 1818 MHz record was run on the final netlists and compared
       sample by sample with the record of commit d266673.
     - ``doc/mismatch.rst`` sections 4 and 5; README section 1.3

6. Review of the chain's record
===============================

The chain's record was checked against long runs of the same deck, after
the step and settling variants of README section 1.5 had moved the lower
sideband and carrier by about 1 dB with the record's start.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S3
     - The chain benches read a record that starts 40 ns after the start,
       while the bias of the transconductors, the LO2 gate bias and the
       common-mode loop settle for about 200 ns. Through a rectangular
       window the wanted line's settling envelope leaked into the carrier
       and the lower sideband, which read 1.35 and 0.7 dB below their
       settled levels at tt, nominal.
     - Minor
     - The chain and screen records are read through a Hann window over
       two whole 18 MHz periods and start 30 ns after the start (failure
       note 1.46). The ripple benches, whose spurs lie one bin from other
       lines, keep the rectangular window.
     - README section 1.5 (long runs at tt and ss_hot at 1818 MHz and at tt at 882 MHz);
       ``tests/test_spectrum.py`` (a settling line read through both
       windows)

