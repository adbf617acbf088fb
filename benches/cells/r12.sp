hakea-shift R1 and R2 block: R2/R1 at 1 MHz
.option reltol=1e-4

* X and W driven against IN, all three at mid-supply
VIN in 0 dc {vdd/2}
VX x in dc 0 ac 1
VW w in dc 0 ac 1
XR12 x w in 0 hs_r12

.control
set noaskquit
ac lin 1 1meg 1meg
let r1 = mag(1/i(vx))/1000
let r2 = mag(1/i(vw))/1000
let ratio = r2/r1
echo "r1_kohm = $&r1"
echo "r2_kohm = $&r2"
echo "r2_over_r1 = $&ratio"
.endc
.end
