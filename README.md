# hakea-shift

hakea-shift is a hard macro for an industrial eddy-current proximity sensor on IHP SG13G2. It is a
voltage-mode first-order allpass that rotates the 1 MHz received carrier by a 6-bit code around -90 degrees
at constant amplitude, ahead of synchronous demodulation. One voltage differencing current conveyor (an OTA
and a CCII), a grounded 40 pF cap_cmim and two rppd resistors, R1 and R2 = 2 R1, give
H(s) = (gm - sC)/(gm + sC), so the lag is 2 atan(wC/gm) and the code sets the OTA's tail current. The
technique is the single-VDCC allpass of Uttaphut, "Voltage-Mode First-Order Allpass Filter with Grounded
Capacitor and Electronic Controllability" (Przeglad Elektrotechniczny, 2019), eqs. 4 and 10. Every block is
sg13_hv transistors, rppd and cap_cmim; the macro runs from 3.0 to 3.6 V and -40 to 125 C.

```
CODE[5:0], EN --[hs_ls x7]--> d[5:0], en (VDD level); VDDD absent -> power-down
IREF --[hs_bias]--> NB (DAC units), IBC (CCII), IBB (buffer); opened in power-down
d[5:0] --[hs_dac]--> TB, T0..T5: 25 units always, 2^k units on Tk
IN --+-- P [hs_ota: 7 pair slices, one cascoded mirror] Z --+-- [hs_cint 40 pF] -- VSS
     |   N <-------------------------------------------------+
     |                     Z [hs_ccii] X --[R1]-- IN
     |                                 W --[R2 = 2 R1]-- IN
     |                                 W --[hs_buf]--> OUT (5 pF)
EN, VDDD, VREF --[hs_pd]--> run/run_b to every block; Z and OUT held at VREF while powered down
```

