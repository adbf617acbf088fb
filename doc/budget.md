# Budgets

The architecture's budgets with the numbers that size the cells. Table figures come from `make tables`
(gm/ID sweeps of sg13_hv_nmos and sg13_hv_pmos at each corner) and `python3 -m hakea.budget`; simulated
figures name the bench that printed them and are from the schematic (kit models, junction areas, estimated
wire loads) unless a line says the extracted core. Each cell cites its lines here by number (O for the OTA, DAC and bias, C for the CCII, B for the
buffer, P for the level shifters and power-down, M for the macro).

## Macro

M1. Phase range. The pair runs at a fixed density (1.03 A/m at L = 4 um, gm/ID 6.4 at tt), so gm follows
    gm/ID at that density and the tail current I_u (25 + code), with I_u = 10 uA x 5/(6 x 4.25) = 1.96 uA (O2).
    With C at 1.0, 1.1 (wcs) and 0.9 (bcs) times 40 pF, hakea.budget gives gm/C against tt and the ideal lags:

    | corner | gm/ID | VGS | gm/C vs tt | lag code 0 | lag code 63 | step 0 to 1 |
    |---|---|---|---|---|---|---|
    | tt | 6.37 | 0.880 | 1.000 | 116.3 | 49.2 | 2.03 |
    | ss_hot | 5.15 | 0.887 | 0.736 | 130.9 | 63.7 | 1.72 |
    | ss_cold | 6.93 | 0.960 | 0.989 | 116.9 | 49.6 | 2.02 |
    | ff_cold | 7.32 | 0.854 | 1.277 | 103.2 | 39.4 | 2.20 |
    | ff_hot | 5.42 | 0.780 | 0.946 | 119.1 | 51.6 | 1.98 |

    The phase bench (extracted core) adds the excess lag of the other blocks: 55.1 to 123.3 degrees at tt,
    72.3 degrees at ss_hot, code 63 (limit 80) and 108.7 degrees at ff_cold, code 0 (limit 100), so 7.7 and
    8.7 degrees of margin. The largest step is at code 0, 2.20 degrees at ff_cold. With 1.67 uA units the
    margins were 2.9 and 13.8 degrees.
M2. Excess lag at 1 MHz. The tables ignore the pair's body effect, so the simulated OTA runs a few % below
    M1's gm (152.5 uS at code 0, ota_block, schematic), and its ideal allpass (2 Z/P - 1, ota_block) reads
    118.1 degrees at code 0 at tt. The phase bench reads 123.3 degrees there, so the rest of the macro adds
    about 4 to 5 degrees against the architecture's 2.5: the buffer 3.55 (B11: a 15.5 MHz loop crossing, where
    0.6 degrees would need about 95 MHz and 120 uA in M1), the CCII 0.8 (1.2 at ss_hot, C15), the 10 ohm driver
    and Z's parasitics the rest. Drawn, Z carries 403 to 429 fF of the OTA's own capacitance at the crossings
    (ota_block extracted, doc/corners.md), against 400 fF in O6, about 1 % of C.
M3. Gain at 1 MHz: 0.23 dB at tt and 0.32 dB at ss_hot (phase bench, extracted core), mostly the 10 ohm driver
    against Zin = (R1/2)(1 + gm/sC) (0.1 dB at code 0), the buffer's 0.17 to 0.31 % (B12), rx (8.9 ohm at ss_hot,
    C15) and the OTA's closed-loop error (O6). Mismatch adds through alpha, the W copy's match, which the gain
    counts twice (C7): 0.41 dB at worst over 30 samples.
M4. Noise at OUT, 0.1 to 10 MHz, tt (noise bench, extracted core, 83.4 uV at the worst code, 58.56 dB): R1 32 uV
    and R2 23 uV (thermal, noise gain 2 on R1), the CCII about 52 uV (C17), the OTA about 42 uV (twice its 20.9 uV
    at Z, O16), the buffer 28 uV (B14). The architecture's split was 40, 33, 45 and 25 uV for 75 uV. The margin
    stays 0.56 dB: by hand, about 50 uA more in the CCII's tail, 0.16 of the 0.18 mW left under the 2 mW row
    at tt, would buy about 0.25 dB, so the current went to no block.
