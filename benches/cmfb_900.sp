cmfb_900 -- common-mode loop of E9 and F9, Tian probe at CMC9 with LO2 running
* ==============================================================================
*  cmfb_900.sp  --  882 MHz common-mode loop phase margin at CMC9
* ==============================================================================
* The quads carry their working current only while LO2 runs, so the loop
* gain is taken from a transient rather than an AC analysis. Voltage and
* current tones go in at interleaved frequencies on a 4 MHz grid, and each
* return ratio is interpolated onto the other's tones before Middlebrook's
* combination.

* ------------------------------------------------------------------------------
*  Supply and bias
* ------------------------------------------------------------------------------
Vsupply    VDD_BENCH 0        {vdd}
Rvdd       VDD_BENCH VDD      0.1
Rvss       VSS       0        0.1
Ibias_vi   VDD       IB_VI    50u
Ibias_dse  VDD       IB_DSE   50u
Ibias_cm   VDD       IB_CM    50u

* ------------------------------------------------------------------------------
*  IF pins at VDD, no signal
* ------------------------------------------------------------------------------
Rifip      IFI_P     VDD      50
Rifin      IFI_N     VDD      50
Rifqp      IFQ_P     VDD      50
Rifqn      IFQ_N     VDD      50

* ------------------------------------------------------------------------------
*  LO2, Q lagging I
* ------------------------------------------------------------------------------
.param lo_amplitude = 0.3
.param lo2_period   = {1/1350e6}
.include $ROOT/benches/lo_wave.sp
Blo2ip lo2ip_s 0 V = {lo_amplitude}   * lo_wave(time, {lo2_period}, {0.75*lo2_period})
Blo2in lo2in_s 0 V = {-lo_amplitude}  * lo_wave(time, {lo2_period}, {0.75*lo2_period})
Blo2qp lo2qp_s 0 V = {lo_amplitude}   * lo_wave(time, {lo2_period}, 0)
Blo2qn lo2qn_s 0 V = {-lo_amplitude}  * lo_wave(time, {lo2_period}, 0)
Rlo2ip     lo2ip_s   LO2I_P   50
Rlo2in     lo2in_s   LO2I_N   50
Rlo2qp     lo2qp_s   LO2Q_P   50
Rlo2qn     lo2qn_s   LO2Q_N   50

* ------------------------------------------------------------------------------
*  Second stage, 882 MHz band selected
* ------------------------------------------------------------------------------
* The 1818 MHz modulator sits idle on the same transconductor drains, its
* LO2 gate bias at VSS and its E and F held at VSS, as band holds them.
Xvi_converter IFI_P IFI_N IFQ_P IFQ_N SI_P SI_N SQ_P SQ_N IB_VI VDD VDD VSS vi_converter
Xssb_idle     SI_P SI_N SQ_P SQ_N LO2I_P LO2I_N LO2Q_P LO2Q_N VSS VSS VSS VDD VSS ssb_mixer
Xssb_mixer_900 SI_P SI_N SQ_P SQ_N LO2I_P LO2I_N LO2Q_N LO2Q_P E9 F9 VDD VDD VSS ssb_mixer
Xdse_900      E9 F9 CMC_LOAD BUF_IN IB_DSE VDD VDD VDD VSS dse_900
Xcmfb_900     E9 F9 CMC_DRIVE IB_CM VDD VDD VSS cmfb
Cwire_e9      E9        VSS      10f
Cwire_f9      F9        VSS      10f
Cwire_bufin   BUF_IN    VSS      10f

* ------------------------------------------------------------------------------
*  Buffer input
* ------------------------------------------------------------------------------
* Gate capacitance and the 5 kohm resistor to the buffer's own gate bias
Cbuffer    BUF_IN    0        0.1p
Rbuffer    BUF_IN    BUF_BIAS 5k
Vbuffer    BUF_BIAS  0        0.85

* ------------------------------------------------------------------------------
*  Tian probe
* ------------------------------------------------------------------------------
* Voltage tones in series between the cmfb output and the load gates
Vprobe     CMC_LOAD  tone1    0
Vtone04    tone1     tone2    0 sin(0 2m 4e6  0 0 0)
Vtone12    tone2     tone3    0 sin(0 2m 12e6 0 0 37)
Vtone20    tone3     tone4    0 sin(0 2m 20e6 0 0 74)
Vtone28    tone4     tone5    0 sin(0 2m 28e6 0 0 111)
Vtone40    tone5     tone6    0 sin(0 2m 40e6 0 0 148)
Vtone56    tone6     CMC_DRIVE 0 sin(0 2m 56e6 0 0 185)

