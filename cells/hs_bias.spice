.subckt hs_bias IREF EN ENB NB IBC IBB VDD VSS

* REFERENCE
* six fingers of 4.25 um against the DAC's 5 um unit, so a unit carries 1.96 uA (budget O2, O3)
XSWITCH IREF EN NB VSS sg13_hv_nmos w=4u l=0.45u ng=1
XDIODE NB NB VSS VSS sg13_hv_nmos w=25.5u l=4u ng=6


* CCII AND BUFFER CURRENTS
* 10 uA each into the PMOS diodes of hs_ccii and hs_buf, copies of the diode (budget O14)
XIBC IBC NB VSS VSS sg13_hv_nmos w=25.5u l=4u ng=6
XIBB IBB NB VSS VSS sg13_hv_nmos w=25.5u l=4u ng=6

* POWER-DOWN
* IREF opens and NB is held at VSS, so wake-up starts from a dead diode
XCLAMPNB NB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* WIRING
Cw_iref IREF VSS 20f ; about 100 um of Metal2 from the pin
Cw_ibc IBC VSS 20f ; about 100 um of Metal2 to hs_ccii
Cw_ibb IBB VSS 20f ; about 100 um of Metal2 to hs_buf
.ends
