ringdown -- negative-resistance stage kicked with LO and baseband quiet
* ==============================================================================
*  ringdown.sp  --  output tank decay after a differential kick
* ==============================================================================
* A kick on one LO2 pin cancels in the balanced quads, so the tank is kicked
* directly with a 100 ps current pulse between E and F through 20 kohm.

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
*  Kick
* ------------------------------------------------------------------------------
Vkick   kick_s 0 pulse(0 10 5n 20p 20p 80p 1)
Rkick_e kick_s xdut.e 20k
Rkick_f 0 xdut.f 20k

.control
save v(RF_OUT) v(xdut.e) v(xdut.f)
tran 5p 11n 0 5p
let out = abs(v(RF_OUT))
meas tran early max out from=5.7n to=6.3n
meas tran late max out from=9.7n to=10.3n
meas tran quiet max out from=3n to=4.9n
let decay_ratio = late / early
let kick_mv = early * 1000
echo "kick_mv = $&kick_mv"
if early > 10 * quiet
  if early > 1e-3
    echo "decay_ratio = $&decay_ratio"
  end
end
.endc
.end
