hakea-shift model: hs_ccii between R1, R2 and the buffer, Z and IN driven in turn
.include benches/lib/iref.sp
.include benches/model/bias.sp
.param vdc={vdd/2-0.05} amp=0.1
.option method=gear reltol=1e-4

* CCII AS IN THE ALLPASS
* X's and W's currents are read at the pins; the wire loads sit on the pins' sides as in the macro.
Vz z 0 dc {vdc} ac 0
Xccii z x w_pin ibc run run_b vdd 0 hs_ccii
Cw_x x 0 10f
Vmx x x_r 0
Xr12 x_r w in 0 hs_r12
Vmw w_pin w 0
Cw_w w 0 20f
Xbuf w out ibb run run_b vdd 0 hs_buf
Cload out 0 5p
Vin in 0 dc {vdc} ac 0 sin({vdc} {amp} 1meg)

.control
alter @vz[acmag] = 1
ac lin 1 1meg 1meg
wrdata ccii_from_z.txt v(x) v(w) v(in) i(vmx) i(vmw) i(vz)
alter @vz[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1meg 1meg
wrdata ccii_from_in.txt v(x) v(w) v(in) i(vmx) i(vmw) i(vz)
tran 2n 6u 0 2n
linearize v(w) i(vmx)
wrdata ccii_tran.txt v(w) i(vmx)
.endc
.end
