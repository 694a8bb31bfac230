# potter-upmix

potter-upmix is a two-step quadrature upconverter IP for the cellular modem
of an automotive telematics chip, with an 1818 MHz and an 882 MHz band. It is
built in IHP SG13G2 with sg13_lv MOS only, for 1.08 to 1.32 V and -40 to
105 C. An 18 MHz quadrature baseband is mixed with quadrature LO1 (450 MHz)
by four degenerated Gilbert cells whose currents add into two LC tanks, so
the IF is in quadrature with no RC-CR network. Grounded-source
transconductors drive two single-sideband modulators, each of two Gilbert
quads on quadrature LO2 (1350 MHz). The 1818 MHz modulator forms
X LO2I - Y LO2Q and selects LO2 + IF. The 882 MHz modulator is the same
block with LO2Q_P and LO2Q_N swapped, so it forms X LO2I + Y LO2Q and
selects LO2 - IF. Each modulator drives its own floating-coil tank, where a
PMOS negative resistance cancels most of the coil's loss and an rsil
resistor sets the Q, and its own common-source buffer into 50 ohm. The
architecture follows A 900-MHz/1.8-GHz CMOS Transmitter for Dual-Band
Applications (B. Razavi, IEEE Journal of Solid-State Circuits, 1999),
Sections III and IV.

The band is selected in the current domain. Both modulators sit on the
transconductors' drains, and only the selected one receives its LO2 gate
bias, so the whole transconductor current flows through its quads with no
switch in the signal path. The block `band` decodes the static pin BAND,
steers the tank, loop and buffer bias currents to the selected band and
holds the idle band's bias lines and tank at VSS and its loop at VDD. The
idle band draws only leakage.

```
                                                             ┌► ssb_mixer ─ E, F ─► dse ─► buffer ─► RF_OUT            BAND low
 BBI, BBQ ─► upconverter ─ IFI, IFQ ─► vi_converter ─ SI, SQ ┤   ▲ LO2 I, Q        cmfb
 LO1 I, Q ─►  (4 cells)    if_load                           └► ssb_mixer ─ E9, F9 ─► dse_900 ─► buffer_900 ─► RF_OUT_900  BAND high
                                                                ▲ LO2 I, Q (Q swapped)   cmfb
 IREF ─► bias ─► band ─► IB_* to the selected band      RF_OUT, RF_OUT_900 ─► detector ─ DET ─┐
                 IT_* copies of each block's bias ───────────────────────────────────► test_mux ◄─ TSEL0..4
                                                                                           └─► ATEST
```

The table gives the two bands.

| BAND | Wanted line | Output | Modulator | Tank and buffer | Line rows read |
|---|---|---|---|---|---|
| 0 V | LO2 + LO1 + BB = 1818 MHz | RF_OUT | `ssb_mixer`, E and F | `dse`, `cmfb`, `buffer` | 1782 (sideband), 882 (IF image), 1746 (im3), 1800 (carrier), 1350 (LO2), 1773 and 1863 (supply) MHz |
| VDD | LO2 - LO1 - BB = 882 MHz | RF_OUT_900 | `ssb_mixer` with LO2Q swapped, E9 and F9 | `dse_900`, `cmfb`, `buffer_900` | 918 (first-stage sideband), 1818 (second-stage sideband), 900 (carrier), 954 (im3), 1350 (LO2), 837 and 927 (supply) MHz |

Every circuit is a hand-written ngspice subcircuit in `ip/`, one block a
file, sized from the gm/ID tables in `gmid/`, which `make gmid` generates.
The first stage is drawn by `layout/upconverter.py` from the kit's PCells,
with its Gm devices and tails in common-centroid rows between dummies.

## 1 Results

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
frequency plan, test mode, results, curves and power by block of the
1818 MHz band in one place.

The tables give each row at the four locked corners, from the CI run of
commit 6b10ec5 (`.ci/run` on a fresh clone with an empty HOME and nothing
beside it, so the lock check said N/A, pinned to two cores: 2,897 s of wall
time and 5,694 s of user time, section 1.5), which ended in `SIGNOFF PASS`
for both configurations with all three planted faults of the IP and the
layout fault of the core caught. Its detector is the one of failure note
1.48, the only circuit that changed since the CI run of commit c9ed46b.
Against that run the detector errors fell by up to 0.26 dB, but four
882 MHz figures rose by up to 0.044 dB, and the taps moved to -6.31 and
-6.35 dB. The isolation rows moved by -0.5 to +2.2 dB, model_agreement from
0.651 to 0.632 dB and testmode_control at ss_cold from 0.059 to 0.063 %.
Every other row moved by one in its last printed digit or less. The chain,
screen and ripple benches of both bands and the 882 MHz test-mode bench
integrate with the trapezoidal rule at a 20 ps step (40 ps for test mode,
section 1.5). Rows with mismatch give the worst of six fixed-seed samples,
and the model's rows the worst of its three. The chain and screen rows read
their record through the Hann window from 30 ns (section 1.5), so their
nominal lower sideband and carrier sit up to 1.4 dB above the figures of
earlier runs. The first stage (`upconverter`) is drawn, and every bench
that holds the whole top simulates its extraction with the parallel fingers
merged (`make extracted`); every other block is simulated on its schematic
with estimated wire loads, and the detector and cmfb benches hold no drawn
block. The detector_hot row is held at ff_cold's process and passives at
1.08 V and 105 C, and the detector_hot_high and detector_900_hot_high rows
at 1.32 V and 105 C, so their figures stand under ff_cold. The detector
error is given without mismatch. With mismatch the reading fails at the low
end of the range on some parts, where the DET current can be at or below
zero. Every row is met; `signoff/pending` holds one item of the project's
own, CI's time (section 1.5).

The table gives the 1818 MHz band.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| function_tt: 1818 MHz line above every other line from 0.5 to 3 GHz, typical (dB) | at least 20 | 35.8 |  |  |  | extracted core |
| function: 1818 MHz line above every other line from 0.5 to 3 GHz (dB) | at least 20 | 35.8 | 41.9 | 37.4 | 33.1 | extracted core |
| pout: Output at 1818 MHz into 50 ohm, extracted core (dBm) | at least -8 | 1.79 | -2.49 | 1.34 | 3.21 | extracted core |
| lsb: Lower sideband at 1782 MHz, with mismatch, extracted core, 6 samples (dBc) | at most -30 | -52.0 | -51.2 | -56.2 | -50.4 | extracted core |
| if_image: IF image at 882 MHz, with mismatch, extracted core, 6 samples (dBc) | at most -30 | -66.6 | -64.5 | -68.2 | -67.4 | extracted core |
| im3: Third-order product at 1746 MHz (dBc) | at most -35 | -49.9 | -51.0 | -49.3 | -47.9 | extracted core |
| carrier: Untrimmed carrier leakage at 1800 MHz, with mismatch, 6 samples (dBc) | at most -30 | -40.6 | -39.7 | -39.5 | -40.2 | extracted core |
| lo2_leak: LO2 line at 1350 MHz, with mismatch, 6 samples (dBc) | at most -30 | -40.7 | -38.6 | -39.8 | -40.7 | extracted core |
| supply_spur: Spurs at 1773 and 1863 MHz from a 10 mVpp 45 MHz square ripple on VDD (dBc) | at most -40 | -45.1 | -44.8 | -45.8 | -44.6 | extracted core |
| power: Supply power at typical (mW) | at most 50 | 30.9 |  |  |  | extracted core |
| isolation_1818: 1818 MHz band selected: wanted line over the largest line at RF_OUT_900, 0.3 to 3 GHz (dB) | at least 40 | 63.3 | 62.3 | 62.5 | 64.6 | extracted core |
| device_voltage: Largest terminal-pair voltage of the output stages' devices and the quads over the record, 1818 MHz band (V) | at most 1.6 | 1.214 | 1.076 | 1.103 | 1.380 | extracted core |
| detector: Detector error, -18 to -8 dBm in 1 dB steps, after a one-point calibration at -13 dBm (dB) | at most 1 | 0.032 | 0.262 | 0.112 | 0.078 | schematic |
| detector_hot: Detector error, ff at 1.08 V and 105 C (dB) | at most 1 |  |  |  | 0.130 | schematic |
| detector_hot_high: Detector error, ff at 1.32 V and 105 C (dB) | at most 1 |  |  |  | 0.526 | schematic |
| detector_wide: Detector error, -18 to -4 dBm in 1 dB steps, after the same calibration at -13 dBm (dB) | at most 1 | 0.119 | 0.262 | 0.248 | 0.103 | schematic |
| detector_tap: Squarer gate swing per volt of RF_OUT at -13 dBm, within 0.5 dB of the single-band detector (dB) | -7.03 to -6.03 | -6.31 |  |  |  | schematic |
| testmode: Largest bias-current shift on entering and leaving test mode within one record (%) | at most 1 | 0.788 | 0.784 | 0.847 | 0.851 | extracted core |
| testmode_control: Testmode bench with TSEL held low: largest apparent bias shift (%) | at most 0.1 | 0.038 | 0.072 | 0.063 | 0.017 | extracted core |
| cmfb: Phase margin of the common-mode loop at E and F (deg) | at least 45 | 99.6 | 106.8 | 104.3 | 95.2 | schematic |
| ringdown: Negative-resistance stage, LO and baseband quiet: output envelope 5 ns after a kick over that 1 ns after | at most 0.5 | 0.0012 | 0.0015 | 0.0014 | 0.0014 | extracted core |
| screen_range: Output at the gain-screen baseband (0.112 Vpp) inside the detector's range (dBm) | -18 to -8 | -10.4 | -14.9 | -10.6 | -8.94 | extracted core |
| screen_margin: Output at the gain-screen baseband at least 1 dB inside the detector's wide range (dBm) | -17 to -5 | -10.4 | -14.9 | -10.6 | -8.94 | extracted core |
| model_agreement: Model against transistors, lower sideband, same mismatch seed, typical, 3 samples (dB) | at most 2 | 0.632 |  |  |  | model and extracted core |
| model_lsb: Model's lower sideband at tt, nominal, from block runs of the extracted core (dBc) | at most -40 | -55.9 |  |  |  | model and extracted core |
| lsb_stretch: Lower sideband at 1782 MHz, stretch, 6 samples (dBc) | at most -40 | -52.0 | -51.2 | -56.2 | -50.4 | extracted core |
| if_image_stretch: IF image at 882 MHz, stretch, 6 samples (dBc) | at most -40 | -66.6 | -64.5 | -68.2 | -67.4 | extracted core |
| adjacent_spread: Model with a GMSK baseband: adjacent-channel power of the third-order term, 3 samples, stretch (dBc) | printed | -47.4 |  |  |  | model and extracted core |

