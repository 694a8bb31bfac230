============================
potter-upmix design failures
============================

1. Notes
========

Each note records a design failure met while the blocks were built, with its
cause and the fix that the design now carries. Figures are from block
testbenches on the schematic at the corner named.

1.1 Bias mirror output fell 5 % at the slow corners
---------------------------------------------------

The first bias mirror ran its PMOS devices at gm/ID 7.5, which took 0.24 V and
left the output cascode in triode with an IB pin at 0.7 V (47 uA instead of
50 uA at ss_hot). The mirror devices were widened to gm/ID 10 and the cascode
gate device resized, so the mirror keeps 0.15 to 0.2 V at every corner.

1.2 Buffer gate bias unconnected
--------------------------------

The first buffer netlist put its bias diode on an internal node instead of
IB_BUF, so the output device sat at 0.12 V of gate bias and drew nothing. The
diode was moved onto IB_BUF.

1.3 Test copies moved with their drain voltage
----------------------------------------------

The buffer's test copy moved 1.2 to 3 % as IT_BUF went from 0.6 V to VDD, and
the first-stage and transconductor copies 1.5 to 2 %, which alone would fail
the test-mode limit. A plain cascode over a short, weak-inversion copy is not
stiff enough. The buffer and transconductor copies now have regulated
cascodes (0.2 to 0.65 %), and the first-stage copy is a long device under a
cascode whose gate is lifted 0.15 V by a resistor (0.56 to 0.72 %).

1.4 Detector squarer current moved 2.7 % when DET was selected
--------------------------------------------------------------

The weak-inversion squarer changes about 1 % for 10 mV of drain voltage, and
its plain cascode let the drain move 12 mV as DET went from VDD to 0.6 V. The
testmode bench read 2.7 % at tt. Both the squarer and its replica now have
regulated cascodes, which brings the change under 0.5 % and the detector
error under 0.35 dB at every corner.

1.5 Short first-stage switches loaded the IF tanks
--------------------------------------------------

With L = 0.2 um switches the tank impedance fell from 984 ohm to 724 ohm
differential, because of the switches' low output resistance. The switches
are now L = 0.5 um, which also lowers their Vgs by about 60 mV.

1.6 Sharp LO1 edges put odd harmonics on the IF
-----------------------------------------------

The 2268 and 3132 MHz lines on X were -39 and -44 dBc, and LO2 folds them
onto the 1782 MHz lower sideband. A 1 kohm series resistor into each switch
gate softens the commutation and brings them to about -48 and -56 dBc, for
about 0.5 dB of gain.

1.7 Transconductors at gm/ID 8 left no headroom
-----------------------------------------------

With E at 0.5 V the transconductor and switch saturation voltages added up to
more than was available at ss_hot. The transconductors now run at gm/ID near
15 and the switches are 180 um wide, so both keep a positive margin at every
corner.

1.8 Supply ripple spur at -40 dBc
---------------------------------

In weak inversion the transconductor gm follows the gate common mode closely,
and the shared IB_VI node raised the corner that the ripple sees. A 25 pF
capacitor on IB_VI and a high-pass corner near 250 MHz bring the spur to
-46 dBc at the worst corner in the block testbench.

1.9 Slow LO2 gate bias left LO2 feedthrough
-------------------------------------------

A 23 ns time constant at the LO2 switch gates had not settled by the start of
the record and left -38 dBc at 1350 MHz. The gate network now settles within
5 ns, and the LO2 bias diode takes 60 uA so its node settles within 40 ns.

1.10 Negative resistance wired as drawn first added loss
--------------------------------------------------------

With its source on one tank node and its drain grounded, the PMOS added loss
instead of cancelling it, and the loaded Q fell from 3.6 to 2.3 at tt. The
device now has its source at VDD, its drain on F and its gate coupled to E,
which is the Colpitts form that works with both tank capacitors grounded.

1.11 Wide PMOS fingers changed model bin
----------------------------------------

