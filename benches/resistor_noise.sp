resistor_noise -- thermal noise of the kit's rppd and rsil in .noise
* ==============================================================================
*  resistor_noise.sp  --  kit resistor noise against 4kTR
* ==============================================================================
* Each resistor carries a small DC current from a current source, so its own
* noise is all that reaches its top node. The ratio is the output density
* squared over 4kTR, with R and T taken from the operating point.

* KLU refuses .noise, so the solver is pinned.
.option sparse

* ------------------------------------------------------------------------------
*  Resistors under test
* ------------------------------------------------------------------------------
Irppd    0        top_rppd   dc 10u ac 1
Xrppd    top_rppd low_rppd   0          rppd   w=1u  l=3.87u  b=0
Vrppd    low_rppd 0          0
Irsil    0        top_rsil   dc 10u ac 1
Xrsil    top_rsil low_rsil   0          rsil   w=1u  l=50u    b=0
Vrsil    low_rsil 0          0

* ------------------------------------------------------------------------------
*  Bench temperature
* ------------------------------------------------------------------------------
Btemp    celsius  0          v=temper

.control
op
let kelvin = v(celsius) + 273.15
let rppd_ohm = v(top_rppd) / i(Vrppd)
let rsil_ohm = v(top_rsil) / i(Vrsil)
let four_kt = 4 * 1.380649e-23 * kelvin
echo "bench_temp_c = $&v(celsius)"
echo "rppd_ohm = $&rppd_ohm"
echo "rsil_ohm = $&rsil_ohm"

* rppd
noise v(top_rppd) Irppd lin 1 1e6 1e6
let rppd_noise_ratio_1mhz = onoise_spectrum^2 / (op1.four_kt * op1.rppd_ohm)
echo "rppd_noise_ratio_1mhz = $&rppd_noise_ratio_1mhz"
noise v(top_rppd) Irppd lin 1 100e6 100e6
let rppd_noise_ratio_100mhz = onoise_spectrum^2 / (op1.four_kt * op1.rppd_ohm)
echo "rppd_noise_ratio_100mhz = $&rppd_noise_ratio_100mhz"
noise v(top_rppd) Irppd lin 1 1.8e9 1.8e9
let rppd_noise_ratio = onoise_spectrum^2 / (op1.four_kt * op1.rppd_ohm)
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* rsil
noise v(top_rsil) Irsil lin 1 1e6 1e6
let rsil_noise_ratio_1mhz = onoise_spectrum^2 / (op1.four_kt * op1.rsil_ohm)
echo "rsil_noise_ratio_1mhz = $&rsil_noise_ratio_1mhz"
noise v(top_rsil) Irsil lin 1 100e6 100e6
let rsil_noise_ratio_100mhz = onoise_spectrum^2 / (op1.four_kt * op1.rsil_ohm)
echo "rsil_noise_ratio_100mhz = $&rsil_noise_ratio_100mhz"
noise v(top_rsil) Irsil lin 1 1.8e9 1.8e9
let rsil_noise_ratio = onoise_spectrum^2 / (op1.four_kt * op1.rsil_ohm)
echo "rsil_noise_ratio = $&rsil_noise_ratio"
.endc
.end