* Current tones into the cmfb output, through a 0 V ammeter
Itone08    0         inject   0 sin(0 1u 8e6  0 0 0)
Itone16    0         inject   0 sin(0 1u 16e6 0 0 53)
Itone24    0         inject   0 sin(0 1u 24e6 0 0 106)
Itone32    0         inject   0 sin(0 1u 32e6 0 0 159)
Itone48    0         inject   0 sin(0 1u 48e6 0 0 212)
Itone64    0         inject   0 sin(0 1u 64e6 0 0 265)
Vinject    inject    CMC_DRIVE 0

.options method=gear reltol=1e-4

.control
save v(cmc_drive) v(cmc_load) i(vprobe) i(vinject)

* 80 ns for the loop to settle from the held-LO operating point, then
* exactly one period of the 4 MHz grid
tran 20p 330n 80n 20p
linearize v(cmc_drive) v(cmc_load) i(vprobe) i(vinject)
let last = length(time) - 2
let t = time[0,last] - time[0]
let drive = v(cmc_drive)[0,last]
let load = v(cmc_load)[0,last]
let forward = -i(vprobe)[0,last]
let injected = i(vinject)[0,last]

* voltage return ratio at the voltage tones
let voltage_freq = vector(6)
let voltage_ratio = vector(6)*j(1)
set k = 0
foreach f 4e6 12e6 20e6 28e6 40e6 56e6
  let w = 2*pi*$f*t
  let drive_phasor = mean(drive*cos(w)) - j(mean(drive*sin(w)))
  let load_phasor = mean(load*cos(w)) - j(mean(load*sin(w)))
  let voltage_freq[$k] = $f
  let voltage_ratio[$k] = -drive_phasor/load_phasor
  let k = $k + 1
  set k = "$&k"
end

* current return ratio at the current tones
let current_freq = vector(6)
let current_ratio = vector(6)*j(1)
set k = 0
foreach f 8e6 16e6 24e6 32e6 48e6 64e6
  let w = 2*pi*$f*t
  let forward_phasor = mean(forward*cos(w)) - j(mean(forward*sin(w)))
  let injected_phasor = mean(injected*cos(w)) - j(mean(injected*sin(w)))
  let current_freq[$k] = $f
  let current_ratio[$k] = -(forward_phasor - injected_phasor)/forward_phasor
  let k = $k + 1
  set k = "$&k"
end

* loop gain at 8 to 56 MHz, each missing ratio interpolated in log frequency
let loop_freq = vector(10)
let loop = vector(10)*j(1)
let n = 0
let m = 0
while m < 5
  let x = ln(current_freq[m]/voltage_freq[m])/ln(voltage_freq[m+1]/voltage_freq[m])
  let step = voltage_ratio[m+1]/voltage_ratio[m]
  let tv = voltage_ratio[m]*mag(step)^x*(cos(x*ph(step)) + j(sin(x*ph(step))))
  let ti = current_ratio[m]
  let loop_freq[n] = current_freq[m]
  let loop[n] = (tv*ti - 1)/(tv + ti + 2)
  let n = n + 1
  let x = ln(voltage_freq[m+1]/current_freq[m])/ln(current_freq[m+1]/current_freq[m])
  let step = current_ratio[m+1]/current_ratio[m]
  let ti = current_ratio[m]*mag(step)^x*(cos(x*ph(step)) + j(sin(x*ph(step))))
  let tv = voltage_ratio[m+1]
  let loop_freq[n] = voltage_freq[m+1]
  let loop[n] = (tv*ti - 1)/(tv + ti + 2)
  let n = n + 1
  let m = m + 1
end
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* worst margin over every 0 dB crossing
let k = 1
let crossings = 0
let margin = 1000
while k < 10
  if loop_db[k-1]*loop_db[k] <= 0
    if loop_db[k-1] <> loop_db[k]
      let x = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
      let candidate = 180 + loop_deg[k-1] + x*(loop_deg[k] - loop_deg[k-1])
      if candidate < margin
        let margin = candidate
      end
      let crossings = crossings + 1
    end
  end
  let k = k + 1
end

* A loop whose phase at 8 MHz is not a lag is not negative feedback, and no
* figure is printed for it.
if crossings > 0
  if loop_deg[0] < 0
    if loop_deg[0] > -180
      echo "phase_margin_deg = $&margin"
    end
  end
end
.endc
.end
