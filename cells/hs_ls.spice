.subckt hs_ls A VDDD VDD VSS Y YB

* INPUT COMPLEMENT
XIP a_bar A VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 ; budget P2
XIN a_bar A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* LATCH
XN1 left A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; beats XP1 at 1.08 V, budget P3
XN2 right a_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; budget P3
XP1 left right VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 ; weak keeper, budget P3
XP2 right left VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 ; budget P3

* OUTPUTS
XYP Y left VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XYN Y left VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XBP YB right VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XBN YB right VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
