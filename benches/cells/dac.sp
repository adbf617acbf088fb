hakea-shift DAC sink current at codes 0 and 63, tails held at 0.5 V
.param code_on=0
.option method=gear reltol=1e-4

* BIAS
* A six-unit diode on 11.8 uA sets the macro's 1.96 uA unit.
IREF 0 nb 11.8u
XDIODE nb nb 0 0 sg13_hv_nmos w=30u l=4u ng=6

* CODE
VEN en 0 {vdd}
VD d 0 {vdd*code_on}

* TAILS
VTB tb 0 0.5
VT0 t0 0 0.5
VT1 t1 0 0.5
VT2 t2 0 0.5
VT3 t3 0 0.5
VT4 t4 0 0.5
VT5 t5 0 0.5
XDAC nb en d d d d d d tb t0 t1 t2 t3 t4 t5 0 hs_dac

.control
op
let sink = -(i(vtb) + i(vt0) + i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5))*1e6
set sink0 = "$&sink"
echo "sink0_ua = $sink0"

alterparam code_on = 1
reset
op
let sink = -(i(vtb) + i(vt0) + i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5))*1e6
set sink63 = "$&sink"
echo "sink63_ua = $sink63"
let ratio = $sink63/$sink0
echo "current_ratio = $&ratio"
.endc
.end
