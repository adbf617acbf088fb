hakea-shift input overload at codes 0 and 63: 300 mV peak for four periods, then back to 100 mV peak
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0 phase=0 code=0
.param vddd_on=1 t_vddd=1 en_start=1 en_on=1 t_en=1 en_back=1 t_back=2
.include benches/lib/macro.sp
.include benches/lib/codes.sp
.option method=gear reltol=1e-4

* CARRIER WITH A BURST
* Vin is held at its DC level (amp = 0) and the carrier enters as its Norton equivalent behind Rin's
* 10 ohm, so IN sees the same source impedance while the amplitude steps. The steps fall on zero crossings.
.param peak=0.1 peak_over=0.3 t_over=4u t_under=8u
Vunit unit 0 sin(0 1 1meg 0 0 {phase})
Venvelope envelope 0 pwl(0 {peak} {t_over} {peak} {t_over+2n} {peak_over} {t_under} {peak_over} {t_under+2n} {peak})
Bcarrier carrier 0 v = v(unit) * v(envelope)
Gcarrier 0 in carrier 0 0.1
Eemf emf src carrier 0 1

.control
foreach setting 0 63
  alterparam code = $setting
  reset
  tran 1n 15u 0 2n
  wrdata overload_{$setting}.txt v(emf) v(out)
end
.endc
.end
