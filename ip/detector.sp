* ==============================================================================
*  detector.sp  --  rectifying squarer with replica subtraction
* ==============================================================================
* DET sinks the squarer's current less the replica's. The replica cancels the
* squarer's bias current, but not the pair's mismatch. Both sides have
* regulated cascodes, because the weak-inversion squarer moves 1 % for 10 mV
* of drain voltage, which is larger than the -18 dBm signal and than the
* test-mode budget.
*
* The replica's current returns into DET through a cascoded PMOS mirror. Its
* input drain (prep) sits one VSG below VDD while the tester holds DET at
* 0.6 V, so the two sides' drains are up to 0.2 V apart at 1.32 V. Current
* that follows that difference stands in DET with no signal, where hot the
* squarer gives only 0.4 uA at -18 dBm. The mirror is therefore 1 um long,
* XMPCP keeps both its cascodes saturated from ss_cold to ff at 1.32 V and
* 105 C, and dsq is held low so that the replica's stack fits under prep at
* ss_cold.
*
* Each output has its own squarer, tap and gate bias. A second tap on the one
* squarer gate would load it with the idle output, which cost 3.3 dB of gate
* swing, and larger taps to win it back would couple RF_OUT to RF_OUT_900
* below the 40 dB isolation row. Only the selected band's squarer and replica
* are biased, so the idle pair adds neither current nor offset to DET.

.subckt detector RF_OUT RF_OUT_900 DET IB_DET EN_1818 EN_900 VDD VSS

* ------------------------------------------------------------------------------
*  Bias and PMOS cascode gate
* ------------------------------------------------------------------------------
XMB    IB_DET IB_DET VSS    VSS   sg13_lv_nmos w=50u  l=0.5u ng=5   ; 50 uA, weak inversion, gm/ID 22
XMN1   vcp    IB_DET VSS    VSS   sg13_lv_nmos w=10u  l=0.5u ng=1   ; 10 uA
XMPCP  vcp    vcp    VDD    VDD   sg13_lv_pmos w=2u   l=1u   ng=1   ; PMOS cascode gate, VDD - 0.73 V

* ------------------------------------------------------------------------------
*  Squarer and replica
* ------------------------------------------------------------------------------
XCT    RF_OUT gsq                 cap_cmim     w=5.9u l=5.9u        ; 52 fF tap, 0.48 of RF_OUT at the gate
XRS    bias18 gsq    VSS          rppd         w=0.5u l=38u         ; 20 kohm gate bias
XRR    bias18 grep   VSS          rppd         w=0.5u l=38u
XCR    grep   VSS                 cap_cmim     w=5.9u l=5.9u        ; replica sees the same gate network
XMSQ   dsq    gsq    VSS    VSS   sg13_lv_nmos w=20u  l=0.5u ng=2   ; 20 uA, squarer
XMRE   drep   grep   VSS    VSS   sg13_lv_nmos w=20u  l=0.5u ng=2   ; 20 uA, replica
XMSQC  DET    rsq    dsq    VSS   sg13_lv_nmos w=40u  l=1u   ng=4   ; wide, so it stays saturated between dsq and DET
XMREC  prep   rrep   drep   VSS   sg13_lv_nmos w=40u  l=1u   ng=4
XMASQ  rsq    dsq    VSS    VSS   sg13_lv_nmos w=16u  l=1u   ng=2   ; holds dsq near 0.27 V
XMARE  rrep   drep   VSS    VSS   sg13_lv_nmos w=16u  l=1u   ng=2
XRASQ  VDD    rsq    VSS          rppd         w=0.5u l=90u         ; about 14 uA
XRARE  VDD    rrep   VSS          rppd         w=0.5u l=90u

* ------------------------------------------------------------------------------
*  Replica current returned into DET
* ------------------------------------------------------------------------------
XMPR   sr     prep   VDD    VDD   sg13_lv_pmos w=10u  l=1u   ng=1   ; L 1 um for output resistance
XMPRC  prep   vcp    sr     VDD   sg13_lv_pmos w=40u  l=1u   ng=4   ; wide, saturated on 0.2 V
XMPS   ss     prep   VDD    VDD   sg13_lv_pmos w=10u  l=1u   ng=1
XMPSC  DET    vcp    ss     VDD   sg13_lv_pmos w=40u  l=1u   ng=4

* ------------------------------------------------------------------------------
*  882 MHz squarer and its replica
* ------------------------------------------------------------------------------
XCT9   RF_OUT_900 gsq9            cap_cmim     w=6.1u l=6.1u        ; 7 % over XCT, because the gate network passes less at 882 MHz
XRS9   bias9  gsq9   VSS          rppd         w=0.5u l=38u
XMSQ9  dsq    gsq9   VSS    VSS   sg13_lv_nmos w=20u  l=0.5u ng=2   ; 20 uA, squarer
XRR9   bias9  grep9  VSS          rppd         w=0.5u l=38u
XCR9   grep9  VSS                 cap_cmim     w=6.1u l=6.1u
XMRE9  drep   grep9  VSS    VSS   sg13_lv_nmos w=20u  l=0.5u ng=2   ; 20 uA, replica

* ------------------------------------------------------------------------------
*  Band select of the gate bias
* ------------------------------------------------------------------------------
* The gate-bias resistors carry no DC, so the gates pass IB_DET with no drop.
* The idle pair's bias line is held at VSS.
XG18N  IB_DET EN_1818 bias18 VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XG18P  IB_DET EN_900  bias18 VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XH18   bias18 EN_900  VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XG9N   IB_DET EN_900  bias9  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XG9P   IB_DET EN_1818 bias9  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XH9    bias9  EN_1818 VSS    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

.ends detector
