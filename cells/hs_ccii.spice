.subckt hs_ccii Z X W IB EN ENB VDD VSS

* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=13u l=1u ng=2 ; 10 uA diode, budget C10
XMBN nbias IB VDD VDD sg13_hv_pmos w=6.5u l=1u ng=1 ; 5 uA, budget C10
XMNB nbias nbias VSS VSS sg13_hv_nmos w=8.4u l=4u ng=1 ; 5 uA diode, budget C11
XMBC pair_cascode IB VDD VDD sg13_hv_pmos w=3.9u l=1u ng=1 ; 3 uA, budget C10
XMDC pair_cascode pair_cascode VSS VSS sg13_hv_nmos w=1.5u l=4u ng=1 ; 1.0 V, budget C12
XMBN2 ncascode IB VDD VDD sg13_hv_pmos w=3.9u l=1u ng=1 ; 3 uA, budget C10
XMDN ncascode ncascode VSS VSS sg13_hv_nmos w=1.35u l=4u ng=1 ; 1.05 V, budget C13
XMBN3 ncascode_out IB VDD VDD sg13_hv_pmos w=3.9u l=1u ng=1 ; 3 uA, budget C10
XMDO ncascode_out ncascode_out VSS VSS sg13_hv_nmos w=0.49u l=12u ng=1 ; 1.9 V, XMNO out of triode at the peak, budget C13
XMBP pcascode nbias VSS VSS sg13_hv_nmos w=5u l=4u ng=1 ; 3 uA, budget C11
XMDP pcascode pcascode VDD VDD sg13_hv_pmos w=2.1u l=12u ng=1 ; VDD - 1.8 V, as XMDO, budget C13

* ERROR AMPLIFIER
* The sense line runs through a short resistor so that a bench can inject in series across it.
XRS X sense VSS rppd w=2u l=1u b=0 ; 164 ohm, budget C14
XMT tail IB VDD VDD sg13_hv_pmos w=215u l=1u ng=17 ; 171 uA tail, budget C2
XMP1 pair_x sense tail tail sg13_hv_pmos w=228u l=0.4u ng=18 ; gm/ID 14.5, budget C1
XMP2 pair_z Z tail tail sg13_hv_pmos w=228u l=0.4u ng=18 ; gm/ID 14.5, budget C1
XMCP1 mirror pair_cascode pair_x pair_x sg13_hv_pmos w=126u l=0.4u ng=12 ; budget C3
XMCP2 gate_n pair_cascode pair_z pair_z sg13_hv_pmos w=126u l=0.4u ng=12 ; budget C3
XMCN1 mirror ncascode mirror_x VSS sg13_hv_nmos w=32u l=0.45u ng=4 ; budget C4
XMCN2 gate_n ncascode mirror_z VSS sg13_hv_nmos w=32u l=0.45u ng=4 ; budget C4
XMN1 mirror_x mirror VSS VSS sg13_hv_nmos w=45u l=1u ng=4 ; gm/ID 9, budget C4
XMN2 mirror_z mirror VSS VSS sg13_hv_nmos w=45u l=1u ng=4 ; gm/ID 9, budget C4
* The series resistor puts a zero near 115 MHz against the pole of the pair's gate on X.
XRC gate_n comp VSS rppd w=1u l=6u b=0 ; 1.6 kohm, budget C15
XCC comp VSS cap_cmim w=24u l=24u ; 0.87 pF, budget C15
* The gate link holds gate_p to gate_n from about 1 MHz up, because the floating pair alone lets gate_p lag
* and bend at the carrier, which made most of the hot corners' second harmonic.
XCAB gate_p gate_n cap_cmim w=48u l=48u ; 3.5 pF, budget C16

* CLASS-AB CONTROL
XMFS gate_p IB VDD VDD sg13_hv_pmos w=7.8u l=1u ng=1 ; 6 uA, budget C5
XMFK gate_n nbias VSS VSS sg13_hv_nmos w=10u l=4u ng=1 ; 6 uA, budget C5
XMFN gate_p float_n gate_n VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; gm/ID 3, budget C6
XMFP gate_n float_p gate_p VDD sg13_hv_pmos w=1.8u l=2u ng=1 ; gm/ID 4, budget C6
XMBFN float_n IB VDD VDD sg13_hv_pmos w=3.9u l=1u ng=1 ; 3 uA, budget C10
XMRN2 float_n float_n float_n_low VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; copy of XMFN
XMRN1 float_n_low float_n_low VSS VSS sg13_hv_nmos w=2.24u l=4u ng=1 ; XMNO / 8
XMBFP float_p nbias VSS VSS sg13_hv_nmos w=5u l=4u ng=1 ; 3 uA, budget C11
XMRP2 float_p float_p float_p_high VDD sg13_hv_pmos w=1.8u l=2u ng=1 ; copy of XMFP
XMRP1 float_p_high float_p_high VDD VDD sg13_hv_pmos w=3u l=1.6u ng=1 ; XMPO / 8

* OUTPUT AND COPY
XMPO source_px gate_p VDD VDD sg13_hv_pmos w=24u l=1.6u ng=8 ; 24 uA, 0.4 % copy match for HD2 under mismatch, budget C7
XMPC X pcascode source_px VDD sg13_hv_pmos w=18u l=0.4u ng=4 ; budget C8
XMNC X ncascode_out source_nx VSS sg13_hv_nmos w=4.5u l=0.45u ng=1 ; budget C8
XMNO source_nx gate_n VSS VSS sg13_hv_nmos w=18u l=4u ng=8 ; 24 uA, 0.5 % copy match for HD2 under mismatch, budget C7
XMPOW source_pw gate_p VDD VDD sg13_hv_pmos w=24u l=1.6u ng=8 ; copy of XMPO
XMPCW W pcascode source_pw VDD sg13_hv_pmos w=18u l=0.4u ng=4 ; copy of XMPC
XMNCW W ncascode_out source_nw VSS sg13_hv_nmos w=4.5u l=0.45u ng=1 ; copy of XMNC
XMNOW source_nw gate_n VSS VSS sg13_hv_nmos w=18u l=4u ng=8 ; copy of XMNO

* DUMMIES
* one finger at each end of the output rows, so that no finger of XMNO, XMNOW, XMPO or XMPOW ends a row
XDUMMYN1 VSS VSS VSS VSS sg13_hv_nmos w=4.5u l=4u ng=1
XDUMMYN2 VSS VSS VSS VSS sg13_hv_nmos w=4.5u l=4u ng=1
XDUMMYP1 VDD VDD VDD VDD sg13_hv_pmos w=3u l=1.6u ng=1
XDUMMYP2 VDD VDD VDD VDD sg13_hv_pmos w=3u l=1.6u ng=1

* POWER-DOWN CLAMPS
XSB IB EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XSFP float_p EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XSPC pcascode EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XSGP gate_p EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XSNB nbias ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSNC ncascode ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSNO ncascode_out ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* The pair cascode line is held low: it is made by an NMOS diode, and the pair above it has no tail current.
XSPA pair_cascode ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSFN float_n ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSGN gate_n ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSM mirror ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends
