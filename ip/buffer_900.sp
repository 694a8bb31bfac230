* ==============================================================================
*  buffer_900.sp  --  common-source 50 ohm output stage at 882 MHz
* ==============================================================================
* IN is AC-coupled from F9 of dse_900; its DC is set here.
*
* F9 carries about -33 dBc at 1764 MHz, so the drain network must reject the
* gate's second harmonic, not only avoid making its own. A choke of the
* 1818 MHz choke's reactance keeps just 2 dB between 882 and 1764 MHz. XLT
* and XCTR form a series trap at 1764 MHz that also supplies most of the
* tuning capacitance at 882 MHz, which gives about 12 dB. The trap is
* inductive above 1764 MHz and resonates with the drain capacitance. A trap
* coil of 5 nH put that resonance near 2646 MHz and raised the third harmonic
* to -39 dBc, so the trap coil is small and the resonance lies above 3 GHz.
*
* Every tank element returns to VDD, so the tank's circulating current stays
* off the supply and does not reach RF_OUT through the idle buffer's choke.
*
* The kit bounds every terminal pair of XM1 at 1.6 V, and its drain peak is
* highest at ff, 1.32 V, -40 C with slow passives. XCO1 and XCO2 leave
* 18 ohm in series with the load, so the drain swings little more than
* RF_OUT. A 3.75 pF capacitor left 48 ohm and 1.4 times the output's swing. XLC drops 0.35 V at
* 23 mA, and more at the fast corners, which draw more current. The drain
* tank then resonates near 650 MHz, below the band, which costs about 1 dB.

.subckt buffer_900 IN RF_OUT IB_BUF IT_BUF VDD VSS

* ------------------------------------------------------------------------------
*  Gate bias
* ------------------------------------------------------------------------------
XMD    IB_BUF IB_BUF VSS    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1   ; 50 uA into a 1:330 copy of XM1
XRB    IB_BUF IN         VSS          rppd         w=1u    l=19u          ; 5 kohm, well above the source impedance at F9

* ------------------------------------------------------------------------------
*  Output stage
* ------------------------------------------------------------------------------
XM1    drain  IN     VSS    VSS   sg13_lv_nmos w=200u  l=0.13u ng=50  ; 23 mA at tt, gm/ID 6, no wider so the F9 divider keeps its gate swing
XLC    VDD    drain  VSS          coil         l=11n   f0=882e6       ; choke, 61 ohm at 882 MHz, 0.35 V drop at 23 mA
XCT    drain  VDD                 cap_cmim     w=7u    l=7u           ; tuning trim
XLT    drain  trap   VSS          coil         l=3n    f0=1764e6      ; trap, 8 ohm at 1764 MHz
XCTR   trap   VDD                 cap_cmim     w=42.5u l=42.5u        ; 2.7 pF, series resonance at 1764 MHz, 3.6 pF at 882 MHz
XCO1   drain  RF_OUT              cap_cmim     w=57.7u l=57.7u        ; 5 pF, the pair 18 ohm at 882 MHz
XCO2   drain  RF_OUT              cap_cmim     w=57.7u l=57.7u        ; a pair, because the kit's cmim PCell stops at 8 pF
Cwire_out drain VSS 20f                                               ; est. wire

* ------------------------------------------------------------------------------
*  Test copy
* ------------------------------------------------------------------------------
* XMA drives the cascode gate from the copy drain (regulated cascode), because
* a plain cascode on the short copy moved it more than 1 % as IT_BUF swings.
* XMS returns XMA to VSS only while IB_BUF is up. Disabled, the copy and XRC
* then draw no current. Without XMS the disabled stage drew 54 uA at tt.

XMT1   tail   IB_BUF VSS    VSS   sg13_lv_nmos w=0.25u l=0.13u ng=1   ; 20 uA copy of the bias
XMT2   IT_BUF vcas   tail   VSS   sg13_lv_nmos w=4u    l=1u    ng=1   ; L 1 um for output resistance
XMA    vcas   tail   source VSS   sg13_lv_nmos w=4u    l=0.5u  ng=1   ; holds tail near 0.4 V
XRC    VDD    vcas   VSS          rppd         w=0.5u  l=30u          ; about 20 uA into XMA
XMS    source IB_BUF VSS    VSS   sg13_lv_nmos w=4u    l=0.13u ng=1   ; about 10 mV at 20 uA with the gate at IB_BUF

.ends buffer_900
