* ==============================================================================
*  band.sp  --  band decode, bias steering and idle-band holds
* ==============================================================================
* BAND is static and changes only between bursts. EN_1818 and EN_900 are
* complementary levels at VDD or VSS. They also supply the LO2 gate bias of
* each ssb_mixer and the reference divider of each cmfb, 33 to 71 uA a line
* over the corners, so the output inverters are wide.
*
* Instantiated after every other block, because mismatch is drawn per device
* in instance order and the 1818 MHz samples must keep their draws.

.subckt band BAND IB_DSE_S IB_CM_S IB_BUF_S IB_DSE IB_CM IB_BUF IB_DSE9 IB_CM9 IB_BUF9
+ E F CMC E9 F9 CMC9 EN_1818 EN_900 VDD VSS

* ------------------------------------------------------------------------------
*  Decode
* ------------------------------------------------------------------------------
XMD1N   band_b   BAND     VSS      VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMD1P   band_b   BAND     VDD      VDD   sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMD2N   band_s   band_b   VSS      VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMD2P   band_s   band_b   VDD      VDD   sg13_lv_pmos  w=4u    l=0.13u  ng=1

* EN_1818 high with BAND low
XME1N   EN_1818  band_s   VSS      VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1
XME1P   EN_1818  band_s   VDD      VDD   sg13_lv_pmos  w=40u   l=0.13u  ng=4    ; under 3 mV droop at every locked corner

* EN_900 high with BAND high
XME9N   EN_900   band_b   VSS      VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1
XME9P   EN_900   band_b   VDD      VDD   sg13_lv_pmos  w=40u   l=0.13u  ng=4

* ------------------------------------------------------------------------------
*  Bias steering
* ------------------------------------------------------------------------------
* Each bias current passes one transmission gate on its way to the selected
* band. The lines sit at different levels (IB_CM near 0.4 V, IB_DSE near
* 0.55 V, IB_BUF near 0.8 V), so each gate is sized on the half that still
* conducts there. At ss_cold neither half has much overdrive at 0.6 V, and
* IB_DSE keeps about 40 mV across its gate. Each steered current stays
* within 0.25 % of the bias output with no switch at every locked corner.
*
* The IB_BUF cascode in bias is close to triode, because the buffer's
* diode holds IB_BUF high, and loses about 0.05 % of its current a mV
* of drop. Its gate is therefore mostly PMOS and kept under 5 mV.

* dse bias
XSD1N   IB_DSE_S EN_1818  IB_DSE   VSS   sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSD1P   IB_DSE_S EN_900   IB_DSE   VDD   sg13_lv_pmos  w=40u   l=0.13u  ng=4    ; 10 um fingers, the PMOS bin limit
XSD9N   IB_DSE_S EN_900   IB_DSE9  VSS   sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSD9P   IB_DSE_S EN_1818  IB_DSE9  VDD   sg13_lv_pmos  w=40u   l=0.13u  ng=4

* cmfb bias, the NMOS carries nearly all of it
XSC1N   IB_CM_S  EN_1818  IB_CM    VSS   sg13_lv_nmos  w=40u   l=0.13u  ng=8    ; 26 mV at ss_cold, 155 mV at 10 um
XSC1P   IB_CM_S  EN_900   IB_CM    VDD   sg13_lv_pmos  w=20u   l=0.13u  ng=2
XSC9N   IB_CM_S  EN_900   IB_CM9   VSS   sg13_lv_nmos  w=40u   l=0.13u  ng=8
XSC9P   IB_CM_S  EN_1818  IB_CM9   VDD   sg13_lv_pmos  w=20u   l=0.13u  ng=2

* buffer bias, the PMOS carries nearly all of it
XSB1N   IB_BUF_S EN_1818  IB_BUF   VSS   sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSB1P   IB_BUF_S EN_900   IB_BUF   VDD   sg13_lv_pmos  w=80u   l=0.13u  ng=8    ; 3 to 4 mV at ss_cold and ss_hot
XSB9N   IB_BUF_S EN_900   IB_BUF9  VSS   sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSB9P   IB_BUF_S EN_1818  IB_BUF9  VDD   sg13_lv_pmos  w=80u   l=0.13u  ng=8

* ------------------------------------------------------------------------------
*  Idle bias lines held at VSS
* ------------------------------------------------------------------------------
XPD1    IB_DSE   EN_900   VSS      VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPC1    IB_CM    EN_900   VSS      VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPB1    IB_BUF   EN_900   VSS      VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPD9    IB_DSE9  EN_1818  VSS      VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPC9    IB_CM9   EN_1818  VSS      VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPB9    IB_BUF9  EN_1818  VSS      VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
*  Idle tank held at VSS, idle loop at VDD
* ------------------------------------------------------------------------------
* The idle quads' gate bias is at VSS, and at 0.8 Vpp LO their gates swing
* about 0.32 V below it. A tank held at VDD put 1.64 V gate to drain at 1.32 V,
* over the kit's 1.6 V bound. Held at VSS, the idle quads see their drains
* below their sources and conduct backwards a little at the LO peaks when
* hot and fast, which moved the selected band's output by 0.05 dB at most.
* CMC at VDD keeps the idle tank's PMOS loads off.
XHE1    E        EN_900   VSS      VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XHF1    F        EN_900   VSS      VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XHC1    CMC      EN_1818  VDD      VDD   sg13_lv_pmos  w=2u    l=0.13u  ng=1
XHE9    E9       EN_1818  VSS      VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XHF9    F9       EN_1818  VSS      VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XHC9    CMC9     EN_900   VDD      VDD   sg13_lv_pmos  w=2u    l=0.13u  ng=1

.ends band
