* ==============================================================================
*  buffer.sp  --  common-source 50 ohm output stage
* ==============================================================================
* IN is AC-coupled from the output node of dse; its DC is set here.

.subckt buffer IN RF_OUT IB_BUF IT_BUF EN VDD VSS

* ------------------------------------------------------------------------------
*  Gate bias
* ------------------------------------------------------------------------------
XMD    IB_BUF IB_BUF VSS    VSS   sg13_lv_nmos w=0.77u l=0.13u ng=1   ; 50 uA into a 1:260 copy of XM1
XRB    IB_BUF IN         VSS          rppd         w=1u    l=19u           ; 5 kohm, well above the source impedance at F

* ------------------------------------------------------------------------------
*  Output stage
* ------------------------------------------------------------------------------
* The drain idles at VDD less the choke's drop and swings above VDD, and it
* peaks highest at ff, 1.32 V, -40 C with slow passives and the top LO level.
* The choke is sized for its drop and XCO for a drain swing close to the
* output's, which keep every terminal pair of XM1 under 1.55 V there.
XM1    drain  IN     VSS    VSS   sg13_lv_nmos w=200u  l=0.13u ng=50  ; 17 mA at tt, gm/ID 6 at 85 uA/um, wide because gm follows W here
XLC    VDD    drain  VSS          coil         l=8n    f0=1818e6      ; choke, 23 ohm and 0.39 V drop at 17 mA
XCT    drain  VSS                 cap_cmim     w=15.2u l=15.2u        ; 0.35 pF, zero drain phase at 1818 MHz at tt
XCO    drain  RF_OUT              cap_cmim     w=72u   l=72u          ; 7.8 pF, 11 ohm at 1818 MHz, under the 8 pF cmim limit
Cwire_out drain VSS 20f                                               ; est. wire

* ------------------------------------------------------------------------------
*  Test copy
* ------------------------------------------------------------------------------
* XMA drives the cascode gate from the copy drain (regulated cascode), because
* a plain cascode on the short copy moved it more than 1 % as IT_BUF swings.
* XRC is fed from EN, VDD while the band is selected, so the idle stage
* draws nothing.

XMT1   tail   IB_BUF VSS    VSS   sg13_lv_nmos w=0.25u l=0.13u ng=1   ; 20 uA copy of the bias
XMT2   IT_BUF vcas   tail   VSS   sg13_lv_nmos w=4u    l=1u    ng=1   ; L 1 um for output resistance
XMA    vcas   tail   VSS    VSS   sg13_lv_nmos w=4u    l=0.5u  ng=1   ; holds tail near 0.38 V
XRC    EN     vcas   VSS          rppd         w=0.5u  l=30u          ; about 20 uA into XMA

.ends buffer
