.subckt hs_cint Z VSS
* nine 4.44 pF plates, top plate (TopMetal1) on Z; 54.4 um squares at 1.5 fF/um2
* The kit's DRC allows at most 5625 um2 of MIM a device (MIM.g), so 81.6 um plates are not drawable.
XC1 Z VSS cap_cmim w=54.4u l=54.4u
XC2 Z VSS cap_cmim w=54.4u l=54.4u
XC3 Z VSS cap_cmim w=54.4u l=54.4u
XC4 Z VSS cap_cmim w=54.4u l=54.4u
XC5 Z VSS cap_cmim w=54.4u l=54.4u
XC6 Z VSS cap_cmim w=54.4u l=54.4u
XC7 Z VSS cap_cmim w=54.4u l=54.4u
XC8 Z VSS cap_cmim w=54.4u l=54.4u
XC9 Z VSS cap_cmim w=54.4u l=54.4u
.ends
