hs_buf block bench: gain, lag, loops, offset, THD, noise, step, supply current
.param vref = {vdd/2}
.param vrun = {vdd/2 - 0.05}
.param vin = {vrun}
.param t_off = 1
.option method=gear reltol=1e-4 noinit

* SUPPLIES AND LOGIC
* EN falls at t_off, which only the power-down case brings inside its transient.
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Ven en 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 2n} 0)
Venb enb 0 pwl(0 0 {t_off} 0 {t_off + 2n} {vdd})

* BIAS: 10 uA into IB through an NMOS mirror, opened with EN as hs_pd does
Iref bench nref pwl(0 10u {t_off} 10u {t_off + 2n} 0)
XNR nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=2
XNO ib nref 0 0 sg13_hv_nmos w=10u l=4u ng=2
XNO2 ib2 nref 0 0 sg13_hv_nmos w=10u l=4u ng=2

* INPUT: carrier and step in series, through R2 (two rppd units)
Vsig src 0 dc {vin} ac 0 sin({vin} 0 1meg)
Vstep drive src dc 0 pulse(0 0 1u 1n 1n 1 2)
XR2A drive mid 0 rppd w=1u l=6u b=0
XR2B mid inp 0 rppd w=1u l=6u b=0

* DEVICE UNDER TEST, 5 pF LOAD
Xdut inp out ib en enb vdd 0 hs_buf
Cload out 0 5p
* OUT hold of hs_pd, closed by ENB
Vvref vref 0 {vref}
Shold out vref enb 0 hold
.model hold sw vt={vdd/2} ron=1k roff=1e12

* LOOP PROBES
* The series source across each probe resistor is drawn in its Norton form, a current of v/R across the
* resistor, so the resistor's pole into the gate behind it stays in the loop. A copy of the probe rppd
* gives R at the corner. The copy is read at 1 mV, because at 1 V the rppd reads 0.04 % high, which at
* low frequency, where OUT cancels the injected volt to 1/T, took a sixth off the loop's DC gain.
Iouter out xdut.feedback dc 0 ac 0
Iouter_shunt 0 out dc 0 ac 0
Iinner xdut.shunt xdut.shunt_gate dc 0 ac 0
Iinner_shunt 0 xdut.shunt dc 0 ac 0
XRcopy rcopy 0 0 rppd w=2u l=1u b=0
Vrcopy rcopy 0 1m

* M1 REPLICA
* A copy of XM1 held at its gate, source and drain voltages gives M1's saturation voltage, which the drawn
* cell's renumbered devices no longer offer by name.
Erg rep_gate 0 xdut.drive 0 1
Ers rep_source 0 out 0 1
Erd rep_drain 0 xdut.fold 0 1
Xrep rep_drain rep_gate rep_source rep_source sg13_hv_pmos w=45u l=0.4u ng=6

* NOISE COPY: driven from an ideal source so that R2's own noise stays out
Vsn inpn 0 dc {vrun} ac 0
Vddn vddn 0 {vdd}
Xnoise inpn outn ib2 en enb vddn 0 hs_buf
Cloadn outn 0 5p

* OPERATING POINT GUESSES
* Newton fails from the zero start and falls back to gmin stepping, and in power-down, where the pair and its
* cascodes float, to a transient operating point. These guesses of the running state, midway between the
* corners, let every operating point converge directly; they fix no voltage. Power-down is reached from
* the running state inside a transient.
.nodeset v(ib)={vdd - 0.86} v(nref)=0.91 v(ib2)={vdd - 0.86}
+ v(xdut.tail)={vin + 0.66} v(xdut.pair_a)={vin + 0.3} v(xdut.pair_f)={vin + 0.3}
+ v(xdut.cascode_gate)={vin - 0.45} v(xdut.pair_in)=1.03 v(xdut.mirror)=1.03
+ v(xdut.pair_out)={vin - 0.73} v(xdut.drive)={vin - 0.74} v(xdut.fold)=0.42
+ v(xdut.shunt)={vdd - 0.77} v(out)={vin} v(xdut.sink_feed)=0.8 v(xdut.cascode_feed)=1.18
+ v(xnoise.tail)={vrun + 0.66} v(xnoise.pair_a)={vrun + 0.3} v(xnoise.pair_f)={vrun + 0.3}
+ v(xnoise.cascode_gate)={vrun - 0.45} v(xnoise.pair_in)=1.03 v(xnoise.mirror)=1.03
+ v(xnoise.pair_out)={vrun - 0.73} v(xnoise.drive)={vrun - 0.74} v(xnoise.fold)=0.42
+ v(xnoise.shunt)={vdd - 0.77} v(outn)={vrun} v(xnoise.sink_feed)=0.8 v(xnoise.cascode_feed)=1.18