The whole macro is drawn by the layout script in layout/: every leaf cell, one function a cell, and the top
cell hakea_shift from fixed positions and straight wires. Every leaf and the top pass the kit's DRC and LVS,
and the top has an abstract (LEF) for the chip's floorplan. The macro benches simulate every leaf from its
extracted netlist (capacitance only, with the kit's pre-layout gate charge) and the top level as its schematic
with the drawn wires' capacitance. doc/layout.md describes the drawing, its matching and the wire loads.

![hakea_shift](doc/layout_hakea_shift.png)

hakea_shift, 273.8 x 289.6 um (0.0793 mm2): hs_cint in the lower left corner, the VDCC column on its right
(hs_r12, hs_ccii, hs_ota), hs_dac on the OTA's tails, hs_buf at the OUT edge, and the shifters and hs_pd along
the top edge inside a substrate-tie ring.

| hs_ota | hs_ccii | hs_r12 | hs_cint |
|---|---|---|---|
| ![hs_ota](doc/layout_hs_ota.png) | ![hs_ccii](doc/layout_hs_ccii.png) | ![hs_r12](doc/layout_hs_r12.png) | ![hs_cint](doc/layout_hs_cint.png) |
| 97.3 x 59.7 um: seven pair slices common-centroid in a dummy ring, cascoded mirror | 89.6 x 93.7 um: common-centroid pair and loads, output and W copy interdigitated between end dummies, 3.5 pF gate link | R2A R1 R2B between end dummies | nine 4.4 pF cap_cmim plates, top plate on Z |

| hs_dac | hs_bias | hs_buf | hs_ls, hs_pd |
|---|---|---|---|
| ![hs_dac](doc/layout_hs_dac.png) | ![hs_bias](doc/layout_hs_bias.png) | ![hs_buf](doc/layout_hs_buf.png) | ![hs_ls](doc/layout_hs_ls.png) ![hs_pd](doc/layout_hs_pd.png) |
| 56.3 x 68.6 um: 88 units in one common-centroid array with 20 dummies, switches outside | 38.7 x 26.3 um: reference and its two copies in a 3 x 3 Latin square | 103.8 x 107.2 um: common-centroid pair, ratio devices side by side | 7.8 x 17.2 um shifter, placed seven times; 55.6 x 22.5 um power-down cell on the same rails |

## Pins

| pin | level | function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V, 0 V | analog supply and ground |
| VDDD | 1.08 to 1.32 V | supply of the level shifters' input side; may be absent, which powers the macro down |
| IN | VREF +/- 50 mV DC, 100 mV peak | carrier input; loads its driver with (R1/2)(1 + gm/sC), about 0.9 kohm at code 0, so drive it from 10 ohm or less |
| OUT | IN's DC +/- 20 mV | buffered output for up to 5 pF |
| VREF | VDD/2 | mid-supply reference; Z and OUT are held at it while powered down |
| IREF | sinks 10 uA | the only bias input; open while powered down |
| EN | 1.2 V logic | 1 runs, 0 powers down |
| CODE5..CODE0 | 1.2 V logic | phase code; code 0 gives the least current and the most lag |

## Results

Figures from `make check` (`signoff run signoff/hakea.toml`) on this revision. Every macro row is judged on
the extracted core (hs_ota, hs_ccii, hs_r12 and hs_cint, capacitance only) with the rest of the macro as
schematics (kit models, junction areas, estimated wire loads); the buffer's own rows are judged on its
schematic alone. The model's rows compare the Python model, fitted at each corner to block simulations on the
same netlists, with the whole macro's AC in the same bench. The worst corner is the one whose figure is nearest
its limit. Every binding row is met, and the verdict of signoff/hakea.toml is SIGNOFF PASS. The pending list
keeps two items that gate nothing: the calibration search, which is later work, and THD under mismatch
(below).

| row | limit | tt | worst corner | bench | netlist |
|---|---|---|---|---|---|
| function_typical, function_corners: lag window reached in a transient, both IN DC levels | >= 20 deg | 20 | 20 (every corner) | function | extracted core, rest schematic |
| phase_reach_100: largest lag over the codes | >= 100 deg | 123.3 | 108.7 (ff_cold) | phase | extracted core, rest schematic |
| phase_reach_80: smallest lag over the codes | <= 80 deg | 55.1 | 72.3 (ss_hot) | phase | extracted core, rest schematic |
| phase_step: largest adjacent-code step | <= 3 deg | 2.02 | 2.20 (ff_cold) | phase | extracted core, rest schematic |
| phase_step_mismatch: 30 samples at tt | <= 3 deg | 2.05 | | phase | extracted core, rest schematic |
| gain: largest gain error at 1 MHz | <= 0.6 dB | 0.23 | 0.32 (ss_hot) | phase | extracted core, rest schematic |
| gain_mismatch: 30 samples at tt | <= 0.6 dB | 0.41 | | phase | extracted core, rest schematic |
| thd: largest THD over the codes, 100 mV peak, both IN DC levels | <= -46 dB | -53.4 | -52.5 (ss_hot; the schematic gives -52.7) | thd | extracted core, rest schematic |
| dynamic_range (tt): 100 mV peak over 0.1-10 MHz noise, worst code | >= 58 dB | 58.56 (83.4 uV) | | noise | extracted core, rest schematic |
| power_on (tt), code 63 | <= 2 mW | 1.82 | | function | extracted core, rest schematic |
| power_down_current, with the IREF source | <= 2 uA | 0.078 | 0.129 (ff_cold) | pd | extracted core, rest schematic |
| power_down_output, carrier running | <= 50 mV | 0.17 | 0.32 (ss_hot) | pd | extracted core, rest schematic |
| wakeup, codes 0 and 63 | <= 5 us | 1.25 | 1.5 (ss_cold) | wakeup | extracted core, rest schematic |
| ccii_stability, at rest and at both peak currents | >= 55 deg | 85.4 | 76.8 (ff_cold; the schematic gives 66.9) | loop | extracted core, rest schematic |
| buffer_stability (both loops, every crossing) | >= 55 deg | 64.8 | 59.3 (ff_cold) | loop | extracted core, rest schematic |
| integrator_stability (every code) | >= 55 deg | 88.7 | 88.5 (ff_cold) | loop | extracted core, rest schematic |
| model_agreement: largest lag difference, model against transistors, 64 codes | <= 1.5 deg | 0.033 | 0.045 (ss_cold) | model | model against extracted core, rest schematic |
| gain_stretch (stretch) | <= 0.2 dB | 0.23, missed | 0.32 (ss_hot), missed | phase | extracted core, rest schematic |
| thd_stretch (stretch) | <= -54 dB | -53.4, missed | -52.5 (ss_hot), missed | thd | extracted core, rest schematic |
| out_dc_error_mismatch (own row): OUT's DC from IN's, 30 samples at tt | <= 20 mV | 15.4 (mean 6.8, sigma 3.4) | | function | extracted core, rest schematic |
| buffer_step_overshoot (own row) | <= 15 % | 3.7 | 9.2 (ff_cold) | buf_block | buffer schematic |
| buffer_step_settle (own row) | <= 200 ns | 38.8 | 45.1 (ff_hot) | buf_block | buffer schematic |
| model_gain (own row) | <= 0.6 dB | 0.23 | 0.32 (ss_hot) | model | model |
| model_thd (own row) | <= -46 dB | -53.0 | -51.8 (ss_hot) | model | model |
| model_reach_100, model_reach_80 (own rows) | >= 100, <= 80 deg | 123.3, 55.1 | 108.7 (ff_cold), 72.3 (ss_hot) | model | model |
| model_step (own row) | <= 3 deg | 2.01 | 2.20 (ff_cold) | model | model |

Magic's netlists drop the transistors' gate overlap and fringe capacitance, so the extracted CCII reads a
higher loop margin than its schematic; where the schematic's figure is lower, the table gives it too
(doc/layout.md, "Extraction"). Each drawn cell also has a configuration of its own (signoff/hs_ota.toml and
the others) with DRC, LVS, extraction and one row on the cell alone; all four end in SIGNOFF PASS.

The crossings of the ranges (doc/corners.md) hold every binding row. The thinnest is THD at ss transistors
with bcs passives at 125 C, -49.3 dB against -46 dB, which is not one of the locked corners. Mismatch costs
more: over 10 fixed-seed samples at tt and at ss_hot (`make mc`), THD reaches -44.8 and -44.6 dB at code 0,
beyond -46 dB, from the P and N halves of the CCII's W copy. The locked THD row has no samples, so this is not
a failed row; it stays open on the pending list (thd_mismatch).

Wake-up is read in eighths of a carrier period after EN rises. The last CI run (`.ci/run` on a clean clone,
8 cores) took 38 minutes. Most of it is the phase bench's 30 mismatch samples, whose every code's operating
point falls back to gmin stepping (doc/design_review.rst, R13); the model bench at five corners and its
planted fault add about 6 minutes.

## Datasheet and model

The datasheet (doc/datasheet.md, written by `make datasheet`) gives every row at every corner with its
source, the phase, gain, THD and noise curves, the drift over temperature at fixed codes and the behaviour
runs. The model (doc/model.md) agrees with the transistors within 0.05 degrees of lag at every corner, puts
THD within 1.4 dB of the thd bench at every code and the noise within 1 %. At a fixed code the lag drifts by
0.09 to 0.12 degrees per kelvin at tt, about 90 % of it from the pair's gm at a fixed tail current.

## Use

    make typical    # the whole shifter at transistor level, typical corner (function bench)
    make check      # the tests, the gm/ID tables, the layout and the whole sign-off, as CI runs them
    make datasheet  # doc/datasheet.md and its plots from the last sign-off run and the records below

`make model` fits the model at every corner and writes its records to build/records/ (phase against code,
THD against amplitude and code, output noise density), `make drift` runs the model bench at typical from -40
to 125 C, and `make behaviour` runs the code-step, overload, EN and VDDD benches; the datasheet reads all
three. `make layout` draws every cell and the top into build/gds/ and doc/layout_CELL.png, with the top's abstract in build/lef/. `make corners`, `make mc`,
`make crossings` and `make blocks` run the macro benches at every corner, the mismatch records, the crossings
of the ranges and each block's own bench (doc/corners.md has their results). `make tables` writes the gm/ID tables to build/tables/, and
`python3 -m hakea.budget` prints the table figures that "Budgets" quotes.

The project needs ngspice (45 or later, with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with
pip, GNU make, KLayout (the kit's PCells draw the devices), Magic and Netgen (the sign-off's extraction and
LVS), and `signoff`, the sign-off command. The make targets install the packages pinned in
requirements.txt. Only a last line that reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; hakea_shift.spice is the top |
| benches/ | the ngspice decks of the specification's rows; benches/blocks/ the blocks' own benches; benches/cells/ the drawn cells' benches; benches/model/ the model's block decks; benches/behaviour/ the behaviour benches |
| hakea/ | tables, measurements, the post scripts of the benches, the model and its bench, records and the datasheet generator |
| layout/ | the layout script, one function a cell and the top: the kit's devices through KLayout, placed and wired with gdstk; the abstract writer |
| signoff/ | the sign-off configurations (the macro's rows, the drawn top and each leaf), the locked limits and the pending list |
| doc/ | the datasheet, design review and its evidence, budgets, failures, corners and mismatch, layout, the model |
| tests/ | pytest tests of the measurements; tests/faults/ the planted faults |
