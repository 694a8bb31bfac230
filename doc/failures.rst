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