.control
set pi = 3.14159265

* OPERATING POINT
op
let rs = 1m/abs(i(vrcopy))
let inject = 1/rs
set rs = "$&rs"
set inject = "$&inject"
let i_vdd = -i(vdd)*1e6
let offset = (v(out) - v(inp))*1e3
echo "i_vdd_ua = $&i_vdd"
echo "buf_offset_mv = $&offset"
echo "v_fold_v = $&v(xdut.fold)"
echo "v_drive_v = $&v(xdut.drive)"
echo "v_shunt_v = $&v(xdut.shunt)"
let vr_low = v(vdd)/2 - 0.15
let vr_high = v(vdd)/2 + 0.15
let vr_run = v(vdd)/2 - 0.05
let vr_up = v(vdd)/2 + 0.05
set vup = $&vr_up
set vlow = $&vr_low
set vhigh = $&vr_high
set vrun = $&vr_run

* M1 margin at the lowest output, VREF - 150 mV
alterparam vin = $vlow
reset
op
let vsd1 = v(out) - v(xdut.fold)
let vdsat1 = abs(@n.xrep.nsg13_hv_pmos[vdss])
let m1margin = vsd1 - vdsat1
echo "m1_vsd_v = $&vsd1"
echo "m1_vdsat_v = $&vdsat1"
echo "m1_vsd_margin_v = $&m1margin"
let vtail = v(vdd) - v(xdut.tail)
alterparam vin = $vhigh
reset
op
let vtail_hi = v(vdd) - v(xdut.tail)
echo "tail_vsd_at_high_input_v = $&vtail_hi"
alterparam vin = $vrun
reset

* CLOSED-LOOP RESPONSE
alter vsig acmag = 1
ac dec 40 1e4 1e9
let h = v(out)/v(inp)
let hmag = mag(h)
let hph = 180/pi*cph(h)
let hs = v(out)/v(src)
let hsph = 180/pi*cph(hs)
let cin = imag(-i(vstep)/v(inp))/(2*pi*frequency)*1e15
meas ac g1 find hmag at=1e6
meas ac p1 find hph at=1e6
meas ac ps1 find hsph at=1e6
meas ac bw when hmag=0.70711 fall=1
meas ac cin1 find cin at=1e6
let gerr = (1 - g1)*100
let lag = -p1
let lags = -ps1
let bwm = bw/1e6
echo "buf_gain_err_pct = $&gerr"
echo "buf_lag_deg = $&lag"
echo "buf_lag_from_source_deg = $&lags"
echo "buf_bw_mhz = $&bwm"
echo "buf_cin_ff = $&cin1"
alter vsig acmag = 0

* OUTER LOOP: probe at the error amplifier's feedback input
alter iouter acmag = $inject
ac dec 40 1e4 1e10
let tv = -v(out)/(v(out) + 1)
set vplot = $curplot
alter iouter acmag = 0
alter iouter_shunt acmag = 1
ac dec 40 1e4 1e10
let iload = (v(out) - v(xdut.feedback))/$rs
let ti = (1 - iload)/iload
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
alter iouter_shunt acmag = 0
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = real(t[0])
let n = length(tm)
let k = 1
let pm = 1000
let ugf = 0
let count = 0
while k < n
  if (tm[k-1] >= 1 & tm[k] < 1) | (tm[k-1] < 1 & tm[k] >= 1)
    let fr = (1 - tm[k-1])/(tm[k] - tm[k-1])
    let margin = 180 + tp[k-1] + fr*(tp[k] - tp[k-1])
    let count = count + 1
    if margin < pm
      let pm = margin
    end
    if count = 1
      let ugf = frequency[k-1] + fr*(frequency[k] - frequency[k-1])
    end
  end
  let k = k + 1
end
let outer_pm = pm
let outer_ugf = real(ugf)/1e6
let outer_count = count
set outer_pm = $&pm
echo "buf_outer_dc_gain = $&tdc"
echo "buf_outer_crossings = $&outer_count"
echo "buf_outer_pm_deg = $&outer_pm"
echo "buf_outer_ugf_mhz = $&outer_ugf"

