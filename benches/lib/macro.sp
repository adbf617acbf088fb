* The whole macro in its bench: supplies, VREF, the IREF source, the carrier through 10 ohm, the controls
* at VDDD level through 1 kohm and 5 pF on OUT; benches/lib/codes.sp or the deck drives CODE5..CODE0 (nets
* c5..c0). A deck defines vin_offset, amp, phase and code (the starting code), the
* enable's two edges (en_start, then en_on at t_en, then en_back at t_back) and VDDD's fall (vddd_on at t_vddd)
* before it includes this file.
* The 1.2 V controls take their level from VDDD, so they fall with it as the 1.2 V logic would.

* SUPPLIES
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vddd vddd 0 pwl(0 {vddd} {t_vddd} {vddd} {t_vddd+100n} {vddd*vddd_on})
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k

* IREF SOURCE
Xiref iref vdda vdd 0 bench_iref

* CARRIER
Vin src 0 dc {vdd/2+vin_offset} ac 1 sin({vdd/2+vin_offset} {amp} 1meg 0 0 {phase})
Rin src in 10

* CONTROLS
Vlogic en_logic 0 pwl(0 {en_start} {t_en} {en_start} {t_en+2n} {en_on} {t_back} {en_on} {t_back+2n} {en_back})
Ben en_src 0 v = v(vddd) * v(en_logic)
Ren en_src en 1k

* MACRO AND LOAD
.include cells/hs_vdcc.spice
.include cells/hakea_shift.spice
Xdut in out vref iref en c5 c4 c3 c2 c1 c0 vddd vdd 0 hakea_shift
.include benches/lib/wires.sp
Cload out 0 5p

* LOGIC STATES
* The code's bits, for the code drivers and the guesses below.
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
+ bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
+ bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
* Without these guesses the operating point fails at ss_cold for some codes (gmin and source stepping
* both fail on the shifters' latches); they steer Newton's first steps and fix no voltage.
.nodeset v(xdut.run)={vdd*en_start} v(xdut.run_b)={vdd*(1-en_start)} v(xdut.en_raw)={vdd*en_start}
+ v(xdut.d0)={vdd*bit0} v(xdut.d1)={vdd*bit1} v(xdut.d2)={vdd*bit2}
+ v(xdut.d3)={vdd*bit3} v(xdut.d4)={vdd*bit4} v(xdut.d5)={vdd*bit5}
