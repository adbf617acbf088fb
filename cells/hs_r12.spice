.subckt hs_r12 X W IN VSS
* R1: one unit, X to IN
XR1 X IN VSS rppd w=2u l=12.1u b=0 ; 1.60 kohm at tt, 6 squares of 2 um so the unit's noise stays in budget M4
* R2: two units in series, W to IN
XR2A W mid VSS rppd w=2u l=12.1u b=0
XR2B mid IN VSS rppd w=2u l=12.1u b=0
* end dummies of the interdigitated row
XRD1 VSS VSS VSS rppd w=2u l=12.1u b=0
XRD2 VSS VSS VSS rppd w=2u l=12.1u b=0
.ends
