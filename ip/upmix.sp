* ==============================================================================
*  upmix.sp  --  potter-upmix top, blocks in signal order
* ==============================================================================

.subckt upmix BBI_P BBI_N BBQ_P BBQ_N LO1I_P LO1I_N LO1Q_P LO1Q_N
+ LO2I_P LO2I_N LO2Q_P LO2Q_N IREF RF_OUT TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 ATEST
+ BAND RF_OUT_900 VDD VSS

* ------------------------------------------------------------------------------
*  Bias
* ------------------------------------------------------------------------------
Xbias         IREF IB_MIX IB_VI IB_DSE_S IB_CM_S IB_BUF_S IB_DET VDD VSS bias

* ------------------------------------------------------------------------------
*  First stage
* ------------------------------------------------------------------------------
Xupconverter  BBI_P BBI_N BBQ_P BBQ_N LO1I_P LO1I_N LO1Q_P LO1Q_N
+             IFI_P IFI_N IFQ_P IFQ_N IB_MIX IT_MIX VDD VSS upconverter
Xif_load      IFI_P IFI_N IFQ_P IFQ_N VDD VSS if_load

* ------------------------------------------------------------------------------
*  Second stage
* ------------------------------------------------------------------------------
Xvi_converter IFI_P IFI_N IFQ_P IFQ_N SI_P SI_N SQ_P SQ_N IB_VI IT_VI VDD VSS vi_converter
Xssb_mixer    SI_P SI_N SQ_P SQ_N LO2I_P LO2I_N LO2Q_P LO2Q_N E F EN_1818 VDD VSS ssb_mixer
Xdse          E F CMC BUF_IN IB_DSE IT_DSE EN_1818 VDD VSS dse
Xcmfb         E F CMC IB_CM EN_1818 VDD VSS cmfb

* ------------------------------------------------------------------------------
*  Output and test
* ------------------------------------------------------------------------------
Xbuffer       BUF_IN RF_OUT IB_BUF IT_BUF EN_1818 VDD VSS buffer
Xdetector     RF_OUT RF_OUT_900 DET IB_DET EN_1818 EN_900 VDD VSS detector
Xtest_mux     DET IT_MIX IT_VI IT_DSE IT_BUF TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 ATEST VDD VSS test_mux

* ------------------------------------------------------------------------------
*  882 MHz band
* ------------------------------------------------------------------------------
* The second modulator has LO2Q_P and LO2Q_N swapped, so it forms
* X LO2I + Y LO2Q and selects LO2 - IF. Its quads share the transconductors'
* drains, and only the modulator whose EN is high conducts.
Xssb_mixer_900 SI_P SI_N SQ_P SQ_N LO2I_P LO2I_N LO2Q_N LO2Q_P E9 F9 EN_900 VDD VSS ssb_mixer
Xdse_900      E9 F9 CMC9 BUF9_IN IB_DSE9 IT_DSE EN_900 VDD VSS dse_900
Xcmfb_900     E9 F9 CMC9 IB_CM9 EN_900 VDD VSS cmfb
Xbuffer_900   BUF9_IN RF_OUT_900 IB_BUF9 IT_BUF VDD VSS buffer_900

* ------------------------------------------------------------------------------
*  Band select
* ------------------------------------------------------------------------------
Xband         BAND IB_DSE_S IB_CM_S IB_BUF_S IB_DSE IB_CM IB_BUF IB_DSE9 IB_CM9 IB_BUF9
+             E F CMC E9 F9 CMC9 EN_1818 EN_900 VDD VSS band

* ------------------------------------------------------------------------------
*  Estimated wire loads
* ------------------------------------------------------------------------------
Cwire_ifip    IFI_P   VSS  15f
Cwire_ifin    IFI_N   VSS  15f
Cwire_ifqp    IFQ_P   VSS  15f
Cwire_ifqn    IFQ_N   VSS  15f
Cwire_sip     SI_P    VSS  10f
Cwire_sin     SI_N    VSS  10f
Cwire_sqp     SQ_P    VSS  10f
Cwire_sqn     SQ_N    VSS  10f
Cwire_e       E       VSS  10f
Cwire_f       F       VSS  10f
Cwire_bufin   BUF_IN  VSS  10f
Cwire_rfout   RF_OUT  VSS  30f
Cwire_det     DET     VSS  20f
Cwire_itmix   IT_MIX  VSS  20f
Cwire_itvi    IT_VI   VSS  20f
Cwire_itdse   IT_DSE  VSS  20f
Cwire_itbuf   IT_BUF  VSS  20f
Cwire_e9      E9      VSS  10f
Cwire_f9      F9      VSS  10f
Cwire_buf9in  BUF9_IN VSS  10f
Cwire_rfout9  RF_OUT_900 VSS 30f

.ends upmix
