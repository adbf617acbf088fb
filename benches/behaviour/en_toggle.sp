hakea-shift EN low for 3 us while the carrier runs, at codes 0 and 63
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0.1 phase=0 code=0
.param vddd_on=1 t_vddd=1 en_start=1 en_on=0 t_en=4u en_back=1 t_back=7u
.include benches/lib/macro.sp
.include benches/lib/codes.sp
.option method=gear reltol=1e-4

.control
foreach setting 0 63
  alterparam code = $setting
  reset
  tran 1n 15u 0 2n
  wrdata en_toggle_{$setting}.txt v(src) v(out) v(vref) v(en)
end
.endc
.end