PMOS fingers wider than 10 um fall in another model bin and carry about 45 %
less current at the same bias, so the first dse loads left E and F at 0.65 V.
Every PMOS finger is now 10 um or less.

1.12 Common-mode loop measured with LO2 stopped
-----------------------------------------------

An AC loop bench with LO2 held at 0 V starved the quads, so the loads fell to
0.5 mA and the loop gain at ss_hot was about 1 dB. The cmfb bench now takes
the loop gain from a transient with LO2 running, and half of the error
amplifier's current is returned to CMC for about 9 dB more loop gain.

1.13 Test-mode control run read a constant
------------------------------------------

The testmode bench's second run, with TSEL held low, read exactly 0 %. After
``reset`` ngspice had dropped the save list, so the run wrote each branch's
operating-point value at every time point. The deck now saves the branches
again after ``reset``, and the measurement refuses a branch that is constant.

1.14 Test-mode steps kicked the tail bias
-----------------------------------------

A step on IT_MIX or IT_DSE reached the shared bias node through the large
cascode's gate capacitance, moving the first-stage tails 0.8 % and the dse
loads 1.6 % for tens of ns. The first-stage copy's cascode gate is now fed
through a 100 kohm and 4 pF filter, and the dse copy has a regulated cascode.

1.15 Bias drift after the LO2 start
-----------------------------------

The transconductor bias node (25 pF) settles from the LO2 start with a time
constant near 37 ns, so a record that starts at 40 ns drifts 0.5 % and the
test-mode control run read 0.9 %. The testmode bench now starts its record at
200 ns, where the control run reads 0.013 % at tt.

1.16 Output power 4 dB short at ss_hot
--------------------------------------

The first whole chain gave -12.3 dBm at ss_hot against the -8 dBm row, 9 dB
below tt. The weak-inversion transconductors lose 2 dB at 105 C, and
cap_cmim's +10 % detunes both tanks. The IF coils went from 40 to 50 nH with
the tanks centred near 468 MHz at tt, the output tank was centred 2 % higher,
the degeneration went from 1.24 to 1.0 kohm, the buffer from 14 to 17 mA and
its coupling capacitor from 1.2 to 1.8 pF. ss_hot now gives -6.9 dBm and tt
+1.2 dBm, at 29.6 mW.

1.17 Supply spur at the limit
-----------------------------

The first whole chain gave -39.3 dBc at tt against -40 dBc. Runs with single
blocks on a clean supply showed two paths of similar size: ripple on the IF
coils reaching the weak-inversion transconductors in common mode, and the
ripple at the dse output node. A higher input high-pass corner (0.59 kohm)
gained 0.8 dB for 1.45 dB of gain and was not kept, and returning the output
tank capacitors to VDD gained 0.3 dB and was not kept either. After the gain
changes of the note above the spur read -40.7 dBc at tt but -39.3 dBc at
ss_hot. The four transconductor sources now share one 19 ohm resistor, which
degenerates only the common mode because the I and Q signal currents sum to
zero there, with matching resistors under the bias diode and the test copy.
The spur is now -42.7 dBc at ss_hot, for 0.5 dB of output power.

1.18 Degenerated bias diode slowed the bias settling
----------------------------------------------------

The resistor under the transconductor bias diode raised the impedance of the
25 pF bias node, and the test-mode control run read 0.11 % at tt, 200 ns after
the LO2 start. The node capacitor is now 12.5 pF, which brings the control run
to 0.04 % and costs 0.6 dB of supply spur at ss_hot.

1.19 Second quad drawn with the first quad's IF sides
-----------------------------------------------------

The first layout script gave every switch quad the pattern of cell II, but
cell QQ subtracts and has its IF sides crossed. LVS reported lo_q_p and
lo_q_n wired differently from the schematic. The script now swaps the IF
sides for cell QQ.

1.20 Neighbouring tracks of different cells coupled LO1 into the baseband
-------------------------------------------------------------------------

