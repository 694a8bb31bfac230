headroom -- saturation margins at the baseband peak
* ==============================================================================
*  headroom.sp  --  least VDS - VDSAT of the signal-path devices
* ==============================================================================
* PSP's vsat output is VDS - VDSS. Device names are those of the schematics,
* so the bench runs with --schematic. potter_upmix.headroom reads the files.

.param bb_amplitude = 0.125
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

* device groups
set gm = ( )
set lo1_switch = ( )
foreach cell ii qq iq qi
  set gm = ( $gm @n.xdut.xupconverter.xmgm_{$cell}_p.nsg13_lv_nmos )
  set gm = ( $gm @n.xdut.xupconverter.xmgm_{$cell}_n.nsg13_lv_nmos )
  foreach index 1 2 3 4
    set lo1_switch = ( $lo1_switch @n.xdut.xupconverter.xmsw_{$cell}_{$index}.nsg13_lv_nmos )
  end
end
set transconductor = ( @n.xdut.xvi_converter.xmip.nsg13_lv_nmos @n.xdut.xvi_converter.xmin.nsg13_lv_nmos )
set transconductor = ( $transconductor @n.xdut.xvi_converter.xmqp.nsg13_lv_nmos @n.xdut.xvi_converter.xmqn.nsg13_lv_nmos )
set lo2_switch = ( )
foreach index 1 2 3 4 5 6 7 8
  set lo2_switch = ( $lo2_switch @n.xdut.xssb_mixer.xm{$index}.nsg13_lv_nmos )
end

* margin and current of every device
set margins = ( )
set currents = ( )
foreach device $gm $lo1_switch $transconductor $lo2_switch
  set margins = ( $margins {$device}[vsat] )
  set currents = ( $currents {$device}[ids] )
end
save $margins $currents
tran 10p 151.2n 39.9n 10p

* one file a group, margin and current of each device in turn
set columns = ( )
foreach device $gm
  set columns = ( $columns {$device}[vsat] {$device}[ids] )
end
wrdata gm.txt $columns
set columns = ( )
foreach device $lo1_switch
  set columns = ( $columns {$device}[vsat] {$device}[ids] )
end
wrdata lo1_switch.txt $columns
set columns = ( )
foreach device $transconductor
  set columns = ( $columns {$device}[vsat] {$device}[ids] )
end
wrdata transconductor.txt $columns
set columns = ( )
foreach device $lo2_switch
  set columns = ( $columns {$device}[vsat] {$device}[ids] )
end
wrdata lo2_switch.txt $columns
.endc
.end