The table gives the 882 MHz band.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| function_900_tt: 882 MHz line above every other line from 0.3 to 3 GHz, typical (dB) | at least 20 | 38.2 |  |  |  | extracted core |
| function_900: 882 MHz line above every other line from 0.3 to 3 GHz (dB) | at least 20 | 38.2 | 43.0 | 37.2 | 36.2 | extracted core |
| pout_900: Output at 882 MHz into 50 ohm at RF_OUT_900 (dBm) | at least -8 | 0.566 | -5.23 | -0.693 | 2.41 | extracted core |
| lsb_900: First-stage sideband at 918 MHz, with mismatch, 6 samples (dBc) | at most -30 | -44.0 | -46.7 | -43.9 | -41.7 | extracted core |
| lsb_900_stretch: First-stage sideband at 918 MHz, stretch, 6 samples (dBc) | at most -40 | -44.0 | -46.7 | -43.9 | -41.7 | extracted core |
| usb_900: Second-stage sideband at 1818 MHz, with mismatch, 6 samples (dBc) | at most -30 | -81.8 | -78.0 | -77.8 | -79.0 | extracted core |
| carrier_900: Carrier and twice LO1 at 900 MHz, with mismatch, 6 samples (dBc) | at most -30 | -41.0 | -40.8 | -40.0 | -40.9 | extracted core |
| lo2_leak_900: LO2 line at 1350 MHz at RF_OUT_900, with mismatch, 6 samples (dBc) | at most -30 | -47.0 | -47.4 | -47.9 | -43.6 | extracted core |
| im3_900: Third-order product at 954 MHz (dBc) | at most -35 | -49.6 | -52.3 | -49.4 | -46.0 | extracted core |
| supply_spur_900: Spurs at 837 and 927 MHz from a 10 mVpp 45 MHz square ripple on VDD (dBc) | at most -40 | -43.9 | -43.5 | -44.5 | -44.3 | extracted core |
| power_900: Supply power at typical, 882 MHz band (mW) | at most 50 | 37.0 |  |  |  | extracted core |
| isolation_900: 882 MHz band selected: wanted line over the largest line at RF_OUT, 0.3 to 3 GHz (dB) | at least 40 | 59.0 | 57.8 | 57.7 | 59.8 | extracted core |
| device_voltage_900: Largest terminal-pair voltage of the output stages' devices and the quads over the record, 882 MHz band (V) | at most 1.6 | 1.226 | 1.076 | 1.084 | 1.417 | extracted core |
| band_settle: Bias currents within 1 % and tank common mode within 10 mV after a BAND edge (ns) | at most 1000 | 209.4 | 254.4 | 242.8 | 167.9 | extracted core |
| detector_900: Detector error at 882 MHz, -18 to -8 dBm in 1 dB steps, after a one-point calibration at -13 dBm (dB) | at most 1 | 0.074 | 0.363 | 0.151 | 0.055 | schematic |
| detector_900_hot_high: Detector error at 882 MHz, ff at 1.32 V and 105 C (dB) | at most 1 |  |  |  | 0.446 | schematic |
| detector_900_wide: Detector error at 882 MHz, -18 to -4 dBm in 1 dB steps, after the same calibration at -13 dBm (dB) | at most 1 | 0.245 | 0.363 | 0.426 | 0.255 | schematic |
| detector_900_tap: Squarer gate swing per volt of RF_OUT_900 at -13 dBm, within 0.5 dB of the single-band detector (dB) | -7.03 to -6.03 | -6.35 |  |  |  | schematic |
| testmode_900: Largest bias-current shift on entering and leaving test mode, 882 MHz band (%) | at most 1 | 0.788 | 0.784 | 0.847 | 0.853 | extracted core |
| testmode_900_control: Testmode bench of the 882 MHz band with TSEL held low: largest apparent bias shift (%) | at most 0.1 | 0.042 | 0.074 | 0.062 | 0.022 | extracted core |
| ringdown_900: 882 MHz negative-resistance stage, LO and baseband quiet: envelope 10 ns after a kick over that 2 ns after | at most 0.5 | 0.0008 | 0.0010 | 0.0006 | 0.0005 | extracted core |
| cmfb_900: Phase margin of the common-mode loop at E9 and F9 (deg) | at least 45 | 98.1 | 105.4 | 102.6 | 93.5 | schematic |
| screen_range_900: 882 MHz output at its gain-screen baseband (0.131 Vpp) inside the detector's range (dBm) | -18 to -8 | -10.4 | -16.5 | -11.6 | -8.51 | extracted core |
| screen_margin_900: 882 MHz output at the gain-screen baseband at least 1 dB inside the detector's wide range (dBm) | -17 to -5 | -10.4 | -16.5 | -11.6 | -8.51 | extracted core |

### 1.1 Headroom

The headroom bench (`make headroom`, schematic netlists, nominal) gives the
least VDS - VDSAT of each device group at the rated baseband. A Gm device or
transconductor is averaged over one period of the LO above it, because its
drain dips for tens of ps at each crossing while both switches are half on;
the least instant value is given in brackets. A switch is read only while it
conducts. The figures are from commit 9e9e11b.

| Group | ss_cold (mV) | ss_hot (mV) |
|---|---|---|
| First-stage Gm devices | 30.0 (-70.4) | -28.9 (-98.0) |
| LO1 switches | 112.9 | 30.3 |
| Transconductors | 35.7 (-72.1) | 23.8 (-74.2) |
| LO2 switches | 105.6 | 52.2 |

Three groups are under 50 mV at ss_hot, and the Gm devices enter triode at
the baseband peak there. The cost was measured by halving the baseband on the
same commit (chain, nominal): the output falls 5.59 dB instead of 6.02 dB at
ss_hot and 5.27 dB at ss_cold, so the whole chain compresses 0.43 and 0.75 dB,
and im3 is -51.1 and -49.0 dBc, 14 dB inside its row. The margin was not
raised, because the first stage's headroom is set by the 0.9 V input common
mode and the LO1 bias at VDD, and the cost is small.

### 1.2 Corners, crossed corners and the gain screen