The first drawn core ran every track at a 1.2 um pitch with no shields,
which left about 11 fF between BBQ_N and drain_ii_p and between source nets
of different cells. The 2 x LO1 ripple on a switch pair's common source
reached a baseband gate of the other phase and was mixed back to LO1. The
450 MHz line on X rose from -116.5 dBc (schematic) to -35.5 dBc and the
chain's carrier from -66.1 to -36.1 dBc at tt. Complementary pairs now run
between grounded tracks, which brings the carrier to -61.8 dBc.

1.21 Wiring capacitance cost output at ss_hot
---------------------------------------------

With the 1.2 um pitch everywhere the wanted IF fell from 134.1 to 128.5 mV
and the chain's output at ss_hot to -7.84 dBm. Removing groups of extracted
capacitors from the deck showed that the LO, IF and drain nets shared the
loss. The LO and IF bands are now at a 2.4 um pitch and the drain and
baseband band at 1.8 um, with shorter IF tracks, which gives 130.1 mV.

1.22 Tails of five fingers could not be split in halves
-------------------------------------------------------

Each tail is drawn as two halves of a common-centroid row, which five
fingers do not allow. The tails are now six fingers of 10 um at the same
width and area.

1.23 The extracted core doubled the chain's run time
----------------------------------------------------

Magic writes every finger as a device of its own, so the core's 35 MOS
devices became 168, 18 of them dummies, and the chain took 214 to 290 s of
one thread against 150 s. The benches now simulate Magic's extraction with the
parallel fingers merged into one device each (``make extracted``), which
keeps every wiring capacitor, sums the junction areas and leaves out the
shorted dummies. A run on that netlist took 179 s under the same load, and
the chain of the final design takes 164 s at tt, still 14 s over the budget.

1.24 Output spread of 12.3 dB over the corners
----------------------------------------------

The output spanned -7.3 dBm at ss_hot to +5.0 dBm at ff_cold, so no single
screen level fitted the detector's 10 dB range. Stage by stage (stages
bench), the first stage gave 5.1 dB of that spread, the output tank 3.5 dB,
the buffer 2.8 dB and the transconductors 2.35 dB, while the input high-pass
took back 1.45 dB. More bias current was no lever at ss_hot: +25 % in the
first-stage tails gave +0.19 dB, +19 % in the transconductors +0.65 dB,
+11.5 % in the velocity-saturated buffer +0.15 dB and +19 % in the
negative-resistance device +0.58 dB. A temperature-proportional bias for
IB_VI and IB_DSE tracked process as much as temperature (58.6 to 76.3 uA
over the corners) and was dropped. Detuning the tank and lowering the Q
boost alone gave 8.4 dB at the rated level, but about 10 dB of spread at the
screen level, because ss_hot against ss_cold is a temperature effect that
the capacitor corner does not reach.

The output tank is now centred near 1.94 GHz at tt with a 7 nH coil, and an
rsil resistor across E and F sets most of its loss. The wcs capacitor corner
pulls the tank towards 1818 MHz and the bcs corner away from it, and rsil
rises about 45 % from -40 to 105 C, so the tank gives the most gain where the
earlier stages give the least. The buffer device went from 140 to 200 um at
the same current, because its gm follows width once velocity-saturated. On
the schematic the output is now -2.96 dBm at ss_hot and spans 4.96 dB, and
the screen runs at 0.112 Vpp, 13 dB below the rated level.

1.25 LO2 line at -24 dBc with mismatch
--------------------------------------

With mismatch the 1350 MHz line reached -24.4 dBc at ss_hot. The imbalance
bench, which runs the chain's netlist so that it gets the same mismatch
draws, gave a combined P/N imbalance of the transconductor pairs of 4.0 to
14.5 % over six samples, and the chain's LO2 line followed it as
20 log(imbalance in %) - 48 dB within 0.6 dB. At L = 0.13 um the kit's fixed
length mismatch alone moves the current 3.9 % per sigma, more than the
threshold term (about 1.3 %). The transconductors are now 0.2 um long, where
the length term is 1.2 %, and each has its own 100 ohm source resistor, so
the DC difference of a pair is degenerated too, while a 20 pF capacitor
across each pair's sources shorts the IF difference. The four resistors give
the common mode 25 ohm, against 19 ohm from the shared resistor before, so
the ripple rejection is kept. The worst of six samples is now -38.9 dBc at
ss_hot.

