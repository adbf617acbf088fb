hakea-shift bias lines into PMOS diode loads, 10 uA into IREF
.include benches/lib/iref.sp
.option method=gear reltol=1e-4

* SUPPLIES AND CONTROL
VDD vdd 0 {vdd}
VIREF vddi 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* REFERENCE
XIREF iref vdd vddi 0 bench_iref

* LOADS
* The IB diodes of hs_ccii and hs_buf, each on its own supply so that its current can be read.
VLC vddc 0 {vdd}
VLB vddb 0 {vdd}
XLOADC ibc ibc vddc vddc sg13_hv_pmos w=13u l=1u ng=2
XLOADB ibb ibb vddb vddb sg13_hv_pmos w=20u l=1u ng=4

XBIAS iref en enb nb ibc ibb vdd 0 hs_bias

.control
op
let into_iref = -i(viref)*1e6
let into_ccii = -i(vlc)*1e6
let into_buffer = -i(vlb)*1e6
echo "iref_ua = $&into_iref"
echo "ibc_ua = $&into_ccii"
echo "ibb_ua = $&into_buffer"
echo "line_ua = $&into_ccii"
echo "line_ua = $&into_buffer"
echo "nb_v = $&v(nb)"
echo "ibc_v = $&v(ibc)"
.endc
.end
