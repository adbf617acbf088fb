hakea-shift model: hs_buf with 5 pF, driven at INP
.include benches/lib/iref.sp
.include benches/model/bias.sp
.param vdc={vdd/2-0.05} amp=0.1
.option method=gear reltol=1e-4

Vinp inp 0 dc {vdc} ac 1 sin({vdc} {amp} 1meg)
Xbuf inp out ibb run run_b vdd 0 hs_buf
Cload out 0 5p

.control
ac lin 1 1meg 1meg
wrdata buffer_ac.txt v(out)
noise v(out) vinp dec 10 100k 10meg
setplot previous
wrdata buffer_noise.txt onoise_spectrum
tran 2n 6u 0 2n
linearize v(inp) v(out)
wrdata buffer_tran.txt v(inp) v(out)
.endc
.end