M5. Power at tt, code 63 (function bench, extracted core): 1.82 mW, of which the OTA and DAC 173 uA, the CCII
    260 uA, the buffer 108 uA and IREF 10 uA; the limit is 2 mW at tt. The fast corners at 3.6 V draw
    2.00 (ff_cold) and 2.03 mW (ff_hot).
M6. Headroom at ss_cold, 3.0 V: the OTA's tails 0.32 V (O5), the CCII's mirror drain 0.22 V (C13), the buffer's
    tail 0.61 V at INP = VREF + 150 mV (B3) and M1 0.83 V over VDsat (B9).
M7. Wake-up: bias lines settle in 0.59 to 0.69 us (O15), Z is pre-charged to VREF (P7); the wakeup bench reads
    1.0 to 1.5 us in eighths of a carrier period after the enable (limit 5 us).
M8. Power-down: IREF opened and every gate clamped; 0.08 to 0.13 uA from VDD and VDDD with the IREF source, most
    of it the VDDD detector (P5), against 2 uA (pd bench).


## hs_ota, hs_dac and hs_bias budget

Figures from the gm/ID tables at tt unless a line names a simulation. Simulated figures are from the
ota_block bench on the schematic (kit models, estimated wire loads). Block targets are in the
architecture, "Blocks, ports and budgets" and "Budgets".

O1. Integrator: C = 40 pF, wC = 251 uS at 1 MHz. Targets gm 138 uS at code 0 and 486 uS at code 63
    (lag 2 atan(wC/gm) = 122 and 55 deg), ratio (25 + 63)/25 = 3.52.
O2. Reference: IREF 10 uA into a diode of six 4.25 um fingers (25.5/4 um) against the DAC's 5/4 um unit, so
    a unit carries 1.96 uA and the tail runs 49 uA (code 0) to 172.5 uA (code 63); IBC and IBB are copies of
    the diode and keep 10 uA. With six whole 5 um unit fingers (1.67 uA) the code range sat 2.9 degrees inside
    80 at ss_hot and 13.8 degrees beyond 100 at ff_cold, and drawing only adds lag (M1).
O3. Phase reach with 1.96 uA units: the phase bench (extracted core) gives 72.3 degrees at ss_hot, code 63,
    and 108.7 degrees at ff_cold, code 0, 7.7 and 8.7 degrees of margin (M1). With 1.667 uA units the OTA's
    ideal allpass (ota_block) gave 71.2 degrees at ss_hot and 110.1 degrees at ff_cold.
O4. Pair unit: NMOS L = 4 um, one 0.95 um finger a unit, first sized at gm/ID 7 for 0.83 uA a side (0.814 A/m
    in the table, so 1.02 um; 0.95 um because the pair's source sits 0.5 to 0.7 V above its bulk and body
    effect lowers gm/ID at a given density). With 1.96 uA units it carries 0.98 uA a side at gm/ID 6.2:
    gm 152.5 uS at code 0 (ota_block, schematic, tt).
O5. Pair headroom: VGS at the pair's density is 0.88 V at tt and 0.96 V at ss_cold (L = 4 um, table); with
    the body effect the tails sit at 0.30 V at ss_cold with P at VREF - 0.15 V (ota_block, schematic, limit
    0.25 V; 0.32 V with 1.67 uA units).
O6. Pair length for go: gm/gds at gm/ID 7, VDS 1 V is 182 (L = 2 um) and 344 (L = 4 um) in the table;
    with body effect the simulated gds/gm of the Z-side half was 0.64 % at L = 3 um and 0.44 % at
    L = 4 um (limit 0.5 %). L = 4 um costs gate capacitance: Z carries 270 fF at code 63 (limit 400 fF),
    mostly half the N-side gate capacitance.
