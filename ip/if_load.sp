* ==============================================================================
*  if_load.sp  --  IF tanks at 450 MHz for X and Y
* ==============================================================================

.subckt if_load IFI_P IFI_N IFQ_P IFQ_N VDD VSS

* ------------------------------------------------------------------------------
*  Coils
* ------------------------------------------------------------------------------

XLI_P   IFI_P  VDD  VSS  coil      l=40n     f0=450e6
XLI_N   IFI_N  VDD  VSS  coil      l=40n     f0=450e6
XLQ_P   IFQ_P  VDD  VSS  coil      l=40n     f0=450e6
XLQ_N   IFQ_N  VDD  VSS  coil      l=40n     f0=450e6

* ------------------------------------------------------------------------------
*  Trim capacitors
* ------------------------------------------------------------------------------
* Returned to VDD rather than VSS, so supply ripple moves each tank as a whole.

XCI_P   IFI_P  VDD       cap_cmim  w=40.7u   l=40.7u   ; 2.5 pF, centred with 0.35 pF of next-stage input
XCI_N   IFI_N  VDD       cap_cmim  w=40.7u   l=40.7u
XCQ_P   IFQ_P  VDD       cap_cmim  w=40.7u   l=40.7u
XCQ_N   IFQ_N  VDD       cap_cmim  w=40.7u   l=40.7u

.ends if_load
