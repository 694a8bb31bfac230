screen -- gain screen at a baseband 13 dB below the rated level
* ==============================================================================
*  screen.sp  --  output and detector current at the screen level
* ==============================================================================
* The tester selects DET and applies a baseband 13 dB below the rated 0.5 Vpp
* (0.112 Vpp), so that every good part lands inside the detector's -18 to
* -8 dBm range at the locked corners. The crossed corners reach -16.3 to
* -6.8 dBm, which the detector's -18 to -4 dBm range holds with 1 dB to
* spare at each end.

.param bb_amplitude = 0.02798
.param lo_amplitude = 0.3
.param band_select  = 0
.include $ROOT/ip/upmix.sp
.include $ROOT/benches/stimulus.sp

* ------------------------------------------------------------------------------
*  Supply and test select
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 {vdd}
Vtsel   tsel_s 0 0
Vtselon tselon_s 0 {vdd}
Rtsel0  tselon_s TSEL0 1k
Rtsel1  tsel_s TSEL1 1k
Rtsel2  tsel_s TSEL2 1k
Rtsel3  tsel_s TSEL3 1k
Rtsel4  tsel_s TSEL4 1k

.control
save v(RF_OUT) i(Vatest)
* 30 ns of settling, then one record of two 18 MHz periods. The spectrum
* reads the record through a Hann window, which keeps the settling envelope
* of the wanted line out of the lines beside it (potter_upmix/spectrum.py).
* Trapezoidal steps of 20 ps in place of Gear's 10 ps, as in the chain: the
* output moved by 0.03 dB or less at the four corners (README section 1.5).
option method=trap
tran 10p 141.2n 29.9n 20p
wrdata rf_out.txt v(RF_OUT)
meas tran atest_a avg i(Vatest) from=30.0889n to=141.2n
let detector_ua = -atest_a * 1e6
echo "detector_ua = $&detector_ua"
.endc
.end