`make crossed` runs the chain, ripple and screen benches of both bands, the
ringdown, cmfb and detector benches of both bands, the core bench and the
band-change bench once at corners that cross the specification's ranges,
nominal, on the extracted core and the schematics of every other block. The
crossed corners are sf_hot (sf, 1.08 V, 105 C), fs_cold (fs, 1.32 V,
-40 C), ff_hot_low (ff, 1.08 V, 105 C), ss_cold_high (ss, 1.32 V, -40 C),
tt_hot (tt, 1.20 V, 105 C), ss_hot_bcs (ss, 1.08 V, 105 C, fast passives)
and ff_cold_wcs (ff, 1.32 V, -40 C, slow passives). Two more corners set
the LO level, ff_cold_wcs_lo8 (ff_cold_wcs at 0.8 Vpp per pin, the top of
the datasheet's range) and tt_lo5 (tt at 0.5 Vpp, its bottom), and only the
benches that drive the LOs run there, because the corner's LO level would
override the LO-quiet benches' own zero.

The crossed rows below are from `make crossed JOBS=8` on commit d5cf937,
whose circuits and benches are those of the CI run of commit 5eaf44e. That
run still ran every bench at the LO-level corners, where the ringdown
benches printed no figure, so those cells are empty. The locked rows are
the nominal runs of the CI run of commit 5eaf44e, and their core column is
the worst of the core's six mismatch samples, because the core's row has no
nominal run. The detector columns are of the detector of failure note 1.48:
the crossed rows from `signoff sim signoff/crossed/crossed.toml detector
detector_900` at the seven crossed corners on commit 6b10ec5, nominal, and
the locked rows from the CI run of that commit. The detector bench drives
no LO, so the LO-level rows repeat ff_cold_wcs and tt there. The other
columns keep the earlier detector, whose change moved the isolation of the
locked corners by -0.5 to +2.2 dB (section 1). The screen column is the
output at the screen baseband (0.112 Vpp in the 1818 MHz band and 0.131 Vpp
in the 882 MHz band), the detector columns give its error over the locked
-18 to -8 dBm range and over the wide -18 to -4 dBm range, and the largest
pair column is the device_voltage figure.

The table gives the 1818 MHz band.

| Corner | pout (dBm) | margin (dB) | lsb (dBc) | im3 (dBc) | isolation (dB) | spur (dBc) | screen (dBm) | detector (dB) | detector -18 to -4 (dB) | ringdown | cmfb PM (deg) | largest pair (V) | core (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 35.7 | -56.7 | -50.1 | 63.2 | -45.1 | -10.4 | 0.03 | 0.12 | 0.0012 | 99.6 | 1.211 | -54.2 |
| ss_hot | -2.5 | 41.9 | -55.6 | -51.2 | 62.8 | -44.8 | -14.9 | 0.26 | 0.26 | 0.0015 | 106.8 | 1.077 | -52.7 |
| ss_cold | 1.3 | 37.3 | -63.3 | -49.4 | 61.7 | -45.8 | -10.6 | 0.11 | 0.25 | 0.0014 | 104.3 | 1.101 | -53.1 |
| ff_cold | 3.2 | 33.1 | -53.0 | -48.0 | 63.0 | -44.5 | -9.0 | 0.08 | 0.10 | 0.0014 | 95.2 | 1.378 | -56.0 |
| sf_hot | -1.9 | 40.4 | -53.1 | -51.6 | 64.1 | -44.7 | -14.2 | 0.11 | 0.11 | 0.0010 | 102.5 | 1.077 | -60.3 |
| fs_cold | 4.0 | 33.1 | -59.2 | -48.8 | 62.2 | -45.3 | -8.1 | 0.03 | 0.15 | 0.0015 | 98.8 | 1.413 | -61.1 |
| ff_hot_low | -1.1 | 39.3 | -52.5 | -51.9 | 64.1 | -43.2 | -13.4 | 0.12 | 0.12 | 0.0010 | 103.3 | 1.077 | -60.6 |
| ss_cold_high | 3.4 | 33.5 | -58.8 | -47.9 | 62.2 | -45.2 | -8.7 | 0.04 | 0.17 | 0.0014 | 99.7 | 1.390 | -61.0 |
| tt_hot | -0.6 | 38.0 | -53.5 | -51.9 | 63.9 | -44.2 | -13.1 | 0.10 | 0.10 | 0.0011 | 101.6 | 1.196 | -60.5 |
| ss_hot_bcs | -3.7 | 41.5 | -51.3 | -50.7 | 65.2 | -44.7 | -16.2 | 0.32 | 0.32 | 0.0013 | 101.3 | 1.076 | -61.8 |
| ff_cold_wcs | 5.2 | 33.0 | -63.2 | -51.4 | 61.7 | -46.7 | -6.5 | 0.06 | 0.16 | 0.0013 | 99.7 | 1.474 | -59.7 |
| ff_cold_wcs_lo8 | 5.6 | 32.2 | -59.3 | -51.5 | 61.7 | -47.0 | -5.9 | 0.06 | 0.16 |  | 101.1 | 1.504 | -60.6 |
| tt_lo5 | 1.3 | 36.5 | -52.9 | -49.9 | 63.3 | -44.8 | -11.0 | 0.03 | 0.12 |  | 99.2 | 1.197 | -60.5 |

The table gives the 882 MHz band. Its last column is the band-change time
of the band_settle bench, which covers both edges.

| Corner | pout (dBm) | margin (dB) | lsb (dBc) | im3 (dBc) | isolation (dB) | spur (dBc) | screen (dBm) | detector (dB) | detector -18 to -4 (dB) | ringdown | cmfb PM (deg) | largest pair (V) | settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6 | 38.2 | -45.0 | -49.8 | 56.8 | -43.9 | -10.4 | 0.07 | 0.25 | 0.0008 | 98.1 | 1.226 | 209.4 |
| ss_hot | -5.2 | 42.9 | -47.7 | -52.7 | 56.6 | -43.5 | -16.5 | 0.36 | 0.36 | 0.0010 | 105.4 | 1.076 | 254.4 |
| ss_cold | -0.7 | 37.2 | -44.2 | -49.6 | 55.7 | -44.5 | -11.6 | 0.15 | 0.43 | 0.0006 | 102.6 | 1.084 | 242.8 |
| ff_cold | 2.4 | 36.1 | -42.5 | -46.1 | 57.9 | -44.3 | -8.5 | 0.06 | 0.26 | 0.0005 | 93.5 | 1.417 | 167.9 |
| sf_hot | -3.3 | 42.7 | -46.1 | -51.3 | 57.5 | -43.7 | -14.4 | 0.17 | 0.19 | 0.0009 | 101.2 | 1.076 | 216.0 |
| fs_cold | 2.9 | 35.1 | -43.2 | -48.0 | 56.8 | -43.9 | -7.9 | 0.10 | 0.33 | 0.0006 | 97.0 | 1.441 | 202.8 |
| ff_hot_low | -2.3 | 41.5 | -45.5 | -51.5 | 57.2 | -42.6 | -13.4 | 0.06 | 0.20 | 0.0009 | 102.1 | 1.077 | 211.9 |
| ss_cold_high | 2.1 | 36.4 | -42.5 | -47.2 | 56.7 | -44.5 | -8.7 | 0.10 | 0.34 | 0.0006 | 98.0 | 1.404 | 207.7 |
| tt_hot | -2.0 | 41.1 | -45.8 | -52.1 | 57.2 | -43.4 | -13.1 | 0.04 | 0.14 | 0.0010 | 100.2 | 1.196 | 215.8 |
| ss_hot_bcs | -4.7 | 44.5 | -44.5 | -49.3 | 58.6 | -44.6 | -15.9 | 0.40 | 0.40 | 0.0009 | 100.1 | 1.076 | 183.3 |
| ff_cold_wcs | 3.7 | 32.5 | -45.4 | -51.9 | 55.8 | -43.5 | -7.1 | 0.10 | 0.36 | 0.0009 | 98.0 | 1.473 | 236.6 |
| ff_cold_wcs_lo8 | 4.1 | 32.2 | -42.0 | -51.7 | 55.8 | -43.4 | -6.6 | 0.10 | 0.36 |  | 99.5 | 1.500 | 236.6 |
| tt_lo5 | 0.1 | 38.6 | -45.5 | -49.8 | 56.8 | -43.9 | -10.9 | 0.07 | 0.25 |  | 97.7 | 1.205 | 209.4 |

Every block worked at every corner, and every row that holds at the crossed
corners was met there, including device_voltage and device_voltage_900
(1.504 and 1.500 V at most, at ff_cold_wcs_lo8). The screen level lies
inside the detector's wide range (-18 to -4 dBm) with at least 1.5 dB at
the low end (ss_hot, -16.5 dBm in the 882 MHz band; the lowest crossing is
ss_hot_bcs at -16.2 dBm in the 1818 MHz band) and 1.9 dB at the high end
(ff_cold_wcs_lo8, -5.9 dBm in the 1818 MHz band, and 2.5 dB at ff_cold_wcs
with the rated LO). The run ends in a non-zero exit, because the sign-off
command also judges rows there that do not hold at the crossed corners: the
locked-range screen rows (-18 to -8 dBm) read above -8 dBm at ff_cold_wcs,
ff_cold_wcs_lo8 and, in the 882 MHz band, fs_cold, which is the finding of
design review R19 that the wide range answers, and the tap rows, which hold
at tt only, read -7.06 to -6.10 dB elsewhere. With the detector of failure
note 1.48 the tap rows read -6.72 to -6.16 dB at the seven crossed corners.
The same detector benches at tt, 1.32 V and 105 C (`signoff sim
signoff/upmix.toml detector detector_900 --corner tt --at temp=105 --at
vdd=1.32` on commit 6b10ec5) give an error of 0.235 dB at 1818 MHz and
0.190 dB at 882 MHz.

### 1.3 Mismatch beyond CI

`make mismatch` runs the chain of each band at tt and ss_hot over 30
fixed-seed samples and writes one record a band, `doc/mismatch.rst` and
`doc/mismatch_900.rst`, with every sample's figures, the command and commit
that made them, and every failed run.

The 882 MHz record is from commit 0545e1e (`make mismatch-record
BENCH=chain_900 RECORD=doc/mismatch_900.rst JOBS=5`). Over its 60 samples
the 918 MHz sideband is at most -43.4 dBc (tt), the 1818 MHz sideband at
most -75.7 dBc, the carrier at most -40.7 dBc and the LO2 line at most
-47.4 dBc (all three at ss_hot), the output at least -5.9 dBm at ss_hot, and
no run failed. The 918 MHz sideband meets the -40 dBc stretch in every
sample. Its netlist differs from the final one only in how the idle
dse_900 turns off its test-copy regulator (commit 7a7b046), which is off the
signal path.

The 1818 MHz record is from commit 5eaf44e, the netlists of this revision
with both bands, the output stages inside the voltage bound and the idle
tank held at VSS (`make mismatch-record BENCH=chain RECORD=doc/mismatch.rst
JOBS=6 PREVIOUS=build/mismatch/previous.rst`, with the record of commit
d266673 taken from commit 49a5eac, which holds it, as the previous one). Over its 60 samples the lower
sideband is at most -51.4 dBc, the IF image at most -64.2 dBc, the carrier
at most -39.8 dBc and the LO2 line at most -37.6 dBc (all at ss_hot), the
output at least -3.0 dBm at ss_hot, and no run failed. Section 5 of the
record compares every sample with the record of commit d266673, made on
the single-band top. The worst sample of each figure is the same seed in
both records except for the carrier (sample 6 at -39.8 dBc against sample
27 at -39.8 dBc), and each worst figure moved by 0.7 dB or less. The output
rose 0.04 to 0.17 dB with the new output stage. The lower sideband moved by
a median of 0.25 dB at tt and 0.68 dB at ss_hot (2.8 dB at most, in samples
near -60 dBc), and the carrier and LO2 lines by a median of 0.5 to 0.7 dB,
with every sample above -50 dBc within 1.5 dB. The IF image, which lies 30
to 60 dB below its row, moved by a median of 1.1 to 1.4 dB. These moves
are of the size that the record's placement alone gives the small lines
(section 1.5). The first-stage, second-stage and output blocks keep their
draws, because the 882 MHz blocks and `band` come after them. The
detector's devices that the band added come before test_mux, so test_mux
draws anew, and it is off the signal path with every TSEL low. Between the
two records the netlists also gained the idle 882 MHz blocks, the
breakpoint-free LO sources, the new output stage and the VSS hold of the
idle tank, and the solver changed to KLU.

### 1.4 Behavioural model

`potter_upmix/model.py` composes the upconverter from block runs of the
same top, corner and mismatch seed as the chain, and `potter_upmix/model_bench.py`
is the model bench that signoff runs as a command. Four transient runs of
`benches/model_block.sp` feed it. Two use the standard baseband with LO2
moved 45 MHz above and below 1350 MHz, so that the fundamental path onto
1782 MHz and the odd LO1 harmonic paths (7 LO1 - BB - LO2 and
3 LO2 - (5 LO1 + BB), design review R7) land on separate lines, and the
geometric mean of the two readings gives each path's gain at the plan. One
flips the Q baseband, which sets the four first-stage cells apart and reads
the sideband's own path at the plan's LO2. One halves the baseband, for the
first stage's third-order coefficient, and carries the 10 mVpp 45 MHz supply
ripple, for the AM and PM per volt. `benches/noise.sp` gives the output
noise at the operating point from `.noise`, which is an estimate, because
ngspice has no periodic noise analysis and so leaves out the noise that the
mixers fold. `benches/resistor_noise.sp` shows that the kit's rppd and rsil
resistors make their full thermal noise there.

From these the model prints its own lower sideband (own row model_lsb, at
most -40 dBc at tt on the nominal netlist), the sideband's fundamental and
harmonic parts apart, the IF image, carrier, LO2 line, third-order product
and supply spur, the four cells' gain and phase spread, an upper bound on the
quads' imbalance, the noise floor, and the GMSK figure. It drives a GMSK
baseband (BT 0.3, 270.833 kbit/s, 512 bits of a fixed-seed cyclic pattern)
through the cells' gains and the third-order coefficient and prints
im3_adjacent_dbc, the third-order term's power in the worse adjacent 200 kHz
channel against the wanted channel. A mismatch sample also runs the chain
deck with the same seed and prints sideband_error_db, the model's lower
sideband against the transistors', for the row model_agreement. The planted
fault `tests/faults/short_degeneration.patch` shortens the QQ cell's
degeneration resistor by 20 % in the schematic and the layout script, and
model_lsb must catch it. The model's first designs missed the agreement,
failure notes 1.28 to 1.31.

### 1.5 Run time

The 882 MHz band adds the modulator, tank, loop, buffer and band select to
the top, 66 MOS devices on 139, and every 1818 MHz bench simulates them idle.
A chain run at tt took 191 s of one thread against 130 s for the committed
single-band top in the same conditions, both on a loaded machine. The
time step, the settling length and the saved nodes were then measured on the
1818 MHz chain at tt and ss_hot, nominal, all runs on one snapshot of the
netlists (the 882 MHz blocks of commit 7d89c27).

The step was not set by its 10 ps limit. Every corner of a PWL source is a
breakpoint, after which ngspice cuts its step to a tenth, and the eight LO
pins put a corner every 70 ps on average, so half of the record's time
points were steps of 1 to 5 ps (a 7 ps mean). Raising the limit to 12.5 ps
cut only 14 % of the points. The LO pins are now driven by a behavioural
source of time that gives the same trapezoid (the two waveforms differ by
2e-15 V over three periods), which the simulator steps at its limit. The
saved nodes were already only those that the figures need.

The table gives the row figures of each variant. Points in record counts the
time points of the last 111.1 ns.

| LO source | Step limit (ps) | Settling (ns) | Points in record | Corner | Margin (dB) | pout (dBm) | lsb (dBc) | im3 (dBc) | carrier (dBc) |
|---|---|---|---|---|---|---|---|---|---|
| PWL | 10 | 40 | 15,829 | tt | 35.06 | 1.60 | -56.86 | -49.89 | -55.92 |
| PWL | 10 | 40 | 15,829 | ss_hot | 41.17 | -2.77 | -55.45 | -51.05 | -55.53 |
| PWL | 5 | 40 | 26,546 | tt | 35.01 | 1.59 | -56.56 | -49.91 | -56.06 |
| PWL | 5 | 40 | 26,546 | ss_hot | 41.09 | -2.74 | -55.42 | -51.11 | -55.81 |
| PWL | 12.5 | 30 | 13,672 | tt | 35.18 | 1.61 | -56.09 | -49.84 | -55.81 |
| PWL | 12.5 | 30 | 13,672 | ss_hot | 41.12 | -2.78 | -54.52 | -50.84 | -56.43 |
| PWL | 10 | 30 | 15,825 | tt | 35.13 | 1.61 | -55.91 | -49.85 | -55.87 |
| PWL | 10 | 30 | 15,825 | ss_hot | 41.05 | -2.76 | -54.53 | -50.86 | -56.70 |
| PWL | 10 | 20 | 15,829 | tt | 35.03 | 1.61 | -54.95 | -49.43 | -54.04 |
| PWL | 10 | 20 | 15,829 | ss_hot | 41.31 | -2.76 | -53.27 | -50.29 | -54.49 |
| PWL | 12.5 | 20 | 13,675 | tt | 35.08 | 1.62 | -55.05 | -49.42 | -54.03 |
| PWL | 12.5 | 20 | 13,675 | ss_hot | 41.39 | -2.77 | -53.22 | -50.27 | -54.35 |
| time function | 10 | 40 | 11,133 | tt | 35.11 | 1.62 | -56.64 | -49.90 | -55.99 |
| time function | 10 | 40 | 11,131 | ss_hot | 41.24 | -2.76 | -55.54 | -51.00 | -55.62 |
| time function | 12.5 | 40 | 9,012 | tt | 34.99 | 1.64 | -55.68 | -49.95 | -56.02 |
| time function | 12.5 | 40 | 8,969 | ss_hot | 41.18 | -2.79 | -55.45 | -50.90 | -54.33 |
| time function | 15 | 40 | 7,773 | tt | 35.20 | 1.65 | -56.30 | -50.04 | -55.17 |
| time function | 15 | 40 | 7,692 | ss_hot | 41.30 | -2.83 | -55.10 | -50.90 | -54.09 |
| time function | 10 | 30 | 11,133 | tt | 35.18 | 1.63 | -55.71 | -49.86 | -55.92 |
| time function | 10 | 30 | 11,131 | ss_hot | 41.11 | -2.76 | -54.60 | -50.83 | -56.80 |
| time function | 10 | 80 | 11,132 | tt | 35.13 | 1.62 | -55.61 | -49.75 | -54.70 |
| time function | 10 | 80 | 11,131 | ss_hot | 41.21 | -2.77 | -54.65 | -50.83 | -54.76 |

The variant adopted then, the time function at 10 ps and 40 ns, has 30 % fewer
time points than the committed PWL at 10 ps. Against the committed bench
it moves the margin, output, im3 and carrier by 0.09 dB or less at both
corners and the lower sideband by 0.22 dB at tt and 0.09 dB at ss_hot,
towards the 5 ps reference (-56.56 and -55.42 dBc). The IF image and LO2
lines of the nominal netlist (below -80 dBc, not in the table) sit at the
simulator's floor and move by several dB with any change. The bound of
0.1 dB on every row was therefore not met for the lower sideband at tt. A
cut of a third was not reached then: a larger step or a shorter settling moves
the lower sideband and carrier by 1 dB or more. The lower sideband and the
carrier also move by about 1 dB between records that start at 30, 40 and
80 ns after the start, with either source, so those two figures carry about
1 dB of uncertainty from the record's placement alone. The test-mode
bench reads DC only and now steps 40 ps, which moved its figure from 0.786
to 0.782 % and its control from 0.036 to 0.037 % at tt with the PWL
sources (0.786 and 0.039 % with the time function).

The variants above were all read from records that had not settled. Long
runs of the chain deck, 700 ns at tt and 400 ns at ss_hot in the 1818 MHz
band and 400 ns at tt in the 882 MHz band (nominal, the netlists of commit
d9db284), show that the transconductors' bias node IB_VI (8 pF, about
40 ns), the LO2 gate bias and the common-mode loop drift for about 200 ns
after the LOs start, and that the output's envelope settles with them by
about 0.01 dB. A rectangular window leaks that envelope of the wanted line
into the lines one and two 18 MHz steps away, the carrier and the lower
sideband. That is why a larger step, a shorter settling or a record placed
elsewhere moved those two figures by about 1 dB: the bench read them 0.7
and 1.35 dB below their settled levels at tt (failure note 1.46).

The chain's lines are now read through a Hann window over the same two
18 MHz periods (`potter_upmix/spectrum.py`). Every line of the chain lies on
an even 9 MHz bin, and the window spreads each line only into its two odd
neighbours, so an even bin still reads its line exactly, while the settling
envelope stays out of the lines beside the wanted one. The margin and
isolation figures take their largest other line from the even bins. The
record then starts 30 ns after the start. The screen benches, which print
the chain's figures, take the same window and record. The ripple benches
keep the rectangular window and their 40 ns, because their spurs lie on
odd bins beside other lines (at 882 MHz the 927 MHz spur is one bin from
the 918 MHz sideband). The model's block runs also start their record at
30 ns, where the chain's starts, but the model reads every record through
the rectangular window, because its runs with LO2 moved by 45 MHz put lines
on neighbouring bins; model_agreement therefore compares the model with the
chain's record read through the rectangular window too, so that both read
the same unsettled record the same way. The model bench of commit 19d59db
at tt gave model_agreement 0.60, 0.30 and 0.11 dB over its three samples
(at most 2 dB) and model_lsb -55.9 dBc.

The table gives the figures of the bench of commit d9db284 (rectangular
window, record from 40 ns) and of the new one of commit 19d59db (Hann
window, record from 30 ns), each from `signoff sim` of its bench at the
corner named, nominal, against the
settled reading: the Hann window over the last record of the long run,
which starts 589 ns (tt, 1818 MHz) or 289 ns after the start.

| Band | Corner | Reading | Margin (dB) | pout (dBm) | lsb (dBc) | im3 (dBc) | carrier (dBc) |
|---|---|---|---|---|---|---|---|
| 1818 MHz | tt | d9db284 | 35.72 | 1.77 | -56.67 | -50.08 | -56.46 |
| 1818 MHz | tt | 19d59db | 35.75 | 1.77 | -55.98 | -49.94 | -55.06 |
| 1818 MHz | tt | settled | 35.75 | 1.76 | -55.95 | -49.95 | -55.10 |
| 1818 MHz | ss_hot | d9db284 | 41.91 | -2.53 | -55.56 | -51.19 | -55.87 |
| 1818 MHz | ss_hot | 19d59db | 41.87 | -2.53 | -54.91 | -50.98 | -54.59 |
| 1818 MHz | ss_hot | settled | 41.88 | -2.54 | -54.90 | -50.99 | -54.83 |
| 882 MHz | tt | d9db284 | 38.16 | 0.56 | -44.95 | -49.84 | -62.69 |
| 882 MHz | tt | 19d59db | 38.17 | 0.56 | -45.16 | -49.63 | -64.64 |
| 882 MHz | tt | settled | 38.16 | 0.55 | -45.16 | -49.63 | -66.03 |

The new bench reads the margin, output, lower sideband and im3 within
0.03 dB of the settled record. The carrier still carries a ringing that
decays over about 150 ns: 0.04 dB at tt, 0.25 dB at ss_hot and 1.4 dB at
882 MHz, where the nominal carrier is 66 dB down, which as a vector is
below -80 dBc against the wanted line. The nominal LO2 line (-74 to
-79 dBc) and the image lines (below -100 dBc) lie near the simulator's
floor and move by up to 1.5 dB between records. The aim of moving no row's
figure by more than 0.1 dB is therefore met against the settled reading
for every figure but the carrier and those floor lines, and not against
the bench of d9db284, whose nominal lower sideband and carrier were 0.7 and
1.4 dB optimistic at tt. With mismatch the worst samples sit between -57
and -38 dBc, where the settling error of the old reading moved them too:
between the CI runs of commits 5eaf44e and a92045a the worst lower
sideband of a corner rose by 0.3 to 0.9 dB, and the carrier, IF image and
LO2 rows moved by 0.2 dB or less (section 1).

Run time of the chain deck, both variants started together (four runs at
once, on an otherwise idle machine with eight cores), against the bench
with the PWL LO sources of commit 8d06e4d and Sparse, record from 40 ns,
on the same netlists:

| Corner | PWL, Sparse, 40 ns settling (s) | Time function, KLU, 30 ns settling (s) | Cut |
|---|---|---|---|
| tt | 197 | 124 | 37 % |
| ss_hot | 205 | 139 | 32 % |

The cut is 35 % over both runs, a third at tt and just under it at ss_hot.
A step limit of 13 to 21 ps, each a quarter LO2 period over a whole number
of steps, saved no time: 262 ns of the chain took 198 to 206 s at every
limit, because the truncation error holds the step near 17 ps and each
step then needs more iterations. These runs took longer than the earlier
times of this section (128 s of one thread at tt for the deck of d9db284,
against 57.7 s), because they ran on another machine, whose speed also
varied during the day (below).

The band-change bench runs with the LOs and baseband quiet at a 2 ns step
and takes 22 s of one thread at tt.

The whole CI run of commit 822e43c passed in 2993 s on 8 cores, and the
same run of commit 01b70a1 pinned to 2 cores took 111 minutes and ended in
SIGNOFF FAIL, because `.ci/run` started `-j 8` and a niced `-j 4` whatever
the machine and a core run outran its time-out (failure note 1.44). `.ci/run`
now takes its job count from `nproc` and runs the configurations one after
the other. Four changes cut the CPU time. The table gives each, measured on
one bench at tt, nominal, alone on the machine except where said.

| Change | Bench | Before (s) | After (s) | Figures before and after |
|---|---|---|---|---|
| Both test-mode records in one transient, the control record first, so the 200 ns of settling is simulated once | testmode | 352 | 202 | shift 0.786 and 0.786 %, control 0.039 and 0.039 % |
| Breakpoint-free LO trapezoid (`benches/lo_wave.sp`) in the core bench, with KLU | core | 47 | 17 | IF sideband -60.8 and -61.1 dBc |
| The same in both cmfb benches, with KLU | cmfb | 64 | 54 | phase margin 99.55 and 99.57 deg |
| KLU in place of Sparse for every transient (the `.noise` decks keep Sparse) | chain | 64.4 | 57.7 | every figure the same to the printed digit |

The core bench's time before is the one its deck's comment gave at commit
01b70a1, not a run of this revision. The test-mode bench's stepped record
now starts 111 ns later than before, so it reads a more settled circuit.

The whole CI run of commit 5eaf44e, on a fresh clone with an empty HOME
and pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), took 5,882 s
of wall time (98 minutes) and 11,569 s of user time and ended in `SIGNOFF
PASS` for both configurations. For its first 18 minutes the other six cores
ran the mismatch record of section 1.3 and `make soa`, which slowed the
chain runs of that time by about a quarter, so the figures are high. The
tests, the eight layout builds and the extraction took 37 s, the core's
configuration 303 s, the IP's rows 5,210 s and its three planted faults
326 s. The table gives the wall time of each bench's runs in the IP's
configuration, two at a time on the two cores, which is close to their CPU
time.

