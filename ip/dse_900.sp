* ==============================================================================
*  dse_900.sp  --  882 MHz floating tank with PMOS negative resistance
* ==============================================================================
* XMN is the Colpitts form of eq. (6) in A 900-MHz/1.8-GHz CMOS Transmitter
* for Dual-Band Applications (Section IV-C): gate coupled to E, drain on F and
* source at VDD, the AC ground shared with XCE and XCF. With the source on F
* and the drain grounded instead, the device adds loss rather than cancelling it.
* F is the drain node, with the same output impedance as E and about
* 10 % more swing, and sensing there keeps the buffer off the gate path.
*
* Finger widths stay at 10 um or less. The lv PMOS model changes bin above
* that and a 20 um finger carries about 45 % less current at the same bias.

.subckt dse_900 E F CMC OUT IB_DSE IT_DSE EN VDD VSS

* ------------------------------------------------------------------------------
*  Tank
* ------------------------------------------------------------------------------
* The quads, loads and XMN add the same capacitance here as in dse, so a
* tank copied from dse with L and C doubled sat near 1.13 GHz. XCE and XCF
* centre it near 915 MHz at tt with LO quiet, where the output at ss_hot is
* the same with either cap_cmim corner. That centre leaves the least output
* spread over the corners crossed with the passives.
XL     E        F        VSS           coil          l=14n   f0=882e6        ; 78 ohm at 882 MHz, the 1818 MHz tank's impedance
XCE    E        VSS                    cap_cmim      w=49.7u l=49.7u         ; 3.8 pF
XCF    F        VSS                    cap_cmim      w=49.7u l=49.7u

* XRX is most of the tank loss, because XMN cancels most of the coil's. rsil
* rises about 45 % from -40 to 105 C and 14 % at wcs, so the loaded Q is
* highest where the weak-inversion transconductors and the first stage give
* the least. Do not replace it with rppd, whose value barely moves.
XRX    E        F        VSS           rsil          w=1u    l=50u           ; 360 ohm at 27 C

* ------------------------------------------------------------------------------
*  Loads
* ------------------------------------------------------------------------------
XMLE   E        CMC      VDD    VDD    sg13_lv_pmos  w=360u  l=0.2u  ng=36   ; gm/ID 13 at 2.8 uA/um and L 0.2 um from the gm/ID table, 0.15 V VDSAT
XMLF   F        CMC      VDD    VDD    sg13_lv_pmos  w=360u  l=0.2u  ng=36

* ------------------------------------------------------------------------------
*  Negative resistance
* ------------------------------------------------------------------------------
* XRB and XCC also make XMN look like over 100 pF on the common mode below
* 40 MHz, which sets the dominant pole of the cmfb loop. Keep their time
* constant when either is resized.
XMN    F        gate     VDD    VDD    sg13_lv_pmos  w=240u  l=0.13u ng=24   ; 48 copies of XMP, gm/ID 10 at 9 uA/um from the gm/ID table
XCC    E        gate                   cap_cmim      w=36u   l=36u           ; 1.9 pF, eight times the gate capacitance
XRB    gate     bias_p   VSS           rppd          w=1u    l=8u            ; 2.1 kohm
XMP    bias_p   bias_p   VDD    VDD    sg13_lv_pmos  w=5u    l=0.13u ng=1    ; 50 uA, half of one XMN finger
XCBP   bias_p   VDD                    cap_cmim      w=26u   l=26u           ; 1 pF, holds the gate bias to VDD

* ------------------------------------------------------------------------------
*  Cascode mirror
* ------------------------------------------------------------------------------
XRC    IB_DSE   mirror   VSS           rppd          w=1u    l=13u           ; 3.4 kohm, cascode gates 0.17 V above the mirror gate
XMB0   mid_in   mirror   VSS    VSS    sg13_lv_nmos  w=16u   l=1u    ng=2    ; gm/ID 12 at 3 uA/um from the gm/ID table
XMC0   mirror   IB_DSE   mid_in VSS    sg13_lv_nmos  w=40u   l=0.5u  ng=4    ; weak inversion, leaves 0.2 V across XMB0
XMB1   mid_p    mirror   VSS    VSS    sg13_lv_nmos  w=16u   l=1u    ng=2
XMC1   bias_p   IB_DSE   mid_p  VSS    sg13_lv_nmos  w=40u   l=0.5u  ng=4

* ------------------------------------------------------------------------------
*  Test copy
* ------------------------------------------------------------------------------
* The cascode gate is driven from the copy drain by XMA, so a test-mode step
* on IT_DSE neither moves the copy nor reaches IB_DSE. XRA is fed from EN, as
* in dse, so the idle tank draws nothing and its cascode gate sits at VSS.
XMT    mid_test mirror   VSS    VSS    sg13_lv_nmos  w=8u    l=1u    ng=1    ; half of XMB0, 26 uA
XMCT   IT_DSE   test_gate mid_test VSS  sg13_lv_nmos  w=4u    l=1u    ng=1    ; L 1 um for output resistance
XMA    test_gate mid_test VSS    VSS    sg13_lv_nmos  w=4u    l=0.5u  ng=1    ; regulated cascode, holds mid_test near 0.38 V
XRA    EN       test_gate VSS          rppd          w=0.5u  l=30u           ; about 20 uA into XMA

* ------------------------------------------------------------------------------
*  Output
* ------------------------------------------------------------------------------
XCO    F        OUT                    cap_cmim      w=34.6u l=34.6u         ; 1.8 pF, about 87 % of F reaches the buffer gate

.ends dse_900
