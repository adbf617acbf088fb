hakea-shift phase and gain at 1 MHz over the 64 codes
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0 phase=0 vddd_on=1 t_vddd=1 en_start=1 en_on=1 t_en=1 en_back=1 t_back=2 code=0
.include benches/lib/macro.sp
.include benches/lib/codes.sp
.option method=gear reltol=1e-4

* LATCHED BITS
* In the AC run each level node equals the DC level of its line, because the small signal of the product
* is that level times the unit source. The post checks the operating point that the AC used without a
* second one, which would add about two thirds to the time of each code.
Vunit unit 0 dc 0 ac 1
Bd0 level_d0 0 v = v(xdut.d0) * v(unit)
Bd1 level_d1 0 v = v(xdut.d1) * v(unit)
Bd2 level_d2 0 v = v(xdut.d2) * v(unit)
Bd3 level_d3 0 v = v(xdut.d3) * v(unit)
Bd4 level_d4 0 v = v(xdut.d4) * v(unit)
Bd5 level_d5 0 v = v(xdut.d5) * v(unit)
Brun level_run 0 v = v(xdut.run) * v(unit)
Bvdd level_vdd 0 v = v(vdd) * v(unit)

.control
* Every plot holds all the circuit's vectors, about 90 MB a code with the extracted core, so each is dropped
* once it is written.
set appendwrite
let code = 0
while code < 64
  alterparam code = $&code
  reset
  ac lin 1 1meg 1meg
  let response = v(out) / v(src)
  wrdata phase_codes.txt response
  wrdata phase_bits.txt v(level_d0) v(level_d1) v(level_d2) v(level_d3) v(level_d4) v(level_d5) v(level_run) v(level_vdd)
  destroy all
  let code = code + 1
end
.endc
.end