| Bench | Runs | Sum (s) | Mean (s) |
|---|---|---|---|
| chain_900 | 28 | 2623 | 94 |
| chain | 28 | 2500 | 89 |
| model (with its own two simulations at a time) | 4 | 1308 | 327 |
| testmode_900 | 4 | 842 | 210 |
| testmode | 4 | 681 | 170 |
| ripple, ripple_900 | 8 | 658 | 82 |
| screen, screen_900 | 8 | 639 | 80 |
| cmfb, cmfb_900 | 8 | 501 | 63 |
| detector, detector_900 | 9 | 444 | 49 |
| ringdown, ringdown_900, band_settle | 12 | 144 | 12 |

The core's 24 runs took 571 s. No run of this revision on eight cores was
made. The same CI run of commit 01b70a1 took 228 CPU-minutes on eight cores
against 220 pinned to two, so eight cores should add only a few percent of
user time.

The whole CI run of commit a92045a, on a fresh clone with an empty HOME and
nothing beside it, on eight cores of the machine of this section's chain
timings, took 2,739 s of wall time (45.6 minutes) and 19,188 s of user time,
and ended in `SIGNOFF PASS` for both configurations. The installs, tests,
layout builds, extraction and the core's configuration took about 210 s,
the IP's rows 2,262 s and its three planted faults 268 s. The table gives
the wall time of each bench's runs in the IP's configuration, eight at a
time, for that run and for the CI run of commit 87cc9b1 below.

