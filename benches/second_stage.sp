second_stage -- second stage driven by a clean quadrature IF
* ==============================================================================
*  second_stage.sp  --  lines made in the transconductors, quads and dse
* ==============================================================================
* The IF pins are driven through 10 ohm with a pure 468 MHz tone of the
* chain's level at ff_cold, Q lagging I, so every other line at E - F is made
* in the second stage or its loads.

.param if_amplitude = 0.088

* ------------------------------------------------------------------------------
*  Supply and bias
* ------------------------------------------------------------------------------
Vsupply    VDD_BENCH 0        {vdd}
Rvdd       VDD_BENCH VDD      0.1
Rvss       VSS       0        0.1
Ibias_vi   VDD       IB_VI    50u
Ibias_dse  VDD       IB_DSE   50u
Ibias_cm   VDD       IB_CM    50u

* ------------------------------------------------------------------------------
*  IF, Q lagging I
* ------------------------------------------------------------------------------
Vifip      ifip_s    0        sin({vdd} {if_amplitude}  468e6 0 0 0)
Vifin      ifin_s    0        sin({vdd} {-if_amplitude} 468e6 0 0 0)
Vifqp      ifqp_s    0        sin({vdd} {if_amplitude}  468e6 0 0 -90)
Vifqn      ifqn_s    0        sin({vdd} {-if_amplitude} 468e6 0 0 -90)
Rifip      ifip_s    IFI_P    10
Rifin      ifin_s    IFI_N    10
Rifqp      ifqp_s    IFQ_P    10
Rifqn      ifqn_s    IFQ_N    10

* ------------------------------------------------------------------------------
*  LO2, Q lagging I
* ------------------------------------------------------------------------------
.param lo_amplitude = 0.3
.param lo_edge      = 75p
.param lo2_period   = {1/1350e6}
.param lo2_half     = {lo2_period/2}
Vlo2ip lo2ip_s 0 pwl(0 0 {lo_edge/2} {lo_amplitude} {lo2_half-lo_edge/2} {lo_amplitude}
+ {lo2_half+lo_edge/2} {-lo_amplitude} {lo2_period-lo_edge/2} {-lo_amplitude} {lo2_period} 0)
+ r=0 td={0.75*lo2_period}
Vlo2in lo2in_s 0 pwl(0 0 {lo_edge/2} {-lo_amplitude} {lo2_half-lo_edge/2} {-lo_amplitude}
+ {lo2_half+lo_edge/2} {lo_amplitude} {lo2_period-lo_edge/2} {lo_amplitude} {lo2_period} 0)
+ r=0 td={0.75*lo2_period}
Vlo2qp lo2qp_s 0 pwl(0 0 {lo_edge/2} {lo_amplitude} {lo2_half-lo_edge/2} {lo_amplitude}
+ {lo2_half+lo_edge/2} {-lo_amplitude} {lo2_period-lo_edge/2} {-lo_amplitude} {lo2_period} 0)
+ r=0
Vlo2qn lo2qn_s 0 pwl(0 0 {lo_edge/2} {-lo_amplitude} {lo2_half-lo_edge/2} {-lo_amplitude}
+ {lo2_half+lo_edge/2} {lo_amplitude} {lo2_period-lo_edge/2} {lo_amplitude} {lo2_period} 0)
+ r=0
Rlo2ip     lo2ip_s   LO2I_P   50
Rlo2in     lo2in_s   LO2I_N   50
Rlo2qp     lo2qp_s   LO2Q_P   50
Rlo2qn     lo2qn_s   LO2Q_N   50

* ------------------------------------------------------------------------------
*  Second stage
* ------------------------------------------------------------------------------
Xvi_converter IFI_P IFI_N IFQ_P IFQ_N SI_P SI_N SQ_P SQ_N IB_VI IT_VI VDD VSS vi_converter
Xssb_mixer    SI_P SI_N SQ_P SQ_N LO2I_P LO2I_N LO2Q_P LO2Q_N E F VDD VDD VSS ssb_mixer
Xdse          E F CMC BUF_IN IB_DSE IT_DSE VDD VDD VSS dse
Xcmfb         E F CMC IB_CM VDD VDD VSS cmfb
Xssb_idle     SI_P SI_N SQ_P SQ_N LO2I_P LO2I_N LO2Q_N LO2Q_P VDD VDD VSS VDD VSS ssb_mixer
Cwire_sip     SI_P      VSS      10f
Cwire_sin     SI_N      VSS      10f
Cwire_sqp     SQ_P      VSS      10f
Cwire_sqn     SQ_N      VSS      10f
Cwire_e       E         VSS      10f
Cwire_f       F         VSS      10f
Cwire_bufin   BUF_IN    VSS      10f
Rit_vi        IT_VI     VDD      1k
Rit_dse       IT_DSE    VDD      1k

* ------------------------------------------------------------------------------
*  Buffer input
* ------------------------------------------------------------------------------
* Gate capacitance and the 5 kohm resistor to the buffer's own gate bias
Cbuffer    BUF_IN    0        0.1p
Rbuffer    BUF_IN    BUF_BIAS 5k
Vbuffer    BUF_BIAS  0        0.85

.control
save v(e) v(f)
tran 10p 151.2n 39.9n 10p
wrdata quad.txt v(e) - v(f)
.endc
.end
