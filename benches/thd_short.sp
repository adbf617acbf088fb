hakea-shift distortion at code 0, where the CCII carries its largest current, IN's DC at both ends of its range
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0.103 phase=0 vddd_on=1 t_vddd=1 en_start=1 en_on=1 t_en=1 en_back=1 t_back=2 code=0
.include benches/lib/macro.sp
.include benches/lib/codes.sp
.option method=gear reltol=1e-4

* The lag at code 0 is about 123 degrees, a time constant of 0.29 us, so the fourth period is analysed.
.control
foreach offset -0.05 0.05
  alterparam vin_offset = $offset
  reset
  tran 1n 4u 0 5n
  wrdata thd_short_{$offset}.txt v(in) v(out) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(vdd)
end
.endc
.end
