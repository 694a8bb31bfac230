* ==============================================================================
*  vi_converter.sp  --  grounded-source IF transconductors, AC-coupled
* ==============================================================================

.subckt vi_converter IFI_P IFI_N IFQ_P IFQ_N SI_P SI_N SQ_P SQ_N IB_VI IT_VI VDD VSS

* ------------------------------------------------------------------------------
*  Bias
* ------------------------------------------------------------------------------
* Supply ripple reaches all four gates in common mode through the IF coils and
* returns through this node, so the node is held down with a large capacitor.
* Any impedance left here lowers the high-pass corner that the ripple sees. It
* is kept at 12.5 pF because the degenerated diode is slower, and with 25 pF
* the bias still drifted 0.1 % 200 ns after the LO2 start.

XMB     IB_VI  IB_VI  diode_source VSS sg13_lv_nmos w=6.15u l=0.13u ng=1 ; 1:24.4 to a transconductor, trimmed for 4.0 mA at tt
XRBS    diode_source VSS VSS     rppd          w=1u     l=6.2u   b=0    ; 1.6 kohm, the same drop as XRCS at 50 uA
XCB     IB_VI  VSS                  cap_cmim      w=91u    l=91u           ; 12.5 pF

* ------------------------------------------------------------------------------
*  Input high-pass
* ------------------------------------------------------------------------------
* The corner sits near 250 MHz rather than 150 MHz, because in weak inversion
* the gm follows the gate common mode more closely. It costs about 1.1 dB of
* IF at the gates.

* coupling
XCIP    IFI_P  GIP                  cap_cmim      w=18.3u  l=18.3u         ; 0.5 pF
XCIN    IFI_N  GIN                  cap_cmim      w=18.3u  l=18.3u
XCQP    IFQ_P  GQP                  cap_cmim      w=18.3u  l=18.3u
XCQN    IFQ_N  GQN                  cap_cmim      w=18.3u  l=18.3u

* gate bias
XRIP    GIP    IB_VI  VSS           rppd          w=2u     l=7u     b=0    ; 0.94 kohm
XRIN    GIN    IB_VI  VSS           rppd          w=2u     l=7u     b=0
XRQP    GQP    IB_VI  VSS           rppd          w=2u     l=7u     b=0
XRQN    GQN    IB_VI  VSS           rppd          w=2u     l=7u     b=0

* ------------------------------------------------------------------------------
*  Transconductors
* ------------------------------------------------------------------------------
* The devices run in weak inversion, at gm/ID near 15 rather than 8, so that
* VDSAT is about 0.15 V. Only then do the transconductors and the switches
* above them both stay in saturation with E or F at 0.5 V over the corners.

XMIP    SI_P   GIP    common_source VSS    sg13_lv_nmos  w=150u   l=0.13u  ng=24  ; gm/ID 15 at 6.7 uA/um and L 0.13 um from the gm/ID table
XMIN    SI_N   GIN    common_source VSS    sg13_lv_nmos  w=150u   l=0.13u  ng=24
XMQP    SQ_P   GQP    common_source VSS    sg13_lv_nmos  w=150u   l=0.13u  ng=24
XMQN    SQ_N   GQN    common_source VSS    sg13_lv_nmos  w=150u   l=0.13u  ng=24

* The four sources share one resistor. The I and Q signal currents sum to
* zero there, so only common mode is degenerated, and supply ripple that
* reaches the gates through the IF coils moves the gm about 3 dB less.
XRCS    common_source VSS VSS       rppd          w=100u   l=7.3u   b=0    ; 19 ohm, 78 mV at 4 mA

* ------------------------------------------------------------------------------
*  Test copy
* ------------------------------------------------------------------------------
* The short copy device has a low output resistance, so its cascode gate is
* driven from the copy drain by XMA (regulated cascode). The copy then moves
* less than 1 % as IT_VI goes from 0.6 V to VDD.

XMT     TC     IB_VI  copy_source VSS  sg13_lv_nmos  w=3.75u  l=0.13u  ng=1   ; 1:40 copy of a transconductor, about 23 uA
XRTS    copy_source VSS VSS         rppd          w=0.5u   l=6.4u   b=0    ; 3.3 kohm, the same drop at 23 uA
XMTC    IT_VI  VC     TC     VSS    sg13_lv_nmos  w=4u     l=1u     ng=1   ; L 1 um for output resistance
XMA     VC     TC     VSS    VSS    sg13_lv_nmos  w=4u     l=0.5u   ng=1   ; holds TC near 0.38 V
XRC     VDD    VC     VSS           rppd          w=0.5u   l=30u    b=0    ; about 23 uA into XMA

.ends vi_converter
