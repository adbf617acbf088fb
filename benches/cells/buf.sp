hakea-shift output buffer loops into 5 pF: outer and inner phase margin by double injection at the probe resistors
.param vin = {vdd/2 - 0.05}
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Iref bench nref 10u
XNR nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=2
XNO ib nref 0 0 sg13_hv_nmos w=10u l=4u ng=2

* INPUT THROUGH R2, 5 PF LOAD
Vsig src 0 {vin}
XR2A src mid 0 rppd w=1u l=6u b=0
XR2B mid inp 0 rppd w=1u l=6u b=0
Xdut inp out ib en enb vdd 0 hs_buf
Cload out 0 5p

* LOOP PROBES
* Norton form of a series source across each probe resistor: a current of v/R across it. A copy of the
* probe rppd, read at 1 mV, gives R at the corner.
Iouter out xdut.feedback dc 0 ac 0
Iouter_shunt 0 out dc 0 ac 0
Iinner xdut.shunt xdut.shunt_gate dc 0 ac 0
Iinner_shunt 0 xdut.shunt dc 0 ac 0
XRcopy rcopy 0 0 rppd w=2u l=1u b=0
Vrcopy rcopy 0 1m

* OPERATING POINT GUESSES
* The running state midway between the corners, so that the operating point converges without gmin stepping
.nodeset v(ib)={vdd - 0.86} v(nref)=0.91
+ v(xdut.tail)={vin + 0.66} v(xdut.pair_a)={vin + 0.3} v(xdut.pair_f)={vin + 0.3}
+ v(xdut.cascode_gate)={vin - 0.45} v(xdut.pair_in)=1.03 v(xdut.mirror)=1.03
+ v(xdut.pair_out)={vin - 0.73} v(xdut.drive)={vin - 0.74} v(xdut.fold)=0.42
+ v(xdut.shunt)={vdd - 0.77} v(out)={vin} v(xdut.sink_feed)=0.8 v(xdut.cascode_feed)=1.18

.control
set num_threads=1
op
let rs = 1m/abs(i(vrcopy))
let inject = 1/rs
set rs = "$&rs"
set inject = "$&inject"

* OUTER LOOP
alter iouter acmag = $inject
ac dec 40 1e4 1e10
let tv = -v(out)/(v(out) + 1)
set voltage_plot = $curplot
alter iouter acmag = 0
alter iouter_shunt acmag = 1
ac dec 40 1e4 1e10
let iload = (v(out) - v(xdut.feedback))/$rs
let ti = (1 - iload)/iload
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter iouter_shunt acmag = 0

* Each loop's margin is the least over all of its unity crossings.
let magnitude = mag(loop)
let phase = 180/pi*cph(loop)
let n = length(magnitude)
let k = 1
let pm = 1000
let crossings = 0
while k < n
  if (magnitude[k-1] >= 1 & magnitude[k] < 1) | (magnitude[k-1] < 1 & magnitude[k] >= 1)
    let fraction = (1 - magnitude[k-1])/(magnitude[k] - magnitude[k-1])
    let margin = 180 + phase[k-1] + fraction*(phase[k] - phase[k-1])
    let crossings = crossings + 1
    if margin < pm
      let pm = margin
    end
  end
  let k = k + 1
end
echo "buf_outer_crossings = $&crossings"
echo "buf_outer_pm_deg = $&pm"
set worst = "$&pm"

* INNER LOOP
alter iinner acmag = $inject
ac dec 40 1e4 1e10
let tv = -v(xdut.shunt)/(v(xdut.shunt) + 1)
set voltage_plot = $curplot
alter iinner acmag = 0
alter iinner_shunt acmag = 1
ac dec 40 1e4 1e10
let iload = (v(xdut.shunt) - v(xdut.shunt_gate))/$rs
let ti = (1 - iload)/iload
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter iinner_shunt acmag = 0
let magnitude = mag(loop)
let phase = 180/pi*cph(loop)
let n = length(magnitude)
let k = 1
let pm = 1000
let crossings = 0
while k < n
  if (magnitude[k-1] >= 1 & magnitude[k] < 1) | (magnitude[k-1] < 1 & magnitude[k] >= 1)
    let fraction = (1 - magnitude[k-1])/(magnitude[k] - magnitude[k-1])
    let margin = 180 + phase[k-1] + fraction*(phase[k] - phase[k-1])
    let crossings = crossings + 1
    if margin < pm
      let pm = margin
    end
  end
  let k = k + 1
end
echo "buf_inner_crossings = $&crossings"
echo "buf_inner_pm_deg = $&pm"
if pm < $worst
  set worst = "$&pm"
end
echo "buf_pm_deg = $worst"
.endc
.end