| Bench | Runs | Sum, a92045a (s) | Mean, a92045a (s) | Sum, 87cc9b1 (s) | Mean, 87cc9b1 (s) |
|---|---|---|---|---|---|
| chain_900 | 28 | 3995 | 143 | 3093 | 110 |
| chain | 28 | 3546 | 127 | 2452 | 88 |
| model (with its own two simulations at a time) | 4 | 2081 | 520 | 1574 | 394 |
| testmode | 4 | 1759 | 440 | 346 | 86 |
| testmode_900 | 4 | 1566 | 392 | 679 | 170 |
| screen, screen_900 | 8 | 1424 | 178 | 972 | 122 |
| ripple, ripple_900 | 8 | 1082 | 135 | 758 | 95 |
| cmfb, cmfb_900 | 8 | 1022 | 128 | 698 | 87 |
| detector, detector_900 | 9 | 775 | 86 | 521 | 58 |
| ringdown, ringdown_900, band_settle | 12 | 287 | 24 | 173 | 14 |

The test-mode benches then took 17 % of that user time. They read DC
averaged over whole LO1 periods, and their step sat near 17 ps, held by
the truncation error and not by its 40 ps limit. With the truncation
tolerance `trtol` at 25 in place of ngspice's 7, both decks of that run,
run alone at each corner (six at a time), gave the figures of the table.

