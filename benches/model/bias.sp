* The blocks' common bias, as in the macro while running: supplies, the IREF source and hs_bias.
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vrun run 0 {vdd}
Vrun_b run_b 0 0
Xiref iref vdda vdd 0 bench_iref
Xbias iref run run_b nb ibc ibb vdd 0 hs_bias
