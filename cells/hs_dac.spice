.subckt hs_dac NB EN D0 D1 D2 D3 D4 D5 TB T0 T1 T2 T3 T4 T5 VSS

* UNIT SOURCES
* 5u/4u at 1.96 uA: gm/ID about 9.2, VDsat 0.19 V (budget O10, O11)

* base, 25 units
XBASE01 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE02 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE03 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE04 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE05 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE06 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE07 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE08 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE09 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE10 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE11 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE12 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE13 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE14 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE15 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE16 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE17 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE18 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE19 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE20 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE21 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE22 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE23 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE24 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBASE25 base NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* bit 0, 1 unit
XBIT0U01 drain0 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* bit 1, 2 units
XBIT1U01 drain1 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT1U02 drain1 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* bit 2, 4 units
XBIT2U01 drain2 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT2U02 drain2 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT2U03 drain2 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT2U04 drain2 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* bit 3, 8 units
XBIT3U01 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT3U02 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT3U03 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT3U04 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT3U05 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT3U06 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT3U07 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT3U08 drain3 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* bit 4, 16 units
XBIT4U01 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U02 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U03 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U04 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U05 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U06 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U07 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U08 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U09 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U10 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U11 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U12 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U13 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U14 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U15 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT4U16 drain4 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* bit 5, 32 units
XBIT5U01 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U02 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U03 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U04 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U05 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U06 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U07 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U08 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U09 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U10 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U11 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U12 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U13 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U14 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U15 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U16 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U17 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U18 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U19 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U20 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U21 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U22 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U23 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U24 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U25 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U26 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U27 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U28 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U29 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U30 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U31 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIT5U32 drain5 NB VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* DUMMIES
* one at each end of the nine rows
XDUMMY01 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY02 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY03 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY04 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY05 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY06 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY07 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY08 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY09 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY10 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY11 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY12 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY13 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY14 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY15 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY16 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY17 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY18 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* Bit 0 and the odd base unit beside the centre each share their drain strip with one of these.
XDUMMYB base VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XDUMMY0 drain0 VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* DRAIN SWITCHES
* 0.5 um a unit, 5 mV drop at 3.0 V (budget O12)
XSWB TB EN base VSS sg13_hv_nmos w=12.5u l=0.45u ng=5
XSW0 T0 D0 drain0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSW1 T1 D1 drain1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSW2 T2 D2 drain2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSW3 T3 D3 drain3 VSS sg13_hv_nmos w=4u l=0.45u ng=2
XSW4 T4 D4 drain4 VSS sg13_hv_nmos w=8u l=0.45u ng=4
XSW5 T5 D5 drain5 VSS sg13_hv_nmos w=16u l=0.45u ng=8

.ends
