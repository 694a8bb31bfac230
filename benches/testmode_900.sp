testmode_900 -- bias currents of the 882 MHz band while TSEL0 to TSEL4 are stepped
* ==============================================================================
*  testmode_900.sp  --  bias shift in test mode, 882 MHz band
* ==============================================================================
* The baseband is held at its common mode so that only DC and whole LO
* periods remain in the branches read. One run holds two records: TSEL stays
* low through the first, which must read almost nothing, and steps through
* the second. The first record starts at 200 ns, because the transconductor
* bias node settles from the LO2 start over tens of ns, and a record that
* started at 40 ns drifted 0.5 % with nothing switched.

.param bb_amplitude = 0
.param lo_amplitude = 0.3
.param band_select  = 1
.param control_start = 200.0889n
.param record_start  = {control_start + 1e-6/9}
.param segment       = {1e-6/9/7}
.include $ROOT/ip/upmix.sp
.include $ROOT/benches/stimulus.sp

* ------------------------------------------------------------------------------
*  Supply and test select
* ------------------------------------------------------------------------------
Vsupply VDD_BENCH 0 {vdd}

* ------------------------------------------------------------------------------
*  TSEL steps, one segment each, 1 ns edges through 1 kohm
* ------------------------------------------------------------------------------
Vtsel0  tsel0_s 0 pwl(0 0 {record_start+1*segment} 0 {record_start+1*segment+1n} {vdd}
+                     {record_start+2*segment} {vdd} {record_start+2*segment+1n} 0)
Vtsel1  tsel1_s 0 pwl(0 0 {record_start+2*segment} 0 {record_start+2*segment+1n} {vdd}
+                     {record_start+3*segment} {vdd} {record_start+3*segment+1n} 0)
Vtsel2  tsel2_s 0 pwl(0 0 {record_start+3*segment} 0 {record_start+3*segment+1n} {vdd}
+                     {record_start+4*segment} {vdd} {record_start+4*segment+1n} 0)
Vtsel3  tsel3_s 0 pwl(0 0 {record_start+4*segment} 0 {record_start+4*segment+1n} {vdd}
+                     {record_start+5*segment} {vdd} {record_start+5*segment+1n} 0)
Vtsel4  tsel4_s 0 pwl(0 0 {record_start+5*segment} 0 {record_start+5*segment+1n} {vdd}
+                     {record_start+6*segment} {vdd} {record_start+6*segment+1n} 0)
Rtsel0  tsel0_s TSEL0 1k
Rtsel1  tsel1_s TSEL1 1k
Rtsel2  tsel2_s TSEL2 1k
Rtsel3  tsel3_s TSEL3 1k
Rtsel4  tsel4_s TSEL4 1k

* The bench reads DC averaged over whole LO1 periods, so the truncation error
* may be looser than the chain's: trtol 25 in place of 7 lets the step grow
* towards its 40 ps limit, which took 40 to 60 % off the run and moved the
* shift by 0.003 % or less and the control by 0.012 % or less at each
* locked corner (README section 1.5).
.option trtol=25

.control
* bias outputs
set branches = ( @n.xdut.xbias.xmpc1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc2.nsg13_lv_pmos[ids] )
set branches = ( $branches @n.xdut.xbias.xmpc3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc4.nsg13_lv_pmos[ids] )
set branches = ( $branches @n.xdut.xbias.xmpc5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpc6.nsg13_lv_pmos[ids] )
* first stage, read in its IF coils and in test_mux
* The drawn core's devices are renumbered by extraction, so its tails are read
* as the DC of the IF coils and its copy as the sum of the four test_mux
* devices on IT_MIX.
set branches = ( $branches l.xdut.xif_load.xli_p.l1#branch l.xdut.xif_load.xli_n.l1#branch )
set branches = ( $branches l.xdut.xif_load.xlq_p.l1#branch l.xdut.xif_load.xlq_n.l1#branch )
set copy = ( @n.xdut.xtest_mux.xma1n.nsg13_lv_nmos[ids] @n.xdut.xtest_mux.xma1p.nsg13_lv_pmos[ids] )
set copy = ( $copy @n.xdut.xtest_mux.xmv1n.nsg13_lv_nmos[ids] @n.xdut.xtest_mux.xmv1p.nsg13_lv_pmos[ids] )
* transconductors and copy
set branches = ( $branches @n.xdut.xvi_converter.xmip.nsg13_lv_nmos[ids] @n.xdut.xvi_converter.xmin.nsg13_lv_nmos[ids] )
set branches = ( $branches @n.xdut.xvi_converter.xmqp.nsg13_lv_nmos[ids] @n.xdut.xvi_converter.xmqn.nsg13_lv_nmos[ids] )
set branches = ( $branches @n.xdut.xvi_converter.xmt.nsg13_lv_nmos[ids] )
* dse loads, negative resistance, copy and common-mode tail
set branches = ( $branches @n.xdut.xdse_900.xmle.nsg13_lv_pmos[ids] @n.xdut.xdse_900.xmlf.nsg13_lv_pmos[ids] )
set branches = ( $branches @n.xdut.xdse_900.xmn.nsg13_lv_pmos[ids] @n.xdut.xdse_900.xmt.nsg13_lv_nmos[ids] )
set branches = ( $branches @n.xdut.xcmfb_900.xmt.nsg13_lv_nmos[ids] )
* buffer, its copy and the detector
set branches = ( $branches @n.xdut.xbuffer_900.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer_900.xmt1.nsg13_lv_nmos[ids] )
set branches = ( $branches @n.xdut.xdetector.xmsq.nsg13_lv_nmos[ids] @n.xdut.xdetector.xmre.nsg13_lv_nmos[ids] )
save $branches $copy

* Gear rejected nearly a quarter of its steps in this band. Trapezoidal
* steps reach the 40 ps limit with none rejected, took 44 % off the run at
* tt, and moved the shift by 0.0014 % and the control by 0.0054 % or less
* at the four corners (README section 1.5).
option method=trap
tran 10p 422.3112n 199.9n 40p
let first_copy = 0
foreach device $copy
  let first_copy = first_copy + $device
end
wrdata testmode.txt $branches first_copy
.endc
.end
