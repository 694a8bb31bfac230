band_settle -- bias currents and tank common mode after BAND edges, LO and baseband quiet
* ==============================================================================
*  band_settle.sp  --  selected path settling after each BAND edge
* ==============================================================================
* The LO trapezoids of sources.sp keep their breakpoints at zero amplitude,
* which holds the step near 15 ps for the whole run. Every LO and baseband
* pin is therefore held at its mean by a DC source through its own
* impedance here, and every other condition of sources.sp is kept.

.param band_high = 50n
.param band_low  = 2.05u
.include $ROOT/ip/upmix.sp

* ------------------------------------------------------------------------------
*  Device and supply path
* ------------------------------------------------------------------------------
Xdut    BBI_P BBI_N BBQ_P BBQ_N LO1I_P LO1I_N LO1Q_P LO1Q_N LO2I_P LO2I_N LO2Q_P LO2Q_N
+       IREF RF_OUT TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 ATEST BAND RF_OUT_900 VDD VSS upmix
Vsupply VDD_BENCH 0         {vdd}
Rvdd    VDD_BENCH VDD       0.1
Rvss    VSS       0         0.1

* ------------------------------------------------------------------------------
*  Baseband at its common mode, LO pins at their mean
* ------------------------------------------------------------------------------
Vbb     bb_s      0         0.9
Rbbip   bb_s      BBI_P     50
Rbbin   bb_s      BBI_N     50
Rbbqp   bb_s      BBQ_P     50
Rbbqn   bb_s      BBQ_N     50
Rlo1ip  0         LO1I_P    50
Rlo1in  0         LO1I_N    50
Rlo1qp  0         LO1Q_P    50
Rlo1qn  0         LO1Q_N    50
Rlo2ip  0         LO2I_P    50
Rlo2in  0         LO2I_N    50
Rlo2qp  0         LO2Q_P    50
Rlo2qn  0         LO2Q_N    50

* ------------------------------------------------------------------------------
*  Reference, tester and loads
* ------------------------------------------------------------------------------
Iref    VDD_BENCH IREF      50u
Rref    IREF      0         1meg
Cref    IREF      0         1p
Vatest  ATEST     0         0.6
Rload   RF_OUT    0         50
Rload9  RF_OUT_900 0        50
Vtsel   tsel_s    0         0
Rtsel0  tsel_s    TSEL0     1k
Rtsel1  tsel_s    TSEL1     1k
Rtsel2  tsel_s    TSEL2     1k
Rtsel3  tsel_s    TSEL3     1k
Rtsel4  tsel_s    TSEL4     1k

* ------------------------------------------------------------------------------
*  Band select, 1 ns edges through 1 kohm
* ------------------------------------------------------------------------------
* 1818 MHz from the operating point, 882 MHz from band_high and 1818 MHz
* again from band_low to the end of the run at 4.05 us. Each window is twice
* the row's limit, so every final value is read well after the settling it
* judges, and the idle path has long reached its disabled level before the
* next edge selects it.
Vband   band_s    0         pwl(0 0 {band_high} 0 {band_high+1n} {vdd} {band_low} {vdd} {band_low+1n} 0)
Rband   band_s    BAND      1k

.control
* gate bias replica, buffer and tank of each band
save v(band_s) v(xdut.e) v(xdut.f) v(xdut.e9) v(xdut.f9)
save @n.xdut.xssb_mixer.xml.nsg13_lv_nmos[ids] @n.xdut.xssb_mixer_900.xml.nsg13_lv_nmos[ids]
save @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer_900.xm1.nsg13_lv_nmos[ids]

