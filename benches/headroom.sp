headroom -- saturation margins at the baseband peak
* ==============================================================================
*  headroom.sp  --  least VDS - VDSAT of the signal-path devices
* ==============================================================================
* PSP's vsat output is VDS - VDSS. Device names are those of the schematics,
* so the bench runs with --schematic.

.param bb_amplitude = 0.125
.param lo_amplitude = 0.3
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

* device groups
set gm = ( )
set lo1_switch = ( )
foreach cell ii qq iq qi
  set gm = ( $gm @n.xdut.xupconverter.xmgm_{$cell}_p.nsg13_lv_nmos[vsat] )
  set gm = ( $gm @n.xdut.xupconverter.xmgm_{$cell}_n.nsg13_lv_nmos[vsat] )
  foreach index 1 2 3 4
    set lo1_switch = ( $lo1_switch @n.xdut.xupconverter.xmsw_{$cell}_{$index}.nsg13_lv_nmos[vsat] )
  end
end
set transconductor = ( )
foreach name xmip xmin xmqp xmqn
  set transconductor = ( $transconductor @n.xdut.xvi_converter.{$name}.nsg13_lv_nmos[vsat] )
end
set lo2_switch = ( )
foreach index 1 2 3 4 5 6 7 8
  set lo2_switch = ( $lo2_switch @n.xdut.xssb_mixer.xm{$index}.nsg13_lv_nmos[vsat] )
end
save $gm $lo1_switch $transconductor $lo2_switch
tran 10p 151.2n 39.9n 10p

* least margin of each group over the record
let gm_mv = 1e4
foreach device $gm
  let gm_mv = min(gm_mv, vecmin($device) * 1000)
end
let lo1_switch_mv = 1e4
foreach device $lo1_switch
  let lo1_switch_mv = min(lo1_switch_mv, vecmin($device) * 1000)
end
let transconductor_mv = 1e4
foreach device $transconductor
  let transconductor_mv = min(transconductor_mv, vecmin($device) * 1000)
end
let lo2_switch_mv = 1e4
foreach device $lo2_switch
  let lo2_switch_mv = min(lo2_switch_mv, vecmin($device) * 1000)
end
echo "headroom_gm_mv = $&gm_mv"
echo "headroom_lo1_switch_mv = $&lo1_switch_mv"
echo "headroom_transconductor_mv = $&transconductor_mv"
echo "headroom_lo2_switch_mv = $&lo2_switch_mv"
.endc
.end