Three steps of that change failed first. The imbalance bench first used an
operating point, which read 2.9 mA where the chain's transient reads
3.8 mA, and now averages a transient with LO2 running. At 0.2 um and an
unchanged 4.0 mA the larger gates cost 0.66 dB of output at tt, so the
current went to 5.4 mA and the LO2 gate bias was raised to keep the
transconductors' headroom. With the 12.5 pF bias capacitor and the larger
diode resistor the test-mode control run read 0.101 % at ss_hot, because the
dse loads follow the slow bias settling. The capacitor is now 8 pF (0.061 %),
which costs 0.5 dB of supply spur at ss_hot (-43.5 dBc).

1.26 Detector error of 4.9 dB at a crossed corner
-------------------------------------------------

At ff, 1.08 V and 105 C, outside the locked corners, the detector read
4.9 dB off after its one-point calibration, and 1.23 dB at sf, 1.08 V and
105 C. The minimum-length PMOS devices of the test multiplexer, off at
VSG = 0, leaked 0.28 uA onto ATEST from the deselected copies and from DET's
steering device, against 0.1 to 0.4 uA of detector current at -18 dBm. The
transmission-gate PMOS devices are now 6 um by 0.3 um, smaller in gate area
than before, and DET's steering device is 0.5 um long, which leaves 24 nA of
leakage and 0.33 dB of error at that crossing. The crossing is kept as the
own row detector_hot.

Three sizings were first judged to raise the test-mode shift (1.08 % at
ff_cold with every facing PMOS at 0.5 um, 1.05 % at ss_cold at 6 um by
0.3 um, and 0.96 % and 1.09 % with the NMOS widened as well). Those runs
already carried the drawn core, and the CI run with the first test
multiplexer gave the same 1.09 %, so the shift came from the layout (note
1.27) and not from these sizes. With the layout mended both multiplexers
read 0.85 % at ff_cold.

1.27 IT_MIX track kicked the first-stage bias in the test mode
--------------------------------------------------------------

The first CI run on the drawn core read a test-mode shift of 1.09 % at
ff_cold, over its row, against 0.87 % with the schematic core. The shift
was in the first-stage copy while IT_MIX was selected, and the IF coil
currents moved 0.24 % with it. In the layout IT_MIX ran 62 um on Metal4
between copy_gate (5.1 fF to it) and IB_MIX (4.0 fF), so its step from VDD
to ATEST at every TSEL edge reached the tail bias and the copy's cascode
gate. IT_MIX now runs only as far as the copy's drain, one free track below
copy_gate, which leaves 1.8 fF to copy_gate and none to IB_MIX.

1.28 Model sideband read with one quad held
-------------------------------------------

With LO2 exactly 3 LO1 the fundamental path and the 7 LO1 - BB - LO2 and
3 LO2 - (5 LO1 + BB) paths all land on 1782 MHz, so the block runs move LO2
off its plan to set them apart. The first model read each quad in a run that
drove one baseband and held the other quad's LO2 at its mean, with LO2
27 MHz up. At tt on the nominal netlist it gave -53.1 dBc against the
chain's -56.4 dBc (``signoff sim signoff/upmix.toml model --corner tt``).
A held quad has all four switches half on, which ties E to F through the
switches and took 1 dB off the wanted line, and the harmonic paths were read
27 and 81 MHz away from 1782 MHz on the tank's slope. The paths were then
read with LO2 27 MHz up and 27 MHz down and the geometric mean taken. That
gave 0.59, 0.69 and 2.27 dB of error over seeds 1 to 3, so seed 3 still
missed the 2 dB of model_agreement.

1.29 Model's second stage read under a double-sideband IF
---------------------------------------------------------

