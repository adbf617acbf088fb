# Corners, crossings and mismatch

The five locked corners tie the transistor corner to the passive corner and the supply: ss transistors with
wcs passives at 3.0 V (ss_hot, ss_cold), ff transistors with bcs passives at 3.6 V (ff_cold, ff_hot), and
tt at 3.3 V. The specification's ranges (3.0 to 3.6 V, -40 to 125 C, ss/tt/ff transistors, wcs/bcs for
res, cap and hbt) allow more than that. We ran each block's own bench at the crossings below, and the
macro's thd, phase and loop benches at the three hot crossings, where gm is lowest and the CCII and buffer
loops are weakest. VDDD is 1.08 V at 3.0 V and 1.32 V at 3.6 V, as at the locked corners.

| crossing | transistors | res, cap, hbt | VDD | VDDD | temperature |
|---|---|---|---|---|---|
| ss_cold (locked) | ss | wcs | 3.0 V | 1.08 V | -40 C |
| ff_hot_3v0 | ff | bcs | 3.0 V | 1.08 V | 125 C |
| ss_bcs_cold | ss | bcs | 3.0 V | 1.08 V | -40 C |
| ss_bcs_hot | ss | bcs | 3.0 V | 1.08 V | 125 C |
| ff_wcs_cold | ff | wcs | 3.6 V | 1.32 V | -40 C |
| ff_wcs_hot | ff | wcs | 3.6 V | 1.32 V | 125 C |

`make crossings` runs them from benches/crossings.toml, which includes signoff/hakea.toml and adds the five
new corners. It stays outside signoff/ because CI runs every configuration there. The figures below come from
its commands, run by hand on three cores or fewer while the drawn cells were joining the benches, so some
blocks were run twice. Each table names its command.

## Netlists

The drawn cells joined the benches while these runs were going, so the runs differ in which cells are
extracted. The last line of each `signoff sim` names the cells that stayed schematic. Every extracted netlist
here is signoff's own extraction of the layout, with every finger a device. The merged netlists of
`make extract` came later and were used only for the timing in "Mismatch".

| run | folder under build/ | extracted | schematic |
|---|---|---|---|
| macro thd, phase, loop | crossings/macro | hs_ota, hs_ccii, hs_r12, hs_cint | hs_ls, hs_bias, hs_dac, hs_buf, hs_pd |
| ota_block, ccii_block, buf_block, ls_block, pd_block | crossings/blocks | hs_ota, hs_cint (ota_block only) | every other cell, hs_ccii included |
| ccii_block | crossings/ccii_extracted | hs_ccii | none |
| ota_block | crossings/ota_schematic | none (`--schematic`) | hs_ota, hs_cint, hs_dac, hs_bias |
| THD corner, first | thd_pick | hs_ota, hs_r12, hs_cint | hs_ccii, hs_ls, hs_bias, hs_dac, hs_buf, hs_pd |
| THD corner, second | thd_pick2 | hs_ota, hs_ccii, hs_r12, hs_cint | hs_ls, hs_bias, hs_dac, hs_buf, hs_pd |
| function mismatch | mc/function | hs_ota, hs_ccii, hs_r12, hs_cint | hs_ls, hs_bias, hs_dac, hs_buf, hs_pd |

## Macro at the hot crossings

Command: `signoff sim benches/crossings.toml thd phase loop --corner ff_hot_3v0,ss_bcs_hot,ff_wcs_hot
--samples 0 -j 2 --out build/crossings/macro`. Every binding row holds. Both stretch rows miss, as they do at
the locked corners.

| bench | crossing | figures | row and limit | status |
|---|---|---|---|---|
| phase | ff_hot_3v0 | lag 58.2 to 127.0 deg, step 1.97 deg, gain 0.30 dB | phase_reach_80, phase_reach_100, phase_step, gain | met |
| phase | ss_bcs_hot | lag 61.3 to 130.3 deg, step 1.91 deg, gain 0.34 dB | as above | met |
| phase | ff_wcs_hot | lag 68.0 to 136.4 deg, step 1.77 deg, gain 0.26 dB | as above | met |
| thd | ff_hot_3v0 | -52.0 dB (code 0) | thd, at most -46 dB | met |
| thd | ss_bcs_hot | -49.3 dB (code 0) | thd, at most -46 dB | met |
| thd | ff_wcs_hot | -53.8 dB | thd, at most -46 dB | met |
| loop | ff_hot_3v0 | CCII 84.2 deg at 54.7 MHz, buffer 62.8 deg (outer), OTA-C 88.6 deg | ccii_stability, buffer_stability, integrator_stability, at least 55 deg | met |
| loop | ss_bcs_hot | CCII 85.1 deg at 48.7 MHz, buffer 62.6 deg (outer), OTA-C 88.6 deg | as above | met |
| loop | ff_wcs_hot | CCII 88.9 deg at 67.7 MHz, buffer 69.3 deg (outer), OTA-C 88.9 deg | as above | met |
| phase, thd | all three | gain 0.26 to 0.34 dB, THD -49.3 to -53.8 dB | gain_stretch (0.2 dB), thd_stretch (-54 dB) | missed (stretch) |

