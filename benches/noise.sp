hakea-shift output noise 0.1 to 10 MHz at every code
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0 phase=0 vddd_on=1 t_vddd=1 en_start=1 en_on=1 t_en=1 en_back=1 t_back=2 code=0
.include benches/lib/macro.sp
.include benches/lib/codes.sp

* Each code's op records the latched bits; the noise run after it starts from the same guesses and reaches
* the same point.
.control
set appendwrite
let code = 0
while code < 64
  alterparam code = $&code
  reset
  op
  wrdata noise_bits.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.run) v(vdd)
  noise v(out) vin dec 20 100k 10meg
  setplot noise1
  wrdata noise_codes.txt onoise_spectrum
  destroy all
  let code = code + 1
end
.endc
.end
