screen_900 -- gain screen of the 882 MHz band at a baseband 11.6 dB below the rated level
* ==============================================================================
*  screen_900.sp  --  882 MHz output and detector current at the screen level
* ==============================================================================
* The tester applies a baseband 11.6 dB below the rated 0.5 Vpp (0.131 Vpp),
* 1.4 dB above the 1818 MHz band's, because the 882 MHz output spans about
* 8 dB over the locked corners with its lowest at ss_hot. The level sits
* midway between ff_cold at the top of the -18 to -8 dBm range and ss_hot
* 1 dB inside the wide range's bottom, and every crossed corner lands at
* least 1 dB inside the detector's -18 to -4 dBm range.

.param bb_amplitude = 0.03275
.param lo_amplitude = 0.3
.param band_select  = 1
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
save v(RF_OUT_900) i(Vatest)
* 30 ns of settling, then one record of two 18 MHz periods. The spectrum
* reads the record through a Hann window, which keeps the settling envelope
* of the wanted line out of the lines beside it (potter_upmix/spectrum.py).
* Trapezoidal steps of 20 ps in place of Gear's 10 ps, as in the chain: the
* output moved by 0.005 dB or less at the four corners (README section 1.5).
option method=trap
tran 10p 141.2n 29.9n 20p
wrdata rf_out_900.txt v(RF_OUT_900)
meas tran atest_a avg i(Vatest) from=30.0889n to=141.2n
let detector_ua = -atest_a * 1e6
echo "detector_ua = $&detector_ua"
.endc
.end
