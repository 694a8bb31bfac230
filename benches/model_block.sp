model_block -- upmix with the sources of one model block run
* ==============================================================================
*  model_block.sp  --  records for the behavioural model
* ==============================================================================
* The model bench puts the corner's header, the cells and the source knobs of
* sources.sp (and ripple_amplitude) in front of this file. The top is the
* chain's, in the chain's order, so a seed draws the same mismatch here.

.include $ROOT/ip/upmix.sp
.include $ROOT/benches/sources.sp

* ------------------------------------------------------------------------------
*  Supply and test select
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 pulse({vdd-ripple_amplitude} {vdd+ripple_amplitude} 0 1n 1n {1/90e6-1n} {1/45e6})
Vtsel   tsel_s 0 0
Rtsel0  tsel_s TSEL0 1k
Rtsel1  tsel_s TSEL1 1k
Rtsel2  tsel_s TSEL2 1k
Rtsel3  tsel_s TSEL3 1k
Rtsel4  tsel_s TSEL4 1k

.control
save v(xdut.ifi_p) v(xdut.ifi_n) v(xdut.ifq_p) v(xdut.ifq_n) v(xdut.e) v(xdut.f)
save v(RF_OUT) v(BBI_P) v(BBI_N) v(BBQ_P) v(BBQ_N) v(VDD)
* The record starts 30 ns after the start, where the chain's does, so that
* the model and the chain read their records at the same place.
tran 10p 141.2n 29.9n 10p
wrdata x.txt v(xdut.ifi_p)-v(xdut.ifi_n)
wrdata y.txt v(xdut.ifq_p)-v(xdut.ifq_n)
wrdata ef.txt v(xdut.e)-v(xdut.f)
wrdata rf.txt v(RF_OUT)
wrdata bbi.txt v(BBI_P)-v(BBI_N)
wrdata bbq.txt v(BBQ_P)-v(BBQ_N)
wrdata vdd.txt v(VDD)
.endc
.end
