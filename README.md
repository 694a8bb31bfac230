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
holds the idle band's bias lines at VSS and its tank at VDD. The idle band
draws no current.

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
frequency plan, test mode, results, curves and power by block in one place.

The table gives the figures of the CI run of commit b854f5b (`.ci/run` on a
fresh clone with an empty HOME, 2026-12-20). The first stage (`upconverter`) is
drawn, and every bench simulates its extraction with the parallel fingers
merged (`make extracted`); every other block is simulated on its schematic
with estimated wire loads. Rows with mismatch give the worst of six
fixed-seed samples, and the model's rows the worst of its three. The run
ended in `SIGNOFF PASS` for both configurations, and `signoff/pending` is
empty. The planted faults (LO2 Q pair crossed, the QQ cell's degeneration
resistor 20 % short, two wires of the core crossed) were caught. The
detector_hot row is held at ff_cold's process and passives at 1.08 V and
105 C, so its figure stands under ff_cold.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Wanted line over every other, 0.5 to 3 GHz, tt alone (dB) | at least 20 | 36.1 |  |  |  | extracted core | chain |
| Wanted line over every other, 0.5 to 3 GHz (dB) | at least 20 | 36.1 | 42.5 | 37.6 | 33.2 | extracted core | chain |
| Output at 1818 MHz (dBm) | at least -8 | 1.6 | -2.6 | 1.2 | 3.0 | extracted core | chain |
| Lower sideband, 6 samples (dBc) | at most -30 | -52.3 | -51.3 | -56.6 | -50.7 | extracted core | chain |
| IF image, 6 samples (dBc) | at most -30 | -67.6 | -65.7 | -68.2 | -68.6 | extracted core | chain |
| Third-order product (dBc) | at most -35 | -50.0 | -51.1 | -49.0 | -48.1 | extracted core | chain |
| Carrier, 6 samples (dBc) | at most -30 | -40.8 | -39.8 | -39.5 | -40.5 | extracted core | chain |
| LO2 line, 6 samples (dBc), own row | at most -30 | -40.5 | -38.5 | -39.5 | -40.4 | extracted core | chain |
| Supply spurs (dBc) | at most -40 | -43.5 | -43.6 | -43.5 | -43.7 | extracted core | ripple |
| Power (mW) | at most 50 at tt | 31.4 |  |  |  | extracted core | chain |
| Detector error (dB) | at most 1 | 0.051 | 0.307 | 0.363 | 0.332 | schematic | detector |
| Detector error at ff, 1.08 V, 105 C (dB), own row | at most 1 |  |  |  | 0.332 | schematic | detector |
| Test-mode bias shift (%) | at most 1 | 0.784 | 0.78 | 0.842 | 0.851 | extracted core | testmode |
| Test-mode control run (%), own row | at most 0.1 | 0.037 | 0.07 | 0.0618 | 0.0159 | extracted core | testmode |
| Common-mode loop phase margin (deg) | at least 45 | 99.6 | 106.7 | 104.4 | 95.2 | schematic | cmfb |
| Ringdown, 5 ns over 1 ns | at most 0.5 | 0.000565 | 0.00108 | 0.00069 | 0.000464 | extracted core | ringdown |
| Output at the screen level, 0.112 Vpp (dBm), own row | -18 to -8 | -10.6 | -15.0 | -10.9 | -9.2 | extracted core | screen |
| Model against transistors, lower sideband, 3 samples (dB) | at most 2 | 1.03 |  |  |  | model and extracted core | model |
| Model's own lower sideband, nominal (dBc), own row | at most -40 | -56.6 |  |  |  | model | model |
| Third-order term's adjacent-channel power, GMSK, 3 samples (dBc) | printed | -46.9 |  |  |  | model | model |

The stretch rows on the lower sideband and IF image (at most -40 dBc) are
met, at worst -50.7 and -65.7 dBc. The model's three samples put its lower
sideband 1.03, 0.11 and 0.23 dB from the transistors' (-60.3, -52.3 and
-57.3 dBc); on the nominal netlist it reads -56.6 dBc against the chain's
-56.4 dBc, of which the odd LO1 harmonic paths alone make -56.7 dBc and the
fundamental path -91.5 dBc. With the planted resistor fault the model's own
row read -33.2 dBc in the fault's rerun of the same CI run.

The core's own configuration (`signoff/upconverter.toml`, kind analog)
passed DRC, LVS and extraction in the same run, and its row, the largest
unwanted line of X + jY (-468, +432 and -432 MHz) against the +468 MHz line
with 6 samples, read at most -52.7 dBc against -30 dBc. Its area is 62,101 um2 in 248.9 by
249.5 um.

The plots in `doc/plots/` are drawn by `make plots RUN=FOLDER LABEL=TEXT`
from one run folder, and section 4 of the datasheet names the run that drew
each.

The chain bench took 92 s of one thread at tt with the extracted core,
alone on the machine (`signoff sim signoff/upmix.toml chain --corner tt
--samples 0` on commit 25941ee, whose circuits are those of the table),
against a budget of 150 s. The whole CI run took 1707 s of wall time on
8 cores, against an aim of 30 minutes. There the IP's sign-off run takes
all 8 cores and the core's own runs take what is left at a lower priority.
Two earlier CI runs of the same rows, with the configurations sharing the
cores evenly and the core bench at a 10 ps step, took 2209 s (commit
234be41) and 2130 s (commit c444b1a).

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

