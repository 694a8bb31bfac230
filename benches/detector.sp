detector -- buffer output read through the test bus, -18 to -4 dBm
* ==============================================================================
*  detector.sp  --  detector levels at RF_OUT through test_mux
* ==============================================================================
* The buffer gate is driven through a coupling capacitor as dse drives it. The
* first run finds the buffer gain, so every step lands on its 1 dB grid. The
* steps cover the wide range, and the locked -18 to -8 dBm range is read from
* the same steps.

.param drive = 0.026

* ------------------------------------------------------------------------------
*  Supply, reference and tester
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 {vdd}
Rvdd    VDD_BENCH VDD 0.1
Rvss    VSS 0 0.1
Iref    VDD_BENCH IREF 50u
Rref    IREF 0 1meg
Cref    IREF 0 1p
Vatest  ATEST 0 0.6
Rload   RF_OUT 0 50
Rload9  RF_OUT_900 0 50
Vtsel0  tsel0_s 0 {vdd}
Rtsel0  tsel0_s TSEL0 1k
Vtsel   tsel_s 0 0
Rtsel1  tsel_s TSEL1 1k
Rtsel2  tsel_s TSEL2 1k
Rtsel3  tsel_s TSEL3 1k
Rtsel4  tsel_s TSEL4 1k

* ------------------------------------------------------------------------------
*  Drive at 1818 MHz
* ------------------------------------------------------------------------------
Vdrive  drive_s 0 dc 0 sin(0 {drive} 1818e6)
Rdrive  drive_s drive_r 50
XCdrive drive_r BUF_IN cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
*  Blocks
* ------------------------------------------------------------------------------
Xbias     IREF VDD VDD VDD VDD IB_BUF IB_DET VDD VSS bias
Xbuffer   BUF_IN RF_OUT IB_BUF IT_BUF VDD VDD VSS buffer
Xdetector RF_OUT RF_OUT_900 DET IB_DET VDD VSS VDD VSS detector
Xtest_mux DET IT_MIX IT_VI IT_DSE IT_BUF TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 ATEST VDD VSS test_mux

.control
* The record holds 50 periods from 10 ns. Each measure is zeroed first,
* because a failed measure keeps its old value. A level that is not measured
* prints no line, so the post-processing fails on the count.
set frequency = 1818e6
set stop      = 37.5028n
set span      = 27.5028e-9
save v(RF_OUT) v(xdetector.gsq) i(Vatest)

* buffer gain
tran 10p 37.6n 10n 20p
let c = v(RF_OUT) * cos(2 * pi * $frequency * time)
let s = v(RF_OUT) * sin(2 * pi * $frequency * time)
let c_int = 0
let s_int = 0
meas tran c_int integ c from=10n to=$stop
meas tran s_int integ s from=10n to=$stop
let out_amplitude = sqrt(c_int^2 + s_int^2) * 2 / $span
let gain = out_amplitude / 0.026
set gain = "$&gain"
echo "buffer_gain = $gain"

* levels
foreach level -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4
  let amplitude = sqrt(2 * 50 * 1e-3 * 10^($level / 10)) / $gain
  alterparam drive = $&amplitude
  reset
  tran 10p 37.6n 10n 20p
  let c = v(RF_OUT) * cos(2 * pi * $frequency * time)
  let s = v(RF_OUT) * sin(2 * pi * $frequency * time)
  let c_int = 0
  let s_int = 0
  let i_atest = 0
  meas tran c_int integ c from=10n to=$stop
  meas tran s_int integ s from=10n to=$stop
  meas tran i_atest avg i(Vatest) from=10n to=$stop
  let out_amplitude = sqrt(c_int^2 + s_int^2) * 2 / $span
  if out_amplitude > 1e-3
    let pout = 10 * log10(out_amplitude^2 / 2 / 50 / 1e-3)
    let sink = -i_atest
    echo "detector_level $&pout $&sink"
  end

  * squarer gate swing per volt at the calibration step
  let step = $level
  if step = -13
    let gc = v(xdetector.gsq) * cos(2 * pi * $frequency * time)
    let gs = v(xdetector.gsq) * sin(2 * pi * $frequency * time)
    let gc_int = 0
    let gs_int = 0
    meas tran gc_int integ gc from=10n to=$stop
    meas tran gs_int integ gs from=10n to=$stop
    let gate_amplitude = sqrt(gc_int^2 + gs_int^2) * 2 / $span
    if out_amplitude > 1e-3
      if gate_amplitude > 1e-4
        let tap_gain_db = 20 * log10(gate_amplitude / out_amplitude)
        echo "tap_gain_db = $&tap_gain_db"
      end
    end
  end
end
.endc
.end