ss_bcs_hot gives the worst THD found so far, about 3 dB worse than ss_hot and ff_hot on the same netlist
(-52.5 dB, "THD corner for the thd samples"). We put it down to the CCII's follower at X. Slow hot transistors
leave it the least loop gain at 1 MHz, and bcs resistors make R1 low, so it carries its largest current.
ccii_block agrees (THD of the W current -53.3 dB there against -57.0 dB at ff_hot_3v0). The gain error is
highest there too, because the low R1 loads the 10 ohm driver most (M3) and rx is largest. Both rows keep 3 dB
and 0.26 dB of margin.

## Blocks at every crossing

Commands: `signoff sim benches/crossings.toml ota_block ccii_block buf_block ls_block pd_block --corner
ss_cold,ff_hot_3v0,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 1 --out
build/crossings/blocks`, then ccii_block again with hs_ccii extracted (`--out build/crossings/ccii_extracted`)
and ota_block with `--schematic` (`--out build/crossings/ota_schematic`). Limits are the lines of "Budgets"
and the architecture's block targets that they cite.

Every block keeps working at every crossing. The level shifters hold their states, hs_pd switches, and no
buffer or macro loop has a second crossing. Besides the buffer's known lag, three block figures miss their
budget (listed under "Not met").

### hs_ota, hs_dac, hs_bias (ota_block)

Figures from the `--schematic` run. The run on the extracted hs_ota printed the same allpass lags within
0.3 degrees, the same go/gm and THD within 0.2 dB, and a larger Z capacitance (below). signoff voids that run,
because the headroom section reads device parameters (`@n.xota.xm3...[vdss]`) that the renumbered devices of
the extracted cell do not have, so `make crossings` runs ota_block on the schematic, as `make blocks` does.

| crossing | allpass lag (deg) | go/gm (%) | Z cap (fF) | tails (V) | VDS - VDsat (V) | THD at Z (dB) | OTA-C margin (deg) | NB settles (us) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 51.7 to 118.8 | 0.43 | 263 | 0.30 | 0.094 | -57.6 | 90.1 | 0.60 |
| ff_hot_3v0 | 53.3 to 120.7 | 0.49 | 265 | 0.43 | 0.196 | -60.5 | 89.8 | 0.67 |
| ss_bcs_cold | 43.4 to 108.4 | 0.43 | 263 | 0.30 | 0.094 | -58.5 | 90.0 | 0.60 |
| ss_bcs_hot | 56.3 to 123.7 | 0.46 | 272 | 0.34 | 0.103 | -60.9 | 89.9 | 0.72 |
| ff_wcs_cold | 48.5 to 115.3 | 0.44 | 244 | 0.63 | 0.456 | -57.3 | 89.9 | 0.58 |
| ff_wcs_hot | 62.3 to 129.5 | 0.47 | 251 | 0.67 | 0.390 | -60.4 | 89.8 | 0.67 |
| budget | at most 77.5, at least 100 (O3) | at most 0.5 (O6) | at most 400 (O6) | at least 0.25 (O5) | above 0 (O9) | at most -55 (O17) | at least 55 | at most 1.5 (O15) |
| status | met | met | met on the schematic, missed extracted | met | met | met | met | met |

The extracted hs_ota puts 403 to 429 fF on Z (ss_cold 419, ff_hot_3v0 423, ss_bcs_cold 419, ss_bcs_hot 429,
ff_wcs_cold 403, ff_wcs_hot 410), about 155 fF above the schematic. The smallest saturation margin is
0.094 V at ss_cold and ss_bcs_cold (mirror, pair and DAC, IN at VREF - 0.15 V). O9 quotes 0.13 V there for
the 1.667 uA unit, and hs_dac now runs 1.96 uA a unit. The allpass range is the OTA with an ideal CCII and
resistors, and the macro adds 4 to 6 degrees to it.

### hs_ccii (ccii_block, hs_ccii extracted)