| Bench | Corner | Shift, trtol 7 (%) | Shift, trtol 25 (%) | Control, trtol 7 (%) | Control, trtol 25 (%) | Time, trtol 25 (s) |
|---|---|---|---|---|---|---|
| testmode | tt | 0.7857 | 0.7880 | 0.0441 | 0.0384 | 118 |
| testmode | ss_hot | 0.7829 | 0.7838 | 0.0684 | 0.0718 | 120 |
| testmode | ss_cold | 0.8461 | 0.8468 | 0.0577 | 0.0595 | 125 |
| testmode | ff_cold | 0.8508 | 0.8511 | 0.0165 | 0.0169 | 169 |
| testmode_900 | tt | 0.7838 | 0.7867 | 0.0416 | 0.0474 | 206 |
| testmode_900 | ss_hot | 0.7802 | 0.7832 | 0.0808 | 0.0689 | 194 |
| testmode_900 | ss_cold | 0.8427 | 0.8457 | 0.0596 | 0.0608 | 202 |
| testmode_900 | ff_cold | 0.8496 | 0.8522 | 0.0162 | 0.0271 | 214 |

The trtol 7 figures are those of the CI run. Run alone at ss_hot with
trtol 7 the two decks took 306 and 313 s, so the looser tolerance takes 40
to 60 % off each run. It moves every shift by 0.003 % or less against the
1 % limit and every control by 0.012 % or less against the 0.1 % limit,
and both benches now run with it. The chain kept ngspice's tolerance,
because its step was held by its 10 ps limit (for the integration method,
see below).

The whole CI run of commit 87cc9b1, which adds that tolerance, in the same
conditions, took 1,840 s of wall time (30.7 minutes) and 12,731 s of user
time and ended in `SIGNOFF PASS` for both configurations: the IP's rows
took 1,461 s and its faults 215 s. Every bench that did not change ran
1.3 to 1.7 times faster than in the run of a92045a (the chain's mean 88 s
against 127 s for the same deck), so the machine itself ran slower during
the earlier run, and the test-mode change accounts for about 2,300 s of
the 7,000 s between the two sums. Both CI aims are missed on this machine
by that run, the 30 minutes on eight cores by 40 s and the 12,000 s of
user time by 731 s, and the machine's own speed moved by more than that
between two runs an hour apart.