The next model ran both quads and drove one baseband at a time, with LO2
27 MHz up and down. It missed by 1.4 to 5.3 dB over seeds 1 to 3. With one
baseband the IF on X and Y is double-sideband, and its envelope falls to
zero twice a baseband period. The transconductors run in weak inversion, so
their gain for the small 2268 and 3132 MHz lines depends on the large IF
that they carry at the same time, and the harmonic paths read 0.75 to 1 dB
high against a run with both basebands at the same LO2. The second stage is
now read only in runs with the standard baseband, and the cells are set
apart by a run with the Q baseband flipped, which also makes 432 MHz the
main IF and so reads the sideband's own path at the plan's LO2.

1.30 LO2 + LO1 +- 2 BB on the model's harmonic lines
----------------------------------------------------

With LO2 27 MHz off its plan, the harmonic paths came out 18 MHz from the
offset wanted line (1863 against 1845 MHz up, 1809 against 1791 MHz down).
Mismatch raises LO2 + LO1 +- 2 BB there, and seed 1 read both paths about
2 dB high, an error of 3.9 dB on its sideband. An offset of 45 MHz leaves
only products of the fourth and sixth order in the baseband on those lines.

1.31 Model's direct lines were LO2 products
-------------------------------------------

The model first added what the offset runs showed at 1782 and 1818 MHz as
lines that reach RF_OUT without LO2 (4 LO1 -+ BB). They were 2 LO2 - 2 IF
products of the offset LO2 instead, -36 dBc at 1818 MHz with LO2 27 MHz up
and -65 dBc at 1782 MHz with LO2 45 MHz down, and they moved the predicted
sideband by up to 2 dB. Only 4 LO1 at 1800 MHz, which reads the same in
every offset run, is now kept. Reading the same block runs of seeds 1 to 3
again with this change gave 1.03, 0.11 and 0.23 dB, and 0.13 dB on the
nominal netlist.

1.32 Layout builds at once broke each other in the kit's PCell library
-----------------------------------------------------------------------

The kit's PCell library writes each preprocessed PCell module to a fixed
file name in the temporary folder and deletes it after loading. Two layout
builds at once, such as the planted faults' builds or the two sign-off
configurations that CI runs side by side, then removed each other's files,
and a build stopped with ``FileNotFoundError`` or a missing PCell
attribute. The earlier CI passes were timing luck. Eight builds of the
committed script started together failed 10 times in 48. The layout script
now makes a temporary folder of its own before it imports the library, and
``make layout-concurrent`` starts eight builds at once in separate copies
and fails unless all of them succeed. It passed 8 of 8 in each of its runs
(section 1.5 of the README).

1.33 Band-select gates dropped 155 mV on a bias line
----------------------------------------------------

The first transmission gates of ``band`` dropped 155 mV on IB_CM at ss_cold,
and IB_BUF lost 0.74 % at ss_hot, because the buffer's diode holds that line
near 0.8 V and its cascode in ``bias`` is close to triode, so every millivolt
of drop costs about 0.05 % of its current. The gates were widened, and every
steered current is now within 0.23 % of the bias output with no switch at
ss_cold and ss_hot.

1.34 Idle tanks and buffers drew their test-copy current
--------------------------------------------------------

