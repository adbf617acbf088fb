.subckt hs_bias IREF EN ENB NB IBC IBB VDD VSS

* REFERENCE
* six fingers of 4.25 um against the DAC's 5 um unit, so a unit carries 1.96 uA (budget O2, O3)
XSWITCH IREF EN NB VSS sg13_hv_nmos w=4u l=0.45u ng=1
XDIODE NB NB VSS VSS sg13_hv_nmos w=25.5u l=4u ng=6

* CCII AND BUFFER CURRENTS
* 10 uA each into the PMOS diodes of hs_ccii and hs_buf, copies of the diode (budget O14)
XIBC IBC NB VSS VSS sg13_hv_nmos w=25.5u l=4u ng=6
XIBB IBB NB VSS VSS sg13_hv_nmos w=25.5u l=4u ng=6

* DUMMIES
* one at each end of the three rows that XDIODE, XIBC and XIBB share
XDUMMY1 VSS VSS VSS VSS sg13_hv_nmos w=4.25u l=4u ng=1
XDUMMY2 VSS VSS VSS VSS sg13_hv_nmos w=4.25u l=4u ng=1
XDUMMY3 VSS VSS VSS VSS sg13_hv_nmos w=4.25u l=4u ng=1
XDUMMY4 VSS VSS VSS VSS sg13_hv_nmos w=4.25u l=4u ng=1
XDUMMY5 VSS VSS VSS VSS sg13_hv_nmos w=4.25u l=4u ng=1
XDUMMY6 VSS VSS VSS VSS sg13_hv_nmos w=4.25u l=4u ng=1

* POWER-DOWN
* IREF opens and NB is held at VSS, so wake-up starts from a dead diode
XCLAMPNB NB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends
