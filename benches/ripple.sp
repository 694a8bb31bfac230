ripple -- upmix with a 10 mVpp 45 MHz square ripple on VDD
* ==============================================================================
*  ripple.sp  --  supply spurs at 1818 +- 45 MHz
* ==============================================================================

.param bb_amplitude = 0.125
.param lo_amplitude = 0.3
.param band_select  = 0
.include $ROOT/ip/upmix.sp
.include $ROOT/benches/stimulus.sp

* ------------------------------------------------------------------------------
*  Supply and test select
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 pulse({vdd-0.005} {vdd+0.005} 0 1n 1n {1/90e6-1n} {1/45e6})
Vtsel   tsel_s 0 0
Rtsel0  tsel_s TSEL0 1k
Rtsel1  tsel_s TSEL1 1k
Rtsel2  tsel_s TSEL2 1k
Rtsel3  tsel_s TSEL3 1k
Rtsel4  tsel_s TSEL4 1k

.control
save v(RF_OUT)
* Trapezoidal steps of 20 ps in place of Gear's 10 ps, as in the chain: the
* spurs moved by 0.011 dB or less at the four corners (README section 1.5).
option method=trap
tran 10p 151.2n 39.9n 20p
wrdata rf_out.txt v(RF_OUT)
.endc
.end
