hakea-shift VDDD lost for 3 us and restored while the carrier runs, EN held high, at codes 0 and 63
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0.1 phase=0 code=0
.param vddd_on=0 t_vddd=4u en_start=1 en_on=1 t_en=1 en_back=1 t_back=2
.include benches/lib/macro.sp
.include benches/lib/codes.sp
.option method=gear reltol=1e-4

* EN and the code follow VDDD down and back up, as the 1.2 V logic would. Vddd's own source only falls,
* so its PWL is rewritten with the return after every reset.
.control
foreach setting 0 63
  alterparam code = $setting
  reset
  let shape = @vddd[pwl]
  let level = shape[1]
  let fall = shape[2]
  let back = fall + 3u
  let gone = shape[4]
  let top = back + gone - fall
  alter @vddd[pwl] = [ 0 $&level $&fall $&level $&gone 0 $&back 0 $&top $&level ]
  tran 1n 15u 0 2n
  wrdata vddd_cycle_{$setting}.txt v(src) v(out) v(vref) v(vddd) v(xdut.run)
end
.endc
.end
