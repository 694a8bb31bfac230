* ==============================================================================
*  upconverter.sp  --  four degenerated Gilbert cells with LO1 bias
* ==============================================================================

.subckt upconverter BBI_P BBI_N BBQ_P BBQ_N LO1I_P LO1I_N LO1Q_P LO1Q_N
+ IFI_P IFI_N IFQ_P IFQ_N IB_MIX IT_MIX VDD VSS

* ------------------------------------------------------------------------------
*  Bias
* ------------------------------------------------------------------------------
* The resistor lifts IB_MIX 0.15 V above the diode to bias the test-copy cascode.

XRCASC      IB_MIX       tail_bias  VSS          rppd          w=1u    l=11.3u  b=0       ; 3 kohm
XMREF       tail_bias    tail_bias  VSS          VSS  sg13_lv_nmos  w=12u   l=2u     ng=1   ; one fifth of a tail, 50 uA
XCBIAS      tail_bias    VSS                     cap_cmim      w=20u   l=20u

* test copy
XMCOPY      copy_source  tail_bias  VSS          VSS  sg13_lv_nmos  w=7.2u  l=2u     ng=1   ; 25 uA at 0.3 V drain
XMCOPYCAS   IT_MIX       copy_gate  copy_source  VSS  sg13_lv_nmos  w=40u   l=0.5u   ng=4   ; ID/W 0.6 uA/um at L 0.5 um from the gm/ID table, low Vgs
* A test-mode step on IT_MIX kicks the cascode gate through its overlap
* capacitance. The 100 ns filter keeps that charge off the tail bias, which
* otherwise moved the tails 0.8 %.
XRCOPYG     IB_MIX       copy_gate  VSS          rppd          w=0.5u  l=23.36u b=7       ; 100 kohm, folded in eight legs
XCCOPYG     copy_gate    VSS                     cap_cmim      w=52u   l=52u                ; 4 pF

* ------------------------------------------------------------------------------
*  LO1 coupling
* ------------------------------------------------------------------------------
* Each series resistor and its switch gates form a pole near 450 MHz. The
* softer commutation keeps the 5th and 7th LO1 harmonics out of X and Y,
* because LO2 folds them onto the 1782 MHz lower sideband.

XCLOI_P     couple_i_p   LO1I_P              cap_cmim      w=36.5u  l=36.5u              ; 2 pF
XCLOI_N     couple_i_n   LO1I_N              cap_cmim      w=36.5u  l=36.5u
XCLOQ_P     couple_q_p   LO1Q_P              cap_cmim      w=36.5u  l=36.5u
XCLOQ_N     couple_q_n   LO1Q_N              cap_cmim      w=36.5u  l=36.5u

XREDGEI_P   couple_i_p   lo_i_p     VSS      rppd          w=1u     l=3.87u  b=0         ; 1 kohm
XREDGEI_N   couple_i_n   lo_i_n     VSS      rppd          w=1u     l=3.87u  b=0
XREDGEQ_P   couple_q_p   lo_q_p     VSS      rppd          w=1u     l=3.87u  b=0
XREDGEQ_N   couple_q_n   lo_q_n     VSS      rppd          w=1u     l=3.87u  b=0

XRLOI_P     lo_i_p       VDD        VSS      rppd          w=0.5u   l=5.8u   b=0         ; 3 kohm, 8 ns with the coupling capacitor
XRLOI_N     lo_i_n       VDD        VSS      rppd          w=0.5u   l=5.8u   b=0
XRLOQ_P     lo_q_p       VDD        VSS      rppd          w=0.5u   l=5.8u   b=0
XRLOQ_N     lo_q_n       VDD        VSS      rppd          w=0.5u   l=5.8u   b=0

* ------------------------------------------------------------------------------
*  Cell II  (BBI x LO1I into X)
* ------------------------------------------------------------------------------

XMGM_II_P   drain_ii_p   BBI_P        source_ii_p  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4   ; gm/ID 8.4 at L 1 um, ID/W 8.3 uA/um from the gm/ID table
XMGM_II_N   drain_ii_n   BBI_N        source_ii_n  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4
XRDEG_II    source_ii_p  source_ii_n  VSS               rppd          w=3.2u l=12.1u b=0    ; 1.0 kohm, 39 um^2 for matching
XMTAIL_II_P source_ii_p  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6   ; 120 um^2 at gm/ID 7 for a low offset, drawn as two halves
XMTAIL_II_N source_ii_n  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6

XMSW_II_1   IFI_N        lo_i_p       drain_ii_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4   ; gm/ID 15 at L 0.5 um from the gm/ID table
XMSW_II_2   IFI_P        lo_i_n       drain_ii_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_II_3   IFI_P        lo_i_p       drain_ii_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_II_4   IFI_N        lo_i_n       drain_ii_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4

* ------------------------------------------------------------------------------
*  Cell QQ  (BBQ x LO1Q into X, inverted)
* ------------------------------------------------------------------------------

XMGM_QQ_P   drain_qq_p   BBQ_P        source_qq_p  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4
XMGM_QQ_N   drain_qq_n   BBQ_N        source_qq_n  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4
XRDEG_QQ    source_qq_p  source_qq_n  VSS               rppd          w=3.2u l=12.1u b=0
XMTAIL_QQ_P source_qq_p  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6
XMTAIL_QQ_N source_qq_n  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6

XMSW_QQ_1   IFI_P        lo_q_p       drain_qq_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_QQ_2   IFI_N        lo_q_n       drain_qq_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_QQ_3   IFI_N        lo_q_p       drain_qq_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_QQ_4   IFI_P        lo_q_n       drain_qq_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4

* ------------------------------------------------------------------------------
*  Cell IQ  (BBI x LO1Q into Y)
* ------------------------------------------------------------------------------

XMGM_IQ_P   drain_iq_p   BBI_P        source_iq_p  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4
XMGM_IQ_N   drain_iq_n   BBI_N        source_iq_n  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4
XRDEG_IQ    source_iq_p  source_iq_n  VSS               rppd          w=3.2u l=12.1u b=0
XMTAIL_IQ_P source_iq_p  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6
XMTAIL_IQ_N source_iq_n  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6

XMSW_IQ_1   IFQ_N        lo_q_p       drain_iq_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_IQ_2   IFQ_P        lo_q_n       drain_iq_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_IQ_3   IFQ_P        lo_q_p       drain_iq_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_IQ_4   IFQ_N        lo_q_n       drain_iq_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4

* ------------------------------------------------------------------------------
*  Cell QI  (BBQ x LO1I into Y)
* ------------------------------------------------------------------------------

XMGM_QI_P   drain_qi_p   BBQ_P        source_qi_p  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4
XMGM_QI_N   drain_qi_n   BBQ_N        source_qi_n  VSS  sg13_lv_nmos  w=30u  l=1u    ng=4
XRDEG_QI    source_qi_p  source_qi_n  VSS               rppd          w=3.2u l=12.1u b=0
XMTAIL_QI_P source_qi_p  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6
XMTAIL_QI_N source_qi_n  tail_bias    VSS          VSS  sg13_lv_nmos  w=60u  l=2u    ng=6

XMSW_QI_1   IFQ_N        lo_i_p       drain_qi_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_QI_2   IFQ_P        lo_i_n       drain_qi_p   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_QI_3   IFQ_P        lo_i_p       drain_qi_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4
XMSW_QI_4   IFQ_N        lo_i_n       drain_qi_n   VSS  sg13_lv_nmos  w=40u  l=0.5u  ng=4

.ends upconverter
