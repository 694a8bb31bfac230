noise -- upmix output noise at its operating point into 50 ohm
* ==============================================================================
*  noise.sp  --  small-signal output noise of the whole top
* ==============================================================================
* Baseband at its common mode and every LO pin at its mean, so each switch
* sits half on. This is an estimate of the floor only. ngspice has no
* periodic noise analysis, so noise that the mixers translate from baseband
* and IF to the carrier is absent.

.param bb_amplitude = 0
.param lo_amplitude = 0
.param band_select  = 0
.include $ROOT/ip/upmix.sp
.include $ROOT/benches/stimulus.sp

* KLU refuses .noise, so the solver is pinned.
.option sparse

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
op

* density at the carrier, every source listed
* ngspice aborts .noise when the input source has no AC value.
alter @Vbbip[acmag] = 1
noise v(RF_OUT) Vbbip lin 1 1818e6 1818e6 1
let out = onoise_spectrum
if out > 0
  let noise_out_nv_rthz = out * 1e9
  let noise_floor_dbm_hz = 10 * log10(out^2 / 50 / 1e-3)
  echo "noise_out_nv_rthz = $&noise_out_nv_rthz"
  echo "noise_floor_dbm_hz = $&noise_floor_dbm_hz"
else
  echo "Error: no output noise at 1818 MHz"
end
print all > noise_sources.txt

* band around the carrier, 20 MHz steps
noise v(RF_OUT) Vbbip lin 101 1e9 3e9
setplot previous
let noise_peak = vecmax(onoise_spectrum)
let noise_peak_nv_rthz = noise_peak * 1e9
let noise_peak_mhz = vecmax(real(frequency) * (onoise_spectrum >= noise_peak)) / 1e6
echo "noise_peak_nv_rthz = $&noise_peak_nv_rthz"
echo "noise_peak_mhz = $&noise_peak_mhz"
.endc
.end