* INNER LOOP: probe at the shunt gate
alter iinner acmag = $inject
ac dec 40 1e4 1e10
let tv = -v(xdut.shunt)/(v(xdut.shunt) + 1)
set vplot = $curplot
alter iinner acmag = 0
alter iinner_shunt acmag = 1
ac dec 40 1e4 1e10
let iload = (v(xdut.shunt) - v(xdut.shunt_gate))/$rs
let ti = (1 - iload)/iload
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
alter iinner_shunt acmag = 0
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = real(t[0])
let n = length(tm)
let k = 1
let pm = 1000
let ugf = 0
let count = 0
while k < n
  if (tm[k-1] >= 1 & tm[k] < 1) | (tm[k-1] < 1 & tm[k] >= 1)
    let fr = (1 - tm[k-1])/(tm[k] - tm[k-1])
    let margin = 180 + tp[k-1] + fr*(tp[k] - tp[k-1])
    let count = count + 1
    if margin < pm
      let pm = margin
    end
    if count = 1
      let ugf = frequency[k-1] + fr*(frequency[k] - frequency[k-1])
    end
  end
  let k = k + 1
end
let inner_pm = pm
let inner_ugf = real(ugf)/1e6
let inner_count = count
echo "buf_inner_dc_gain = $&tdc"
echo "buf_inner_crossings = $&inner_count"
echo "buf_inner_pm_deg = $&inner_pm"
echo "buf_inner_ugf_mhz = $&inner_ugf"
let worst_pm = $outer_pm
if inner_pm < worst_pm
  let worst_pm = inner_pm
end
echo "buf_pm_deg = $&worst_pm"

* NOISE, 0.1 to 10 MHz at the output, ideal drive
noise v(outn) vsn dec 40 1e5 1e7
let noise_uv = onoise_total*1e6
echo "buf_noise_uv = $&noise_uv"

* DISTORTION: 100 mV peak at 1 MHz, five whole periods after 3 us, at both input levels
set thd_worst = -1000
foreach level $vrun $vup
  alterparam vin = $level
  reset
  alter @vsig[sin] = [ $level 0.1 1meg 0 0 0 ]
  tran 0.5n 8u 3u
  linearize v(out)
  let np = length(time) - 1
  let vo = v(out)[0,np-1]
  let tw = time[0,np-1]
  let wc = 2*pi*1e6
  let k = 1
  let h1 = 0
  let hsum = 0
  while k <= 9
    let c = 2*mean(vo*cos(k*wc*tw))
    let s = 2*mean(vo*sin(k*wc*tw))
    if k = 1
      let h1 = c*c + s*s
    else
      let hsum = hsum + c*c + s*s
    end
    let k = k + 1
  end
  let thd = 10*log10(hsum/h1)
  let amp = sqrt(h1)
  echo "thd_at_$level = $&thd"
  echo "amp_at_$level = $&amp"
  if thd > $thd_worst
    set thd_worst = $&thd
  end
end
echo "thd_buf_db = $thd_worst"

* SMALL STEP: 10 mV up at 1 us and down at 2 us into 5 pF
alterparam vin = $vrun
reset
alter @vstep[pulse] = [ 0 0.01 1u 1n 1n 1u 4u ]
tran 0.1n 3u
meas tran v0 avg v(out) from=0.8u to=0.99u
meas tran v1 avg v(out) from=1.8u to=1.99u
meas tran v2 avg v(out) from=2.8u to=2.99u
meas tran vmax max v(out) from=1u to=2u
meas tran vmin min v(out) from=2u to=3u
let up = v1 - v0
let up_mv = up*1e3
let down = v1 - v2
let over_up = (vmax - v1)/up*100
let over_down = (v2 - vmin)/down*100
let band_up = abs(v(out) - v1) - 0.01*up
let band_down = abs(v(out) - v2) - 0.01*down
meas tran t_up when band_up=0 cross=last from=1u to=1.99u
meas tran t_down when band_down=0 cross=last from=2u to=2.99u
let settle_up = (t_up - 1u)*1e9
let settle_down = (t_down - 2u)*1e9
let overshoot = over_up
if over_down > over_up
  let overshoot = over_down
end
let settle = settle_up
if settle_down > settle_up
  let settle = settle_down
end
echo "buf_step_mv = $&up_mv"
echo "buf_step_overshoot_pct = $&overshoot"
echo "buf_step_settle_ns = $&settle"

* POWER-DOWN: EN falls at 0.2 us from the running state, IREF opens and OUT is held
alterparam t_off = 0.2u
reset
tran 1n 2u
meas tran ipd avg i(vdd) from=1.5u to=2u
let i_pd = -ipd*1e6
echo "buf_i_pd_ua = $&i_pd"
meas tran pd_drive find v(xdut.drive) at=2u
meas tran pd_shunt find v(xdut.shunt) at=2u
meas tran pd_out find v(out) at=2u
let pd_out_err = (pd_out - v(vref)[0])*1e3
echo "buf_pd_out_err_mv = $&pd_out_err"
.endc
.end