* steered bias lines, each gate and the pull-down on its line
save @n.xdut.xband.xsd1n.nsg13_lv_nmos[ids] @n.xdut.xband.xsd1p.nsg13_lv_pmos[ids] @n.xdut.xband.xpd1.nsg13_lv_nmos[ids]
save @n.xdut.xband.xsc1n.nsg13_lv_nmos[ids] @n.xdut.xband.xsc1p.nsg13_lv_pmos[ids] @n.xdut.xband.xpc1.nsg13_lv_nmos[ids]
save @n.xdut.xband.xsb1n.nsg13_lv_nmos[ids] @n.xdut.xband.xsb1p.nsg13_lv_pmos[ids] @n.xdut.xband.xpb1.nsg13_lv_nmos[ids]
save @n.xdut.xband.xsd9n.nsg13_lv_nmos[ids] @n.xdut.xband.xsd9p.nsg13_lv_pmos[ids] @n.xdut.xband.xpd9.nsg13_lv_nmos[ids]
save @n.xdut.xband.xsc9n.nsg13_lv_nmos[ids] @n.xdut.xband.xsc9p.nsg13_lv_pmos[ids] @n.xdut.xband.xpc9.nsg13_lv_nmos[ids]
save @n.xdut.xband.xsb9n.nsg13_lv_nmos[ids] @n.xdut.xband.xsb9p.nsg13_lv_pmos[ids] @n.xdut.xband.xpb9.nsg13_lv_nmos[ids]

* the step follows the DC settling, not the tanks' periods
tran 1n 4.05u 0 2n

* quantities named by band and unit for settle.py
let band = v(band_s)
let ib_dse_1818_a = @n.xdut.xband.xsd1n.nsg13_lv_nmos[ids] + @n.xdut.xband.xsd1p.nsg13_lv_pmos[ids] - @n.xdut.xband.xpd1.nsg13_lv_nmos[ids]
let ib_cm_1818_a = @n.xdut.xband.xsc1n.nsg13_lv_nmos[ids] + @n.xdut.xband.xsc1p.nsg13_lv_pmos[ids] - @n.xdut.xband.xpc1.nsg13_lv_nmos[ids]
let ib_buf_1818_a = @n.xdut.xband.xsb1n.nsg13_lv_nmos[ids] + @n.xdut.xband.xsb1p.nsg13_lv_pmos[ids] - @n.xdut.xband.xpb1.nsg13_lv_nmos[ids]
let ib_dse_900_a = @n.xdut.xband.xsd9n.nsg13_lv_nmos[ids] + @n.xdut.xband.xsd9p.nsg13_lv_pmos[ids] - @n.xdut.xband.xpd9.nsg13_lv_nmos[ids]
let ib_cm_900_a = @n.xdut.xband.xsc9n.nsg13_lv_nmos[ids] + @n.xdut.xband.xsc9p.nsg13_lv_pmos[ids] - @n.xdut.xband.xpc9.nsg13_lv_nmos[ids]
let ib_buf_900_a = @n.xdut.xband.xsb9n.nsg13_lv_nmos[ids] + @n.xdut.xband.xsb9p.nsg13_lv_pmos[ids] - @n.xdut.xband.xpb9.nsg13_lv_nmos[ids]
let gate_bias_1818_a = @n.xdut.xssb_mixer.xml.nsg13_lv_nmos[ids]
let gate_bias_900_a = @n.xdut.xssb_mixer_900.xml.nsg13_lv_nmos[ids]
let buffer_1818_a = @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids]
let buffer_900_a = @n.xdut.xbuffer_900.xm1.nsg13_lv_nmos[ids]
let tank_cm_1818_v = (v(xdut.e) + v(xdut.f)) / 2
let tank_cm_900_v = (v(xdut.e9) + v(xdut.f9)) / 2
set wr_vecnames
set wr_singlescale
wrdata settle.txt band ib_dse_1818_a ib_cm_1818_a ib_buf_1818_a gate_bias_1818_a buffer_1818_a tank_cm_1818_v
+ ib_dse_900_a ib_cm_900_a ib_buf_900_a gate_bias_900_a buffer_900_a tank_cm_900_v
.endc
.end
