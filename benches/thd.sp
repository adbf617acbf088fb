hakea-shift distortion at 1 MHz, at least 100 mV peak at IN, every code, IN's DC at both ends of its range
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0.103 phase=0 vddd_on=1 t_vddd=1 en_start=1 en_on=1 t_en=1 en_back=1 t_back=2 code=0
.param first=4u step=3u
.include benches/lib/macro.sp
.option method=gear reltol=1e-4

* The EMF is 3 % above 100 mV because IN's load, about 800 ohm at code 0, takes up to 1.4 % of it across
* the 10 ohm source at the resistor corners.

* CODE COUNTER
* CODE counts up from 0 every 3 us with 2 ns edges at VDDD level: code n holds from first + (n - 1) step
* to first + n step, so each code settles for two carrier periods and the third is analysed.
Vc0 c0s 0 pulse(0 {vddd} {first} 2n 2n {step-2n} {2*step})
Rc0 c0s c0 1k
Vc1 c1s 0 pulse(0 {vddd} {first+step} 2n 2n {2*step-2n} {4*step})
Rc1 c1s c1 1k
Vc2 c2s 0 pulse(0 {vddd} {first+3*step} 2n 2n {4*step-2n} {8*step})
Rc2 c2s c2 1k
Vc3 c3s 0 pulse(0 {vddd} {first+7*step} 2n 2n {8*step-2n} {16*step})
Rc3 c3s c3 1k
Vc4 c4s 0 pulse(0 {vddd} {first+15*step} 2n 2n {16*step-2n} {32*step})
Rc4 c4s c4 1k
Vc5 c5s 0 pulse(0 {vddd} {first+31*step} 2n 2n {32*step-2n} {64*step})
Rc5 c5s c5 1k

.control
foreach offset -0.05 0.05
  alterparam vin_offset = $offset
  reset
  tran 1n 193u 0 5n
  wrdata thd_{$offset}.txt v(in) v(out) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(vdd)
end
.endc
.end
