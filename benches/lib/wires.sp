* The top level's wires between blocks. They load the macro's nets from the bench, because the top netlist
* that LVS compares holds no ideal element. Each is the larger of the floorplan's estimate and the drawn top's
* extracted capacitance on the net less its leaves' own (doc/layout.md, "Wire loads").
Cw_z xdut.z 0 20f ; about 100 um of Metal3, OTA to the capacitor and the CCII
Cw_x xdut.x 0 12f ; CCII to R1, 11.6 fF drawn
Cw_w xdut.w 0 50f ; CCII to R2 and the buffer, 48.2 fF drawn
Cw_in in 0 30f ; about 150 um of Metal2, pin to the pair and R1, R2
Cw_out out 0 22f ; buffer to the pin, 21.7 fF drawn
Cw_run xdut.run 0 95f ; to every block, 94.9 fF drawn
Cw_run_b xdut.run_b 0 91f ; to every block, 90.7 fF drawn
Cw_iref iref 0 20f ; about 100 um of Metal2 from the pin to hs_bias
Cw_nb xdut.nb 0 20f ; about 100 um of Metal2, hs_bias to hs_dac
Cw_ibc xdut.ibc 0 65f ; hs_bias to hs_ccii, 65.0 fF drawn
Cw_ibb xdut.ibb 0 43f ; hs_bias to hs_buf, 42.1 fF drawn
Cw_tb xdut.tb 0 10f ; about 60 um of Metal2, hs_dac to the pair
Cw_t0 xdut.t0 0 10f
Cw_t1 xdut.t1 0 10f
Cw_t2 xdut.t2 0 10f
Cw_t3 xdut.t3 0 10f
Cw_t4 xdut.t4 0 10f
Cw_t5 xdut.t5 0 10f
Cw_en_raw xdut.en_raw 0 5f ; shifter to hs_pd, 2.8 fF drawn
Cw_d0 xdut.d0 0 15f ; shifters to hs_dac, 6.3 to 14.8 fF drawn
Cw_d1 xdut.d1 0 15f
Cw_d2 xdut.d2 0 15f
Cw_d3 xdut.d3 0 15f
Cw_d4 xdut.d4 0 15f
Cw_d5 xdut.d5 0 15f
