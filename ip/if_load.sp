* ==============================================================================
*  if_load.sp  --  IF tanks at 450 MHz for X and Y
* ==============================================================================

.subckt if_load IFI_P IFI_N IFQ_P IFQ_N VDD VSS

* ------------------------------------------------------------------------------
*  Coils
* ------------------------------------------------------------------------------

XLI_P   IFI_P  VDD  VSS  coil      l=50n     f0=450e6
XLI_N   IFI_N  VDD  VSS  coil      l=50n     f0=450e6
XLQ_P   IFQ_P  VDD  VSS  coil      l=50n     f0=450e6
XLQ_N   IFQ_N  VDD  VSS  coil      l=50n     f0=450e6

* ------------------------------------------------------------------------------
*  Trim capacitors
* ------------------------------------------------------------------------------
* Returned to VDD rather than VSS, so supply ripple moves each tank as a whole.

XCI_P   IFI_P  VDD       cap_cmim  w=34.2u   l=34.2u   ; 1.75 pF, centres the tanks near 468 MHz at tt
XCI_N   IFI_N  VDD       cap_cmim  w=34.2u   l=34.2u
XCQ_P   IFQ_P  VDD       cap_cmim  w=34.2u   l=34.2u
XCQ_N   IFQ_N  VDD       cap_cmim  w=34.2u   l=34.2u

.ends if_load
