hakea-shift level shifter: time from A's edge to Y and YB within 10 % of their rails
.option method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* INPUT
* A 1.2 V logic edge of 0.5 ns, high from 20 to 60 ns.
VA a 0 pulse(0 {vddd} 20n 0.5n 0.5n 40n 200n)

* SHIFTER, each output on the gate of a drain switch
XLS a vddd vdd 0 y yb hs_ls
CY y 0 20f
CYB yb 0 20f

.control
tran 5p 100n
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
meas tran a_rise when v(a)=0.5*v(vddd)[0] rise=1
meas tran a_fall when v(a)=0.5*v(vddd)[0] fall=1
meas tran y_high when v(y)=high rise=1
meas tran yb_low when v(yb)=low fall=1
meas tran y_low when v(y)=low fall=1
meas tran yb_high when v(yb)=high rise=1
let y_rise_ns = (y_high - a_rise)*1e9
let yb_fall_ns = (yb_low - a_rise)*1e9
let y_fall_ns = (y_low - a_fall)*1e9
let yb_rise_ns = (yb_high - a_fall)*1e9
echo "y_rise_ns = $&y_rise_ns"
echo "yb_fall_ns = $&yb_fall_ns"
echo "y_fall_ns = $&y_fall_ns"
echo "yb_rise_ns = $&yb_rise_ns"
let worst = y_rise_ns
if yb_fall_ns > worst
  let worst = yb_fall_ns
end
if y_fall_ns > worst
  let worst = y_fall_ns
end
if yb_rise_ns > worst
  let worst = yb_rise_ns
end
echo "full_swing_ns = $&worst"
.endc
.end
