# Design failures

Each entry is a failure met while building the macro: what was seen, why, what changed, and the run that
showed it. Figures are from the schematic (kit models, estimated wire loads) unless an entry says otherwise.

## Top level and benches

- **Enabled macro drew 7 mW.** The function bench at tt printed p_on_mw = 7.03. Cause: the top cell named
  its VDD-level enable `en`, which SPICE reads as the same net as the 1.2 V pin EN, so hs_pd's driver fought
  the bench's 1 kohm source. Fix: the internal pair is `run` and `run_b`. Run: `signoff sim ... function --corner tt`,
  then 1.30 mW.
- **No operating point while powered down.** The pd and wakeup benches stopped with "Transient op failed,
  timestep too small" at tt. Cause: with EN low (or VDDD absent) the DAC tails, the shifters' VDDD-side nodes
  and the pair's sources are held only by leakage, and the kit's compact models give gmin stepping nothing to
  hold them with. Fix: every power-down case now starts enabled, where the operating point is defined, and
  reaches power-down through the transient (EN falling, then VDDD falling with or without EN), which is also how
  the latch states arise on a chip. Run: pd and wakeup benches at tt.

- **Lower code bits ignored above code 3.** The phase bench at tt printed a 13.7 degree step; codes 4 and 5,
  8 to 11, 16 to 23 gave equal lags. Cause: the bench's code drivers, B sources of the form
  `v(vddd) * {expression}`, received the parameter expression unbracketed, so `1.2 * 5 - 2 * 2` drove 2 V
  (and code 63 drove 13.6 V). Fix: the expression is bracketed. Run: `signoff run`, phase bench at every corner,
  then 1.92 degrees at tt.
- **Operating point failed at ss_cold for some codes.** The phase bench at ss_cold logged 42 failed operating
  points and the thd bench took 38 s a code instead of 7.5 s. Cause: gmin and source stepping both fail on the
  level shifters' latches at -40 C. Fix: the bench gives .nodeset guesses for the logic nets from the code and
  the enable; they steer the first Newton steps and hold no voltage. Run: a single-code operating point at
  ss_cold, then the phase bench at ss_cold with no failed point.

