ringdown_900 -- 882 MHz negative-resistance stage kicked with LO and baseband quiet
* ==============================================================================
*  ringdown_900.sp  --  882 MHz output tank decay after a kick
* ==============================================================================
* The tank is kicked directly between E9 and F9, because a kick on one LO2 pin
* cancels in the balanced quads. The envelope is read 2 and 10 ns after the
* kick, each over one 882 MHz period, since at the same loaded Q it decays half
* as fast as the 1818 MHz one and the first period is still the kick's own.

.param bb_amplitude = 0
.param lo_amplitude = 0
.param band_select  = 1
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
* Twice the charge of the 1818 MHz kick, because the tank has twice the
* capacitance.
Vkick   kick_s 0 pulse(0 10 5n 20p 20p 180p 1)
Rkick_e kick_s xdut.e9 20k
Rkick_f 0 xdut.f9 20k

.control
save v(RF_OUT_900) v(xdut.e9) v(xdut.f9)
tran 5p 15.7n 0 5p
let out = abs(v(RF_OUT_900))
meas tran early max out from=6.43n to=7.57n
meas tran late max out from=14.43n to=15.57n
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