| crossing | PM (deg) | UGF (MHz) | rx (ohm) | alpha err (%) | beta err (%) | loaded lag (deg) | THD of W (dB) | W noise (uV) | VDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 81.6 | 137 | 4.5 | -0.010 | 0.006 | 0.68 | -62.5 | 59.2 | 250 |
| ff_hot_3v0 | 85.4 | 55.4 | 6.8 | -0.007 | 0.007 | 1.14 | -57.0 | 74.3 | 257 |
| ss_bcs_cold | 83.9 | 97.1 | 4.3 | -0.008 | 0.005 | 0.72 | -57.9 | 54.4 | 250 |
| ss_bcs_hot | 85.9 | 49.1 | 8.6 | -0.007 | 0.014 | 1.26 | -53.3 | 75.0 | 255 |
| ff_wcs_cold | 69.1 | 184 | 3.5 | -0.010 | 0.003 | 0.58 | -66.5 | 59.1 | 260 |
| ff_wcs_hot | 90.3 | 69.0 | 6.7 | -0.008 | 0.006 | 1.03 | -63.4 | 79.8 | 263 |
| budget | at least 55 | none in "Budgets" | at most 7 | within 1 | within 0.5 | | | | |
| status | met | | missed at ss_bcs_hot | met | met | | | | |

The schematic hs_ccii (build/crossings/blocks) gave the same picture, with margins of 60.0 to 82.9 degrees
(lowest at ff_wcs_cold) and rx of 8.66 ohm at ss_bcs_hot. At the hot crossings the loop crosses at 49 to
69 MHz, under the architecture's 100 MHz target, as it does at the locked ss_hot (C15).

### hs_buf (buf_block)

| crossing | PM outer / inner (deg) | gain err (%) | lag (deg) | M1 VSD - VDsat (V) | tail VSD (V) | step overshoot (%) | settle (ns) | THD (dB) | VDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 66.4 / 68.0 | 0.22 | 3.35 | 0.83 | 0.61 | 2.4 | 34 | -78.6 | 106.0 |
| ff_hot_3v0 | 62.9 / 67.2 | 0.17 | 4.03 | 0.69 | 0.94 | 5.4 | 46 | -79.2 | 108.7 |
| ss_bcs_cold | 59.0 / 62.7 | 0.16 | 2.75 | 0.83 | 0.61 | 9.4 | 33 | -79.2 | 106.0 |
| ss_bcs_hot | 62.7 / 67.3 | 0.20 | 4.17 | 0.71 | 0.82 | 5.5 | 48 | -76.5 | 107.4 |
| ff_wcs_cold | 66.8 / 67.4 | 0.16 | 3.17 | 1.09 | 1.03 | 2.2 | 31 | -83.8 | 109.2 |
| ff_wcs_hot | 69.4 / 71.6 | 0.24 | 4.85 | 0.97 | 1.23 | 0.5 | 35 | -79.9 | 110.05 |
| budget | at least 55 | at most 0.5 | 0.6 (B11, not held) | at least 0.1 | above 0.14 (B3) | at most 15 (own row) | at most 200 (own row) | | at most 110 (B1) |
| status | met | met | missed everywhere, as at the locked corners | met | met | met | met | | missed at ff_wcs_hot |

The own rows buffer_step_overshoot and buffer_step_settle were judged by signoff in the same run: met,
worst 9.4 % at ss_bcs_cold and 48 ns at ss_bcs_hot.

### hs_ls (ls_block) and hs_pd (pd_block)