- **Every operating point needs dynamic gmin stepping, about 2 s a code.** The phase deck's op fails direct
  Newton at every code and corner. Cause: the kit's compact models (OSDI) carry no voltage limiting, so the first
  Newton step from the all-zero start throws nodes fed by a current source into off devices (the bench's IREF
  diode, the pair's tails) to absurd voltages and the next evaluation returns NaN. A .nodeset on the tails let
  the OTA alone converge directly; on the whole macro .nodesets of every named net, and even a full set written
  by wrnodev from the converged point of code 0, let only that same code converge directly (code 37 at tt and
  every code at ss_cold still fell back). Options tried without gain: noopiter, gminfactor 3 and 100, KLU, gmin
  1e-10, an `alter` of the code sources in place of alterparam and reset. Runs: single-code op decks at every
  corner, eight-code AC decks at tt. Fixed later: the phase, loop and noise benches (and the model's macro
  sweep) first find the operating points of code 0 and of the six one-bit codes by gmin stepping, and every
  node then gets a nodeset of its code-0 voltage plus the change of each bit that is set (hakea.sweep). The
  nodes that follow a bit (latches, drains, slice tails) start in their new state and the rest near where they
  settle, and every code converges directly. The phase bench at tt took 64 s instead of 198 s, with no gmin
  stepping after the seven learned codes. Run: `signoff sim signoff/hakea.toml phase --corner tt`, before and
  after.
- **The thd bench ran out of time at the cold corners.** In CI on a host with 8 vCPUs that gave each run about
  half a core, the thd runs at ss_cold and ff_cold passed signoff's 30-minute time-out, and hakea ended in SIGNOFF
  FAIL (spec, thd). Alone on the idle host, the ss_cold run took 20.1 minutes. Cause: with `rusage all` on 6 us of
  the deck (extracted leaves), ss_cold needed about as many Newton iterations as tt (3940 against 3961) but spent
  8.0 s in LU factorisation against 0.9 s, because Sparse 1.3's ordering carried 9254 fill-in entries against
  1470. The order is chosen once, from the first matrix, and pivots under pivtol (default 1e-13) are refused; at
  -40 C the off devices' conductances are smaller than that. Options that did not help: pivrel 1e-2 and 1e-5,
  pivtol 1e-10, gmin 1e-11, flushing denormals to zero, and KLU (its operating point failed on a singular matrix).
  Fix: `pivtol=1e-18` for every macro bench (signoff/hakea.toml, [spice]), which leaves 829 fill-in entries. Runs:
  the thd deck's first 25 us at tt and ss_cold, with the same THD to 0.001 dB, then `signoff sim
  signoff/hakea.toml thd --corner ss_cold` in 10.3 minutes, with every code's THD within 0.0005 dB of the CI run
  before the change (-53.53 dB worst). The same CI run took 26 minutes at tt, so the thd bench's runs may now take
  60 minutes (`minutes = 60`).

## hs_ota, hs_dac, hs_bias

- **Cascode in triode with a fixed cascode bias.** At ff_hot, code 0, the wide-swing cascode M5 had 0.145 V
  across it against a VDsat of 0.183 V; at tt, code 63, M3 had 0.09 V of margin. Cause: the mirror current
  moves 3.5 times with the code, and one fixed cascode line cannot fit both ends. Fix: the cascodes are stacked
  diodes, each in its own well on its source; worst margin 0.13 V at ss_cold. Run: ota_block at tt and a
  headroom sweep at ff_hot.
- **Output conductance of a 3 um pair.** Closed-loop error 0.70 % at tt and 0.99 % at ss_cold, where the
  tables (source on bulk) promised about 0.38 %. Cause: body effect, the pair's sources sit 0.5 to 0.7 V above
  the substrate. Fix: L = 4 um, 0.44 %, at the cost of 270 fF on Z. Run: ota_block.
- **Thin phase margin at ss_hot.** With 1.58 uA units the code-63 lag at ss_hot left 4.7 degrees to the
  80-degree limit. Fix: six whole unit fingers in the IREF diode, so a unit carries 1.667 uA; 6.3 degrees.
  Run: ota_block at ss_hot.

- **Code range off centre: 2.9 degrees of margin at ss_hot, 13.8 at ff_cold.** lag_min 77.1 degrees at ss_hot
  against 80, lag_max 113.8 at ff_cold against 100, and drawing only adds lag. Fix: the IREF diode's six fingers
  from 5 to 4.25 um against the DAC's 5 um unit, so a unit carries 1.96 uA instead of 1.67 uA (gm/C up about
  18 %), with IBC and IBB drawn as copies of the diode so the CCII and buffer keep 10 uA. lag_min 72.0 at ss_hot,
  lag_max 108.3 at ff_cold, largest step 2.20 degrees (phase bench, schematic). C stayed 40 pF, because a smaller
  capacitor raises the OTA's share of the output noise, while the extra tail current costs 0.09 mW.
- **Drawn OTA shorted top_in to top_out.** LVS found 5 PMOS against 6: an XM6 source line on Metal2 crossed an
  XM3/XM4 drain line. Fix: each cascode's sources joined in Metal1 and lifted at one column. Run: signoff run of
  the hs_ota configuration.
- **Sixteen dummies on an unnamed net.** LVS passed, because it drops shorted dummies, but the extracted netlist
  held the bottom dummy row on a floating net: its Metal1 bar stopped short of the end dummies. Fix: one bar across
  the whole row to VSS. LVS alone does not catch a floating dummy, so the extracted netlist's net names are read
  after each change. Run: signoff run of the hs_ota configuration.

## hs_ccii

- **Ringing while sourcing, THD -41.6 dB at tt.** X jumped to 1.72 V with 134 uA. Cause: 47 degrees of loop
  margin, and gate_p reached only through the floating pair. Fix: a cap_cmim from gate_p to gate_n and the pair
  cut from 140 to 58 um: 61 degrees. Run: ccii_block transient at tt.
- **THD -48.3 dB at tt.** A weak-inversion floating pair (gm/ID 14) moved gate_p five times as far as gate_n
  while sourcing. Fix: strong-inversion floating devices and 20 uA of quiescent current. Run: ccii_block.
- **Margin 54.1 and 54.5 degrees at ff_cold and ss_cold.** Cause: L = 1 um NMOS cascodes put a pole near
  420 MHz. Fix: L = 0.45 um at the same density, 59 to 61 degrees. Run: ccii_block at both corners.
- **THD -49 dB at ff_hot.** gate_n fell to 0.51 V and the mirror cascode went into triode. Fix: the cascode
  line lowered to 1.05 V and the mirror widened to gm/ID 9: -58.4 dB, at the cost of more mirror noise.
  Run: ccii_block at ff_hot.
- **rx of 10 to 12 ohm at the hot corners** (budget 7 ohm). The class-AB sink's length limited the error
  amplifier's gain; moving the bias family to L = 4 um helped only partly. Still open. Run: ccii_block.

- **Noise share 72 to 78 uV against about 45 uV.** The macro's noise bench read 106 to 108 uV at tt (56.3 dB,
  the dynamic range row needs 58 dB). The CCII's pair at 40 uA a side and its mirror gave two thirds of the
  CCII's share. Fix: tail from 80 to 171 uA with the pair at gm/ID 14.5 (1.25 mS), the mirror widened at the same
  density, the output and copy devices at 11 uA quiescent and lower gm; compensation 360 fF with a 2.4 kohm zero
  resistor. CCII share 50.7 uV at W, macro 81.4 uV (58.8 dB). Cost: THD of the W current from -59 to -54 dB at
  tt, as the push-pull's linear range (4 Iq) falls below the 62 uA peak. Run: ccii_block and the noise bench at tt.
- **Phase margin 32 degrees at 198 MHz with the doubled pair and the old 150 fF compensation.** The larger gm
  raised the crossover and the pair's gate added a pole on X. Fix: the larger capacitor with the series zero.
  A zero resistor above about 2.4 kohm flattened the loop near unity at the cold corners (53 degrees at 187 MHz at
  ss_cold). Run: ccii_block at every corner.
- **A wider probe resistor broke the loop bench.** With XRS 8/1 um the loop bench printed two crossings and
  -127 degrees, because the bench sizes its injection from a 2/1 um copy. Fix: XRS stays 2/1 um, and the loop
  bench's post now refuses any probe that did not inject one volt. Run: loop bench at tt.

- **THD -46.05 dB at ss_hot, code 0, a hair inside the -46 dB row**, after the noise work lowered the output
  stage's quiescent current to 11 uA. A transient at ss_hot showed Z clean (-59.2 dB) and X at -45.4 dB: the
  follower, whose push-pull leaves its linear range above 4 Iq = 44 uA, under the 58 uA peak, with the loop
  gain that is left at 1 MHz when hot. Fix: replicas at 1/8, so 24 uA quiescent; the higher output gm pushed
  the cold crossover up (53.6 degrees at ss_cold), so the compensation became 660 fF through 1.6 kohm instead
  of 360 fF through 2.4 kohm, because above the zero R and not C sets the crossover. THD -48.7 dB at ss_hot and
  ff_hot, margins 66.6 to 81 degrees, noise 83.5 uV (58.55 dB). Run: `signoff run` in CI (thd bench, every
  corner), then thd and ccii_block at each corner.
- **Largest gain error 0.594 dB over 30 mismatch samples (limit 0.6).** The W copy's match (alpha), which the
  gain counts twice, came from PMOS 6/0.4 um and NMOS 4.5/1 um output devices. Fix: four times the area at the
  same W/L, 0.381 dB. Run: phase bench with 30 samples at tt.

- **THD -48.7 dB at ss_hot and ff_hot, 2.7 dB inside the row, and second-order.** A transient at ss_hot, code 0,
  split the harmonics by node: Z clean (HD2 -71 dB re OUT), X carrying HD2 at -58 dB re OUT, W and OUT at -49 dB.
  The follower's error at X came from gate_p, which the floating pair moved by only 0.66 of gate_n's swing and with
  a second harmonic of -16 dB of its own, so gate_n had to carry the correction through a loop gain of about 30 at
  2 MHz. More quiescent current (36 uA) and twice the floating-pair current changed THD by less than 1 dB, and a
  smaller compensation capacitor (486 fF) gained 2 dB but left 54.9 degrees at ff_cold. Fix: the gate link XCAB
  from 216 fF to 3.5 pF, which holds gate_p to gate_n from about 1 MHz up, and the compensation from 660 to
  870 fF. W-current THD in ccii_block -58.6 dB at ss_hot and -58.3 dB at ff_hot (was -53.3 and -52.1); the
  follower's worst margin, at rest and at both peak currents, 65.2 degrees at ff_cold (was 58.9). The macro's
  HD2 at code 0 fell to -60 dB at ss_hot and HD3 rose to -53 dB, where the loop gain at 3 MHz now sets it; thd bench
  -52.6 dB at ss_hot and -52.5 dB at ff_hot with the drawn OTA, R12 and capacitor (6.5 dB of margin). Runs:
  ccii_block and a code-0 transient of the macro at ss_hot and ff_hot, then the thd bench at both.
- **THD -49.3 dB at ss transistors with bcs passives and 125 C, 3.3 dB inside the row**, against -52.5 dB at the
  locked hot corners. Cause: the same follower error at X as at ss_hot, with the least loop gain at 2 to 3 MHz
  (slow, hot) and the largest carrier current in R1 (bcs resistors, about 10 % low). Not changed: the row holds
  at every crossing, and the next step (a larger gate link or less compensation) would redraw hs_ccii and
  costs loop margin at ff_cold, where the schematic already reads 66.9 degrees at the sinking peak. The
  5 dB target is met at the locked corners (6.5 dB) and missed at this crossing. Run: `make crossings`
  (thd at ss_bcs_hot, extracted core).
- **THD -44.8 dB under mismatch at tt, code 0, past the -46 dB of the THD row.** The thd bench over 10
  fixed-seed samples at tt and 10 at ss_hot (`make mc`) gave a worst of -44.8 and -44.6 dB and means of
  -50.1 and -49.2 dB, against -53.4 and -52.5 dB without mismatch. Split by node (code-0 transient, sample 4 at
  tt): X clean, HD2 of the W current -50 dB, OUT -45 dB. Cause: the W copy's PMOS and NMOS halves copy with
  different ratios, and their difference multiplies the class-AB's even current i_p + i_n, which swings with
  the square of the carrier's 55 uA peak over 24 uA of quiescent current. Not fixed then (the entries below hold
  the attempts). The levers named were the copy's area (alpha's mismatch)
  and the quiescent current against the peak (the even current), both in hs_ccii, which is now drawn. Run:
  `signoff sim benches/mc.toml thd --corner tt,ss_hot --samples 10`, then a node split of samples 1 to 4.
- **THD under mismatch did not follow the W copy's quiescent ratios.** The thd_ratios deck (code 0, 10
  samples at tt, schematic) printed the W copy's PMOS and NMOS current ratios from the operating point beside
  each sample's THD: -54.1 to -45.6 dB, mean -50.0, sigma 2.9 dB, with no trend against their difference
  (r2 = 0.02), against the X offset from IN, against the quiescent current or against their products. The ratios
  read at rest carry the DC output currents of X and W as well, so they are no measure of the copy. Run:
  `signoff sim benches/mc.toml thd_ratios --schematic --corner tt --samples 10`.
- **THD under mismatch, first attempt: copy devices four times larger.** XMPO/XMPOW 24u/1.6u and XMNO/XMNOW
  18u/4u (same W/L), replicas scaled. 10 samples at tt: worst -45.0 dB, mean -48.8, sigma 2.3, no better.
  Run: thd_ratios, 10 samples at tt, schematic.
- **THD under mismatch, second attempt: quiescent current 36 uA** (replicas at a twelfth). 10 samples at tt:
  worst -44.2 dB, mean -49.0, sigma 3.1, no better. Run: as above.
- **THD under mismatch, the cause: the output devices in triode at the peak.** A sensitivity run (each
  transistor of hs_ccii, hs_ota, hs_buf and hs_bias 2 % wider in turn, nominal models, code 0, tt) gave HD2
  as a phasor for each. Only the W copy's devices moved it: about 0.09 % of HD2 for 1 % of current in XMPO,
  XMNO or their copies, and as much again from the small NMOS cascodes XMNC/XMNCW (4.5u/0.45u, 5 % of current
  mismatch each). Weighted by each device's mismatch (the kit's A_VT and gm/ID from the operating point),
  these predicted a mean of -50.7 dB and sigma 3.2 dB, as the samples gave. The cascode's weight showed the
  cause: its bias (1.3 V) left XMNO 0.17 V above VDsat at rest, and at the sinking peak the output devices
  entered triode, where a cascode's offset moves the current. Raising the cascode bias alone (XMDO and XMDP
  three times longer, 1.9 V and VDD - 1.8 V) took the cascodes' weight to almost nothing and nominal THD from
  -52.9 to -56.9 dB, but a sigma of 3.9 dB stayed from the output devices.
- **THD under mismatch, third attempt (kept): cascode bias raised and copy devices four times larger.**
  XMDO/XMDP 12 um long, XMPO/XMPOW 24u/1.6u ng=8, XMNO/XMNOW 18u/4u ng=8, quiescent current unchanged (24 uA).
  Predicted mean -53.4 dB, sigma 1.8. Run on the schematic: 10 samples at tt, worst -53.0 dB; at ss_hot, worst
  -53.3 dB. The follower margin at the sinking peak: 70.2 (tt), 77.8 (ss_hot), 63.4 (ss_cold), 62.6
  (ff_cold), 74.1 (ff_hot) degrees, against 77.4, 68.4 and 66.0 at tt, ss_cold and ff_cold before. With the
  quiescent current at 36 uA as well, THD read -54.2 dB worst but the margin fell to 56.8 at ss_cold, so that
  step was left out. Power at tt is unchanged. hs_ccii was redrawn for these sizes. Runs: thd_short, 10 samples
  at tt and ss_hot; loop at five corners; function and noise at tt; all on the schematic.
- **Extracted CCII margin 6 to 9 degrees above the schematic's.** Magic writes every transistor with pre_layout=0,
  which drops the model's gate overlap and fringe capacitance, and the extraction does not add it back (the pair
  XMP1 accounts for about 7 degrees, its cascode XMCP1 for about 3). The same netlist with pre_layout=1 forced,
  which counts that capacitance twice, still gives 75.6, 82.7 and 67.8 degrees at tt, ss_hot and ff_cold against
  the 55 degree row. Not changed: the sign-off's extraction is what the rows are judged on, and the schematic's
  figures stand beside the extracted ones in the results. Run: the hs_ccii configuration's bench, device by device.

## hs_buf

- **Feedforward capacitor from INP to the error amplifier's output.** Both loops crossed near 53 MHz with
  -6 degrees of margin, and THD was -41 dB. Cause: through the 3.2 kohm source the output swings back into
  INP, a positive loop of gain gm Rs, about 0.7. Fix: the compensation capacitor goes to VSS. Run: buf_block at tt.
- **Fold sink at 30.6 uA, not 40 uA.** Cause: narrow-width effect between a 1.35 um reference finger and
  6.75 um sink fingers. Fix: equal 1.35 um fingers. Run: buf_block operating point.
- **80 uA in power-down.** The clamp of the error amplifier's output to VDD fed the pair backwards into the
  mirror diode. Fix: series NMOS switches (XSO, matched by XSI); 4 pA after. Run: buf_block at tt.
- **60 uV of buffer noise.** The fold sink's bias line noise, mirrored 14 and then 4.6 times into OUT,
  dominated above 5 MHz. Fix: a 1.94 pF filter on that line, 48 uV. Run: per-device .noise at tt.
- **Lag at 1 MHz of 3.7 degrees at tt and 5.3 at ss_hot** against a budget of 0.6. A single-integrator loop
  lags about f/f_c, so 0.6 degrees needs a crossing near 95 MHz, about 10 mS into 5 pF, some 120 uA in M1; the
  inner loop holds the crossing near 15 MHz within 80 uA. Not fixed: the excess lag is a constant that the phase
  range absorbs (phase bench). Run: buf_block at every corner.

- **Buffer noise 48 uV against about 30 uV.** The pair (25 uA tail, gm/ID 15) gave 27 uV a device. Fix: a
  57.5 uA tail with the pair at L = 0.5 um and gm/ID 19.4, cascodes under the pair referred to the tail, the
  compensation at 5.4 pF with a 290 ohm zero resistor, and the fold sink's bias line filtered at 0.5 MHz through
  a 130 kohm rhigh. 28.2 uV, 108 uA. Run: buf_block and the noise bench at tt.
- **The short pair alone halved the DC gain** (gain error 0.50 %, DC gain 208), because its gds swamped the
  mirror's. The cascodes restored 658 (0.17 %). A first cascode bias from a 1/1 um diode left the pair 0.17 V of
  VSD against 0.11 V of VDsat; a 1/3 um diode gives 0.39 V at tt and 0.30 V at ss_cold. Run: buf_block.
- **Wake-up from 1 to 2 us at tt** with the lower-noise buffer: the second carrier period after enable is still
  6 to 8 degrees and 1 dB off. The cause is not found; the row (5 us) is met. Run: wakeup bench at tt with the old
  and the new buffer.

- **Margin thin once drawn.** The drawn buffer, simulated with the pre-layout gate charge as the macro benches
  simulate it, read 55.4 degrees of outer margin at ff_cold, against 59.1 on the schematic and the 55 degree
  row. Cause: wiring on pair_a and pair_f (53 fF each), the mirror, INP and feedback and the output nodes, about
  3 degrees, and gate overlap, about 1. Fix: XRZ from 296 to 552 ohm, the zero from 100 to 53 MHz, which gives
  62.3/59.8 degrees (outer/inner) there. The buffer's gain error rises to 0.22 % (tt) and 0.40 % (ss_hot), and
  the overshoot at ff_cold falls from 9.4 % to 2.5 %. Run: the hs_buf configuration's bench on the extraction
  with pre_layout=1, XRZ's length swept from 2 to 6 um.
- **buf_block's operating point fell back.** Every op stepped gmin, and at ss_cold the power-down op, with the
  pair and cascodes floating, ended in a transient operating point. Fix: nodesets of the running state, the
  input levels set by alterparam and reset, and power-down reached inside a transient from the running state.
  Run: buf_block at all five corners, with no stepping in the logs.

## hs_r12, hs_cint

- **cap_cmim plates too large for the kit.** DRC on hs_cint gave four MIM.g errors (at most 5625 um2 of MIM a
  device) on 81.6 um plates. Fix: nine 54.4 um plates, the same area. The next run gave 24 TM1.b errors, because
  the top plates of abutted PCells stood 1.42 um apart. Fix: 0.8 um more pitch, with the Metal5 drawn as one sheet.
  Run: signoff run of the hs_cint configuration, then a pass.

## hs_ls, hs_pd

- **VDDD detector drew 0.23 uA at tt.** Cause: the long pull-up chain had its gates on VSS. Fix: gates on
  VDDD, so the chain is weakest while VDDD is present: 0.076 uA. Run: pd_block at tt.

- **Power-down after VDDD loss slower at ss_hot than the behaviour bench allows.** vddd_cycle at ss_hot: run
  falls 0.324 us after VDDD does (0.20 us at tt, 0.16 us at ff_cold), and the post, which wants the macro
  down from 10 % of the 3 us gap (0.3 us) on, refused both codes ("the macro runs while VDDD is absent"), so
  the datasheet lists six cases as failed to run. Cause: the VDDD-present detector's pull-up is four
  0.5/50 um PMOS, weak by design so that it draws almost nothing, and with hs_pd extracted and the drawn top's
  run lines (95 fF against the 60 fF estimated) it reaches the trip point later. Not changed: no row or limit
  of the specification sets this time, and the post's window stays as it is. Run: `make behaviour`
  (benches/behaviour.toml) on this revision.

## Crossings of the ranges

- **Z carries 403 to 429 fF with hs_ota extracted** (budget O6: 400 fF). At the six crossings ota_block read
  244 to 272 fF on the schematic and 403 to 429 fF on the extracted cell, the most at ss_bcs_hot. Cause: about
  155 fF of the drawn cell's wiring on Z and N; which wires has not been found. Not fixed. The phase rows still
  hold at the hot crossings. Run: ota_block at the crossings, with and without `--schematic`.
- **ota_block is void on the extracted hs_ota.** signoff voids the run at every crossing, because the headroom
  section reads `@n.xota.xm3.nsg13_hv_pmos[vdss]` and the like, and the extracted devices are renumbered, so the
  printed saturation margin is 0. Fix: `make blocks` and `make crossings` run ota_block with `--schematic`; the
  bench is unchanged, so its Z capacitance is no longer measured on the drawn cell. Run: ota_block at the
  crossings.
- **rx of 8.6 ohm at ss_bcs_hot** (budget 7 ohm), slow transistors at 125 C with bcs passives, with hs_ccii
  extracted and on the schematic alike. Same cause as the rx at the hot corners above. Still open; the gain row
  holds there (0.34 dB). Run: ccii_block at the crossings.
- **Buffer current 110.05 uA at ff_wcs_hot** (budget B1: 110 uA), 0.05 uA over. B1 already reads 110.1 uA at
  ff_hot. Not fixed. Run: buf_block at the crossings.

## The model

- **Model lag 0.5 to 0.7 degrees short of the transistors'.** The first model bench at tt printed
  phase_err_deg = 0.68, with the model's lag below the macro's at every code by 0.51 (code 63) to 0.68 degrees
  (code 0). Vz/Vin at code 0 came out 1.1 % larger in magnitude than the macro's, at the same angle. Cause: the
  OTA's block deck held N and Z at one source but read only Z's current, while the integrating node in the
  macro also feeds N's input, the seven pair slices' gates. Its 1.6 uS and 0.47 pF at 1 MHz were missing from
  the node's admittance. A debug deck with a 0 V source on each branch of the Z net found it. Fix: the sense
  resistor now carries the current of N and Z together. Run: model bench at tt, then 0.033 degrees.
- **Model's second harmonic 13 to 18 dB short at the high codes.** With the OTA's distortion taken from DC
  sweeps, the model's THD over the codes matched the thd bench's worst within 1.4 dB, but per code it did not:
  at code 63 and tt the macro's HD2 is -53.9 dB and the model gave -78.9 dB (-67.4 dB once the sweeps moved
  each input and the common level apart). Node by node in a transient of the macro at code 63, Z already
  carries HD2 of -60 dB, so the OTA makes it. Cause: the pair's second-order current at 1 MHz is not its DC
  curve's. Driven at 1 MHz on P alone, the OTA's kernel is 9.9 + 19.2j uS/V against 8.8 uS/V from the sweep,
  because the slices' tail nodes and the mirror are not quick against the carrier. Fix: the OTA's second- and
  third-order kernels come from 50 mV carriers on P, on N and Z, on both and on both inverted, at ten codes,
  and are spread over the codes per unit of tail current. The DC sweep stays for gm3/gm alone. Run: model
  bench at tt, ss_hot and ff_cold against the thd bench's records, then HD2 within 0.5 dB at every code at tt
  and ff_cold and within 2.6 dB at ss_hot.