O7. Slices 25, 1, 2, 4, 8, 16, 32 units, each half one instance with one 0.95 um finger a unit, so
    every active unit runs at the DAC unit's current and gm = (gm/ID) I_T / 2 at every code.
O8. Mirror M3/M4: PMOS L = 1 um, 48 um; at code 63 (73 uA) 1.53 A/m, gm/ID 6, VSG 0.95 V; at code 0
    (21 uA) 0.43 A/m, gm/ID 10. OTA-C loop margin 89.7 deg or more at every code and corner
    (simulated), so the mirror's pole is far above the loop's 0.6 to 2 MHz crossover.
O9. Cascodes M5/M6: PMOS L = 0.5 um, 36 um, wells on their sources, gates on the M5 diode. M6 needs
    VDD - VSG3 - Z >= VDsat6: at ss_cold, code 63, Z = 1.65 V, about 3.0 - 1.05 - 1.65 = 0.3 V
    against VDsat 0.19 V. Smallest VDS - VDsat over mirror, pair and DAC: 0.094 V at ss_cold (ota_block,
    schematic; 0.13 V with 1.67 uA units).
O10. DAC unit: NMOS L = 4 um at gm/ID 10, VDS 0.2 V: 0.30 A/m, VDsat 0.18 V, so 5.6 um for 1.667 uA;
     5 um is used. At 1.96 uA it runs at gm/ID 9.2 with VDsat 0.19 V (op, tt).
O11. NB line: unit Cgg = gm/(2 pi ft) = 10 x 1.667 uA / (2 pi x 43 MHz) = 62 fF; 88 units plus
     18 units' worth in the diode and the IBC and IBB mirrors give 6.5 pF (limit 8 pF). Simulated
     small-signal NB capacitance 6.5 pF at tt, 6.9 pF at ff_cold.
O12. Drain switches: L = 0.45 um, Ron W = 1.63 kohm um at VGS 2.8 V (table, VDS 0.2 V); 0.5 um a unit
     gives 3.3 kohm and 6.5 mV at 1.96 uA.
O13. DAC unit VDS at ss_cold, code 63, P at VREF - 0.15 V: 0.31 V against VDsat 0.16 V (simulated).
O14. IBC and IBB: six unit fingers each, 10 uA nominal; at VDS about 2.3 V against the diode's 0.73 V
     they give 10.36 uA at tt (simulated), 10.25 to 10.50 uA over the corners.
O15. Wake-up from a dead diode: 6.5 pF x 0.73 V / 10 uA = 0.47 us to charge, then tau = C / gm_diode
     = 6.5 pF / 100 uS = 65 ns; within 1 mV after about 0.75 us. Simulated 0.59 us at tt, 0.69 us at
     ss_hot (limit 1.5 us).
O16. Noise at Z, 0.1 to 10 MHz, code 0 (simulated .noise, tt): 20.9 uV; channel noise of M3/M4
     9.8 uV each, pair halves 7.5 uV each, flicker about 3 uV a device. The output sees twice this,
     41.7 uV against about 33 uV in the architecture's noise budget.
O17. THD at Z, code 0, 100 mV peak, 1 MHz: -57.6 dB at tt, -56.1 dB at ss_cold, -56.6 dB at ff_cold
     (simulated, limit -55 dB at tt).
O18. VDD current at code 63 with the IREF source: 146.7 + 10 = 156.7 uA; simulated 156.2 uA at tt,
     157.9 uA at ff_hot. hs_bias itself draws only the IREF current.
O19. Power-down (EN = 0, carrier running, IREF open): 1.0 nA at tt, 3.2 nA at ff_hot for the three
     blocks and the IREF source (simulated, transient).

## hs_ccii budget

Figures from the gm/ID tables at tt (VDS 0.5 or 1.0 V) unless a line names a simulation. Block target
lines are in the architecture, "Blocks, ports and budgets" and "Budgets".

