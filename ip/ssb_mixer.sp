* ==============================================================================
*  ssb_mixer.sp  --  two LO2 switching quads summed onto E and F
* ==============================================================================

.subckt ssb_mixer SI_P SI_N SQ_P SQ_N LO2I_P LO2I_N LO2Q_P LO2Q_N E F EN VDD VSS

* ------------------------------------------------------------------------------
*  LO2 gate bias
* ------------------------------------------------------------------------------
* The replica diode runs at about ten times the transconductor current density,
* so the quads' common sources sit high enough above the degenerated
* transconductors. This splits the headroom at the baseband peak between the
* switches and the transconductors, and both keep a positive margin at ss_cold
* and ss_hot. The diode takes about 60 uA so that the node, loaded by the four
* coupling capacitors, settles before the record starts.
*
* EN feeds the replica from VDD when the band is selected. Low, it takes the
* gates to VSS, so the idle quads never conduct and the transconductors' whole
* current flows through the selected modulator with no switch in its path.

XRL     EN     BL     VSS           rppd          w=0.5u   l=20u    b=0    ; about 60 uA
XML     BL     BL     VSS    VSS    sg13_lv_nmos  w=0.8u   l=0.13u  ng=1   ; about 70 uA/um against 7.3 uA/um in the transconductors
XCL     BL     VSS                  cap_cmim      w=37u    l=37u           ; 2 pF

* ------------------------------------------------------------------------------
*  LO2 coupling
* ------------------------------------------------------------------------------
* The gate time constant is under 5 ns, so the gate bias also settles within
* 40 ns of the LO2 start.

* coupling
XCIP    LO2I_P GIP                  cap_cmim      w=30u    l=30u           ; 1.35 pF against about 0.5 pF of gates
XCIN    LO2I_N GIN                  cap_cmim      w=30u    l=30u
XCQP    LO2Q_P GQP                  cap_cmim      w=30u    l=30u
XCQN    LO2Q_N GQN                  cap_cmim      w=30u    l=30u

* gate bias
XRIP    GIP    BL     VSS           rppd          w=0.5u   l=5u     b=0    ; 2.7 kohm
XRIN    GIN    BL     VSS           rppd          w=0.5u   l=5u     b=0
XRQP    GQP    BL     VSS           rppd          w=0.5u   l=5u     b=0
XRQN    GQN    BL     VSS           rppd          w=0.5u   l=5u     b=0

* ------------------------------------------------------------------------------
*  Quad I
* ------------------------------------------------------------------------------

XM1     E      GIP    SI_P   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36  ; gm/ID 15 at 1 mA from the gm/ID table, for a low VDSAT
XM2     F      GIN    SI_P   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36
XM3     F      GIP    SI_N   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36
XM4     E      GIN    SI_N   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36

* ------------------------------------------------------------------------------
*  Quad Q
* ------------------------------------------------------------------------------
* Drains are crossed against quad I, which subtracts Y times LO2Q.

XM5     F      GQP    SQ_P   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36
XM6     E      GQN    SQ_P   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36
XM7     E      GQP    SQ_N   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36
XM8     F      GQN    SQ_N   VSS    sg13_lv_nmos  w=180u   l=0.13u  ng=36

.ends ssb_mixer
