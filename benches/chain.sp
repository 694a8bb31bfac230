chain -- upmix at the standard stimulus into 50 ohm
* ==============================================================================
*  chain.sp  --  main function, output lines and power
* ==============================================================================

.param bb_amplitude = 0.125
.param lo_amplitude = 0.3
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
save v(RF_OUT) v(VDD_BENCH) i(Vsupply) v(xdut.e) v(xdut.f) v(xdut.buf_in)
tran 10p 151.2n 39.9n 10p
wrdata rf_out.txt v(RF_OUT)

* operating point over the record
meas tran supply_a avg i(Vsupply) from=40.0889n to=151.2n
meas tran supply_v avg v(VDD_BENCH) from=40.0889n to=151.2n
meas tran e_avg avg v(xdut.e) from=40.0889n to=151.2n
meas tran f_avg avg v(xdut.f) from=40.0889n to=151.2n
meas tran in_pp pp v(xdut.buf_in) from=40.0889n to=151.2n
let power_mw = -supply_a * supply_v * 1000
let supply_ma = -supply_a * 1000
let e_dc_v = e_avg
let f_dc_v = f_avg
let buffer_in_peak_mv = in_pp * 500
echo "power_mw = $&power_mw"
echo "supply_ma = $&supply_ma"
echo "e_dc_v = $&e_dc_v"
echo "f_dc_v = $&f_dc_v"
echo "buffer_in_peak_mv = $&buffer_in_peak_mv"
.endc
.end
