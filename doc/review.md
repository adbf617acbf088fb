# Design review: findings and evidence

Each finding of the plan's design reviews, the bench or test that now shows it, and the figure it gave. The
findings themselves, with their severity and fix, are in "Design review". Figures are from
`signoff run signoff/hakea.toml` on this revision, with the drawn core (hs_ota, hs_ccii, hs_r12, hs_cint)
extracted and the rest schematic (kit models, junction areas, estimated wire loads), unless a line names
another run.

| id | finding | shown by | figure | status |
|---|---|---|---|---|
| R1 | code range short of 80 degrees at ss_hot | phase bench, every corner (rows phase_reach_80, phase_reach_100, phase_step) | smallest lag 72.3 degrees at ss_hot (limit 80), largest 108.7 at ff_cold (limit 100), largest step 2.20 at ff_cold | met |
| R2 | THD at -40 C, code 0 | thd bench, every code, both IN DC levels, every corner (row thd) | -53.5 dB at ff_cold and ss_cold, -53.4 at tt; the worst corners are the hot ones, -52.5 dB | met |
| R3 | tail headroom at ss_cold | ota_block at ss_cold; thd and function benches with IN's DC at VREF - 50 mV | tails 0.32 V at ss_cold with P at VREF - 0.15 V (limit 0.25 V); smallest VDS - VDsat 0.13 V | met |
| R4 | IN loads its driver | phase bench, gain referred to the source behind 10 ohm (row gain) | 0.23 dB at tt, 0.32 dB at ss_hot; 0.41 dB over 30 mismatch samples | met |
| R5 | no operating point for a plain FVF at OUT = VREF | buf_block (M1 headroom), function bench (OUT's DC error) | M1 VSD over VDsat 0.71 V at ss_hot, 0.83 V at ss_cold; OUT's DC within 6.5 mV of IN's at every corner (ss_cold) | met |
| R6 | live IREF diode in power-down | pd bench (row power_down_current, IREF source counted), wakeup bench from a dead diode | 0.078 uA at tt, 0.129 uA at ff_cold; wake-up 1.0 to 1.5 us | met |
| R7 | EN undefined while VDDD is absent | pd bench, VDDD lost with the EN latch left high and left low; the post refuses a case whose latch is in the wrong state | macro powered down in both cases, 0.129 uA at worst | met |
| R8 | output gates float in power-down | pd bench at every corner (row power_down_output) | OUT within 0.32 mV of VREF (ss_hot) with the carrier running | met |
| S1 | a probe at the buffer's feedback input misses the inner loop | loop bench: inner loop at the shunt gate, outer at the feedback input, worst margin over every crossing; buf_block step into 5 pF (own rows buffer_step_overshoot, buffer_step_settle) | one crossing each loop at every corner; worst 59.3 degrees (outer, ff_cold); inner 62.4 degrees at ff_cold; step overshoot 9.2 % at ff_cold, settling 45 ns at ff_hot | met |
| S2 | THD and function tested only at VREF - 50 mV | thd and function benches at both VREF - 50 mV and VREF + 50 mV, every corner | window 20 degrees at both levels at every corner; buffer tail VSD 0.61 V at ss_cold with INP at VREF + 150 mV (buf_block) | met |
| R9 | a fallen-back operating point passed the log check | log check of every macro bench; phase and noise posts check d0 to d5 and run against the code | no run of this revision fell back; every bit at its rail in every phase and noise run | met |
| R10 | the thd post read the bench's counter, not the latched bits | thd post, all six bits over every analysed period | every code's bits at their rails at every corner | met |
| R11 | CCII margin read at rest only | loop bench at rest and with the carrier's peak current held in R1 both ways (row ccii_stability) | worst 76.8 degrees at ff_cold, sinking 61.5 uA (extracted); the schematic gives 66.9 there | met |
| R12 | lopsided reach margins | phase bench, every corner | 7.7 degrees of margin at ss_hot (lag_min 72.3), 8.7 at ff_cold (lag_max 108.7); largest step 2.20 | met |
| R13 | CI time in operating points | phase bench run time, CI wall time | every code still falls back to gmin stepping; the macro benches merge the drawn cells' parallel fingers, about 2.4 times faster than Magic's netlists, and CI took 31 minutes on 8 cores | open |
| R14 | make check needed packages installed by hand | make check on a clean clone with an empty HOME (CI) | installs requirements.txt itself | met |
| R15 | stale figures beside devices | reading of cells/ against doc/budget.md | corrected | met |
| R16 | wake-up in whole periods | wakeup bench, eighth-period steps | 1.0 to 1.5 us (ff_hot to ss_cold) | met |

Finds outside the plan's reviews, made while building:

| find | shown by | figure | status |
|---|---|---|---|
| the kit's rppd makes thermal noise as 4kT/R, which the noise bench relies on | pytest test_rppd_unit_makes_thermal_noise: one R1 unit in .noise, 0.1 to 10 MHz | 5.15 nV/rtHz within 3 % of 4kT/R for 1.6 kohm | held |
| the excess lag is larger than budgeted (about 4 to 5 degrees against 2.5), mostly the buffer's 15.5 MHz loop | phase bench against ota_block's ideal allpass | absorbed by the re-centred code range: 72.3 degrees at ss_hot, code 63, against 80 | open, within the row |
| the CCII's follower distorts at the hot corners, code 0, second-order, because gate_p lagged gate_n | ccii_block, a code-0 transient split by node, thd bench | 24 uA of quiescent current, then a 3.5 pF gate link: macro THD -52.5 dB at ss_hot and ff_hot (6.5 dB inside the row) | within the row; stretch row (-54 dB) missed |
| the buffer's wake-up after the noise work takes one period more | wakeup bench | 1.25 us at tt, 1.5 us at ss_cold (limit 5 us) | open, within the row |
| Magic's netlists drop the transistors' gate overlap and fringe capacitance (pre_layout=0) | hs_ccii's own bench, extracted against schematic and against pre_layout=1 forced | CCII margin 80.5 extracted, 71.9 schematic, 67.8 with pre_layout=1 at ff_cold | open; the schematic's figure stands beside the extracted one |
| each gate finger extracted as its own transistor made every operating point about 2.4 times slower | phase bench, codes 0 to 9 at tt, merged against unmerged netlists | within 0.001 degrees and 0.003 dB | merged fingers in the macro benches |