The CI run of commit 87e6fe3, whose benches are those of 87cc9b1 (only
documents and the model's reading of one line changed), run as
`time bash .ci/run` in a fresh clone on the same eight cores, passed
in 47.2 minutes with 19,298 s of user time, SIGNOFF PASS on both
configurations. Its chain runs took 171 s on average against 88 s in the
run of 87cc9b1, so this machine's speed decides whether the aims are met,
and neither is met reliably on it.

The chain's runs were then cut further through the integration method.
Every transient of the configuration used Gear's second-order formula
(`method=gear`), with which a step limit above 10 ps saved little: at 15
and 20 ps the truncation error rejected 1,293 and 2,378 steps, and every
accepted step took more Newton iterations. The trapezoidal rule, whose
local error constant is 1/12 against Gear's 2/9, takes a 20 ps limit with
no step rejected. The table gives the chain deck of commit 997782d at tt,
nominal, one ngspice run each and five or six at once on eight cores: its
time points over the whole 141.2 ns, its Newton iterations, its user time
and the figures that its post-processing read. The runs at 5 ps are the
reference. The IF image and LO2 columns are the nominal lines, which lie
at the simulator's floor.

| Method | Step limit (ps) | Time points | Iterations | User time (s) | Margin (dB) | pout (dBm) | lsb (dBc) | IF image (dBc) | im3 (dBc) | carrier (dBc) | LO2 (dBc) | isolation (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Gear | 5 | 28,247 | 84,922 | 236.9 | 35.653 | 1.729 | -55.927 | -118.9 | -49.951 | -55.093 | -72.3 | 63.272 |
| Gear | 10 | 14,131 | 44,878 | 133.4 | 35.749 | 1.767 | -55.984 | -106.4 | -49.941 | -55.060 | -77.4 | 63.233 |
| Gear | 15 | 11,128 | 36,579 | 110.9 | 35.912 | 1.800 | -56.156 | -92.0 | -49.963 | -54.959 | -79.3 | 63.178 |
| Gear | 20 | 10,507 | 35,359 | 109.0 | 35.794 | 1.816 | -55.588 | -91.4 | -49.914 | -53.676 | -80.4 | 63.123 |
| trapezoidal | 5 | 28,247 | 84,854 | 228.1 | 35.629 | 1.717 | -55.912 | -106.6 | -49.951 | -55.105 | -70.6 | 63.282 |
| trapezoidal | 10 | 14,128 | 44,626 | 123.5 | 35.649 | 1.732 | -55.918 | -107.1 | -49.951 | -55.094 | -72.8 | 63.272 |
| trapezoidal | 15 | 9,422 | 31,341 | 86.5 | 35.681 | 1.756 | -56.096 | -107.1 | -50.062 | -55.089 | -77.8 | 63.256 |
| trapezoidal | 20 | 7,069 | 24,892 | 81.5 | 35.733 | 1.789 | -55.968 | -106.7 | -49.944 | -54.981 | -89.5 | 63.234 |
| trapezoidal | 25 | 5,671 | 21,264 | 63.8 | 35.840 | 1.828 | -56.030 | -81.4 | -49.986 | -54.860 | -79.5 | 63.202 |

The trapezoidal rule at 20 ps took 45 % fewer iterations and 39 % less
user time than Gear at 10 ps. Against Gear at 10 ps it moved the margin,
output, lower sideband, im3 and isolation by 0.022 dB or less and the
carrier by 0.079 dB. Against the 5 ps runs the two are off by about as
much: the output by 0.05 and 0.07 dB, the lower sideband by 0.07 and
0.06 dB, and the carrier by 0.05 and 0.12 dB. The nominal LO2 line read
-89.5 dBc at 20 ps against -70.6 to -77.4 dBc in the other runs, so the
20 ps runs do not resolve that line below about -70 dBc; with mismatch
it sits at -38 to -48 dBc. A 25 ps limit saved another 22 % but moved the
output by 0.06 dB more and raised the nominal IF image to -81 dBc.

The chain, screen and ripple benches of both bands now run the trapezoidal
rule at a 20 ps limit (`option method=trap` before their `tran`). The
model's block runs stay on Gear at 10 ps (below). `signoff sim` of those
six benches and testmode_900 at the four locked corners, each with its six
samples, from the working tree of commit 997782d with these changes, gave
the worst figure of every row at every corner against the CI run of commit
87cc9b1 as follows. In the 1818 MHz band every row moved by 0.1 dB or less
at every corner: the largest moves were 0.092 dB (if_image, ff_cold),
0.069 dB (lsb, ss_cold) and 0.062 dB (lsb, ss_hot), and at tt the largest
was 0.030 dB (lo2_leak). Single samples moved by more where their line
lies far below its limit: the lower sideband of one sample by 0.16 dB at
-60.6 dBc, the IF image of one ff_cold sample by 1.2 dB at -86 dBc, and
the nominal IF image and LO2 lines, at -74 to -110 dBc, by up to 12 dB. In
the 882 MHz band every row moved by 0.03 dB or less but two: the
second-stage sideband (usb_900, -78 dBc against a -30 dBc limit) by up to
0.16 dB, and the LO2 line (lo2_leak_900, -47 dBc) by 0.08 to 0.13 dB,
worse at every corner. The screen outputs moved by 0.03 dB or less, the
supply spurs by 0.017 dB or less, and the isolation and device-voltage
rows by 0.006 dB and 1 mV or less.

The test-mode bench of the 882 MHz band rejected 5,936 of its Gear steps
at tt against 16 in the 1818 MHz band (20,038 time points against 10,740).
With the trapezoidal rule at the same 40 ps limit and trtol it took 10,620
time points with none rejected and 111.6 s against 198.3 s of user time,
run alone at tt. Its shift moved by 0.0014 % or less and its control by
0.0054 % or less at the four corners. The 1818 MHz test-mode bench took
the same time with either rule (117.9 and 117.0 s) and stays on Gear. The
cmfb bench took 88 s with the trapezoidal rule against 126 s with Gear,
but its step is held by its reltol of 1e-4 and not by its limit, and its
phase margin moved from 99.60 to 97.91 degrees, so it stays on Gear.

The model's block runs stay on Gear at 10 ps, because the model sums
lower-sideband terms that partly cancel, and one of them follows the
step. At sample 1 of tt the model's fundamental and harmonic terms lie at
-60.0 and -55.8 dBc. The harmonic term read -55.53 dBc with the
trapezoidal rule at 5 ps, -55.82 dBc with Gear at 10 ps, -55.49 dBc with
the trapezoidal rule at 10 ps and -56.03 dBc at 20 ps, and the model's
sideband -60.44, -61.08, -60.52 and -61.82 dBc. The chain's record, read
rectangularly as model_agreement reads it, gave -60.33 dBc at 5 ps,
-60.48 dBc with Gear at 10 ps and -60.43 dBc at 20 ps. Block runs at
20 ps would therefore have raised model_agreement at that sample from
0.60 to 1.39 dB. With the block runs on Gear at 10 ps and the chain at
20 ps it reads 0.65 dB there, and the model's own figures do not move.
The model bench now runs its four block runs at once, not two, so that
the planted fault's model run at the end of CI takes about one block run.

`make soa` reruns a signoff run's deck with every node saved; it now keeps
the control block's `option` lines before the transient, so that it
integrates as the bench did.

The whole CI run of commit c9ed46b, which holds these changes, on a fresh
clone with an empty HOME and nothing beside it, on the same eight cores,
took 2,170 s of wall time (36.2 minutes) and 15,345 s of user time and
ended in `SIGNOFF PASS` for both configurations, with the figures of the
`signoff sim` runs above in every row. The installs, tests, layout
builds and extraction took 68 s, the core's configuration 174 s, the IP's
rows 1,727 s and its faults 200 s. The machine ran slower than in the run
of 87cc9b1: the core's configuration, which did not change, took 165 s for
its rows against 103 s, and its 24 runs 49.2 s each against 29.9 s, 1.65
times as long. The chain's runs took 97 s each (106 s at 882 MHz), against
81.5 s for the same deck run alone at tt half an hour earlier. The run misses
both aims on this machine at that speed, the 30 minutes by 6.2 minutes and
the 12,000 s by 3,345 s. Scaled by the core's 1.65 to the speed of the run
of 87cc9b1 it would have taken about 22 minutes and 9,300 s; that scaling
is an estimate, not a run.

The CI run of commit 71dc24e, which changed only documents and the pending
list, run in the same conditions right after it, passed in 2,099 s (35.0
minutes) with 14,663 s of user time, `SIGNOFF PASS` on both
configurations and the same figure in every row. The core configuration's
rows again took 158 s against 103 s in the run of 87cc9b1. The
trapezoidal benches are thus green in two CI runs in a row, and both runs
miss the 30 minutes and the 12,000 s on this machine at that speed.

The core bench then moved to the trapezoidal rule at its 40 ps limit too.
Run alone at tt on its first sample it took 22.2 s against 27.6 s with
Gear (20 % less) and moved the IF sideband from -54.223 to -54.214 dBc.
`signoff sim` of its 24 runs moved the worst sideband of each corner by
0.047 dB or less (ss_cold, -53.007 against -53.054 dBc in the CI run of
71dc24e) and no single sample by more than 0.085 dB.

Other cuts were measured and not taken, each alone at tt against its
bench's present deck unless said. The trapezoidal rule at 25 ps on the
882 MHz chain took 13 % less time than at 20 ps, but moved its nominal
second-stage sideband and carrier lines by 14 and 0.3 dB. The trapezoidal
rule at up to 40 ps on the cmfb benches took 21 % off at tt, but over the
four corners the phase margin moved by up to 4.0 degrees (104.3 to 100.2
at ss_cold), more than the step itself explains. On the detector benches
it took 44 % off at tt, but over the four corners the 882 MHz detector
error moved by up to 0.14 dB (0.24 to 0.38 dB at ff_cold), and the deck's
loop of transients, each after a `reset`, read other figures than the
same deck with the method set in its header. The model's block runs at
10 ps trapezoidal would save 7 %, and both test-mode benches at 80 ps
saved nothing (122 and 134 s against 118 and 112 s at 40 ps).

The CI run of commit e7ee7bf, which adds the trapezoidal core bench, in
the same conditions, passed in 2,139 s (35.6 minutes) with 14,602 s of
user time, `SIGNOFF PASS` on both configurations with the IP's figures of
the run of 71dc24e in every row and the core's of the `signoff sim` runs
above. The machine ran slower still: the core layout's DRC took 25 s
against 18 and 19 s in the two runs before and 14 s in the run of 87cc9b1,
and the chain's runs took 109 s each against 88 s in the run of 71dc24e.

The CI run of commit 6b10ec5, which adds the detector of failure note 1.48
and its two rows at ff, 1.32 V and 105 C, on a fresh clone with an empty
HOME and nothing beside it, pinned to two cores (`taskset -c 0,1`, so
`nproc` gave 2), took 2,897 s of wall time (48.3 minutes) and 5,694 s of
user time and ended in `SIGNOFF PASS` for both configurations. The core's
configuration took about 210 s, the IP's rows 2,512 s and its three faults
170 s. The chain's runs took 31 s each (36 s at 882 MHz), two at a time,
and the two new detector runs 36 and 50 s. The chain deck at tt, nominal,
run alone on one core took 30.5 s of user time just before the CI run and
30.9 s just after, so the CI run took 185 times the user time of one chain
run. Pinned to two cores the run ends well within CI's 120-minute limit and
misses the 30-minute aim by 18 minutes; no run of this commit on eight
cores was made.

### 1.6 Layout builds at once

The kit's PCell library writes its preprocessed modules to fixed names in
the temporary folder, so layout builds that ran at once broke each other
(failure note 1.32). `make layout-concurrent` starts eight builds of the
core at once, each in its own copy of the layout script, and fails unless
all eight succeed. On commit 2e348fa it was run six times in a row, 48 of
48 builds succeeded, and CI runs it once. The committed script of commit
215041c, started eight at a time in the same way, failed 10 times in 48.

### 1.7 Voltage bound

The kit's lv MOS model cards bound every terminal pair of a device at 1.6 V
(VGS to VSB), and check it when `SWSOA` is 1. Both chain benches save the
node voltages of both output stages and both modulators' quads, and
`potter_upmix/terminals.py` prints the largest terminal-pair voltage over
the record, which the rows device_voltage and device_voltage_900 hold to
1.6 V at every corner. `make soa` runs both chains at ff, 1.32 V, -40 C with
slow passives and 0.8 Vpp LO per pin, the top of the datasheet's range,
with the kit's check on. `potter_upmix/soa.py` runs each deck again with an
operating point alone, skips as many of the check's lines (and 20 more) at
the head of the transient's log, and fails if any device is flagged ten
times or more after them. It then runs the deck once more with every node
saved and gives the largest terminal-pair voltage of every block over the
record.

`make soa` passed on commit 993b3c2 (extracted core, every other block on
its schematic): no device was flagged in the transient of either band. The
script of commit b02dc38, which reads the check's switch from the deck's
last `SWSOA` setting, judged the 1818 MHz run of it again with the same
result, and the chains of this revision at ff_cold read the same
device_voltage figures as the CI run. The table gives each block's largest
terminal-pair voltage from that run.

| Block | 1818 MHz band (V) | Device and pair | 882 MHz band (V) | Device and pair |
|---|---|---|---|---|
| upconverter | 1.584 | LO1 switch X20, gate to bulk | 1.584 | LO1 switch X20, gate to bulk |
| buffer | 1.503 | XM1, drain to source | 1.318 (idle) | XM1, drain to gate |
| buffer_900 | 1.318 (idle) | XM1, drain to gate | 1.500 | XM1, drain to source |
| test_mux | 1.326 | XMI0P, gate to source | 1.327 | XMI0P, gate to source |
| band | 1.318 | XMD1N | 1.318 | XMD1N |
| detector | 1.318 | XG18P, gate to bulk | 1.317 | XG9P, gate to bulk |
| cmfb, cmfb_900 | 1.316 | XM2, drain to bulk | 1.316 | XM2, drain to bulk |
| dse, dse_900 | 1.313 | XMCT | 1.312 | XMCT |
| vi_converter | 1.312 | XMTC, drain to bulk | 1.311 | XMTC, drain to bulk |
| ssb_mixer (selected) | 1.052 | XM2, gate to bulk | 1.051 | XM6, gate to bulk |
| ssb_mixer (idle) | 0.853 | XM4, gate to source | 0.851 | XM5, gate to source |
| bias | 1.043 | XMPC6, drain to bulk | 1.043 | XMPC6, drain to bulk |

Before the fix the same crossing read 1.630 V on the 1818 MHz output device,
1.790 V on the 882 MHz one and 1.637 V gate to drain on the idle quads, and
the kit's check flagged all three (failure notes 1.42 and 1.43). The LO1
switches of the drawn core come closest to the bound: their gates are
biased at VDD and swing 0.26 V above it at 0.8 Vpp. A run of the locked
ff_cold corner (fast passives) at 0.8 Vpp, before the output stages
changed, read 1.582 V on the same device. The chains at the locked corners
read 1.378 V (1818 MHz band) and 1.417 V (882 MHz band) at worst, both at
ff_cold (section 1).

## 2 Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy, a Python with KLayout's module named by `$PYTHON_EXE` (for the
kit's PCells and gdstk), and the sign-off command `signoff`, which is
installed on the design machines and is not part of this repository. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failing item is on the pending list.

On a fresh machine, two commands set everything up. The first draws and
extracts the core, runs the main job, the chain bench at the typical corner,
and prints its lines. The second runs the tests of the project's
measurements on synthetic records. Both install the Python packages first.

    make chain
    make test

`make layout` draws `build/gds/upconverter.gds` and `make extracted` adds
Magic's extraction of it with the parallel fingers merged, which the benches
of `signoff/upmix.toml` simulate. Every layout build makes a temporary
folder of its own, and `make layout-concurrent` runs eight builds at once.
`make signoff` runs every check of `signoff/upmix.toml`. `make model` runs
the model bench at tt with its three mismatch samples. `make headroom`,
`make crossed` and `make mismatch` run the longer sweeps of sections 1.1 to
1.3, `make soa` runs the voltage-bound check of section 1.7, and `make mismatch-record BENCH=chain_900 RECORD=doc/mismatch_900.rst`
runs one band's record alone. The 882 MHz chain at the typical corner is
`signoff sim signoff/upmix.toml chain_900 --corner tt`. `.ci/run` is what
CI runs: it installs what it uses, rebuilds the gm/ID tables and compares
them with the committed ones, runs the tests, runs the eight layout builds
at once, draws and extracts the core, prints `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`.

## 3 Contents

The repository holds the following.

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block, the top `upmix.sp` and the coil model `coil.sp` |
| `layout/` | The gdstk script that draws the core from the kit's PCells, and its picture |
| `benches/` | Plain ngspice decks, one a bench, `sources.sp`, the sources around the top with every level open, `stimulus.sp`, their standard levels, and `lo_wave.sp`, the breakpoint-free LO trapezoid |
| `potter_upmix/` | The measurements run after the benches, the terminal-pair voltages and the kit's voltage check, the behavioural model and its bench, the GMSK baseband, the finger merge of the extracted core, the mismatch record, the gm/ID generator and the plots |
| `gmid/` | gm/ID tables, generated by `potter_upmix/gmid.py` |
| `signoff/` | The sign-off configurations, the locked limits, the pending list, the crossed corners and the voltage-check corner |
| `tests/` | Tests of the measurements, their hand-written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet, the design review table, the failure notes, the mismatch records of both bands and the plots |

## 4 Known limitations

The model, the datasheet's curves and the model's rows cover the 1818 MHz
band only. The 882 MHz band has no model yet.

The 882 MHz output spans about 9 dB over the locked and crossed corners, so
that band is screened with a baseband 1.4 dB above the 1818 MHz band's, and
the test program must apply each band's own screen level.

The first stage's LO1 switches come within 16 mV of the kit's 1.6 V bound
at 1.32 V and the top LO level (section 1.7), because their gates are
biased at VDD and swing above it. A larger LO than 0.8 Vpp per pin would
take them over.

The 882 MHz output stage's drain tank now resonates near 650 MHz, below the
band, and its second harmonic at 1764 MHz rose 2 to 5 dB with the voltage
fix, to -32.2 dBc at worst, where it sets the function margin.

The idle tank is held at VSS, where the idle negative-resistance device and
PMOS loads leak from VDD (about 14 uA for the device at ff, 105 C). The
standby mode of a later revision must account for that leakage in both
tanks.

The lower sideband's dependence on the LO2 phase (design review R20) was
not swept.

The wanted line's margin over every other line is held on the nominal
netlist only, as the locked rows ask. The largest other line there is
1764 MHz, made at E and F as 2 LO2 - 2 IF by the nonlinear load of the
switch drains and the dse devices (design review R17).

The first-stage Gm devices enter triode by about 29 mV at the baseband peak
at ss_hot, which costs 0.43 dB of compression there (section 1.1).

The LO2 line with mismatch meets its own row at -30 dBc but misses the
reference design's -40 dBc at ss_hot (-37.6 dBc, the worst of the 30
samples of section 1.3).

Only the first stage is drawn. The second stage, both output stages, the
band select and the test blocks keep estimated wire loads.

The output tank and buffer are assumed to keep lines above 9.2 GHz, which
would fold into the 2048-point record, far below the band's lines. This was
not checked.

The model's noise floor is an estimate from `.noise` at the operating point
with every switch half on. It leaves out the noise that the mixers fold from
baseband and IF, so the real floor is higher.

CI misses its 30-minute aim. The CI run of commit 6b10ec5, pinned to two
cores, took 48.3 minutes with 5,694 s of user time (section 1.5). On eight
cores the CI runs of commits c9ed46b, 71dc24e and e7ee7bf took 35.0 to 36.2
minutes and 14,602 to 15,345 s of user time, over the 12,000 s bar, while
the machine ran the unchanged core configuration 1.5 to 1.8 times slower
than during the run of commit 87cc9b1, which took 30.7 minutes and 12,731 s
with benches that needed more time. The chain-length runs, which take most
of that time, now integrate with the trapezoidal rule at 20 ps and take 39
% less time than with Gear at 10 ps.

The chain's record starts 30 ns after the start, while the nominal carrier
still rings for about 150 ns: it reads up to 0.25 dB off its settled level
at 1818 MHz and 1.4 dB at 882 MHz, where it is 66 dB down (section 1.5).
The model, the ripple benches and the records of sections 1.2 and 1.3 and
of the mismatch documents were read through the rectangular window, the
earlier ones from 40 ns, so their nominal lower sideband and carrier can
sit up to 1.4 dB below the settled levels.

The model reads its paths with LO2 45 MHz off the plan and takes the
geometric mean of the two readings, which is exact only where the gain's
logarithm is straight over that span. The harmonic path through the third
harmonic of LO2 moves three times as far.

## 5 Notes

The coil model is listed as a cell in `signoff/upmix.toml`, because the
sign-off command looks for subcircuits only in the cells' files and the kit,
not in `[spice] include`. ngspice then warns that `coil` is defined more than
once; the definitions are the same file.

Magic writes every finger of the drawn core as a device of its own, which
doubled the chain's run time. `potter_upmix/netlist.py` merges fingers with
the same nets, model and length into one device, sums their widths, finger
counts and junction areas, leaves out the shorted dummies and keeps every
wiring capacitor. The sign-off command checks that this netlist matches the
schematic and holds Magic's capacitance. DRC and LVS are run on the GDS.

The spectrum measurement resamples the simulator's time points onto the
2048-point grid of a 1000/9 ns record by cubic interpolation. Linear
interpolation leaked about -82 dBc from a pure tone at a 10 ps step.
The chain's records are read through a Hann window, which keeps the wanted
line's settling envelope out of the carrier and sideband beside it; the
ripple's records, whose spurs lie on odd bins beside other lines, through a
rectangular one (section 1.5).
