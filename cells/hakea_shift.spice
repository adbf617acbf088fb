.subckt hakea_shift IN OUT VREF IREF EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDDD VDD VSS
* LEVEL SHIFTERS
XLSEN EN VDDD VDD VSS en_raw en_raw_b hs_ls
XLS0 CODE0 VDDD VDD VSS d0 d0b hs_ls
XLS1 CODE1 VDDD VDD VSS d1 d1b hs_ls
XLS2 CODE2 VDDD VDD VSS d2 d2b hs_ls
XLS3 CODE3 VDDD VDD VSS d3 d3b hs_ls
XLS4 CODE4 VDDD VDD VSS d4 d4b hs_ls
XLS5 CODE5 VDDD VDD VSS d5 d5b hs_ls

* POWER-DOWN
XPD en_raw VDDD VREF z OUT run run_b VDD VSS hs_pd

* BIAS AND DAC
XBIAS IREF run run_b nb ibc ibb VDD VSS hs_bias
XDAC nb run d0 d1 d2 d3 d4 d5 tb t0 t1 t2 t3 t4 t5 VSS hs_dac

* ALLPASS CORE
XVDCC IN z z x w tb t0 t1 t2 t3 t4 t5 ibc run run_b VDD VSS hs_vdcc
XR12 x w IN VSS hs_r12
XCINT z VSS hs_cint
XBUF w OUT ibb run run_b VDD VSS hs_buf
.ends
