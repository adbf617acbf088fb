hakea-shift distortion at code 0 beside the W copy's current ratios, on the schematic
.include benches/lib/iref.sp
.param vin_offset=-0.05 amp=0.103 phase=0 vddd_on=1 t_vddd=1 en_start=1 en_on=1 t_en=1 en_back=1 t_back=2 code=0
.include benches/lib/macro.sp
.include benches/lib/codes.sp
.option method=gear reltol=1e-4

.control
foreach offset -0.05 0.05
  alterparam vin_offset = $offset
  reset
  op
  let ratio_p = @n.xdut.xvdcc.xccii.xmpow.nsg13_hv_pmos[ids] / @n.xdut.xvdcc.xccii.xmpo.nsg13_hv_pmos[ids]
  let ratio_n = @n.xdut.xvdcc.xccii.xmnow.nsg13_hv_nmos[ids] / @n.xdut.xvdcc.xccii.xmno.nsg13_hv_nmos[ids]
  let ratio_diff_pct = (ratio_p - ratio_n) * 100
  let iq_ua = abs(@n.xdut.xvdcc.xccii.xmpo.nsg13_hv_pmos[ids]) * 1e6
  echo "ratio_p_$offset = $&ratio_p"
  echo "ratio_n_$offset = $&ratio_n"
  echo "ratio_diff_pct_$offset = $&ratio_diff_pct"
  echo "iq_ua_$offset = $&iq_ua"
  tran 1n 4u 0 5n
  wrdata thd_short_{$offset}.txt v(in) v(out) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(vdd)
end
.endc
.end
