.subckt hs_buf INP OUT IB EN ENB VDD VSS

* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=20u l=1u ng=4 ; IB diode, 10 uA, budget B2
XMT tail IB VDD VDD sg13_hv_pmos w=115u l=1u ng=23 ; pair tail 57.5 uA, budget B3
XMPS sink_feed IB VDD VDD sg13_hv_pmos w=5u l=1u ng=1 ; 2.5 uA, budget B2
XMNS sink_feed sink_feed VSS VSS sg13_hv_nmos w=1.35u l=1u ng=1 ; sink reference, one finger of XMK
* The sink line is filtered because its noise, mirrored 14 times and then 3.3 times into OUT, rises above the loop gain near 10 MHz.
XRS sink_feed sink_gate VSS rhigh w=0.5u l=40u b=0 ; 130 kohm, budget B10
XCS sink_gate VSS cap_cmim w=36u l=36u ; 0.5 MHz filter, budget B10
XMPC cascode_feed IB VDD VDD sg13_hv_pmos w=2.5u l=1u ng=1 ; 1.25 uA, budget B2
XMNC cascode_feed cascode_feed VSS VSS sg13_hv_nmos w=1u l=10u ng=1 ; fold node near 0.4 V, budget B9

* ERROR AMPLIFIER
XMA pair_a INP tail tail sg13_hv_pmos w=300u l=0.5u ng=20 ; gm/ID 19, budget B4
XMF pair_f feedback tail tail sg13_hv_pmos w=300u l=0.5u ng=20 ; pair half, budget B4
* The cascode gates hang one long-channel VSG below the tail, so the pair keeps 0.3 to 0.5 V of VSD at any input level and corner.
XMCB cascode_gate cascode_gate tail tail sg13_hv_pmos w=1u l=3u ng=1 ; cascode bias, budget B13
XNCB cascode_gate sink_feed VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; 1 uA, budget B13
XCA pair_in cascode_gate pair_a pair_a sg13_hv_pmos w=40u l=0.4u ng=4 ; cascode, budget B13
XCB pair_out cascode_gate pair_f pair_f sg13_hv_pmos w=40u l=0.4u ng=4 ; cascode, budget B13
* The drive clamp would feed the pair backwards through XMF in power-down: XSO opens that path, XSI matches it.
XSI mirror EN pair_in VSS sg13_hv_nmos w=4u l=0.45u ng=1
XSO drive EN pair_out VSS sg13_hv_nmos w=4u l=0.45u ng=1
XNA mirror mirror VSS VSS sg13_hv_nmos w=14.6u l=3.5u ng=4 ; load, budget B5
XNB drive mirror VSS VSS sg13_hv_nmos w=14.6u l=3.5u ng=4 ; load, budget B5
* The loop probes of the testbench sit across the two small resistors below.
XRF OUT feedback VSS rppd w=2u l=1u b=0 ; outer loop probe point
XRZ drive drive_zero VSS rppd w=2u l=4u b=0 ; 552 ohm, 53 MHz zero, budget B8
XCF drive_zero VSS cap_cmim w=60u l=60u ; compensation 5.4 pF, budget B8

* FOLDED FLIPPED VOLTAGE FOLLOWER
XM1 fold drive OUT OUT sg13_hv_pmos w=45u l=0.4u ng=6 ; well on source, budget B6
XMK fold sink_gate VSS VSS sg13_hv_nmos w=18.9u l=1u ng=14 ; fold sink 35 uA, budget B6
XM3 shunt cascode_feed fold VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; common gate, budget B7
XMD shunt shunt VDD VDD sg13_hv_pmos w=9u l=0.4u ng=1 ; inner loop damping, budget B7
XRG shunt shunt_gate VSS rppd w=2u l=1u b=0 ; inner loop probe point
XM2 OUT shunt_gate VDD VDD sg13_hv_pmos w=30u l=0.4u ng=6 ; shunt, 3.3x XMD, budget B6

* POWER-DOWN CLAMPS
XQB IB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XQD drive EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XQS shunt EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XQK sink_feed ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XQC cascode_feed ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XQM mirror ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends
