stages -- level at each stage of the chain at the standard stimulus
* ==============================================================================
*  stages.sp  --  stage gains of the chain at the rated baseband
* ==============================================================================
* Each level is one DFT bin of the record (exactly 52 periods of 468 MHz and
* 202 of 1818 MHz), taken after linearizing the saved waveforms.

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
save v(RF_OUT) v(xdut.e) v(xdut.f) v(xdut.buf_in)
save v(xdut.ifi_p) v(xdut.ifi_n) v(xdut.ifq_p) v(xdut.ifq_n)
save v(xdut.xvi_converter.gip) v(xdut.xvi_converter.gin)

* quad drains on E and F, transconductor drains
set quad_e = ( @n.xdut.xssb_mixer.xm1.nsg13_lv_nmos[ids] @n.xdut.xssb_mixer.xm4.nsg13_lv_nmos[ids] )
set quad_e = ( $quad_e @n.xdut.xssb_mixer.xm6.nsg13_lv_nmos[ids] @n.xdut.xssb_mixer.xm7.nsg13_lv_nmos[ids] )
set quad_f = ( @n.xdut.xssb_mixer.xm2.nsg13_lv_nmos[ids] @n.xdut.xssb_mixer.xm3.nsg13_lv_nmos[ids] )
set quad_f = ( $quad_f @n.xdut.xssb_mixer.xm5.nsg13_lv_nmos[ids] @n.xdut.xssb_mixer.xm8.nsg13_lv_nmos[ids] )
set transconductor = ( @n.xdut.xvi_converter.xmip.nsg13_lv_nmos[ids] @n.xdut.xvi_converter.xmin.nsg13_lv_nmos[ids] )
set negative = ( @n.xdut.xdse.xmn.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] )
save $quad_e $quad_f $transconductor $negative
tran 10p 151.2n 40.0889n 10p

* differential vectors
let x = v(xdut.ifi_p) - v(xdut.ifi_n)
let y = v(xdut.ifq_p) - v(xdut.ifq_n)
let gate = v(xdut.xvi_converter.gip) - v(xdut.xvi_converter.gin)
let si = @n.xdut.xvi_converter.xmip.nsg13_lv_nmos[ids] - @n.xdut.xvi_converter.xmin.nsg13_lv_nmos[ids]
let ie = @n.xdut.xssb_mixer.xm1.nsg13_lv_nmos[ids] + @n.xdut.xssb_mixer.xm4.nsg13_lv_nmos[ids]
let ie = ie + @n.xdut.xssb_mixer.xm6.nsg13_lv_nmos[ids] + @n.xdut.xssb_mixer.xm7.nsg13_lv_nmos[ids]
let i_f = @n.xdut.xssb_mixer.xm2.nsg13_lv_nmos[ids] + @n.xdut.xssb_mixer.xm3.nsg13_lv_nmos[ids]
let i_f = i_f + @n.xdut.xssb_mixer.xm5.nsg13_lv_nmos[ids] + @n.xdut.xssb_mixer.xm8.nsg13_lv_nmos[ids]
let itank = (ie - i_f) / 2
let ef = v(xdut.e) - v(xdut.f)
let fnode = v(xdut.f)
let bufin = v(xdut.buf_in)
let out = v(RF_OUT)
let inr = @n.xdut.xdse.xmn.nsg13_lv_pmos[ids]
let ibuf = @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids]
meas tran nr_a avg inr from=40.0889n to=151.2n
meas tran buf_a avg ibuf from=40.0889n to=151.2n
meas tran si_dc avg @n.xdut.xvi_converter.xmip.nsg13_lv_nmos[ids] from=40.0889n to=151.2n
meas tran e_dc avg v(xdut.e) from=40.0889n to=151.2n
let negative_resistance_ma = abs(nr_a) * 1000
let buffer_ma = abs(buf_a) * 1000
let transconductor_ma = abs(si_dc) * 1000
let e_dc_v = e_dc
echo "negative_resistance_ma = $&negative_resistance_ma"
echo "buffer_ma = $&buffer_ma"
echo "transconductor_ma = $&transconductor_ma"
echo "e_dc_v = $&e_dc_v"
linearize x y gate si itank ef fnode bufin out

* one DFT bin
let n = length(time) - 1
let t = time[0,n-1]
let w_if = 2 * pi * 468e6 * t
let w_rf = 2 * pi * 1818e6 * t
let xc = mean(x[0,n-1] * cos(w_if))
let xs = mean(x[0,n-1] * sin(w_if))
let x_mv = 2000 * sqrt(xc * xc + xs * xs)
let yc = mean(y[0,n-1] * cos(w_if))
let ys = mean(y[0,n-1] * sin(w_if))
let y_mv = 2000 * sqrt(yc * yc + ys * ys)
let gc = mean(gate[0,n-1] * cos(w_if))
let gs = mean(gate[0,n-1] * sin(w_if))
let gate_mv = 2000 * sqrt(gc * gc + gs * gs)
let sc = mean(si[0,n-1] * cos(w_if))
let ss = mean(si[0,n-1] * sin(w_if))
let si_ua = 2e6 * sqrt(sc * sc + ss * ss)
let tc = mean(itank[0,n-1] * cos(w_rf))
let ts = mean(itank[0,n-1] * sin(w_rf))
let tank_ua = 2e6 * sqrt(tc * tc + ts * ts)
let ec = mean(ef[0,n-1] * cos(w_rf))
let es = mean(ef[0,n-1] * sin(w_rf))
let ef_mv = 2000 * sqrt(ec * ec + es * es)
let fc = mean(fnode[0,n-1] * cos(w_rf))
let fs = mean(fnode[0,n-1] * sin(w_rf))
let f_mv = 2000 * sqrt(fc * fc + fs * fs)
let bc = mean(bufin[0,n-1] * cos(w_rf))
let bs = mean(bufin[0,n-1] * sin(w_rf))
let bufin_mv = 2000 * sqrt(bc * bc + bs * bs)
let oc = mean(out[0,n-1] * cos(w_rf))
let os = mean(out[0,n-1] * sin(w_rf))
let out_mv = 2000 * sqrt(oc * oc + os * os)
let pout_dbm = 10 * log10(out_mv * out_mv / 1e6 / 100 * 1000)
let tank_ohm = ef_mv / tank_ua * 1000
echo "x_mv = $&x_mv"
echo "y_mv = $&y_mv"
echo "gate_mv = $&gate_mv"
echo "si_ua = $&si_ua"
echo "tank_ua = $&tank_ua"
echo "ef_mv = $&ef_mv"
echo "tank_ohm = $&tank_ohm"
echo "f_mv = $&f_mv"
echo "bufin_mv = $&bufin_mv"
echo "out_mv = $&out_mv"
echo "pout_dbm = $&pout_dbm"
.endc
.end
