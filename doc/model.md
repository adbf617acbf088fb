# The model

The model is the allpass written as its block figures (hakea/model.py):

    Vz / Vin = gm / (y_nz + y_c)                  y_nz: N and Z held together, y_c: the capacitor and the CCII's Z input
    Ix       = (beta Vz - Vin) / (R1 + rx)
    Vw       = (Vin + alpha R2 Ix) / (1 + R2 y_w)  y_w: the W copy's output and the W node's load
    OUT      = Hbuf Vw

with the source's 10 ohm against the input current, and every figure taken at the carrier. With exact copies
(alpha = beta = Hbuf = 1, rx = y_w = 0, y_nz = gm) it is the architecture's H(s) = (gm - sC)/(gm + sC). The
excess phase of gm, alpha, beta and Hbuf grows in proportion to frequency, and the imaginary parts of y_nz,
y_w and rx (a capacitance, or the follower's inductive output) likewise, which is what the model needs at the
second and third harmonics and across the noise band.

## Fitting

The model bench (`model` in signoff/hakea.toml, hakea/model_bench.py) runs at each corner on the netlists that
signoff gives it, so the OTA and the CCII are extracted and the rest is schematic. Each block is simulated on
its own, fed by hs_bias and the benches' IREF source as in the macro, at IN's DC level of VREF - 50 mV:

| deck (benches/model/) | what it simulates | figures |
|---|---|---|
| ota.sp | hs_ota with hs_dac at every code, N and Z tied and held through a silent 1 ohm | gm from P, y_nz, the current noise into Z, gm3/gm from a differential DC sweep (fifth-order fit over +/-150 mV) |
| ota_tran.sp | the same at ten codes, a 50 mV carrier on P, on N and Z, on both, on both inverted | the second- and third-order kernels in P and N at 1 MHz |
| ccii.sp | hs_ccii between hs_r12 and hs_buf, Z driven, then IN driven; a 100 mV carrier at IN | beta, rx, alpha, y_w, the Z input; W's second and third harmonics per Ix's fundamental squared and cubed |
| ccii_noise.sp | the same with silent resistors of the corner's R1 and R2 | the CCII's noise at W and X |
| buffer.sp | hs_buf with 5 pF | Hbuf, OUT's harmonics per INP's fundamental squared and cubed, output noise |
| passives.sp | hs_r12 and hs_cint | R1 and R2 at DC, C at 1 MHz, the resistors' noise |

In the same bench the whole macro runs the phase bench's AC at every code (two processes of 32 codes), and
model.phase_err_deg is the largest difference in lag at 1 MHz over the 64 codes. The bench saves the block
figures (model_blocks.json) and the per-code comparison (model_codes.csv) in its run folder, and the records
(`make model`) and the drift (`make drift`) are computed from them.

Distortion is carried as a weakly nonlinear model to the third harmonic. The OTA's harmonic currents are
kernels at the carrier in both inputs, Iz2 = (K20 Vp^2 + K11 Vp Vn + K02 Vn^2)/2 and likewise to the third
order, because the pair's tails follow the common level and its nodes are not quick against 1 MHz (its DC
curve gives a second-order term that misses the high codes' HD2 by 13 dB or more). P carries Vin and N carries
Vz, and the harmonic currents close the N-Z loop on the integrating node, with the second-order kernels acting
on Z's second harmonic in the third. The kernels are taken at codes 0, 7, ..., 63 and spread over the codes in
proportion to the tail current. The CCII adds W harmonics in proportion to Ix^2 and Ix^3, and the buffer OUT
harmonics in proportion to Vw^2 and Vw^3. Both of those were measured with a 100 mV carrier, so the records at
other amplitudes scale them as the amplitude's square and cube. The record names the block whose harmonics are
largest at each code.

Noise sums each block's density through its gain to OUT: the OTA's current through 1/(y_nz + y_c) and the
copy, R1's through alpha k, R2's and the CCII's through the W node, the buffer's directly, and the source
resistor's thermal noise. Each block deck has its own hs_bias, so noise of the shared bias lines is counted in
each block separately.

## Agreement

Model bench at every corner (`make model`), model against the extracted core with the rest schematic. The
transistors' THD and noise are the thd and noise benches' of the sign-off run (`make check`) of the same
revision, at IN's DC of VREF - 50 mV where the model is fitted.

| corner | phase error (deg) | gain difference (dB) | worst THD model / transistors (dB) | largest THD difference over the codes (dB) | block setting THD | DR model (dB) |
|---|---|---|---|---|---|---|
| tt | 0.033 | 0.001 | -52.95 / -53.44 | 0.59 | CCII | 58.48 (transistors 58.56) |
| ss_hot | 0.035 | 0.002 | -51.76 / -52.53 | 1.36 | CCII | 56.77 |
| ss_cold | 0.045 | 0.001 | -52.59 / -53.54 | 1.35 | OTA | 59.56 |
| ff_cold | 0.026 | 0.001 | -53.42 / -53.45 | 0.40 | OTA | 59.90 |
| ff_hot | 0.023 | 0.003 | -51.89 / -52.54 | 0.91 | CCII | 57.08 |

Both put the worst THD at code 0. The model reads up to 1 dB high there, and per code its HD2 and HD3 follow
the transistors' within 0.7 dB at tt and ff_cold and within 3 dB at ss_hot. The CCII's harmonics (W's, driven
by the largest Ix) are the largest at the lowest codes where it is hot (codes 0 to 22 at ss_hot, 0 to 18 at
ff_hot, 0 to 2 at tt), and the OTA's everywhere else. Cold, the pair's gm3/gm rises from 1.0 /V^2 (ss_hot) to
2.1 /V^2 (ff_cold), and the OTA sets THD at every code.

The model's output noise at tt is 84.2, 82.5 and 81.4 uV at codes 0, 31 and 63 against the noise bench's
83.4, 81.8 and 80.7 uV, so its dynamic range reads 0.08 dB low. The dynamic range row is the specification's
at typical only; the model gives the other corners, and the hot ones fall below 58 dB because every thermal
density rises with temperature while gm falls.

## Drift

`make drift` runs the model bench at tt from -40 to 125 C in seven steps. The transistors' lag and the
model's agree within 0.04 degrees at every temperature, and the drift at a fixed code is about +0.1 degree
per kelvin (lag rises with temperature):

| code | transistors (deg/K) | model (deg/K) | gm | C | R | buffer | CCII |
|---|---|---|---|---|---|---|---|
| 0 | 0.104 | 0.104 | 0.091 | 0.0002 | -0.0002 | 0.009 | 0.004 |
| 20 (nearest 90 deg at 27 C) | 0.117 | 0.116 | 0.105 | 0.0002 | -0.0001 | 0.009 | 0.002 |
| 31 | 0.113 | 0.113 | 0.102 | 0.0002 | -0.0001 | 0.009 | 0.001 |
| 63 | 0.093 | 0.093 | 0.083 | 0.0002 | -0.0001 | 0.009 | 0.0005 |

Each share moves one group of figures with temperature and holds the others at 27 C. The pair's gm at a
fixed tail current sets about 90 % of the drift: it falls from 171 to 127 uS at code 0 between -40 and 125 C,
with the mobility. The cap_cmim's coefficient gives 0.0002 deg/K and R1 and R2 almost nothing, because the
lag depends on R2/R1 alone and the resistors track. The buffer's own phase at 1 MHz, -2.9 to -4.5 degrees,
gives the rest. A drift this size is the motivation for the gm-R servo that the architecture names as later
work.

## Limits of the model

- It is fitted at IN's DC of VREF - 50 mV, where the phase bench runs; the thd bench's worst of both DC
  levels differs from it by less than 0.1 dB on the transistors.
- It has no term for hs_pd's switches or the level shifters; their loads on Z and OUT are below 50 fF.
- Harmonics above the third are left out. The OTA's kernels are taken at 50 mV and the CCII's and buffer's
  coefficients at 100 mV, and the records scale them with the amplitude, so THD at 200 mV is an estimate.
