hakea-shift model: hs_ota with its DAC and bias at every code, N and Z held together
.include benches/lib/iref.sp
.include benches/model/bias.sp
.param vdc={vdd/2-0.05} code=0 diff=0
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
* current that the OTA gives the integrating node, N's input current included. With diff = 1 N follows P
* inverted, for the differential sweep.
Vcm cm 0 dc {vdc}
Vp p cm dc 0 ac 1
Ediff n_cm cm p cm {-diff}
Vnz nz n_cm dc 0 ac 0
Xota p z z tb t0 t1 t2 t3 t4 t5 run vdd 0 hs_ota
Rsense z nz 1 noisy=0
Cw_z z 0 20f

.control
set appendwrite
let code = 0
while code < 64
  alterparam code = $&code
  reset
  alter @vp[acmag] = 1
  alter @vnz[acmag] = 0
  ac lin 1 1meg 1meg
  wrdata ota_from_p.txt v(z,nz)
  alter @vp[acmag] = 0
  alter @vnz[acmag] = 1
  ac lin 1 1meg 1meg
  wrdata ota_from_nz.txt v(z,nz)
  noise v(z,nz) vp dec 10 100k 10meg
  setplot previous
  wrdata ota_noise.txt onoise_spectrum
  alterparam diff = 1
  reset
  dc vp -0.1 0.1 0.0025
  wrdata ota_dc_diff.txt v(z,nz)
  alterparam diff = 0
  destroy all
  let code = code + 1
end
.endc
.end
