hakea-shift model: hs_ccii noise at X and W with noiseless R1 and R2 of the corner's values
.include benches/lib/iref.sp
.include benches/model/bias.sp
.include passives.inc
.param vdc={vdd/2-0.05}

* CCII AS IN THE ALLPASS, R1 AND R2 SILENT
Vz z 0 dc {vdc}
Xccii z x w ibc run run_b vdd 0 hs_ccii
Cw_x x 0 10f
R1 x in {r1} noisy=0
R2 w in {r2} noisy=0
Cw_w w 0 20f
Xbuf w out ibb run run_b vdd 0 hs_buf
Cload out 0 5p
Vin in 0 dc {vdc} ac 1

.control
noise v(w) vin dec 10 100k 10meg
setplot previous
wrdata ccii_noise_w.txt onoise_spectrum
noise v(x) vin dec 10 100k 10meg
setplot previous
wrdata ccii_noise_x.txt onoise_spectrum
.endc
.end
