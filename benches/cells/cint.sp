hakea-shift integrating capacitor block: capacitance at 1 MHz
.option reltol=1e-4

VZ z 0 dc {vdd/2} ac 1
XCINT z 0 hs_cint

.control
set noaskquit
ac lin 1 1meg 1meg
let c_pf = -imag(i(vz))/(2*pi*1e6)*1e12
echo "c_pf = $&c_pf"
.endc
.end
