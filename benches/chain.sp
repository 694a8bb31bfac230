chain -- upmix at the standard stimulus into 50 ohm
* ==============================================================================
*  chain.sp  --  main function, output lines and power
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
save v(RF_OUT) v(RF_OUT_900) v(VDD_BENCH) i(Vsupply) v(xdut.e) v(xdut.f) v(xdut.buf_in)

* block currents
* The first stage is read in its IF coils, because the drawn core's devices
* are renumbered by extraction.
set first = ( l.xdut.xif_load.xli_p.l1#branch l.xdut.xif_load.xli_n.l1#branch )
set first = ( $first l.xdut.xif_load.xlq_p.l1#branch l.xdut.xif_load.xlq_n.l1#branch )
set second = ( @n.xdut.xvi_converter.xmip.nsg13_lv_nmos[ids] @n.xdut.xvi_converter.xmin.nsg13_lv_nmos[ids] )
set second = ( $second @n.xdut.xvi_converter.xmqp.nsg13_lv_nmos[ids] @n.xdut.xvi_converter.xmqn.nsg13_lv_nmos[ids] )
set output = ( @n.xdut.xdse.xmn.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] )
save $first $second $output
* output stages and quads, for the kit's 1.6 V bound
set terminals = ( v(VSS) v(xdut.ib_buf) v(xdut.buf_in) v(xdut.xbuffer.drain) v(xdut.xbuffer.tail) )
set terminals = ( $terminals v(xdut.xbuffer.vcas) v(xdut.it_buf) v(xdut.ib_buf9) v(xdut.buf9_in) )
set terminals = ( $terminals v(xdut.xbuffer_900.drain) v(xdut.xbuffer_900.tail) v(xdut.xbuffer_900.vcas) )
set terminals = ( $terminals v(xdut.xbuffer_900.source) v(xdut.e) v(xdut.f) v(xdut.e9) v(xdut.f9) )
set terminals = ( $terminals v(xdut.si_p) v(xdut.si_n) v(xdut.sq_p) v(xdut.sq_n) )
set terminals = ( $terminals v(xdut.xssb_mixer.gip) v(xdut.xssb_mixer.gin) v(xdut.xssb_mixer.gqp) v(xdut.xssb_mixer.gqn) )
set terminals = ( $terminals v(xdut.xssb_mixer_900.gip) v(xdut.xssb_mixer_900.gin) )
set terminals = ( $terminals v(xdut.xssb_mixer_900.gqp) v(xdut.xssb_mixer_900.gqn) )
save $terminals
* 30 ns of settling, then one record of two 18 MHz periods. The spectrum
* reads the record through a Hann window, which keeps the settling envelope
* of the wanted line out of the lines beside it (potter_upmix/spectrum.py).
* Trapezoidal steps of 20 ps in place of Gear's 10 ps: 39 % less time at tt,
* and every row's figure within 0.1 dB of Gear's at the four corners with
* their samples (README section 1.5).
option method=trap
tran 10p 141.2n 29.9n 20p
wrdata rf_out.txt v(RF_OUT)
wrdata rf_out_900.txt v(RF_OUT_900)
set wr_vecnames
set wr_singlescale
wrdata terminals.txt $terminals
unset wr_vecnames
unset wr_singlescale

* operating point over the record
meas tran supply_a avg i(Vsupply) from=30.0889n to=141.2n
meas tran supply_v avg v(VDD_BENCH) from=30.0889n to=141.2n
meas tran e_avg avg v(xdut.e) from=30.0889n to=141.2n
meas tran f_avg avg v(xdut.f) from=30.0889n to=141.2n
meas tran in_pp pp v(xdut.buf_in) from=30.0889n to=141.2n
let first_a = 0
foreach branch $first
  let branch_a = 0
  meas tran branch_a avg $branch from=30.0889n to=141.2n
  let first_a = first_a + abs(branch_a)
end
let second_a = 0
foreach branch $second
  let branch_a = 0
  meas tran branch_a avg $branch from=30.0889n to=141.2n
  let second_a = second_a + abs(branch_a)
end
meas tran nr_a avg @n.xdut.xdse.xmn.nsg13_lv_pmos[ids] from=30.0889n to=141.2n
meas tran buffer_a avg @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] from=30.0889n to=141.2n
let first_stage_ma = first_a * 1000
let second_stage_ma = second_a * 1000
let negative_resistance_ma = abs(nr_a) * 1000
let buffer_ma = abs(buffer_a) * 1000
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
echo "first_stage_ma = $&first_stage_ma"
echo "second_stage_ma = $&second_stage_ma"
echo "negative_resistance_ma = $&negative_resistance_ma"
echo "buffer_ma = $&buffer_ma"
.endc
.end
