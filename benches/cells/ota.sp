hakea-shift OTA transconductance at codes 0 and 63, Z held at VREF
.include benches/lib/iref.sp
.param code_on=0
.option method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VIREF vddi 0 {vdd}

* TAIL SOURCES
* The bench's own unit sources (the DAC's 5/4 um unit, 1.67 uA from a six-unit diode on 10 uA) keep the
* configuration to the drawn OTA alone. Code 0 runs the 25-unit base only; code 63 adds every slice.
XIREF iref vddi vddi 0 bench_iref
XDIODE iref iref 0 0 sg13_hv_nmos w=30u l=4u ng=6
XBASE tb iref 0 0 sg13_hv_nmos w=125u l=4u ng=25
XU0 s0 iref 0 0 sg13_hv_nmos w=5u l=4u ng=1
XU1 s1 iref 0 0 sg13_hv_nmos w=10u l=4u ng=2
XU2 s2 iref 0 0 sg13_hv_nmos w=20u l=4u ng=4
XU3 s3 iref 0 0 sg13_hv_nmos w=40u l=4u ng=8
XU4 s4 iref 0 0 sg13_hv_nmos w=80u l=4u ng=16
XU5 s5 iref 0 0 sg13_hv_nmos w=160u l=4u ng=32
VON on 0 {vdd*code_on}
XS0 t0 on s0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XS1 t1 on s1 0 sg13_hv_nmos w=2u l=0.45u ng=1
XS2 t2 on s2 0 sg13_hv_nmos w=4u l=0.45u ng=2
XS3 t3 on s3 0 sg13_hv_nmos w=8u l=0.45u ng=4
XS4 t4 on s4 0 sg13_hv_nmos w=16u l=0.45u ng=8
XS5 t5 on s5 0 sg13_hv_nmos w=32u l=0.45u ng=16
VEN en 0 {vdd}

* OTA
VP p 0 dc {vdd/2} ac 1
VN n 0 dc {vdd/2} ac 0
VZ z 0 dc {vdd/2} ac 0
XOTA p n z tb t0 t1 t2 t3 t4 t5 en vdd 0 hs_ota

.control
ac lin 1 1k 1k
let gm = real(i(vz))*1e6
set gm0v = "$&gm"
echo "gm0_us = $gm0v"

alterparam code_on = 1
reset
ac lin 1 1k 1k
let gm = real(i(vz))*1e6
set gm63v = "$&gm"
echo "gm63_us = $gm63v"
let ratio = $gm63v/$gm0v
echo "gm_ratio = $&ratio"
.endc
.end
