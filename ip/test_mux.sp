* ==============================================================================
*  test_mux.sp  --  transmission gates onto the analog test bus
* ==============================================================================
* A selected source goes to ATEST. A deselected one is steered to VDD, so its
* current never stops and its block keeps the same bias in either state.
*
* The PMOS devices that face ATEST or DET are longer than minimum. At
* 0.13 um an off PMOS at VSG = 0 leaked 0.28 uA onto ATEST at ff, 1.08 V and
* 105 C, most of the detector's current at -18 dBm.

.subckt test_mux DET IT_MIX IT_VI IT_DSE IT_BUF TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 ATEST VDD VSS

* ------------------------------------------------------------------------------
*  DET, selected by TSEL0
* ------------------------------------------------------------------------------
XMI0N   selb0  TSEL0  VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMI0P   selb0  TSEL0  VDD    VDD   sg13_lv_pmos w=2u   l=0.13u ng=1
XMA0N   DET     TSEL0  ATEST  VSS   sg13_lv_nmos w=10u  l=0.13u ng=2   ; on, 0.6 V both sides at 1.08 V, so wide
XMA0P   DET     selb0  ATEST  VDD   sg13_lv_pmos w=6u   l=0.3u  ng=2
XMV0N   DET     selb0  VDD    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1
XMV0P   DET     TSEL0  VDD    VDD   sg13_lv_pmos w=10u  l=0.5u  ng=2   ; carries the copy to VDD when deselected

* ------------------------------------------------------------------------------
*  IT_MIX, selected by TSEL1
* ------------------------------------------------------------------------------
XMI1N   selb1  TSEL1  VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMI1P   selb1  TSEL1  VDD    VDD   sg13_lv_pmos w=2u   l=0.13u ng=1
XMA1N   IT_MIX  TSEL1  ATEST  VSS   sg13_lv_nmos w=10u  l=0.13u ng=2   ; on, 0.6 V both sides at 1.08 V, so wide
XMA1P   IT_MIX  selb1  ATEST  VDD   sg13_lv_pmos w=6u   l=0.3u  ng=2
XMV1N   IT_MIX  selb1  VDD    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1
XMV1P   IT_MIX  TSEL1  VDD    VDD   sg13_lv_pmos w=10u  l=0.13u ng=2   ; carries the copy to VDD when deselected

* ------------------------------------------------------------------------------
*  IT_VI, selected by TSEL2
* ------------------------------------------------------------------------------
XMI2N   selb2  TSEL2  VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMI2P   selb2  TSEL2  VDD    VDD   sg13_lv_pmos w=2u   l=0.13u ng=1
XMA2N   IT_VI   TSEL2  ATEST  VSS   sg13_lv_nmos w=10u  l=0.13u ng=2   ; on, 0.6 V both sides at 1.08 V, so wide
XMA2P   IT_VI   selb2  ATEST  VDD   sg13_lv_pmos w=6u   l=0.3u  ng=2
XMV2N   IT_VI   selb2  VDD    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1
XMV2P   IT_VI   TSEL2  VDD    VDD   sg13_lv_pmos w=10u  l=0.13u ng=2   ; carries the copy to VDD when deselected

* ------------------------------------------------------------------------------
*  IT_DSE, selected by TSEL3
* ------------------------------------------------------------------------------
XMI3N   selb3  TSEL3  VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMI3P   selb3  TSEL3  VDD    VDD   sg13_lv_pmos w=2u   l=0.13u ng=1
XMA3N   IT_DSE  TSEL3  ATEST  VSS   sg13_lv_nmos w=10u  l=0.13u ng=2   ; on, 0.6 V both sides at 1.08 V, so wide
XMA3P   IT_DSE  selb3  ATEST  VDD   sg13_lv_pmos w=6u   l=0.3u  ng=2
XMV3N   IT_DSE  selb3  VDD    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1
XMV3P   IT_DSE  TSEL3  VDD    VDD   sg13_lv_pmos w=10u  l=0.13u ng=2   ; carries the copy to VDD when deselected

* ------------------------------------------------------------------------------
*  IT_BUF, selected by TSEL4
* ------------------------------------------------------------------------------
XMI4N   selb4  TSEL4  VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMI4P   selb4  TSEL4  VDD    VDD   sg13_lv_pmos w=2u   l=0.13u ng=1
XMA4N   IT_BUF  TSEL4  ATEST  VSS   sg13_lv_nmos w=10u  l=0.13u ng=2   ; on, 0.6 V both sides at 1.08 V, so wide
XMA4P   IT_BUF  selb4  ATEST  VDD   sg13_lv_pmos w=6u   l=0.3u  ng=2
XMV4N   IT_BUF  selb4  VDD    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1
XMV4P   IT_BUF  TSEL4  VDD    VDD   sg13_lv_pmos w=10u  l=0.13u ng=2   ; carries the copy to VDD when deselected

Cwire_bus ATEST VSS 50f                                                 ; est. wire, bus across the die

.ends test_mux
