.subckt hs_ota P N Z TB T0 T1 T2 T3 T4 T5 EN VDD VSS

* INPUT PAIR
* unit 0.95u/4u at 0.98 uA a side, gm/ID about 6.2 (budget O4, O5, O6)
* each slice half is its own instance, one finger a unit
XPB mirror P TB VSS sg13_hv_nmos w=23.75u l=4u ng=25
XNB Z N TB VSS sg13_hv_nmos w=23.75u l=4u ng=25
XP0 mirror P T0 VSS sg13_hv_nmos w=0.95u l=4u ng=1
XN0 Z N T0 VSS sg13_hv_nmos w=0.95u l=4u ng=1
XP1 mirror P T1 VSS sg13_hv_nmos w=1.90u l=4u ng=2
XN1 Z N T1 VSS sg13_hv_nmos w=1.90u l=4u ng=2
XP2 mirror P T2 VSS sg13_hv_nmos w=3.80u l=4u ng=4
XN2 Z N T2 VSS sg13_hv_nmos w=3.80u l=4u ng=4
XP3 mirror P T3 VSS sg13_hv_nmos w=7.60u l=4u ng=8
XN3 Z N T3 VSS sg13_hv_nmos w=7.60u l=4u ng=8
XP4 mirror P T4 VSS sg13_hv_nmos w=15.20u l=4u ng=16
XN4 Z N T4 VSS sg13_hv_nmos w=15.20u l=4u ng=16
XP5 mirror P T5 VSS sg13_hv_nmos w=30.40u l=4u ng=32
XN5 Z N T5 VSS sg13_hv_nmos w=30.40u l=4u ng=32

* CASCODED MIRROR
* stacked diodes: a fixed cascode bias left M5 in triode at code 0, ff_hot (budget O8, O9)
* M5 and M6 sit in their own wells on their sources, so the pair keeps its VDS at ss_cold
XM3 top_in top_in VDD VDD sg13_hv_pmos w=48u l=1u ng=8
XM4 top_out top_in VDD VDD sg13_hv_pmos w=48u l=1u ng=8
XM5 mirror mirror top_in top_in sg13_hv_pmos w=36u l=0.5u ng=4
XM6 Z mirror top_out top_out sg13_hv_pmos w=36u l=0.5u ng=4

* POWER-DOWN
* both mirror gates to VDD; the tails die with the DAC, so Z is left to the pre-charge
XCLAMPTOP top_in EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XCLAMPMIRROR mirror EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

.ends