### 1.2 Crossed corners

Each block's shortest bench ran once at corners that cross the
specification's ranges (`make crossed`, nominal). The
ringdown bench covers the whole top, the detector bench the bias, buffer,
detector and test multiplexer, the cmfb bench the second stage, and the core
bench the drawn first stage with its loads. The limits are those of the
rows: ringdown at most 0.5, phase margin at least 45 degrees, detector error
at most 1 dB and the core's unwanted IF lines at most -30 dBc.

| Corner | Process | VDD (V) | Temp (C) | Passives | ringdown | cmfb PM (deg) | detector (dB) | core (dBc) |
|---|---|---|---|---|---|---|---|---|
| sf_hot | sf | 1.08 | 105 | typical | 0.0005 | 102.3 | 0.133 | -60.3 |
| fs_cold | fs | 1.32 | -40 | typical | 0.0006 | 98.9 | 0.164 | -61.1 |
| ff_hot_low | ff | 1.08 | 105 | typical | 0.0006 | 101.1 | 0.188 | -60.6 |
| ss_cold_high | ss | 1.32 | -40 | typical | 0.0006 | 99.8 | 0.119 | -61.0 |
| tt_hot | tt | 1.20 | 105 | typical | 0.0006 | 100.9 | 0.492 | -60.5 |
| ss_hot_bcs | ss | 1.08 | 105 | bcs | 0.0004 | 101.4 | 0.449 | -61.8 |
| ff_cold_wcs | ff | 1.32 | -40 | wcs | 0.0007 | 99.8 | 0.238 | -59.6 |

The detector first missed its row at the hot crossings with the fast PMOS
(4.922 dB at ff_hot_low and 1.230 dB at sf_hot, and tt_hot read 0.999 dB),
because the test multiplexer's off PMOS devices leaked onto ATEST. Those
devices were lengthened (failure note 1.26), and the detector column gives
the detector bench rerun on the final test multiplexer. The crossing is kept
as the own row detector_hot (ff, 1.08 V, 105 C). The ringdown, cmfb and core
columns are from the circuits of commit 9e9e11b, before the test multiplexer
and the IT_MIX track of the core were changed. Every block worked at every
crossing.

### 1.3 Mismatch beyond CI

`make mismatch` runs the chain at tt and ss_hot over 30 fixed-seed samples
each and writes `doc/mismatch.rst`, with every sample's lower sideband, IF
image, carrier, LO2 line and output, the command and commit that made them,
and every failed run. The run of commit d266673 gave, over its 60
samples, a lower sideband of at most -51.1 dBc, an IF image of at most
-63.6 dBc, a carrier of at most -39.8 dBc, an LO2 line of at most -37.6 dBc
(all at ss_hot) and an output of at least -3.1 dBm at ss_hot, and no run
failed. The test multiplexer was resized while that run went on, which the
record states; the chain holds every TSEL low.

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
of `signoff/upmix.toml` simulate. `make signoff` runs every check of
`signoff/upmix.toml`. `make model` runs the model bench at tt with its three mismatch samples.
`make headroom`, `make crossed` and `make mismatch` run
the longer sweeps of sections 1.1 to 1.3. `.ci/run` is what CI runs: it
installs what it uses, rebuilds the gm/ID tables and compares them with the
committed ones, runs the tests, draws and extracts the core, prints
`signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## 3 Contents

The repository holds the following.

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block, the top `upmix.sp` and the coil model `coil.sp` |
| `layout/` | The gdstk script that draws the core from the kit's PCells, and its picture |
| `benches/` | Plain ngspice decks, one a bench, `sources.sp`, the sources around the top with every level open, and `stimulus.sp`, their standard levels |
| `potter_upmix/` | The measurements run after the benches, the behavioural model and its bench, the GMSK baseband, the finger merge of the extracted core, the mismatch record, the gm/ID generator and the plots |
| `gmid/` | gm/ID tables, generated by `potter_upmix/gmid.py` |
| `signoff/` | The sign-off configurations, the locked limits, the pending list and the crossed corners |
| `tests/` | Tests of the measurements, their hand-written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet, the design review table, the failure notes, the mismatch record and the plots |

## 4 Known limitations

The wanted line's margin over every other line is held on the nominal
netlist only, as the locked rows ask. The largest other line there is
1764 MHz, made at E and F as 2 LO2 - 2 IF by the nonlinear load of the
switch drains and the dse devices (design review R17).

The first-stage Gm devices enter triode by about 29 mV at the baseband peak
at ss_hot, which costs 0.43 dB of compression there (section 1.1).

The LO2 line with mismatch meets its own row at -30 dBc but misses the
reference design's -40 dBc at ss_hot (-37.6 dBc, the worst of the 30
samples of section 1.3).

Only the first stage is drawn. The second stage, the output stage and the
test blocks keep estimated wire loads.

The output tank and buffer are assumed to keep lines above 9.2 GHz, which
would fold into the 2048-point record, far below the band's lines. This was
not checked.

The model's noise floor is an estimate from `.noise` at the operating point
with every switch half on. It leaves out the noise that the mixers fold from
baseband and IF, so the real floor is higher.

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
