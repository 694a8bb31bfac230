lines -- IF, quad output and RF_OUT spectra at the standard stimulus
* ==============================================================================
*  lines.sp  --  where a line of the output spectrum arises
* ==============================================================================

.param bb_amplitude = 0.125
.param lo_amplitude = 0.3
.param band_select  = 0
.include $ROOT/ip/upmix.sp
.include $ROOT/benches/stimulus.sp

* ------------------------------------------------------------------------------
*  Supply and test select
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 {vdd}
Vtsel   tsel_s 0 0
Rtsel0  tsel_s TSEL0 1k
Rtsel1  tsel_s TSEL1 1k
Rtsel2  tsel_s TSEL2 1k
Rtsel3  tsel_s TSEL3 1k
Rtsel4  tsel_s TSEL4 1k

.control
save v(xdut.ifi_p) v(xdut.ifi_n) v(xdut.ifq_p) v(xdut.ifq_n) v(xdut.e) v(xdut.f) v(RF_OUT)
tran 10p 151.2n 39.9n 10p
wrdata if_i.txt v(xdut.ifi_p) - v(xdut.ifi_n)
wrdata if_q.txt v(xdut.ifq_p) - v(xdut.ifq_n)
wrdata quad.txt v(xdut.e) - v(xdut.f)
wrdata rf_out.txt v(RF_OUT)
.endc
.end
