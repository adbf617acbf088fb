hakea-shift code stepped by one while the carrier runs: 0 to 1, 62 to 63 and the MSB carry 31 to 32
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0.1 phase=0 code=0 code_next={code+1} t_step=4u
.param vddd_on=1 t_vddd=1 en_start=1 en_on=1 t_en=1 en_back=1 t_back=2
.include benches/lib/macro.sp
.option method=gear reltol=1e-4

* CODE DRIVERS
* Each bit is 1.2 V logic from VDDD through 1 kohm and moves to the next code's value with a 2 ns edge.
.param next0={floor(code_next/1)-2*floor(code_next/2)} next1={floor(code_next/2)-2*floor(code_next/4)}
+ next2={floor(code_next/4)-2*floor(code_next/8)} next3={floor(code_next/8)-2*floor(code_next/16)}
+ next4={floor(code_next/16)-2*floor(code_next/32)} next5={floor(code_next/32)-2*floor(code_next/64)}
Vb0 b0 0 pwl(0 {bit0} {t_step} {bit0} {t_step+2n} {next0})
Vb1 b1 0 pwl(0 {bit1} {t_step} {bit1} {t_step+2n} {next1})
Vb2 b2 0 pwl(0 {bit2} {t_step} {bit2} {t_step+2n} {next2})
Vb3 b3 0 pwl(0 {bit3} {t_step} {bit3} {t_step+2n} {next3})
Vb4 b4 0 pwl(0 {bit4} {t_step} {bit4} {t_step+2n} {next4})
Vb5 b5 0 pwl(0 {bit5} {t_step} {bit5} {t_step+2n} {next5})
Bc0 c0s 0 v = v(vddd) * v(b0)
Bc1 c1s 0 v = v(vddd) * v(b1)
Bc2 c2s 0 v = v(vddd) * v(b2)
Bc3 c3s 0 v = v(vddd) * v(b3)
Bc4 c4s 0 v = v(vddd) * v(b4)
Bc5 c5s 0 v = v(vddd) * v(b5)
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Rc5 c5s c5 1k

.control
foreach start 0 62 31
  alterparam code = $start
  reset
  tran 1n 11u 0 2n
  wrdata code_step_{$start}.txt v(src) v(out) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(vdd)
end
.endc
.end
