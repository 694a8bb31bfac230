* ==============================================================================
*  bias.sp  --  reference mirror and cascoded bias currents
* ==============================================================================
* IREF is sunk by MN0. Every IB_* pin sources 50 uA into its block's NMOS
* diode. Wide-swing PMOS cascodes are used because a stacked diode pair
* needs two Vgs, above 1.08 V at ss_cold.

.subckt bias IREF IB_MIX IB_VI IB_DSE IB_CM IB_BUF IB_DET VDD VSS

* ------------------------------------------------------------------------------
*  Reference
* ------------------------------------------------------------------------------
XMN0   IREF   IREF   VSS    VSS   sg13_lv_nmos w=8u   l=2u ng=1   ; 50 uA, L 2 um for low gds/ID
XMN1   gp     IREF   VSS    VSS   sg13_lv_nmos w=8u   l=2u ng=1   ; 1:1, feeds the PMOS reference
XMN2   vbc    IREF   VSS    VSS   sg13_lv_nmos w=2u   l=2u ng=1   ; 12.5 uA for the cascode bias

* ------------------------------------------------------------------------------
*  PMOS reference and cascode bias
* ------------------------------------------------------------------------------
XMP0   sp0    gp     VDD    VDD   sg13_lv_pmos w=40u  l=1u ng=4   ; 50 uA, gm/ID 10 at L 1 um, 1.3 uA/um
XMPC0  gp     vbc    sp0    VDD   sg13_lv_pmos w=20u  l=0.5u ng=2 ; cascode, low Vsd
XMPB   vbc    vbc    VDD    VDD   sg13_lv_pmos w=1.5u l=1u ng=1   ; sized for 0.15 to 0.2 V across XMP0 at every corner

* ------------------------------------------------------------------------------
*  Outputs, 50 uA each
* ------------------------------------------------------------------------------
XMP1   s1     gp     VDD    VDD   sg13_lv_pmos w=40u  l=1u ng=4
XMPC1  IB_MIX vbc    s1     VDD   sg13_lv_pmos w=20u  l=0.5u ng=2
XMP2   s2     gp     VDD    VDD   sg13_lv_pmos w=40u  l=1u ng=4
XMPC2  IB_VI  vbc    s2     VDD   sg13_lv_pmos w=20u  l=0.5u ng=2
XMP3   s3     gp     VDD    VDD   sg13_lv_pmos w=40u  l=1u ng=4
XMPC3  IB_DSE vbc    s3     VDD   sg13_lv_pmos w=20u  l=0.5u ng=2
XMP4   s4     gp     VDD    VDD   sg13_lv_pmos w=40u  l=1u ng=4
XMPC4  IB_CM  vbc    s4     VDD   sg13_lv_pmos w=20u  l=0.5u ng=2
XMP5   s5     gp     VDD    VDD   sg13_lv_pmos w=40u  l=1u ng=4
XMPC5  IB_BUF vbc    s5     VDD   sg13_lv_pmos w=20u  l=0.5u ng=2
XMP6   s6     gp     VDD    VDD   sg13_lv_pmos w=40u  l=1u ng=4
XMPC6  IB_DET vbc    s6     VDD   sg13_lv_pmos w=20u  l=0.5u ng=2

.ends bias
