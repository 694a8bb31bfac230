* ==============================================================================
*  cmfb.sp  --  common-mode loop of the dse tank nodes
* ==============================================================================

.subckt cmfb E F CMC IB_CM EN VDD VSS

* ------------------------------------------------------------------------------
*  Sense
* ------------------------------------------------------------------------------
XRSE   E        sense    VSS           rppd          w=1u    l=38u           ; 10 kohm, adds 0.5 % to the tank loss
XRSF   F        sense    VSS           rppd          w=1u    l=38u

* ------------------------------------------------------------------------------
*  Reference
* ------------------------------------------------------------------------------
* The reference is 0.4 of the way from a diode foot to VDD, and XCR ties it
* to VDD above 5 MHz. A fixed drop from VDD would put E and F near 0.99 V at
* ff_cold. EN is VDD when the band is selected and VSS when it is idle, so the
* idle divider draws nothing.
XR1    EN       reference VSS          rppd          w=0.5u  l=120u          ; 62 kohm
XR2    reference foot    VSS           rppd          w=0.5u  l=80u           ; 42 kohm
XMR    foot     foot     VSS    VSS    sg13_lv_nmos  w=0.5u  l=1u    ng=1    ; 6.5 uA at 13 uA/um, VGS near 0.5 V
XCR    reference VDD                   cap_cmim      w=26u   l=26u           ; 1 pF

* ------------------------------------------------------------------------------
*  Bias
* ------------------------------------------------------------------------------
XMB    IB_CM    IB_CM    VSS    VSS    sg13_lv_nmos  w=8u    l=1u    ng=1    ; 50 uA, gm/ID 10 at L 1 um from the gm/ID table
XMT    tail     IB_CM    VSS    VSS    sg13_lv_nmos  w=7u    l=1u    ng=1    ; 44 uA, 0.1 mA for the block with the reference

* ------------------------------------------------------------------------------
*  Error amplifier
* ------------------------------------------------------------------------------
* E and F high, XM1 takes more of the tail, CMC rises and the loads give
* less. XMP3 returns half of the XM1 current to CMC, so XMP2 runs at a
* quarter of the tail and the loop has about 9 dB more gain.
XM1    dummy    sense    tail   VSS    sg13_lv_nmos  w=8u    l=0.5u  ng=2    ; gm/ID 16 at 2.6 uA/um from the gm/ID table
XM2    CMC      reference tail  VSS    sg13_lv_nmos  w=8u    l=0.5u  ng=2
XMP1   dummy    dummy    VDD    VDD    sg13_lv_pmos  w=7.8u  l=0.2u  ng=1    ; 22 uA, same VSD as XMP2
XMP2   CMC      CMC      VDD    VDD    sg13_lv_pmos  w=3.9u  l=0.2u  ng=1    ; 1:92 to each load in dse, 11 uA at 1 mA per load
XMP3   CMC      dummy    VDD    VDD    sg13_lv_pmos  w=3.9u  l=0.2u  ng=1    ; half of XMP1

.ends cmfb