| crossing | shifter delay (ns) | shifter static (nA) | states | hs_pd edge (ns) | hs_pd VDD (uA) | VDDD loss to EN low (ns) | Z pre-charge (us) | Z switch (ohm) | OUT switch (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 3.3 | 0.00001 | held | 2.4 | 0.062 | 152 | 0.41 | 798 | 1464 |
| ff_hot_3v0 | 3.2 | 1.3 | held | 2.2 | 0.060 | 347 | 0.40 | 882 | 1769 |
| ss_bcs_cold | 3.3 | 0.00001 | held | 2.4 | 0.062 | 152 | 0.34 | 798 | 1464 |
| ss_bcs_hot | 4.0 | 0.11 | held | 3.1 | 0.044 | 285 | 0.47 | 1271 | 2539 |
| ff_wcs_cold | 1.9 | 0.004 | held | 1.4 | 0.128 | 175 | 0.33 | 388 | 754 |
| ff_wcs_hot | 2.4 | 1.6 | held | 1.8 | 0.090 | 390 | 0.43 | 658 | 1326 |
| budget | | at most 200 (P1) | | at most 20 (P6) | | 150 to 400 (P5) | | about 700 (P7) | about 1300 (P7) |
| status | met | met | met | met | met | met | met | above the estimate when slow and hot | above the estimate when slow and hot |

The switch resistances are estimates in P7, not limits: at ss_bcs_hot the Z switch is 1.27 kohm, and Z still
reaches VREF within 1 mV in 0.47 us, against the 5 us wake-up row.

At -40 C the operating points of the power-down cases in buf_block and ccii_block (schematic hs_ccii) fail
gmin and source stepping and fall back to a transient operating point, as they do at the locked ss_cold.
Neither block holds a latch, and ls_block and pd_block, which do, converged directly at every crossing.

## Not met

| block or bench | crossing | figure | limit | note |
|---|---|---|---|---|
| hs_ota, extracted | all six | Z capacitance 403 to 429 fF | 400 fF (O6) | wire load of the drawn cell, and the phase rows still hold at the macro crossings |
| hs_ccii | ss_bcs_hot | rx 8.6 ohm | 7 ohm (gain budget) | the open item "rx at the hot corners" in "Design failures", and the gain row holds (0.34 dB) |
| hs_buf | ff_wcs_hot | VDD current 110.05 uA | 110 uA (B1) | B1 itself reads 110.1 uA at ff_hot |
| hs_buf | all six | lag 2.75 to 4.85 deg | 0.6 deg | known and not fixed (B11) |
| ota_block bench | all six, extracted | run voided | | device probes that need the schematic, so the figures above come from the `--schematic` run |
| thd_stretch, gain_stretch | hot crossings | -49.3 dB, 0.34 dB | -54 dB, 0.2 dB | stretch rows, missed at the locked corners too |

## Mismatch

`make mc` runs the phase bench's mismatch rows (phase_step_mismatch, gain_mismatch) from signoff/hakea.toml,
and the records below from benches/mc.toml. That configuration includes signoff/hakea.toml and adds stretch
rows with samples (function_mismatch, 30 at tt, and thd_mismatch_codes, 10 at tt and 10 at ss_hot), because
`signoff sim --samples N` samples only rows that have samples. Every sample loads the kit's
`*_mismatch` model sections with `.option seed=N` (N = 1 to 30), and the plain run loads the corner sections.
Each sample gave a different DC error and power, and signoff refuses a row whose samples all agree.

### Function bench, 30 samples at tt

Command: `signoff sim benches/mc.toml function --corner tt --samples 30 -j 2 --out build/mc/function`.
The lags and gain are the worst of the two IN levels in each sample (function_cases.csv of each run).

| figure | plain tt | worst sample | mean | sigma | limit | status |
|---|---|---|---|---|---|---|
| OUT's DC error, largest of codes 0 and 63 and both IN levels | 2.05 mV | 11.93 mV (seed 7) | 5.94 mV | 2.73 mV | +/- 20 mV ("Pins", OUT) | met |
| lag window reached | 20 deg | 20 deg | 20 deg | 0 | at least 20 deg | met, every sample at the window's full 20 degrees |
| power, code 63 | 1.82 mW | 1.86 mW | 1.82 mW | 0.023 mW | 2 mW (power_on, plain run only) | met |
| lag at code 0, smaller IN level | 123.6 deg | 122.9 deg | 123.8 deg | 0.49 deg | at least 100 deg | met |
| lag at code 63, larger IN level | 55.2 deg | 56.1 deg | 55.3 deg | 0.44 deg | at most 80 deg | met |
| largest gain in the transient | 0.22 dB | 0.36 dB | 0.22 dB | 0.053 dB | 0.6 dB (gain) | met |

The signed DC error of the 120 cases (30 samples, two codes, two IN levels) has a mean of -0.6 mV and a sigma
of 5.0 mV. The mean plus three sigma of the per-sample worst is 14.1 mV, inside the 20 mV of "Pins".

These samples ran on signoff's own extraction of the VDCC, every finger a device. The sign-off run of CI, on
the merged netlists of `make extract` (fewer devices, so the same seeds draw differently), now holds the same
figure as an own row, out_dc_error_mismatch: worst 15.4 mV, mean 6.8 mV, sigma 3.4 mV over its 30 samples at
tt, inside 20 mV with 4.6 mV to spare.

### Cost of an own row on OUT's DC error

One function sample took 143 to 203 s (median 166 s) in this run, on signoff's own extraction with two of our
runs and five to eight others sharing eight cores. On the merged netlists of `make extract` a sample took 50 to
54 s under the same load (`--samples 2`, build/mc/function_timing). Thirty samples then cost about 26
CPU-minutes, about 3.5 minutes of CI on 8 cores next to the 130 CPU-minutes of the phase samples. Added to
the 23 minutes of the last CI run that is about 27 minutes, inside the 30-minute aim. On the unmerged netlist
they would cost 70 to 100 CPU-minutes, 9 to 13 minutes of CI, which would not fit. These times are estimates
from a loaded machine, not a CI run. The same seed draws differently on the two netlists (seed 1 gave 7.8 mV
here and 6.3 mV on the merged one), because the merged cells have fewer devices.

### THD corner for the thd samples

The thd samples run at tt and at the locked hot corner with the higher THD in a plain run. The two are within
0.15 dB, and they swapped when hs_ccii's layout joined the benches.

| run | ss_hot | ff_hot | higher |
|---|---|---|---|
| `signoff sim signoff/hakea.toml thd --corner ss_hot,ff_hot --samples 0`, hs_ccii schematic (build/thd_pick) | -52.61 dB | -52.46 dB | ff_hot |
| the same, hs_ccii extracted (build/thd_pick2) | -52.53 dB | -52.54 dB | ss_hot |

`make mc` uses ss_hot, after the second run. Both are code 0 and 2 to 3 dB better than the ss_bcs_hot
crossing (-49.3 dB).

### THD at code 0, 30 samples at tt and 30 at ss_hot

Command: `signoff sim benches/mc.toml thd_short --corner tt,ss_hot --samples 30 -j 2 --out build/mc/thd_short`
(part of `make mc`), on the merged netlists of `make extract` with every leaf extracted, after the R17 change
to hs_ccii. The bench is the thd deck at code 0, where the CCII carries its largest current and mismatch sets
THD, at both IN levels, with at least 100 mV peak at IN. The own row thd_mismatch in signoff/hakea.toml holds
the first 10 samples of each corner to -46 dB in CI.

| corner | samples | worst | mean | sigma | mean + 3 sigma | best | budget |
|---|---|---|---|---|---|---|---|
| tt | 30 | -51.9 dB (sample 12) | -53.1 dB | 0.77 dB | -50.8 dB | -55.0 dB | worst -46, mean + 3 sigma -48 |
| ss_hot | 30 | -52.6 dB (sample 15) | -53.6 dB | 0.42 dB | -52.4 dB | -54.4 dB | worst -46, mean + 3 sigma -48 |

Before the change the same bench on the schematic gave a worst of -45.6 dB, a mean of -50.0 dB and a sigma of
2.9 dB over 10 samples at tt (the thd_ratios deck; "Design failures" holds the record).

### THD bench, 10 samples at tt and 10 at ss_hot, before the R17 change

The records below were made on the hs_ccii of the earlier revision (output devices 12/0.8 and 9/2 um, cascode
bias 1.3 V), with only the core drawn.

Command: `signoff sim benches/mc.toml thd --corner tt,ss_hot --samples 10 -j 7 --out build/mc/thd`, on the
merged netlists of `make extract` (the VDCC, R1, R2 and the capacitor extracted, the rest schematic). The
plain runs beside them gave -53.4 dB (tt) and -52.5 dB (ss_hot).

| corner | samples | worst | mean | sigma | best | samples above -46 dB |
|---|---|---|---|---|---|---|
| tt | 10 | -44.8 dB (sample 4) | -50.1 dB | 3.0 dB | -53.6 dB | 1 |
| ss_hot | 10 | -44.6 dB (sample 4) | -49.2 dB | 3.3 dB | -52.7 dB | 3 |

Mismatch cost THD far more than the corners did. The worst samples sat above the -46 dB of the THD row, which
is locked without samples, so no row failed; "Design failures" holds the attempts that followed. A code-0 transient of the macro at tt split by node (samples 1 to 4, `signoff sim` with a scratch
row of samples) shows where: in sample 4, X stays clean (HD2 -69 dB in the current of R1) while the W current
carries HD2 at -50 dB and OUT at -45 dB. The W copy's P and N halves copy with different ratios, so their
difference multiplies the class-AB's even current (i_p + i_n), which swings with the carrier's square. In
samples 1 to 3 OUT's HD2 is -54.7 to -56.5 dB.

### Not run

- The phase bench's 30 samples were not rerun here. CI runs them in `signoff run`, and the project's
  "Results" table holds their worst figures (step 2.05 degrees, gain 0.41 dB, from the sign-off run on the
  extracted core).
- The macro benches ran only at the three hot crossings. The cold crossings had their block benches only.
