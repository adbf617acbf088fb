hakea-shift loop gains: OTA and capacitor at every code, CCII follower at rest and at peak current, both buffer loops
.include benches/lib/iref.sp
.param code=0
.option method=gear reltol=1e-4

* SUPPLIES AND CONTROLS AT VDD LEVEL
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Xiref iref vdda vdd 0 bench_iref
Vin src 0 {vdd/2-0.05}
Rin src in 10

* THE CORE WITH ITS LOADS
XBIAS iref en enb nb ibc ibb vdd 0 hs_bias
XDAC nb en d0 d1 d2 d3 d4 d5 tb t0 t1 t2 t3 t4 t5 0 hs_dac
XOTA in n z tb t0 t1 t2 t3 t4 t5 en vdd 0 hs_ota
XCINT z 0 hs_cint
XCCII z x w ibc en enb vdd 0 hs_ccii
XR12 x w in 0 hs_r12
XBUF w out ibb en enb vdd 0 hs_buf
Cload out 0 5p
Cw_x x 0 10f ; the parent's wire loads
Cw_w w 0 20f
Cw_out out 0 20f
Cw_z z 0 20f

* PROBES
* The OTA loop is broken between Z and the OTA's N gate by a series source. The other loops are broken at
* the cells' probe resistors (one rppd 2/1 um each) by a current across the resistor, the Norton form of a
* series source; Rcopy gives that resistance at the corner.
Vota z n dc 0 ac 0
Iota 0 z dc 0 ac 0
Iccii x xccii.sense dc 0 ac 0
Iccii_shunt 0 x dc 0 ac 0
Iouter out xbuf.feedback dc 0 ac 0
Iouter_shunt 0 out dc 0 ac 0
Iinner xbuf.shunt xbuf.shunt_gate dc 0 ac 0
Iinner_shunt 0 xbuf.shunt dc 0 ac 0
XRCOPY rcopy 0 0 rppd w=2u l=1u b=0
Vrcopy rcopy 0 1
XR1COPY r1copy 0 0 rppd w=2u l=12.1u b=0
Vr1copy r1copy 0 1

.control
op
let rs = 1 / abs(i(vrcopy))
let inject = 1 / rs
set rs = "$&rs"
set inject = "$&inject"
set appendwrite

* CCII LOOP AT REST AND AT THE CARRIER'S PEAK
* At the carrier's peak X sits 100 mV sin(lag/2) from IN, about 90 mV at code 0, which drives about 56 uA
* through R1 at tt. Vota's DC sets that offset of Z, and so of X, from IN, because the OTA loop holds N at IN.
* The three cases run at rest, sourcing and sinking, and ccii_dc.txt holds the current in R1 of each, read
* with the R1 copy.
foreach offset 0 0.09 -0.09
  alter vota dc = $offset
  op
  let r1_current = (v(x) - v(in)) * abs(i(vr1copy))
  wrdata ccii_dc.txt r1_current
  alter iccii acmag = $inject
  ac dec 20 1k 10g
  wrdata ccii_voltage.txt v(x) v(xccii.sense)
  alter iccii acmag = 0
  alter iccii_shunt acmag = 1
  ac dec 20 1k 10g
  let into_load = (v(x) - v(xccii.sense)) / $rs
  wrdata ccii_current.txt into_load
  alter iccii_shunt acmag = 0
end
alter vota dc = 0

* BUFFER LOOPS AT REST
alter iouter acmag = $inject
ac dec 20 1k 10g
wrdata outer_voltage.txt v(out) v(xbuf.feedback)
alter iouter acmag = 0
alter iouter_shunt acmag = 1
ac dec 20 1k 10g
let into_load = (v(out) - v(xbuf.feedback)) / $rs
wrdata outer_current.txt into_load
alter iouter_shunt acmag = 0

alter iinner acmag = $inject
ac dec 20 1k 10g
wrdata inner_voltage.txt v(xbuf.shunt) v(xbuf.shunt_gate)
alter iinner acmag = 0
alter iinner_shunt acmag = 1
ac dec 20 1k 10g
let into_load = (v(xbuf.shunt) - v(xbuf.shunt_gate)) / $rs
wrdata inner_current.txt into_load
alter iinner_shunt acmag = 0
destroy all

* OTA AND CAPACITOR LOOP AT EVERY CODE
setplot const
let code = 0
while code < 64
  alterparam code = $&code
  reset
  alter vota acmag = 1
  ac dec 20 1k 10g
  wrdata ota_voltage.txt v(z) v(n)
  alter vota acmag = 0
  alter iota acmag = 1
  ac dec 20 1k 10g
  wrdata ota_current.txt i(vota)
  alter iota acmag = 0
  destroy all
  let code = code + 1
end
.endc
.end
