* ==============================================================================
*  lo_wave.sp  --  breakpoint-free LO trapezoid
* ==============================================================================
* The LO pins are behavioural sources of time, not PWL sources. A PWL corner
* is a breakpoint, after which the simulator cuts its step to a tenth, so
* the eight LO pins held the chain near a 7 ps mean step. The same waveform
* without breakpoints runs at the step limit with 30 % fewer time points.
* lo_wave is 0 before delay, then rises through 0 at delay, with 10-90 %
* edges of 0.8 lo_edge and a peak of 1.

.param lo_edge = 75p
.func lo_phase(t, period, delay) {(t - delay)/period + 0.25 - floor((t - delay)/period + 0.25)}
.func lo_wave(t, period, delay) {u(t - delay) * max(-1, min(1, (1 - 4*abs(lo_phase(t, period, delay) - 0.5)) * period / (2*lo_edge)))}
