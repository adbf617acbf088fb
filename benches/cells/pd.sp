hakea-shift power-down cell: OUT held at VREF while EN is low
.option method=gear reltol=1e-4
.param start_high = 0

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd/2}

* POWER-DOWN CELL, ENIN low: EN low, ENB high, both switches on
VENIN enin 0 0
XPD enin vddd vref z out en enb vdd 0 hs_pd
CZ z 0 40p
COUT out 0 5p
CEN en 0 3p
CENB enb 0 3p

* OUT starts at one rail and is released at t = 0
.ic v(out) = {start_high*vdd}

.control
tran 0.1n 300n
let error = abs(v(out) - v(vref))
meas tran from_low when error=1m fall=last
let low_ns = from_low*1e9
echo "hold_from_low_ns = $&low_ns"
set low = "$&low_ns"

alterparam start_high = 1
reset
tran 0.1n 300n
let error = abs(v(out) - v(vref))
meas tran from_high when error=1m fall=last
let high_ns = from_high*1e9
echo "hold_from_high_ns = $&high_ns"

let worst = $low
if high_ns > worst
  let worst = high_ns
end
echo "hold_ns = $&worst"
.endc
.end
