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
* is kept at 8 pF because the degenerated diode is slow. With 25 pF the bias
* still drifted 0.1 % 200 ns after the LO2 start, and with 12.5 pF it did so
* again once the diode's resistor grew to 2.6 kohm.

XMB     IB_VI  IB_VI  diode_source VSS sg13_lv_nmos w=6.0u l=0.2u ng=1 ; 1:29 to a transconductor, trimmed for 5.4 mA at tt
XRBS    diode_source VSS VSS     rppd          w=1u     l=10u    b=0    ; 2.6 kohm, the same drop as XRSIP at 50 uA
XCB     IB_VI  VSS                  cap_cmim      w=73u    l=73u           ; 8 pF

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
*
* The P/N current balance sets the LO2 line, because each quad chops the DC
* difference of its pair. At L = 0.13 um the kit's length mismatch alone moves
* the current about 4 % (one sigma), so L is 0.2 um, where it moves 1.2 %.

XMIP    SI_P   GIP    SIP    VSS    sg13_lv_nmos  w=174u   l=0.2u   ng=24  ; gm/ID 14 at 7.8 uA/um and L 0.2 um from the gm/ID table
XMIN    SI_N   GIN    SIN    VSS    sg13_lv_nmos  w=174u   l=0.2u   ng=24
XMQP    SQ_P   GQP    SQP    VSS    sg13_lv_nmos  w=174u   l=0.2u   ng=24
XMQN    SQ_N   GQN    SQN    VSS    sg13_lv_nmos  w=174u   l=0.2u   ng=24

* Each source has its own resistor, so the DC difference of a pair is
* degenerated too, while a capacitor across the pair shorts the IF difference.
* In parallel the four resistors give the common mode 25 ohm, more than the
* shared 19 ohm resistor they replace, so the ripple rejection is kept.
XRSIP   SIP    VSS    VSS           rppd          w=19.5u  l=7.3u   b=0    ; 100 ohm, 0.14 V at 1.36 mA
XRSIN   SIN    VSS    VSS           rppd          w=19.5u  l=7.3u   b=0
XRSQP   SQP    VSS    VSS           rppd          w=19.5u  l=7.3u   b=0
XRSQN   SQN    VSS    VSS           rppd          w=19.5u  l=7.3u   b=0
XCSI    SIP    SIN                  cap_cmim      w=115u   l=115u          ; 20 pF, 17 ohm at 468 MHz
XCSQ    SQP    SQN                  cap_cmim      w=115u   l=115u

* ------------------------------------------------------------------------------
*  Test copy
* ------------------------------------------------------------------------------
* The short copy device has a low output resistance, so its cascode gate is
* driven from the copy drain by XMA (regulated cascode). The copy then moves
* less than 1 % as IT_VI goes from 0.6 V to VDD.

XMT     TC     IB_VI  copy_source VSS  sg13_lv_nmos  w=4.35u  l=0.2u   ng=1   ; 1:40 copy of a transconductor, about 34 uA
XRTS    copy_source VSS VSS         rppd          w=0.5u   l=7.8u   b=0    ; 4 kohm, the same drop at 34 uA
XMTC    IT_VI  VC     TC     VSS    sg13_lv_nmos  w=4u     l=1u     ng=1   ; L 1 um for output resistance
XMA     VC     TC     VSS    VSS    sg13_lv_nmos  w=4u     l=0.5u   ng=1   ; holds TC near 0.38 V
XRC     VDD    VC     VSS           rppd          w=0.5u   l=30u    b=0    ; about 23 uA into XMA

.ends vi_converter
