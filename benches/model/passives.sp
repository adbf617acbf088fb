hakea-shift model: R1, R2 and the integrating capacitor
.param vdc={vdd/2-0.05}

* R1 AND R2, 100 MV ACROSS EACH
Vx x 0 {vdc+0.1}
Vw w 0 {vdc+0.1}
Vin in 0 {vdc}
Xr12 x w in 0 hs_r12

* R1 AND R2 OPEN, FOR THEIR NOISE
Vin_open in_open 0 dc {vdc} ac 1
Xr12_open x_open w_open in_open 0 hs_r12

* CAPACITOR
Vc z 0 dc {vdc} ac 1
Xcint z 0 hs_cint

.control
op
let i_r1 = -i(vx)
let i_r2 = -i(vw)
wrdata passives_dc.txt i_r1 i_r2 v(x_open) v(w_open)
ac lin 1 1meg 1meg
let i_c = -i(vc)
wrdata passives_ac.txt i_c
noise v(x_open) vin_open dec 10 100k 10meg
setplot previous
wrdata r1_noise.txt onoise_spectrum
noise v(w_open) vin_open dec 10 100k 10meg
setplot previous
wrdata r2_noise.txt onoise_spectrum
.endc
.end
