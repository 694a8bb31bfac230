imbalance -- DC imbalance of each transconductor pair with LO2 running
* ==============================================================================
*  imbalance.sp  --  transconductor P/N imbalance over mismatch
* ==============================================================================
* The netlist and its order are those of the chain bench, so a sample here
* draws the same mismatch as the same sample of the chain. The baseband is
* held at its common mode so that the window of ten LO1 periods holds no IF
* residue, and LO2 runs because the quads starve without it.

.param bb_amplitude = 0
.param lo_amplitude = 0.3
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

.control
save @n.xdut.xvi_converter.xmip.nsg13_lv_nmos[ids] @n.xdut.xvi_converter.xmin.nsg13_lv_nmos[ids]
save @n.xdut.xvi_converter.xmqp.nsg13_lv_nmos[ids] @n.xdut.xvi_converter.xmqn.nsg13_lv_nmos[ids]
tran 10p 62.3111n 40n 10p

* transconductor currents
meas tran ip avg @n.xdut.xvi_converter.xmip.nsg13_lv_nmos[ids] from=40.0889n to=62.3111n
meas tran inn avg @n.xdut.xvi_converter.xmin.nsg13_lv_nmos[ids] from=40.0889n to=62.3111n
meas tran qp avg @n.xdut.xvi_converter.xmqp.nsg13_lv_nmos[ids] from=40.0889n to=62.3111n
meas tran qn avg @n.xdut.xvi_converter.xmqn.nsg13_lv_nmos[ids] from=40.0889n to=62.3111n
let vi_imbalance_i_pct = 200 * (ip - inn) / (ip + inn)
let vi_imbalance_q_pct = 200 * (qp - qn) / (qp + qn)
let vi_current_ma = (ip + inn + qp + qn) * 1000
echo "vi_imbalance_i_pct = $&vi_imbalance_i_pct"
echo "vi_imbalance_q_pct = $&vi_imbalance_q_pct"
echo "vi_current_ma = $&vi_current_ma"
.endc
.end
