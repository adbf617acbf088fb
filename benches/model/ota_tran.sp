hakea-shift model: hs_ota with its DAC and bias, a 50 mV carrier on P, on N and Z, on both and on both inverted
.include benches/lib/iref.sp
.include benches/model/bias.sp
.param vdc={vdd/2-0.05} code=0 amp=0.05 on_p=0 on_n=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
+ bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
+ bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.option method=gear reltol=1e-4

* DAC AT VDD LEVELS
Bd0 d0 0 v = {vdd*bit0}
Bd1 d1 0 v = {vdd*bit1}
Bd2 d2 0 v = {vdd*bit2}
Bd3 d3 0 v = {vdd*bit3}
Bd4 d4 0 v = {vdd*bit4}
Bd5 d5 0 v = {vdd*bit5}
Xdac nb run d0 d1 d2 d3 d4 d5 tb t0 t1 t2 t3 t4 t5 0 hs_dac

* OTA
* N and Z, tied as in the allpass, return to their source through a noiseless 1 ohm, whose voltage is the
* current that the OTA gives the integrating node, N's input current included. The four runs at a code
* drive P alone, N and Z alone, both together and both in opposite phase.
Vcm cm 0 dc {vdc}
Vp p cm dc 0 sin(0 {amp*on_p} 1meg)
Vnz nz cm dc 0 sin(0 {amp*on_n} 1meg)
Xota p z z tb t0 t1 t2 t3 t4 t5 run vdd 0 hs_ota
Rsense z nz 1 noisy=0
Cw_z z 0 20f

* A few codes only: the kernels follow the tail current smoothly, and each run takes about 2 s.
.control
set appendwrite
foreach setting 0 7 14 21 28 35 42 49 56 63
  alterparam code = $setting
  alterparam on_p = 1
  alterparam on_n = 0
  reset
  tran 2n 3u 0 2n
  linearize v(z) v(nz) v(p) v(cm)
  let iz = v(z) - v(nz)
  let vp = v(p) - v(cm)
  let vn = v(nz) - v(cm)
  wrdata ota_tran.txt iz vp vn
  destroy all
  alterparam on_p = 0
  alterparam on_n = 1
  reset
  tran 2n 3u 0 2n
  linearize v(z) v(nz) v(p) v(cm)
  let iz = v(z) - v(nz)
  let vp = v(p) - v(cm)
  let vn = v(nz) - v(cm)
  wrdata ota_tran.txt iz vp vn
  destroy all
  alterparam on_p = 1
  alterparam on_n = 1
  reset
  tran 2n 3u 0 2n
  linearize v(z) v(nz) v(p) v(cm)
  let iz = v(z) - v(nz)
  let vp = v(p) - v(cm)
  let vn = v(nz) - v(cm)
  wrdata ota_tran.txt iz vp vn
  destroy all
  alterparam on_p = 1
  alterparam on_n = -1
  reset
  tran 2n 3u 0 2n
  linearize v(z) v(nz) v(p) v(cm)
  let iz = v(z) - v(nz)
  let vp = v(p) - v(cm)
  let vn = v(nz) - v(cm)
  wrdata ota_tran.txt iz vp vn
  destroy all
end
.endc
.end
