* ==============================================================================
*  stimulus.sp  --  standard sources and loads around upmix
* ==============================================================================
* Included by the benches after they set bb_amplitude, lo_amplitude (V peak
* per pin) and band_select. Each bench adds its own supply source on
* VDD_BENCH and drives TSEL0 to TSEL4.

.param bbi_amplitude  = {bb_amplitude}
.param bbq_amplitude  = {bb_amplitude}
.param lo2i_amplitude = {lo_amplitude}
.param lo2q_amplitude = {lo_amplitude}
.param lo2_frequency  = 1350e6
.include $ROOT/benches/sources.sp