C1. Pair: sg13_hv_pmos L = 0.4 um, 85 uA a side at gm/ID 14.5: W = 228 um, gm = 1.25 mS (operating point,
    tt). Wells on the tail, so Cgs and Cgb are bootstrapped; Z input capacitance 47 fF (ccii_block, tt)
    against 0.1 pF. The gate on X adds a pole that the zero of C15 offsets. A 256 um pair (gm/ID 15) was
    1 uV quieter but left 56.6 deg at ss_cold; 58 um at 40 uA was the cut before (61 deg, 67 uV CCII share).
C2. Tail 171 uA from XMT 215/1 um against the 13/1 um diode (C10); VDsat 0.19 V. Tail node 2.25 V at tt.
C3. Pair cascodes: PMOS L = 0.4 um at gm/ID 12, 126 um; body on the source to avoid body effect on the
    pair's drain voltage.
C4. Mirror: NMOS L = 1 um, 45 um at gm/ID 9 (85 uA, gm 0.76 mS), cascodes L = 0.45 um, 32 um. Its input
    noise scales with gm_mirror / gm_pair^2; a lower gm/ID has no room, because gate_n swings down to 0.45 V
    at ff_hot (THD transient, ccii_block deck). With ncascode from a 1.35/4 um diode (C13) the cascode keeps 0.18 V
    across it there and the mirror drain 0.22 V at ss_cold. At L = 0.5 um the mirror pole cost 11 deg less
    phase at 200 MHz but 3.5 uV more noise (flicker).
C5. Class-AB current: 6 uA into gate_p (PMOS from IB) and 6 uA out of gate_n (NMOS from nbias).
C6. Floating pair in strong inversion (gm/ID 3 to 4, NMOS 0.5/4 um, PMOS 1.8/2 um, 3 uA each) so that the
    two output gates move nearly together over the signal. THD of the W current at tt: -48.3 dB with gm/ID 14
    floating devices and 15 uA quiescent, -57.8 dB with these and 20 uA, -59.2 dB at 17 uA with the 80 uA
    tail, -53.6 dB in this cut (11 uA, C7; ccii_block). Macro THD bench at tt: -51.0 dB worst code.
