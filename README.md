# potter-upmix

potter-upmix is a 1.8 GHz two-step quadrature upconverter IP for the cellular
modem of an automotive telematics chip. It is built in IHP SG13G2 with sg13_lv
MOS only, for 1.08 to 1.32 V and -40 to 105 C. An 18 MHz quadrature baseband
is mixed with quadrature LO1 (450 MHz) by four degenerated Gilbert cells whose
currents add into two LC tanks, so the IF is in quadrature with no RC-CR
network. Grounded-source transconductors drive two Gilbert quads on quadrature
LO2 (1350 MHz), whose currents add into a floating coil. A PMOS negative
resistance doubles the coil's Q and gives a single-ended output for a
common-source 50 ohm buffer. The architecture follows A 900-MHz/1.8-GHz CMOS
Transmitter for Dual-Band Applications (B. Razavi, IEEE Journal of
Solid-State Circuits, 1999), Sections III and IV.

```
 BBI, BBQ ─► upconverter ─ IFI, IFQ ─► vi_converter ─► ssb_mixer ─ E, F ─► dse ─► buffer ─► RF_OUT
 LO1 I, Q ─►  (4 cells)    if_load                     ▲ LO2 I, Q      cmfb          │
                                                                                 detector ─ DET ─┐
 IREF ─► bias ─► IB_* to every block          IT_* copies of each block's bias ─► test_mux ◄─ TSEL0..4
                                                                                         └─► ATEST
```

The wanted line is LO2 + LO1 + BB = 1818 MHz. Every circuit is a hand-written
ngspice subcircuit in `ip/`, one block a file, sized from the gm/ID tables in
`gmid/`, which `make gmid` generates.

## 1 Results

The table gives the figures of the CI run of commit 4bbd978 (`.ci/run` on a
fresh clone, 2026-12-19), all on the schematic, because no block is drawn
yet. Rows with mismatch give the worst of six fixed-seed samples. A row that
is not met is listed in `signoff/pending` with its reason. The run ended in
`SIGNOFF OPEN` with 14 of 16 rows met and the planted fault caught.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Wanted line over every other, 0.5 to 3 GHz (dB) | at least 20 | 43.3 | 49.0 | 44.4 | 38.9 | chain |
| Output at 1818 MHz (dBm) | at least -8 | 0.9 | -7.3 | -1.0 | 5.0 | chain |
| Lower sideband, 6 samples (dBc) | at most -30 | -57.3 | -52.8 | -56.7 | -58.5 | chain |
| IF image, 6 samples (dBc) | at most -30 | -61.2 | -60.1 | -58.7 | -61.9 | chain |
| Third-order product (dBc) | at most -35 | -52.8 | -49.0 | -47.2 | -54.0 | chain |
| Carrier, 6 samples (dBc) | at most -30 | -45.6 | -42.6 | -43.4 | -47.8 | chain |
| Supply spurs (dBc) | at most -40 | -43.6 | -42.7 | -43.2 | -45.6 | ripple |
| Power (mW) | at most 50 at tt | 29.5 | | | | chain |
| Detector error (dB) | at most 1 | 0.04 | 0.27 | 0.31 | 0.34 | detector |
| Test-mode bias shift (%) | at most 1 | 0.79 | 0.72 | 0.84 | 0.87 | testmode |
| Test-mode control run (%) | at most 0.1 | 0.037 | 0.061 | 0.059 | 0.018 | testmode |
| Common-mode loop phase margin (deg) | at least 45 | 93.2 | 98.2 | 97.4 | 89.9 | cmfb |
| Ringdown, 5 ns over 1 ns | at most 0.5 | 0.034 | 0.012 | 0.020 | 0.062 | ringdown |
| Output at the screen level (dBm) | -18 to -8 | **-8.3** | -17.0 | -10.3 | **-3.7** | screen |
| Model against transistors (dB) | at most 2 | not built | | | | model |

Figures in bold miss their row, which stands in `signoff/pending`. The
stretch rows on the lower sideband and IF image (at most -40 dBc) are met;
the model's adjacent-channel spread is not built.

Two plots in `doc/plots/` were drawn by `make plots` from the same CI run's
records: the output spectrum at tt (`chain_spectrum_tt.png`) and the detector
error at every corner (`detector_error.png`).

The chain bench took 108 s of one thread at tt (ngspice 45, `/usr/bin/time`
on the deck of that CI run), against a budget of 120 s. The whole CI run took
1134 s of wall time on 8 cores, against 30 minutes, and a repeat on the later
commit that only added a test gave the same figures in 1139 s.

## 2 Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy, and the sign-off command `signoff`, which is installed on the
design machines and is not part of this repository. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list.

On a fresh machine, two commands set everything up. The first runs the main
job, the chain bench at the typical corner, and prints its lines. The second
runs the tests of the spectrum, detector and test-mode measurements on
synthetic records. Both install the Python packages first.

    make chain
    make test

`make signoff` runs every check of `signoff/upmix.toml`, and `.ci/run` is what
CI runs: it installs what it uses, rebuilds the gm/ID tables and compares them
with the committed ones, runs the tests, prints `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`.

## 3 Contents

The repository holds the following.

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a block, the top `upmix.sp` and the coil model `coil.sp` |
| `benches/` | Plain ngspice decks, one a bench, and `stimulus.sp`, the standard sources around the top |
| `potter_upmix/` | Spectrum, detector and test-mode measurements run after the benches, the gm/ID generator and the plots |
| `gmid/` | gm/ID tables, generated by `potter_upmix/gmid.py` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurements, and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the failure notes and the plots |

## 4 Known limitations

LO2 feedthrough at 1350 MHz is not a row of the specification, but with
mismatch it reaches -24 dBc at the output (the worst of the 24 samples of the
CI run, at ss_hot), set by the P/N current imbalance of the weak-inversion
transconductors. The wanted line's margin over every other line is held on
the nominal netlist only, as the locked rows ask.

The first-stage Gm devices touch the edge of saturation at the baseband peak
at the slow corners, and the output at ss_hot is 0.7 dB above its row on the
schematic, before the core's layout parasitics are counted.

The output tank and buffer are assumed to keep lines above 9.2 GHz, which
would fold into the 2048-point record, far below the band's lines. This was
not checked.

## 5 Notes

The coil model is listed as a cell in `signoff/upmix.toml`, because the
sign-off command looks for subcircuits only in the cells' files and the kit,
not in `[spice] include`. ngspice then warns that `coil` is defined more than
once; the definitions are the same file.

The spectrum measurement resamples the simulator's time points onto the
2048-point grid of a 1000/9 ns record by cubic interpolation. Linear
interpolation leaked about -82 dBc from a pure tone at a 10 ps step.
