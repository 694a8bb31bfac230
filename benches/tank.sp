tank -- output and IF tank impedance, LO and baseband quiet
* ==============================================================================
*  tank.sp  --  small-signal tank impedances of the whole top
* ==============================================================================
* A differential AC current goes into E and F, and into IFI_P and IFI_N, with
* LO and baseband quiet, so the operating point is that of the ringdown bench.

.param bb_amplitude = 0
.param lo_amplitude = 0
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

* ------------------------------------------------------------------------------
*  Probe currents
* ------------------------------------------------------------------------------
Itank   xdut.f     xdut.e     dc 0 ac 1
Iif     xdut.ifi_n xdut.ifi_p dc 0 ac 0

.control
save v(RF_OUT) v(xdut.e) v(xdut.f) v(xdut.buf_in) v(xdut.ifi_p) v(xdut.ifi_n)
op
let negative_resistance_ma = abs(@n.xdut.xdse.xmn.nsg13_lv_pmos[ids]) * 1000
let buffer_ma = abs(@n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids]) * 1000
let f_dc_v = v(xdut.f)
echo "negative_resistance_ma = $&negative_resistance_ma"
echo "buffer_ma = $&buffer_ma"
echo "f_dc_v = $&f_dc_v"

* output tank, 1 A differential
ac lin 601 1300e6 2500e6
let z = mag(v(xdut.e) - v(xdut.f))
let zo = mag(v(RF_OUT))
meas ac tank_peak_ohm max z
meas ac tank_1818_ohm find z at=1818e6
meas ac out_1818_ohm find zo at=1818e6
meas ac out_peak_ohm max zo
let half = tank_peak_ohm / sqrt(2)
meas ac lower when z=half rise=1
meas ac upper when z=half fall=1
let tank_q = sqrt(upper * lower) / (upper - lower)
let tank_centre_mhz = sqrt(upper * lower) / 1e6
echo "tank_peak_ohm = $&tank_peak_ohm"
echo "tank_centre_mhz = $&tank_centre_mhz"
echo "tank_q = $&tank_q"
echo "tank_1818_ohm = $&tank_1818_ohm"
echo "out_1818_ohm = $&out_1818_ohm"
echo "out_peak_ohm = $&out_peak_ohm"

* IF tank, 1 A differential
alter Itank ac = 0
alter Iif ac = 1
ac lin 401 300e6 700e6
let zi = mag(v(xdut.ifi_p) - v(xdut.ifi_n))
meas ac if_peak_ohm max zi
meas ac if_468_ohm find zi at=468e6
let if_half = if_peak_ohm / sqrt(2)
meas ac if_lower when zi=if_half rise=1
meas ac if_upper when zi=if_half fall=1
let if_centre_mhz = sqrt(if_upper * if_lower) / 1e6
let if_q = sqrt(if_upper * if_lower) / (if_upper - if_lower)
echo "if_peak_ohm = $&if_peak_ohm"
echo "if_centre_mhz = $&if_centre_mhz"
echo "if_468_ohm = $&if_468_ohm"
echo "if_q = $&if_q"
.endc
.end
