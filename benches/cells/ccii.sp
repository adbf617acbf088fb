hakea-shift CCII follower loop at rest: phase margin by double injection at the sense resistor
.param vdc={vdd/2-0.05}
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vsup sup 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Iref sup nref 10u
XMR nref nref 0 0 sg13_hv_nmos w=4u l=2u ng=1
XMO ib nref 0 0 sg13_hv_nmos w=4u l=2u ng=1

* Z HELD ON 40 PF, ONE MIM AS LARGE AS THE NINE PLATES OF HS_CINT
Vz zsrc 0 {vdc}
Rz zsrc z 10
Xcap z 0 cap_cmim w=163.2u l=163.2u

* IN THROUGH 10 OHM, R1 AND R2 = 2 R1 AS RPPD UNITS
Vin insrc 0 {vdc}
Rin insrc in 10
XR1 x in 0 rppd w=2u l=12.1u b=0
XR2a w wmid 0 rppd w=2u l=12.1u b=0
XR2b wmid in 0 rppd w=2u l=12.1u b=0
Cbuf w 0 100f

* LOOP PROBE
* The series source sits across the sense resistor in its Norton form, a current of v/Rs. A copy of XRS
* gives Rs at the corner.
Iprobe x xd.sense dc 0 ac 0
Ishunt 0 x dc 0 ac 0
XRcopy rcopy 0 0 rppd w=2u l=1u b=0
Vrcopy rcopy 0 1

Xd z x w ib en enb vdd 0 hs_ccii

.control
set num_threads=1
op
let rs = 1/abs(i(vrcopy))
let inject = 1/rs
set rs = "$&rs"
set inject = "$&inject"

* VOLTAGE INJECTION
alter iprobe acmag=$inject
ac dec 40 1k 10g
let loopv = -v(x)/(v(x)+1)
set voltage_plot = $curplot
alter iprobe acmag=0

* CURRENT INJECTION
alter ishunt acmag=1
ac dec 40 1k 10g
let iload = (v(x)-v(xd.sense))/$rs
let loopi = (1-iload)/iload

* LOOP GAIN (MIDDLEBROOK)
let loopv = {$voltage_plot}.loopv
let loop = (loopv*loopi-1)/(loopv+loopi+2)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
let loop_dc = loop_mag[0]
meas ac ugf when loop_mag=1 fall=1
meas ac ph_ugf find loop_ph at=ugf
let ccii_ugf_mhz = ugf/1e6
let ccii_pm_deg = 180+ph_ugf
echo "loop_dc = $&loop_dc"
echo "ccii_ugf_mhz = $&ccii_ugf_mhz"
echo "ccii_pm_deg = $&ccii_pm_deg"
.endc
.end
