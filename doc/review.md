# Design review: findings and evidence

Each finding of the plan's design reviews, the bench or test that now shows it, and the figure it gave. The
findings themselves, with their severity and fix, are in "Design review". Figures are from
`signoff run signoff/hakea.toml` on this revision, with every leaf extracted (merged fingers, pre_layout=1) and
the top level as its schematic with the drawn top's wire loads, unless a line names another run.

| id | finding | shown by | figure | status |
|---|---|---|---|---|
| R1 | code range short of 80 degrees at ss_hot | phase bench, every corner (rows phase_reach_80, phase_reach_100, phase_step) | smallest lag 72.7 degrees at ss_hot (limit 80), largest 109.2 at ff_cold (limit 100), largest step 2.21 at ff_cold | met |
| R2 | THD at -40 C, code 0 | thd bench, every code, both IN DC levels, every corner (row thd) | -52.9 dB at ff_cold, -53.5 at ss_cold, -52.8 at tt; the worst corner is ff_hot, -51.6 dB | met |
| R3 | tail headroom at ss_cold | ota_block at ss_cold; thd and function benches with IN's DC at VREF - 50 mV | tails 0.32 V at ss_cold with P at VREF - 0.15 V (limit 0.25 V); smallest VDS - VDsat 0.13 V | met |
| R4 | IN loads its driver | phase bench, gain referred to the source behind 10 ohm (row gain) | 0.28 dB at tt, 0.40 dB at ss_hot; 0.40 dB over 30 mismatch samples | met |
| R5 | no operating point for a plain FVF at OUT = VREF | buf_block (M1 headroom), function bench (OUT's DC error) | M1 VSD over VDsat 0.71 V at ss_hot, 0.83 V at ss_cold; OUT's DC within 6.5 mV of IN's at every corner (ss_cold) | met |
| R6 | live IREF diode in power-down | pd bench (row power_down_current, IREF source counted), wakeup bench from a dead diode | 0.078 uA at tt, 0.129 uA at ff_cold; wake-up 1.5 to 2.1 us | met |
| R7 | EN undefined while VDDD is absent | pd bench, VDDD lost with the EN latch left high and left low; the post refuses a case whose latch is in the wrong state | macro powered down in both cases, 0.129 uA at worst | met |
| R8 | output gates float in power-down | pd bench at every corner (row power_down_output) | OUT within 0.36 mV of VREF (ss_hot) with the carrier running | met |
| S1 | a probe at the buffer's feedback input misses the inner loop | loop bench: inner loop at the shunt gate, outer at the feedback input, worst margin over every crossing; buf_block step into 5 pF (own rows buffer_step_overshoot, buffer_step_settle) | one crossing each loop at every corner; worst 60.2 degrees (inner, ff_cold); outer 62.7 degrees at ff_cold; step overshoot 6.1 % at ff_cold, settling 44.5 ns at ss_hot | met |
| S2 | THD and function tested only at VREF - 50 mV | thd and function benches at both VREF - 50 mV and VREF + 50 mV, every corner | window 20 degrees at both levels at every corner; buffer tail VSD 0.61 V at ss_cold with INP at VREF + 150 mV (buf_block) | met |
| R9 | a fallen-back operating point passed the log check | log check of every macro bench; phase and noise posts check d0 to d5 and run against the code | no run of this revision fell back; every bit at its rail in every phase and noise run | met |
| R10 | the thd post read the bench's counter, not the latched bits | thd post, all six bits over every analysed period | every code's bits at their rails at every corner | met |
| R11 | CCII margin read at rest only | loop bench at rest and with the carrier's peak current held in R1 both ways (row ccii_stability) | worst 60.1 degrees at ff_cold, sinking 61.5 uA (every leaf extracted, pre_layout=1) | met |
| R12 | lopsided reach margins | phase bench, every corner | 7.3 degrees of margin at ss_hot (lag_min 72.7), 9.2 at ff_cold (lag_max 109.2); largest step 2.21 | met |
| R13 | CI time in operating points | phase bench run time, CI wall and CPU time | the phase, loop and noise benches converge every code directly from learned nodesets (phase at tt 64 s instead of 198 s); CI took 21.8 minutes and 131 CPU-minutes on 8 cores | met |
| R14 | make check needed packages installed by hand | make check on a clean clone with an empty HOME (CI) | installs requirements.txt itself | met |
| R15 | stale figures beside devices | reading of cells/ against doc/budget.md | corrected | met |
| R16 | wake-up in whole periods | wakeup bench, eighth-period steps | 1.5 to 2.1 us (ff_hot to ss_cold), read at the centre of the first settled window (R21) | met |
| R17 | THD under mismatch past -46 dB | thd_short at code 0, 10 samples at tt and at ss_hot (own row thd_mismatch); 30 samples in doc/corners.md | worst -52.0 dB at tt (mean -53.2, sigma 1.1), -52.9 dB at ss_hot (mean -53.6, sigma 0.3) | met |
| R18 | extracted margins without the gate overlap charge | tests of hakea.merge (every transistor pre_layout=1); loop bench | CCII 60.1 degrees at ff_cold, buffer 60.2 at ff_cold | met |
| R19 | CCII output rows without end dummies, loads not common-centroid | hs_ccii configuration (DRC, LVS) | four dummies; XMN1/XMN2, XMCP1/XMCP2, XMCN1/XMCN2 common-centroid | met |
| R20 | loop probes that missed their own resistor's pole | known-answer test of the loop post (47.4 degrees by hand); loop bench and buf_block with Norton-form probes | within 0.5 degree of the hand figure; the buffer's probes cost 0.1 to 0.3 degree | met |
| R21 | wake-up read half a period early | tests of the settling measure; wakeup bench | known answer 1.89 us read as 2.0 us (eighth-period step) | met |
| R22 | THD input under 100 mV at IN | thd post fits IN's carrier at every code and refuses less than 100 mV | 101.9 mV at ff_hot, 102.0 at tt, at the lowest code | met |
| R23 | a block bench accepted a fallen-back operating point | block post "block"; buf_block at every corner | no block bench of this revision fell back | met |

Finds outside the plan's reviews, made while building:

| find | shown by | figure | status |
|---|---|---|---|
| the kit's rppd makes thermal noise as 4kT/R, which the noise bench relies on | pytest test_rppd_unit_makes_thermal_noise: one R1 unit in .noise, 0.1 to 10 MHz | 5.15 nV/rtHz within 3 % of 4kT/R for 1.6 kohm | held |
| the excess lag is larger than budgeted (about 4 to 5 degrees against 2.5), mostly the buffer's 15.5 MHz loop | phase bench against ota_block's ideal allpass | absorbed by the re-centred code range: 72.3 degrees at ss_hot, code 63, against 80 | open, within the row |
| the CCII's follower distorts at the hot corners, code 0, second-order, because gate_p lagged gate_n | ccii_block, a code-0 transient split by node, thd bench | 24 uA of quiescent current, then a 3.5 pF gate link: macro THD -52.5 dB at ss_hot and ff_hot (6.5 dB inside the row) | within the row; stretch row (-54 dB) missed |
| the buffer's wake-up after the noise work takes one period more | wakeup bench | 1.75 us at tt, 2.1 us at ss_cold (limit 5 us), read at the window's centre since R21 | open, within the row |
| Magic's netlists drop the transistors' gate overlap and fringe capacitance (pre_layout=0) | hs_ccii's own bench, extracted against schematic and against pre_layout=1 forced | CCII margin 80.5 extracted, 71.9 schematic, 67.8 with pre_layout=1 at ff_cold (the first drawing) | closed by R18: the macro benches simulate pre_layout=1 |
| each gate finger extracted as its own transistor made every operating point about 2.4 times slower | phase bench, codes 0 to 9 at tt, merged against unmerged netlists | within 0.001 degrees and 0.003 dB | merged fingers in the macro benches |
