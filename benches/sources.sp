* ==============================================================================
*  sources.sp  --  sources and loads around upmix, every knob open
* ==============================================================================
* Included by stimulus.sp with the standard knobs, and by the model's block
* runs with their own. It needs bbi_amplitude, bbq_amplitude, lo_amplitude,
* lo2i_amplitude, lo2q_amplitude (V peak per pin), lo2_frequency and
* band_select (0 for the 1818 MHz band, 1 for the 882 MHz band). LO pins
* are trapezoids through 50 ohm that start at their mean value, so the
* on-chip coupling capacitors start at their final charge. A pin whose
* amplitude is 0 is held at that mean.

.param lo1_period   = {1/450e6}
.param lo2_period   = {1/lo2_frequency}
.param bb_frequency = 18e6

* ------------------------------------------------------------------------------
*  Device and supply path
* ------------------------------------------------------------------------------
Xdut   BBI_P BBI_N BBQ_P BBQ_N LO1I_P LO1I_N LO1Q_P LO1Q_N LO2I_P LO2I_N LO2Q_P LO2Q_N
+      IREF RF_OUT TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 ATEST BAND RF_OUT_900 VDD VSS upmix
Rvdd   VDD_BENCH VDD 0.1
Rvss   VSS 0 0.1

* ------------------------------------------------------------------------------
*  Baseband, Q lagging I
* ------------------------------------------------------------------------------
Vbbip  bbip_s 0 sin(0.9 {bbi_amplitude}  {bb_frequency} 0 0 90)
Vbbin  bbin_s 0 sin(0.9 {-bbi_amplitude} {bb_frequency} 0 0 90)
Vbbqp  bbqp_s 0 sin(0.9 {bbq_amplitude}  {bb_frequency} 0 0 0)
Vbbqn  bbqn_s 0 sin(0.9 {-bbq_amplitude} {bb_frequency} 0 0 0)
Rbbip  bbip_s BBI_P 50
Rbbin  bbin_s BBI_N 50
Rbbqp  bbqp_s BBQ_P 50
Rbbqn  bbqn_s BBQ_N 50

* ------------------------------------------------------------------------------
*  LO1 and LO2, Q lagging I
* ------------------------------------------------------------------------------
.include $ROOT/benches/lo_wave.sp
Blo1ip lo1ip_s 0 V = {lo_amplitude}    * lo_wave(time, {lo1_period}, {0.75*lo1_period})
Blo1in lo1in_s 0 V = {-lo_amplitude}   * lo_wave(time, {lo1_period}, {0.75*lo1_period})
Blo1qp lo1qp_s 0 V = {lo_amplitude}    * lo_wave(time, {lo1_period}, 0)
Blo1qn lo1qn_s 0 V = {-lo_amplitude}   * lo_wave(time, {lo1_period}, 0)
Blo2ip lo2ip_s 0 V = {lo2i_amplitude}  * lo_wave(time, {lo2_period}, {0.75*lo2_period})
Blo2in lo2in_s 0 V = {-lo2i_amplitude} * lo_wave(time, {lo2_period}, {0.75*lo2_period})
Blo2qp lo2qp_s 0 V = {lo2q_amplitude}  * lo_wave(time, {lo2_period}, 0)
Blo2qn lo2qn_s 0 V = {-lo2q_amplitude} * lo_wave(time, {lo2_period}, 0)
Rlo1ip lo1ip_s LO1I_P 50
Rlo1in lo1in_s LO1I_N 50
Rlo1qp lo1qp_s LO1Q_P 50
Rlo1qn lo1qn_s LO1Q_N 50
Rlo2ip lo2ip_s LO2I_P 50
Rlo2in lo2in_s LO2I_N 50
Rlo2qp lo2qp_s LO2Q_P 50
Rlo2qn lo2qn_s LO2Q_N 50

* ------------------------------------------------------------------------------
*  Reference, tester and load
* ------------------------------------------------------------------------------
Iref   VDD_BENCH IREF 50u
Rref   IREF 0 1meg
Cref   IREF 0 1p
Vatest ATEST 0 0.6
Rload  RF_OUT 0 50
Rload9 RF_OUT_900 0 50

* ------------------------------------------------------------------------------
*  Band select
* ------------------------------------------------------------------------------
Vband  band_s 0 {band_select*vdd}
Rband  band_s BAND 1k
