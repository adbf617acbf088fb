hakea-shift lag at 1 MHz at codes 0 and 63, the whole macro drawn
.include benches/lib/iref.sp
.param code_on=0
.option method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Xiref iref vdda vdd 0 bench_iref

* CARRIER
Vin src 0 dc {vdd/2-0.05} ac 1
Rin src in 10

* CONTROLS
* EN high, and every code bit low for code 0 or high for code 63, each through 1 kohm.
Ven en_src 0 {vddd}
Ren en_src en 1k
Vcode code_src 0 {vddd*code_on}
Rc0 code_src c0 1k
Rc1 code_src c1 1k
Rc2 code_src c2 1k
Rc3 code_src c3 1k
Rc4 code_src c4 1k
Rc5 code_src c5 1k

* MACRO AND LOAD
Xdut in out vref iref en c5 c4 c3 c2 c1 c0 vddd vdd 0 hakea_shift
Cload out 0 5p

* The guesses steer the operating point's first Newton steps and fix no voltage.
.nodeset v(xdut.run)={vdd} v(xdut.run_b)=0 v(xdut.en_raw)={vdd}
+ v(xdut.d0)={vdd*code_on} v(xdut.d1)={vdd*code_on} v(xdut.d2)={vdd*code_on}
+ v(xdut.d3)={vdd*code_on} v(xdut.d4)={vdd*code_on} v(xdut.d5)={vdd*code_on}

* LATCHED LEVELS
* In the AC run each level reads the DC voltage of its line, so the operating point that the AC used is
* checked without a second one.
Vunit unit 0 dc 0 ac 1
Brun level_run 0 v = v(xdut.run) * v(unit)
Blow level_low 0 v = min(min(min(v(xdut.d0), v(xdut.d1)), min(v(xdut.d2), v(xdut.d3))), min(v(xdut.d4), v(xdut.d5))) * v(unit)
Bhigh level_high 0 v = max(max(max(v(xdut.d0), v(xdut.d1)), max(v(xdut.d2), v(xdut.d3))), max(v(xdut.d4), v(xdut.d5))) * v(unit)

.control
ac lin 1 1meg 1meg
let lag = -180 / pi * ph(v(out) / v(src))
let held = (real(v(level_run)) gt 0.9 * @vdd[dc]) * (real(v(level_high)) lt 0.1 * @vdd[dc])
set lag0 = "$&lag"
set held0 = "$&held"
destroy all

alterparam code_on = 1
reset
ac lin 1 1meg 1meg
let lag = -180 / pi * ph(v(out) / v(src))
let held = (real(v(level_run)) gt 0.9 * @vdd[dc]) * (real(v(level_low)) gt 0.9 * @vdd[dc])
set lag63 = "$&lag"
set held63 = "$&held"
destroy all

* Nothing is printed unless both codes ran with EN and the code's bits latched as driven.
let both = $held0 * $held63
if both gt 0
  echo "lag0_deg = $lag0"
  echo "lag63_deg = $lag63"
  let margin = $lag0 - 100
  let upper = 80 - $lag63
  if upper lt margin
    let margin = upper
  end
  echo "reach_margin_deg = $&margin"
else
  echo "the enable or a code bit did not latch as driven"
end
.endc
.end
