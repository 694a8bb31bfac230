testmode -- bias currents while TSEL0 to TSEL4 are stepped within one record
* ==============================================================================
*  testmode.sp  --  bias shift entering and leaving test mode
* ==============================================================================
* The baseband is held at its common mode so that only DC and whole LO
* periods remain in the branches read. The second run holds TSEL low and
* must read almost nothing.

.param bb_amplitude = 0
.param lo_amplitude = 0.3
.param tsel_on      = 1
.param record_start = 40.0889n
.param segment      = {1e-6/9/7}
.include $ROOT/ip/upmix.sp
.include $ROOT/benches/stimulus.sp

* ------------------------------------------------------------------------------
*  Supply and device
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 {vdd}
Rvdd    VDD_BENCH VDD 0.1
Rvss    VSS 0 0.1
Xdut    BBI_P BBI_N BBQ_P BBQ_N LO1I_P LO1I_N LO1Q_P LO1Q_N LO2I_P LO2I_N LO2Q_P LO2Q_N
+       IREF RF_OUT TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 ATEST VDD VSS upmix

* ------------------------------------------------------------------------------
*  TSEL steps, one segment each, 1 ns edges through 1 kohm
* ------------------------------------------------------------------------------
Vtsel0  tsel0_s 0 pwl(0 0 {record_start+1*segment} 0 {record_start+1*segment+1n} {vdd*tsel_on}
+                     {record_start+2*segment} {vdd*tsel_on} {record_start+2*segment+1n} 0)
Vtsel1  tsel1_s 0 pwl(0 0 {record_start+2*segment} 0 {record_start+2*segment+1n} {vdd*tsel_on}
+                     {record_start+3*segment} {vdd*tsel_on} {record_start+3*segment+1n} 0)
Vtsel2  tsel2_s 0 pwl(0 0 {record_start+3*segment} 0 {record_start+3*segment+1n} {vdd*tsel_on}
+                     {record_start+4*segment} {vdd*tsel_on} {record_start+4*segment+1n} 0)
Vtsel3  tsel3_s 0 pwl(0 0 {record_start+4*segment} 0 {record_start+4*segment+1n} {vdd*tsel_on}
+                     {record_start+5*segment} {vdd*tsel_on} {record_start+5*segment+1n} 0)
Vtsel4  tsel4_s 0 pwl(0 0 {record_start+5*segment} 0 {record_start+5*segment+1n} {vdd*tsel_on}
+                     {record_start+6*segment} {vdd*tsel_on} {record_start+6*segment+1n} 0)
Rtsel0  tsel0_s TSEL0 1k
Rtsel1  tsel1_s TSEL1 1k
Rtsel2  tsel2_s TSEL2 1k
Rtsel3  tsel3_s TSEL3 1k
Rtsel4  tsel4_s TSEL4 1k

.control
* bias branches: mirror outputs, tails, pair sums and test copies
save @n.xdut.xbias.xmpc1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc2.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmpc3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc4.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmpc5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc6.nsg13_lv_pmos[ids]
save @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xmt2.nsg13_lv_nmos[ids]
save @n.xdut.xdetector.xmsq.nsg13_lv_nmos[ids] @n.xdut.xdetector.xmre.nsg13_lv_nmos[ids]

tran 10p 151.2n 39.9n 10p
wrdata testmode.txt @n.xdut.xbias.xmpc1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc2.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpc3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc4.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpc5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc6.nsg13_lv_pmos[ids]
+ @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xmt2.nsg13_lv_nmos[ids]
+ @n.xdut.xdetector.xmsq.nsg13_lv_nmos[ids] @n.xdut.xdetector.xmre.nsg13_lv_nmos[ids]

alterparam tsel_on = 0
reset
tran 10p 151.2n 39.9n 10p
wrdata control.txt @n.xdut.xbias.xmpc1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc2.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpc3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc4.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpc5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc6.nsg13_lv_pmos[ids]
+ @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xmt2.nsg13_lv_nmos[ids]
+ @n.xdut.xdetector.xmsq.nsg13_lv_nmos[ids] @n.xdut.xdetector.xmre.nsg13_lv_nmos[ids]
.endc
.end
