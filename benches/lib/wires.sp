* The top level's wires between blocks, estimated from the floorplan. They load the macro's nets from the
* bench, because the top netlist that LVS compares holds no ideal element.
Cw_z xdut.z 0 20f ; about 100 um of Metal3, OTA to the capacitor and the CCII
Cw_x xdut.x 0 10f ; about 50 um of Metal2, CCII to R1
Cw_w xdut.w 0 20f ; about 100 um of Metal2, CCII to R2 and the buffer
Cw_in in 0 30f ; about 150 um of Metal2, pin to the pair and R1, R2
Cw_out out 0 20f ; about 100 um of Metal2, buffer to the pin
Cw_run xdut.run 0 60f ; about 300 um of Metal1 to every block
Cw_run_b xdut.run_b 0 60f ; about 300 um of Metal1 to every block
Cw_iref iref 0 20f ; about 100 um of Metal2 from the pin to hs_bias
Cw_nb xdut.nb 0 20f ; about 100 um of Metal2, hs_bias to hs_dac
Cw_ibc xdut.ibc 0 20f ; about 100 um of Metal2, hs_bias to hs_ccii
Cw_ibb xdut.ibb 0 20f ; about 100 um of Metal2, hs_bias to hs_buf
Cw_tb xdut.tb 0 10f ; about 60 um of Metal2, hs_dac to the pair
Cw_t0 xdut.t0 0 10f
Cw_t1 xdut.t1 0 10f
Cw_t2 xdut.t2 0 10f
Cw_t3 xdut.t3 0 10f
Cw_t4 xdut.t4 0 10f
Cw_t5 xdut.t5 0 10f
