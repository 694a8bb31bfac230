* ==============================================================================
*  detector.sp  --  rectifying squarer with replica subtraction
* ==============================================================================
* DET sinks the squarer's current less the replica's, so it reads output
* power with no standing offset. Both sides have regulated cascodes, because
* the weak-inversion squarer moves 1 % for 10 mV of drain voltage, which is
* larger than the -18 dBm signal and than the test-mode budget.

.subckt detector RF_OUT RF_OUT_900 DET IB_DET VDD VSS

* ------------------------------------------------------------------------------
*  Bias and PMOS cascode gate
* ------------------------------------------------------------------------------
XMB    IB_DET IB_DET VSS    VSS   sg13_lv_nmos w=50u  l=0.5u ng=5   ; 50 uA, weak inversion, gm/ID 22
XMN1   vcp    IB_DET VSS    VSS   sg13_lv_nmos w=10u  l=0.5u ng=1   ; 10 uA
XMPCP  vcp    vcp    VDD    VDD   sg13_lv_pmos w=1u   l=1u   ng=1   ; PMOS cascode gate, VDD - 0.75 V

* ------------------------------------------------------------------------------
*  Squarer and replica
* ------------------------------------------------------------------------------
XCT    RF_OUT gsq                 cap_cmim     w=6u   l=6u          ; 54 fF tap, about 0.4 of RF_OUT at the gate
XRS    IB_DET gsq    VSS          rppd         w=0.5u l=38u         ; 20 kohm gate bias
XRR    IB_DET grep   VSS          rppd         w=0.5u l=38u
XCR    grep   VSS                 cap_cmim     w=6u   l=6u          ; replica sees the same gate network
XMSQ   dsq    gsq    VSS    VSS   sg13_lv_nmos w=20u  l=0.5u ng=2   ; 20 uA, squarer
XMRE   drep   grep   VSS    VSS   sg13_lv_nmos w=20u  l=0.5u ng=2   ; 20 uA, replica
XMSQC  DET    rsq    dsq    VSS   sg13_lv_nmos w=10u  l=1u   ng=1
XMREC  prep   rrep   drep   VSS   sg13_lv_nmos w=10u  l=1u   ng=1
XMASQ  rsq    dsq    VSS    VSS   sg13_lv_nmos w=4u   l=0.5u ng=1   ; holds dsq near 0.35 V
XMARE  rrep   drep   VSS    VSS   sg13_lv_nmos w=4u   l=0.5u ng=1
XRASQ  VDD    rsq    VSS          rppd         w=0.5u l=30u         ; about 20 uA
XRARE  VDD    rrep   VSS          rppd         w=0.5u l=30u

* ------------------------------------------------------------------------------
*  Replica current returned into DET
* ------------------------------------------------------------------------------
XMPR   sr     prep   VDD    VDD   sg13_lv_pmos w=10u  l=0.5u ng=1
XMPRC  prep   vcp    sr     VDD   sg13_lv_pmos w=10u  l=0.5u ng=1
XMPS   ss     prep   VDD    VDD   sg13_lv_pmos w=10u  l=0.5u ng=1
XMPSC  DET    vcp    ss     VDD   sg13_lv_pmos w=10u  l=0.5u ng=1

* ------------------------------------------------------------------------------
*  882 MHz tap
* ------------------------------------------------------------------------------
XCT9   RF_OUT_900 gsq             cap_cmim     w=6u   l=6u
XCR9   grep   VSS                 cap_cmim     w=6u   l=6u

.ends detector