With the other band selected, the test-copy regulators of the idle tank and
buffer (the resistor and amplifier that drive each copy's cascode gate)
drew 30 to 54 uA from VDD, because their resistors were tied to VDD. The
tanks' resistors are now fed from their band's enable (EN_1818, EN_900)
instead of VDD, which adds no device to dse, so the 1818 MHz mismatch draws
stay as they were, and holds the idle cascode gate at VSS. The 1818 MHz
buffer's is fed the same way. In buffer_900 a series device turns the
regulator off with the buffer's own bias. A first fix of dse_900 with such
a series device left the idle cascode gate at a level set by leakage.

1.35 Quiet LO pins still forced small time steps
------------------------------------------------

The LO sources were PWL trapezoids, and each corner is a breakpoint after
which the simulator cuts its step to a tenth. Held at zero amplitude they
still kept the band-change bench near a 15 ps step, so 2 us took 13 minutes,
and in the chain half of all time points were these short steps (a 7 ps
mean against a 10 ps limit). The trapezoids are now behavioural sources of
time with the same waveform (equal to 2e-15 V), which the simulator steps at
its limit. The chain then has 11,132 time points in its record instead of
15,829.

1.36 One squarer gate for both outputs lost 3.3 dB
--------------------------------------------------

The first detector tapped RF_OUT_900 onto the same squarer gate as RF_OUT.
At either band the idle output is an AC ground, so the gate swing fell to
C / (2C + Cgate), 3.3 dB below the single-band detector. Larger taps would
have won it back but coupled RF_OUT to RF_OUT_900 at about -27 dB, below the
isolation rows. Each output now has its own squarer and replica. With both
pairs biased the standing offset doubled, and the locked range read 1.04 dB
at tt_hot, so each pair's gate bias now follows its band's enable.

1.37 Detector gate switches wired drain to gate
-----------------------------------------------

The first band-select gates of the detector's gate bias were netlisted with
the enable on the source pin, so the squarer's bias line floated and the
error read 1.7 dB at tt. The pin order is drain, gate, source, bulk.

1.38 Second harmonic of the 882 MHz output from the tank's gate signal
---------------------------------------------------------------------

The first buffer_900, a copy of the 1818 MHz buffer with its choke doubled,
left the 1764 MHz line at -29.7 dBc, which set function_900's margin. F9
itself carries about -33 dBc at 1764 MHz, and a choke of the 1818 MHz
choke's reactance keeps only 2 dB between 882 and 1764 MHz. A series trap at
1764 MHz (3 nH and 2.7 pF) that also supplies most of the 882 MHz tuning
gives 41.4 dB of margin at tt. A 5 nH trap coil first resonated with the
drain near 2646 MHz and raised that line to -39 dBc, so the coil is 3 nH.
A tank with its capacitors to VSS pushed its circulating current through
VDD and the idle buffer's choke onto RF_OUT, so every tank element returns
to VDD.

1.39 882 MHz tank centred at 1.13 GHz
-------------------------------------

The first dse_900 doubled the coil and the tank capacitors of dse, and sat
at 1127 MHz with LO quiet at tt, because about 0.8 pF per end of quad, load
and negative-resistance capacitance does not double. The buffer_900 gate
got 74 mV against 114 mV in the 1818 MHz band. The capacitors are now
3.8 pF, chosen from chain_900 runs at 3.5, 3.8 and 4.0 pF over the locked
and crossed corners. An LO-quiet AC sweep had put the least spread near
3.5 pF, but the chain there showed the wcs corners 1.2 to 2.7 dB above the
bcs ones, partly from rsil's Q corner, which centring cannot remove, so the
AC sweep is no guide to the output spread.

1.40 882 MHz output spread too wide for one screen level
--------------------------------------------------------

The 882 MHz output spans 8.96 dB over the locked and crossed corners
(3.56 dBm at ff_cold_wcs to -5.40 dBm at ss_hot at the rated baseband), and
moving the tank centre trades only about 0.5 dB of it. At the 1818 MHz
band's screen baseband ss_hot lands near -18.4 dBm, below the detector's
range. The 882 MHz band is screened 2 dB higher (0.141 Vpp), and the
detector's calibrated range was widened at its top end to -4 dBm, where the
squarer keeps its error under 0.5 dB at every corner.

1.41 Planted faults written against an earlier top
--------------------------------------------------

The two faults that patch ``ip/upmix.sp`` (LO2 Q pair crossed, and the
882 MHz modulator's LO2 Q left unswapped) were written before the enables
reached ``dse``, ``buffer`` and ``detector``. Their context lines no longer
matched, the patches did not apply, and a whole CI run ended in SIGNOFF FAIL
on the faults check alone while every row was met. Both patches were made
again from the final top. A fault patch must be remade whenever a line near
its hunk changes.

1.42 Output devices over the kit's 1.6 V bound
----------------------------------------------

Each buffer's drain sits at VDD less its choke's drop and swings above VDD,
and at 882 MHz the 3.75 pF coupling capacitor (48 ohm against the 50 ohm
load) made the drain swing 1.4 times the output. The swing is largest at ff,
1.32 V, -40 C with slow passives and the top LO level (0.8 Vpp per pin),
where the chain read 1.630 V drain to source on the 1818 MHz output device
and 1.790 V on the 882 MHz one, and the kit's check flagged both. A larger
coupling capacitor alone left the drain DC where it was (about 1.59 and
1.69 V), a larger choke alone took the 1818 MHz device only to 1.54 V, and
10 or 15 pF with an 8 nH choke took the 882 MHz one to 1.61 V. Retuning the
882 MHz trap gave 1.57 V but cost 2.4 dB of its rejection at 1764 MHz, and
a 12 nH choke (1.45 V) left the 882 MHz drain 0.28 V at its trough at
ss_cold. Both stages now have a larger coupling capacitor (7.8 pF at
1818 MHz, two 5 pF at 882 MHz) and a larger choke (8 and 11 nH), whose
series resistance drops 0.4 V of drain DC at the current that the fast
corners draw. The output devices then peak at 1.50 V at that crossing. The
882 MHz drain tank now resonates near 650 MHz and its second harmonic rose
2 to 5 dB (-32.2 dBc at worst), which still leaves the function margin
32 dB.

1.43 Idle quads over the kit's 1.6 V bound
------------------------------------------

The idle modulator's gate bias is pulled to VSS and its tank was held at
VDD, so at 0.8 Vpp LO per pin its gates swung 0.32 V below VSS and gate to
drain reached 1.637 V at ff, 1.32 V. A tank held one NMOS follower below VDD
kept the quads near 1.1 V, but a follower needs a sink larger than the idle
negative-resistance device's leakage (14 uA at ff, 105 C), or the level
drifts up to VDD, as two smaller sinks did. That costs 16 to 56 uA an idle
tank. The idle tank is now held at VSS by two small NMOS devices. Its quads
then conduct backwards a little at the LO peaks, which moved the selected
band's output by 0.05 dB or less at ff, 105 C and 0.8 Vpp, and they peak
at 1.05 V.

1.44 CI outran its time-outs on two cores
-----------------------------------------

``.ci/run`` started ``-j 8`` for the IP's configuration and a niced ``-j 4`` for
the core's, whatever the machine. Pinned to two cores, twelve simulations
shared them, a niced core run at ss_hot did not finish within its 30-minute
time-out, and the run ended in SIGNOFF FAIL after 111 minutes. The job count
is now taken from nproc and the configurations run one after the other.

1.45 882 MHz screen level above the detector's range at ff_cold
---------------------------------------------------------------

With the new 882 MHz output stage the screen baseband of 0.141 Vpp gave
-7.89 dBm at ff_cold, above the -8 dBm end of the locked range. The band is
now screened at 0.131 Vpp.

1.46 Chain figures read before the circuit settled
--------------------------------------------------

The chain benches read one record that started 40 ns after the start,
through a rectangular window. The transconductors' bias node (8 pF, about
40 ns), the LO2 gate bias and the common-mode loop settle for about 200 ns
after the LOs start, and the output's envelope settles with them by about
0.01 dB. A rectangular window leaks that envelope of the wanted line into
the lines one and two 18 MHz steps away, the carrier and the lower
sideband, so at tt the nominal lower sideband read 0.7 dB and the carrier
1.35 dB below their levels in a record 500 ns later (a 700 ns run of the
chain deck), and both moved by up to 1 dB with the record's start or the
step. The chain and screen benches now read their record through a Hann
window, which spreads each line only into the odd bins beside it, and start
the record 30 ns after the start. They then read the margin, output, lower
sideband and im3 within 0.03 dB of the settled record at tt and ss_hot at
1818 MHz and at tt at 882 MHz (README section 1.5).

1.47 CI over its time aims on a slower machine
----------------------------------------------

The CI run of commit a92045a passed but took 45.6 minutes on eight cores
and 19,188 s of user time, on a machine that then ran the chain deck in
128 s of one thread against 57.7 s on the machine of the earlier CI runs.
The test-mode benches took 17 % of that time with their step held near
17 ps by the truncation error. They now run with trtol 25, which moved
their figures by 0.012 % or less. The next CI run took 30.7 minutes and
12,731 s, still just over the 30-minute aim and the 12,000 s bar, while
every unchanged bench also ran 1.3 to 1.7 times faster than an hour
before, so the machine's own speed moved by more than the remaining miss.

The chain, screen and ripple benches of both bands and the 882 MHz
test-mode bench then moved from Gear at a 10 ps step to the trapezoidal
rule at 20 ps (40 ps for test mode), which took 39 % off the chain at tt
and moved every row of the 1818 MHz band by 0.1 dB or less. The CI run of
commit c9ed46b still took 36.2 minutes and 15,345 s, because the machine
ran the unchanged core configuration 1.65 times slower than during the
run of 87cc9b1. On this machine CI's time depends on its speed of the
hour, so the item stays open in the pending list with its runs. Two more
CI runs, of commits 71dc24e and e7ee7bf (the core bench trapezoidal too),
took 35.0 and 35.6 minutes at the same or a lower speed.

1.48 Detector standing current at ff, 1.32 V and 105 C
------------------------------------------------------

At ff, 1.32 V and 105 C, a crossing that no locked corner, detector_hot or
``make crossed`` had run, the detector read 2.49 dB low at -18 dBm at
1818 MHz and 3.01 dB at 882 MHz. With no signal the current sunk at ATEST
was -0.215 uA, against 0.4 uA of squarer current at -18 dBm there. Most of
it came from the replica's return mirror. Its cascode gate came from a 1 um
by 1 um diode in strong inversion, 0.87 V below VDD when hot, which left
the input cascode in triode on 0.135 V, and the 0.5 um mirror devices
followed the 23 mV between their drains by 0.53 % (0.14 uA). The squarer
and replica added 0.04 uA, because the replica's cascode drain at prep sat
0.26 V above DET and the regulated cascodes let dsq and drep differ by
2.2 mV. Both terms grow with the supply when hot.

Three designs were tried, each on the operating point of the detector bench
at 13 crossings and then on both detector benches. A cascode gate swept
from an ideal source in a copy left -0.16 uA at best while the mirror
stayed saturated, because the short mirror and the NMOS pairs still
followed their drains. A mirror of 40 um by 1 um with wide cascodes under
the old gate pushed both cascodes into triode (-0.35 uA), and with a weaker
gate diode it still read -0.14 uA, 40 % of it from the NMOS pairs. The
design now carries 10 um by 1 um mirror devices under 40 um by 1 um
cascodes whose gate, from a 2 um by 1 um diode, keeps both saturated from
ss_cold to ff at 1.32 V and 105 C, wide squarer and replica cascodes, and
regulation amplifiers of 16 um by 1 um on 90 um resistors, which hold dsq
and drep at 0.19 to 0.34 V instead of 0.34 to 0.46 V over the crossings, so
that the replica's stack fits under prep at ss_cold. No device was added,
so the mismatch draws of every later block are unchanged. With the new
cascodes the squarer's gate swing per volt rose 0.2 dB at 1818 MHz and
0.8 dB at 882 MHz at tt, so both taps were trimmed (5.9 um and 6.1 um
squares) to -6.31 and -6.35 dB. At ff, 1.32 V and 105 C the standing
current is now -0.061 uA, of which 0.021 uA is leakage of the test
multiplexer's deselected gates onto ATEST, and the error is 0.53 dB at
1818 MHz and 0.45 dB at 882 MHz. The crossing is kept as the own rows
detector_hot_high and detector_900_hot_high.
