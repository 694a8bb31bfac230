* ==============================================================================
*  coil.sp  --  lumped coil, Q of 4 at its design frequency
* ==============================================================================
* The kit has no inductor model. A coil is series L and R, with R set for a Q
* of 4 at f0, and 5 fF per nH from each end to VSS for the winding.

.subckt coil A B VSS l=10n f0=1e9
L1     A    mid   {l}
R1     mid  B     {2*3.14159265*f0*l/4}
CA     A    VSS   {5f*l/1n}
CB     B    VSS   {5f*l/1n}
.ends coil
