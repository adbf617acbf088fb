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

Figures from the CI run of this revision (`make check`, `signoff run signoff/hakea.toml`). Every macro row is
judged on the macro with every leaf extracted (capacitance only, merged fingers, the kit's pre-layout gate
charge on every transistor) and the top level as its schematic, loaded with the drawn top's wire capacitance
(benches/lib/wires.sp). The buffer's own rows are judged on hs_buf extracted. The model's rows compare the
Python model, fitted at each corner to block simulations on the same netlists, with the whole macro's AC in the
same bench. The worst corner is the one whose figure is nearest its limit. Every binding row is met, and every
configuration (signoff/hakea.toml, signoff/hakea_shift.toml and the nine leaves) ends in SIGNOFF PASS. The
pending list keeps one item that gates nothing: the calibration search, which is later work.

| row | limit | tt | worst corner | bench | netlist |
|---|---|---|---|---|---|
| function_typical, function_corners: lag window reached in a transient, both IN DC levels | >= 20 deg | 20 | 20 (every corner) | function | leaves extracted, top schematic |
| phase_reach_100: largest lag over the codes | >= 100 deg | 124.0 | 109.2 (ff_cold) | phase | leaves extracted, top schematic |
| phase_reach_80: smallest lag over the codes | <= 80 deg | 55.3 | 72.7 (ss_hot) | phase | leaves extracted, top schematic |
| phase_step: largest adjacent-code step | <= 3 deg | 2.03 | 2.21 (ff_cold) | phase | leaves extracted, top schematic |
| phase_step_mismatch: 30 samples at tt | <= 3 deg | 2.07 | | phase | leaves extracted, top schematic |
| gain: largest gain error at 1 MHz | <= 0.6 dB | 0.28 | 0.40 (ss_hot) | phase | leaves extracted, top schematic |
| gain_mismatch: 30 samples at tt | <= 0.6 dB | 0.40 | | phase | leaves extracted, top schematic |
| thd: largest THD over the codes, at least 100 mV peak at IN, both IN DC levels | <= -46 dB | -52.8 | -51.6 (ff_hot) | thd | leaves extracted, top schematic |
| dynamic_range (tt): 100 mV peak over 0.1-10 MHz noise, worst code | >= 58 dB | 58.63 (82.8 uV) | | noise | leaves extracted, top schematic |
| power_on (tt), code 63 | <= 2 mW | 1.83 | | function | leaves extracted, top schematic |
| power_down_current, with the IREF source | <= 2 uA | 0.078 | 0.129 (ff_cold) | pd | leaves extracted, top schematic |
| power_down_output, carrier running | <= 50 mV | 0.19 | 0.36 (ss_hot) | pd | leaves extracted, top schematic |
| wakeup, codes 0 and 63 | <= 5 us | 1.75 | 2.13 (ss_cold) | wakeup | leaves extracted, top schematic |
| ccii_stability, at rest and at both peak currents | >= 55 deg | 67.2 | 60.1 (ff_cold) | loop | leaves extracted, top schematic |
| buffer_stability (both loops, every crossing) | >= 55 deg | 65.1 | 60.2 (ff_cold) | loop | leaves extracted, top schematic |
| integrator_stability (every code) | >= 55 deg | 88.7 | 88.4 (ff_cold) | loop | leaves extracted, top schematic |
| model_agreement: largest lag difference, model against transistors, 64 codes | <= 1.5 deg | 0.050 | 0.065 (ff_hot) | model | model against leaves extracted, top schematic |
| gain_stretch (stretch) | <= 0.2 dB | 0.28, missed | 0.40 (ss_hot), missed | phase | leaves extracted, top schematic |
| thd_stretch (stretch) | <= -54 dB | -52.8, missed | -51.6 (ff_hot), missed | thd | leaves extracted, top schematic |
| thd_mismatch (own row): THD at code 0, 10 samples at tt and at ss_hot, every sample | <= -46 dB | -52.0 (mean -53.2, sigma 1.1) | -52.9 at ss_hot (mean -53.6, sigma 0.3) | thd_short | leaves extracted, top schematic |
| out_dc_error_mismatch (own row): OUT's DC from IN's, 30 samples at tt | <= 20 mV | 12.8 (mean 5.9, sigma 2.9) | | function | leaves extracted, top schematic |
| buffer_step_overshoot (own row) | <= 15 % | 1.0 | 6.1 (ff_cold) | buf_block | buffer extracted |
| buffer_step_settle (own row) | <= 200 ns | 24.5 | 44.5 (ss_hot) | buf_block | buffer extracted |
| model_gain (own row) | <= 0.6 dB | 0.28 | 0.40 (ss_hot) | model | model |
| model_thd (own row) | <= -46 dB | -53.8 | -52.9 (ff_hot) | model | model |
| model_reach_100, model_reach_80 (own rows) | >= 100, <= 80 deg | 123.9, 55.3 | 109.2 (ff_cold), 72.7 (ss_hot) | model | model |
| model_step (own row) | <= 3 deg | 2.03 | 2.21 (ff_cold) | model | model |
| macro_lag_reach (signoff/hakea_shift.toml): lag beyond 100 deg at code 0 and short of 80 deg at code 63, the nearer | >= 0 deg | 23.9 | 7.4 (ss_hot) | macro | the whole macro extracted as one cell |

The whole macro is also judged as one drawn cell in signoff/hakea_shift.toml: DRC and LVS of the top with
every leaf in it, its abstract through the lef check, and the reach row above on Magic's netlist of the whole
cell (79,279 um2, 2.49 pF of wiring). Each leaf has a configuration of its own with DRC, LVS, extraction and
one row on the cell alone (doc/layout.md, "Sign-off of the drawn cells"). Those configurations simulate
Magic's netlists as they are, without the pre-layout gate charge, so their margins read higher than the
macro's (the CCII's follower 73.3 degrees at ff_cold there, 60.1 in the macro's loop bench).

Outside the sign-off, the behaviour runs (`make behaviour`, in the datasheet) miss one case: with VDDD lost at
ss_hot the macro powers down 0.32 us after VDDD falls, later than the 0.3 us from which the bench checks it, so
those six cases read "failed to run". No row of the specification sets that time (doc/failures.md).

The crossings of the ranges and the mismatch records are in doc/corners.md. THD under mismatch now holds: the
W copy's output devices had entered triode at the carrier's peak, where their cascodes' offsets moved the
copied current (doc/design_review.rst, R17).

The last two CI runs (`.ci/run` on a clean clone, on a host with 8 vCPUs that lost up to half their time to steal
under full load) took 30.9 and 55.8 minutes of wall time and 179 and 240 CPU-minutes (user and system). Their thd
runs took 9.5 and 24 minutes a corner; the thd bench allows them 60. The codes of the phase, loop and noise
benches start from operating points learned at seven codes (hakea.sweep), about three times faster than gmin
stepping at every code.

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