C7. Output and copy devices 24 uA quiescent (replicas XMRN1 and XMRP1 at 1/8, each carrying 3 uA): PMOS
    12/0.8 um, NMOS 9/2 um. A push-pull of linked gates stays linear to 4 Iq = 96 uA, above the 62 uA
    peak. At 11 uA (replicas at 1/4) the thd bench read -46.05 dB at ss_hot, code 0 (limit -46): the follower
    at X, not Z, carried the distortion (X -45.4 dB against Z -59.2 dB in a transient at ss_hot). At 24 uA the
    thd bench reads -48.7 dB at ss_hot and ff_hot, at the cost of 4 uV more noise (C17). The area sets alpha's
    mismatch, which the gain row counts twice: with PMOS 6/0.4 and NMOS 4.5/1 um the 30 samples of the phase
    bench at tt gave a largest gain error of 0.594 dB (limit 0.6); at four times the area 0.381 dB.
    The area also sets THD under mismatch: a sensitivity run put 0.09 % of HD2 on 1 % of current between a
    device and its W copy at code 0. Now PMOS 24/1.6 um and NMOS 18/4 um (sixteen times the first cut's area),
    with a current match of 0.4 and 0.5 % (sigma): thd_short over 10 samples reads -52.0 dB worst at tt and
    -52.9 dB at ss_hot (extracted). The follower margin at the sinking peak is 60.1 degrees at ff_cold and
    60.7 at ss_cold (extracted, pre_layout=1).
C8. Output cascodes: PMOS 18/0.4 um, NMOS 4.5/0.45 um. W output resistance 23.4 Mohm and copy-drain
    capacitance 18 fF (ccii_block, tt) against R2 = 3.2 kohm and 0.2 pF.
C9. VDD current: 10 (IB) + 171 (tail) + 5 (nbias) + 6 x 3 (lines) + 6 (class-AB) + 2 x 24 (X and W)
    = 258 uA; 259.8 uA simulated at tt, 265.5 uA at ff_hot (ccii_block). The macro stays at 1.74 mW at tt
    (function bench) against 2 mW.
C10. IB family: PMOS L = 1 um at gm/ID 8 (0.76 A/m), 1.3 um of width per uA.
C11. nbias family: NMOS L = 4 um; the 5 uA diode is 8.4/4 um.
C12. Pair cascode line 1.0 V from an NMOS diode 1.5/4 um at 3 uA (gm/ID 5). Pair VSD over VDsat at
     ss_cold with Z = 1.35 V: 0.135 V (sweep, schematic).
C13. Cascode lines from single long diodes at 3 uA: ncascode 1.05 V (NMOS 1.35/4 um, mirror drain 0.25 V at tt),
     ncascode_out 1.9 V (NMOS 0.49/12 um), pcascode VDD - 1.8 V (PMOS 2.1/12 um). The output devices keep
     0.93 V (NMOS) and 0.77 V (PMOS) of VDS against 0.29 and 0.24 V of VDsat at rest, so they stay saturated
     at the carrier's peak; at 1.3 V they entered triode there, and the cascodes' offsets then moved the W
     copy's current (R17). The output cascodes keep 0.67 V (NMOS) and 0.93 V (PMOS) of VDS at tt.
C14. Sense resistor: one rppd 2/1 um, 164 ohm at tt; adds 10 uV of thermal noise at W. It stays the
     size that the macro's loop bench assumes for its probe current.
C15. Compensation at gate_n: cap_cmim 24 x 24 um (0.87 pF) through rppd 1/6 um (1.6 kohm), a zero near
     115 MHz. Above the zero the loop flattens at gm1 gm_out R1 R, so R, not C, sets the crossover at the
     cold corners: with 2.4 kohm and 24 uA of quiescent current ss_cold crossed at 171 MHz with 53.6 deg, and
     with 486 fF through 1.6 kohm at 140 MHz with 54.9 deg at ff_cold. Simulated at rest (ccii_block,
     schematic): 94.8 MHz with 80.5 deg at tt, 58.7 MHz with 87.6 deg at ss_hot, 72.7 deg at ss_cold, 71.9 deg
     at ff_cold, 81.3 deg at ff_hot; loaded lag 0.78 deg at tt, 1.16 deg at ss_hot. With 56 to 62 uA held in
     R1 (the carrier's peak) the worst is 65.2 deg at ff_cold, sourcing.
C16. Gate link: cap_cmim 48 x 48 um (3.5 pF) from gate_p to gate_n. The floating pair (about 20 uS) alone
     moved gate_p by 0.66 of gate_n's swing, with a second harmonic of its own, at the carrier; the link
     holds gate_p to gate_n from about 1 MHz up, so the two output gates swing together and the push-pull's
     second-order term cancels. W-current THD in ccii_block: -61.3 dB at tt, -58.6 dB at ss_hot, -58.3 dB at
     ff_hot, against -55.8, -53.3 and -52.1 dB with the 216 fF link.
C17. Noise at W, 0.1 to 10 MHz, tt (.noise, schematic): 64.3 uV with the bench's R1 and R2
     (w_noise_uv, ccii_block), of which R1 and R2 give 39.4 uV. CCII share 50.7 uV against 45 uV, from the
     per-device .noise spectra integrated over the band: pair 2 x 22.4 uV, mirror 2 x 18.2 uV, output and
     copy devices 4 x 13.0 uV, XRS 10.2 uV, bias and class-AB sources 5.9, 5.8, 5.4 and 4.1 uV. The cut
     before: 87.2 uV total, 77.7 uV CCII share. Macro noise bench at tt: 81.4 uV worst code, 58.78 dB. With
     the output stage at 24 uA (C7): 67.0 uV at W (ccii_block), 83.5 uV and 58.55 dB in the noise bench.
C18. Bench R1: one rppd unit 2/12.1 um, 1.60 kohm at tt (1586 ohm at 12 um, operating point).

## Output buffer budget

Figures from the gm/ID tables at tt (build/tables, VDS as noted) and ss_cold, or hand calculation; simulated
figures are from the buf_block bench on the schematic, at tt unless a corner is named.
Currents are at tt with 10 uA into IB.

- B1. VDD current <= 110 uA including IB's 10 uA: IB 10, pair tail 57.5 (pair 2 x 28.7, cascode bias 1), sink reference 2.5, cascode reference 1.25, fold sink 35, total 106 uA; buf_block bench 108.0 uA (tt), 110.1 uA (ff_hot).
- B2. Bias: PMOS diode on IB at L = 1 um, 5 um fingers, about 2.5 uA a finger (gm/ID 9.3, VSG 0.79 V); every PMOS bias copy uses the same finger.
- B3. Pair tail 57.5 uA from 23 fingers; tail VSD at INP = VREF + 150 mV, ss_cold: 0.61 V (buf_block bench) against VDsat 0.14 V.
- B4. Pair: PMOS L = 0.5 um, W = 300 um in 20 fingers, 28.7 uA a side, gm 0.56 mS (gm/ID 19.4). The output noise is set by the pair's power gm/ID x I: 15.8 uV each in 0.1-10 MHz (buf_block bench .noise, ideal drive), against 27 uV at 12.5 uA and gm/ID 15. Flicker is 1.6 uV of that.
- B5. Mirror load: NMOS L = 3.5 um, W = 14.6 um, gm/ID 5.1 (gm 0.15 mS, VDsat 0.32 V), so its noise is 0.27 of the pair's in power (8.2 uV each); drive node at ss_cold, lowest input: XNB VDS 0.54 V against VDsat 0.29 V. L = 3.5 um instead of 4 um raises the mirror pole for the outer margin.
- B6. Output stage: sink 35 uA splits into M1 = N/(N+1) and the shunt diode 1/(N+1) with N = W(M2)/W(MD) = 30/9 = 3.3: M1 and M2 27.3 uA, XMD 7.4 uA. M1 L = 0.4 um gm/ID 12.7, W = 45 um, gm 0.35 mS, VSG 0.70 V (tt), 0.84 V (ss_cold).
- B7. Inner loop: T(0) = N = 3.4 (bench 3.44), poles gm1/CL = 0.35 mS / 5 pF (11 MHz) and gm(MD)/C(shunt) = 84 uS / 50 fF (270 MHz); simulated 36.6 MHz with 67.5 deg (tt), 62.4 deg (ff_cold). N came down from 4.6 because the stronger pair and the zero of B8 raise the outer loop's gain near 40 MHz, which cost the inner loop about 2 deg at N = 4.6.
- B8. Outer loop: gm(pair)/(2 pi C) with C = 5.4 pF cap_cmim (60 um square) on the drive node gives 16.6 MHz. A 552 ohm rppd (2 x 4 um) in series with C puts a zero at 53 MHz against the mirror and FVF poles: 71.7/68.2 degrees (outer/inner, tt) and 66.5/63.4 (ff_cold) on the schematic, 62.3/59.8 at ff_cold drawn with the pre-layout gate charge. The first cut's 290 ohm (zero at 100 MHz) left 55.4 degrees at ff_cold once drawn.
- B9. Fold node: cascode bias diode 1 x 10 um at 1.25 uA, VGS 1.14 V; fold at 0.44 V (tt), 0.40 V (ss_cold), against sink VDsat 0.18 V; M1 VSD at the lowest output 1.06 V (tt), 0.95 V (ss_cold).
- B10. Sink line filter: 130 kohm rhigh (0.5 x 40 um) from the XMNS diode (1/gm = 38 kohm) into 1.94 pF gives 0.5 MHz. The line's noise, mirrored 14 x into the fold node, reached OUT as 11.7 uV with the diode alone at 2 MHz; with the resistor the diode, its PMOS feed, the IB diode and the resistor give 4.6 uV together.
- B11. Lag at 1 MHz of a type-1 loop is about f/f(crossing): 15.5 MHz gives 3.7 deg, simulated 3.55 deg (tt) and 5.09 deg (ss_hot); 0.6 deg would need a 95 MHz crossing, so an output conductance gm1 (1 + N) near 10 mS into 5 pF (about 120 uA in M1).
- B12. DC gain of the error amplifier gm/(gds(load) + gds(pair)/(gm rds(cascode))) = 0.56 mS / 0.85 uS, about 660 (bench 658); gain error at 1 MHz 0.22 % (tt), 0.40 % (ss_hot) with the zero of B8 at 53 MHz.
- B13. Pair cascodes: PMOS L = 0.4 um, W = 40 um at gm/ID 12, gates at the tail less the VSG of a 1 x 3 um PMOS diode at 1 uA (1.09 V against the cascodes' 0.70 V), so the pair's VSD stays 0.39 V (tt), 0.30 V (ss_cold), 0.50 V (ff_hot) at every input level, against VDsat 0.09 to 0.14 V; cascode VSD >= 0.38 V against VDsat 0.18 V (ss_hot, lowest input). The pair's drains follow the input, so its Cgd is bootstrapped too: input capacitance 4.2 fF (tt), 5.3 fF (ss_hot).
- B14. Output noise 0.1-10 MHz, ideal drive: 28.2 uV (tt): pair 2 x 15.8, mirror 2 x 8.2, M1 7.3, fold sink 5.9, outer probe resistor 5.1, sink filter resistor 3.1, zero resistor 2.4, the rest below 3 uV each. In the macro's noise bench (schematic, tt) the buffer's share at OUT is 28.3 uV at codes 0 and 63.

## Level shifter and power-down budget

Figures from the gm/ID tables (tt, ss_cold) or hand calculation.

- P1. Level shifter static current: leakage only, no path from VDD to VSS in either latch state; each copy <= 0.2 uA, seven copies.
- P2. Input complement from VDDD on sg13_hv devices: at ss_cold an hv NMOS at VGS 1.08 V is above its 0.79 V weak-inversion VGS (gm/ID 18), so the inverter and the latch inputs switch without sg13_lv devices.
- P3. Latch ratio: NMOS 4 um / 0.45 um at VGS = VDDD against a PMOS keeper 0.5 um / 2 um at VSG = VDD; the keeper is about 1/30 of the NMOS in W/L and pulls the far node up in about 2 ns (10 fF, 20 uA).
- P4. VDDD detector threshold: one hv NMOS 1 um / 1 um trips near its VTH, 0.45 V (ff_hot) to 0.85 V (ss_cold), below the 1.08 V minimum and near half of it at the fast corners.
- P5. Detector pull-up: four PMOS 0.5 um / 50 um in series, gates on VDDD, so their VSG is VDD - VDDD while VDDD is present: about 0.08 uA (tt), within 0.2 uA; with VDDD = 0 the same chain pulls the detector node up in 0.15 to 0.4 us.
- P6. EN and ENB drivers: 3 pF in <= 20 ns (10-90 %) needs R <= 20 ns / (2.2 x 3 pF) = 3 kohm; PMOS 24 um / 0.4 um and NMOS 12 um / 0.45 um give about 2 ns.
- P7. Switches: transmission gates of sg13_hv devices at VREF +/- 0.15 V. Z: NMOS 4 um and PMOS 8 um, about 0.7 kohm; with the 1 kohm VREF source and 40 pF, 5 time constants of 68 ns reach 1 mV from 150 mV in about 0.35 us. OUT: half size, about 1.3 kohm.
