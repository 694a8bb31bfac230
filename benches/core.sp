core -- drawn upconverter core between the chain's sources and loads
* ==============================================================================
*  core.sp  --  IF quadrature of the first stage alone
* ==============================================================================
* The transconductor outputs are held near 0.75 V through 10 ohm, so the IF
* tanks see the second stage's input as in the chain. The test outputs sit
* at VDD through 1 kohm, as the deselected test multiplexer holds them.

.param bb_amplitude = 0.125
.param lo_amplitude = 0.3
.param lo1_period   = {1/450e6}
.param bb_frequency = 18e6
.include $ROOT/ip/bias.sp
.include $ROOT/ip/if_load.sp
.include $ROOT/ip/vi_converter.sp
.include $ROOT/ip/coil.sp

* ------------------------------------------------------------------------------
*  Device and loads
* ------------------------------------------------------------------------------
Xbias         IREF IB_MIX IB_VI IB_DSE IB_CM IB_BUF IB_DET VDD VSS bias
Xupconverter  BBI_P BBI_N BBQ_P BBQ_N LO1I_P LO1I_N LO1Q_P LO1Q_N
+             IFI_P IFI_N IFQ_P IFQ_N IB_MIX IT_MIX VDD VSS upconverter
Xif_load      IFI_P IFI_N IFQ_P IFQ_N VDD VSS if_load
Xvi_converter IFI_P IFI_N IFQ_P IFQ_N SI_P SI_N SQ_P SQ_N IB_VI IT_VI VDD VSS vi_converter

Vhold   hold 0 0.75
Rsip    SI_P hold 10
Rsin    SI_N hold 10
Rsqp    SQ_P hold 10
Rsqn    SQ_N hold 10
Ritmix  IT_MIX VDD 1k
Ritvi   IT_VI  VDD 1k

* unused bias outputs into 10 kohm, near a diode's voltage
Ribdse  IB_DSE 0 10k
Ribcm   IB_CM  0 10k
Ribbuf  IB_BUF 0 10k
Ribdet  IB_DET 0 10k

* ------------------------------------------------------------------------------
*  Supply
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 {vdd}
Rvdd    VDD_BENCH VDD 0.1
Rvss    VSS 0 0.1

* ------------------------------------------------------------------------------
*  Baseband, Q lagging I
* ------------------------------------------------------------------------------
Vbbip  bbip_s 0 sin(0.9 {bb_amplitude}  {bb_frequency} 0 0 90)
Vbbin  bbin_s 0 sin(0.9 {-bb_amplitude} {bb_frequency} 0 0 90)
Vbbqp  bbqp_s 0 sin(0.9 {bb_amplitude}  {bb_frequency} 0 0 0)
Vbbqn  bbqn_s 0 sin(0.9 {-bb_amplitude} {bb_frequency} 0 0 0)
Rbbip  bbip_s BBI_P 50
Rbbin  bbin_s BBI_N 50
Rbbqp  bbqp_s BBQ_P 50
Rbbqn  bbqn_s BBQ_N 50

* ------------------------------------------------------------------------------
*  LO1, Q lagging I
* ------------------------------------------------------------------------------
.include $ROOT/benches/lo_wave.sp
Blo1ip lo1ip_s 0 V = {lo_amplitude}   * lo_wave(time, {lo1_period}, {0.75*lo1_period})
Blo1in lo1in_s 0 V = {-lo_amplitude}  * lo_wave(time, {lo1_period}, {0.75*lo1_period})
Blo1qp lo1qp_s 0 V = {lo_amplitude}   * lo_wave(time, {lo1_period}, 0)
Blo1qn lo1qn_s 0 V = {-lo_amplitude}  * lo_wave(time, {lo1_period}, 0)
Rlo1ip lo1ip_s LO1I_P 50
Rlo1in lo1in_s LO1I_N 50
Rlo1qp lo1qp_s LO1Q_P 50
Rlo1qn lo1qn_s LO1Q_N 50

* ------------------------------------------------------------------------------
*  Reference
* ------------------------------------------------------------------------------
Iref   VDD_BENCH IREF 50u
Rref   IREF 0 1meg
Cref   IREF 0 1p

.control
save v(IFI_P) v(IFI_N) v(IFQ_P) v(IFQ_N)

* The IF lines lie below 0.6 GHz, so the step may be 40 ps: against 10 ps it
* moved the sideband at tt by 0.07 dB and cut the run from 110 s to 47 s
* with the PWL LO sources of that time. Trapezoidal steps take the 40 ps
* limit with no step rejected, which took a further 20 % off (README
* section 1.5).
option method=trap
tran 10p 151.2n 39.9n 40p
let x = v(IFI_P) - v(IFI_N)
let y = v(IFQ_P) - v(IFQ_N)
wrdata x.txt x
wrdata y.txt y
.endc
.end
