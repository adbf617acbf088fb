.subckt hs_pd ENIN VDDD VREF Z OUT EN ENB VDD VSS

* VDDD DETECTOR
* The pull-up is four long devices in series with their gates on VDDD, so that it is weakest while VDDD is present.
XDN absent VDDD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; trips near its threshold, budget P4
XDP1 absent VDDD up1 VDD sg13_hv_pmos w=0.5u l=50u ng=1 ; budget P5
XDP2 up1 VDDD up2 VDD sg13_hv_pmos w=0.5u l=50u ng=1
XDP3 up2 VDDD up3 VDD sg13_hv_pmos w=0.5u l=50u ng=1
XDP4 up3 VDDD VDD VDD sg13_hv_pmos w=0.5u l=50u ng=1
XOP present absent VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XON present absent VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* ENABLE LOGIC: run_bar = NAND(ENIN, present)
XGP1 run_bar ENIN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XGP2 run_bar present VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XGN1 run_bar ENIN stack VSS sg13_hv_nmos w=1u l=0.45u ng=1
XGN2 stack present VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* DRIVERS: 3 pF each, budget P6
XAP run run_bar VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XAN run run_bar VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XBP ENB run VDD VDD sg13_hv_pmos w=24u l=0.4u ng=4
XBN ENB run VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
XCP stop run_bar VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XCN stop run_bar VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XDP go stop VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XDNN go stop VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XEP EN go VDD VDD sg13_hv_pmos w=24u l=0.4u ng=4
XEN EN go VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2

* Z PRE-CHARGE AND OUT HOLD, on while EN = 0, budget P7
XZN Z ENB VREF VSS sg13_hv_nmos w=4u l=0.45u ng=1
XZP Z EN VREF VDD sg13_hv_pmos w=8u l=0.4u ng=2
XHN OUT ENB VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1
XHP OUT EN VREF VDD sg13_hv_pmos w=4u l=0.4u ng=1
.ends
