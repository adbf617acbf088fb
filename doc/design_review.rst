Design review
=============

The plan was reviewed twice before the circuits were built, each time by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand (headroom, range, stability and
start-up at the worst corner, with real loads) and reported only faults that they could show. Nothing was
simulated in either review. A third review read the first cut's cells, benches and post scripts and made
short runs at one corner each (rows R9 to R16), and a fourth read the drawn core and the model
(rows R17 to R23). The table keeps the cases that held, the fix taken, and the
bench that covers each one now; "Design review: findings and evidence" gives the figures those benches print.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The code range missed 80 degrees of lag at ss_hot, code 63 (80.25 degrees with ideal blocks, about 85
       with 25-50 MHz loops); stretching the DAC made the code-0 step 2.8 degrees at ff_cold.
     - Binding row
     - Pair in seven slices, one per DAC current, all at the same density, so gm is proportional to the tail
       current; I_T = I_u (25 + code).
     - phase bench at every corner
   * - R2
     - THD at -40 C and code 0: a single pair at gm/ID 12-14 gave -47 to -43 dB before the CCII and buffer.
     - Binding row
     - Sliced pair at gm/ID about 7 at every code.
     - thd bench at every corner
   * - R3
     - Tail headroom at ss_cold, 3.0 V, code 63, IN at VREF - 0.15 V: the DAC left saturation.
     - Binding row
     - Constant density keeps VGS equal at every code; DAC compliance 0.2 V with drain-side switches.
     - thd and function benches with IN's DC at VREF - 50 mV; ota_block headroom figures
   * - R4
     - IN loads its driver ((R1/2)(1 + gm/sC), 0.87 kohm at code 0): 0.83 dB of gain error from a 100 ohm
       source.
     - Binding row
     - A driver of 10 ohm or less is a condition of use; benches drive IN through 10 ohm and refer gain and
       phase to the source.
     - phase bench (row gain)
   * - R5
     - A flipped voltage follower has no operating point at OUT = VREF.
     - Function
     - Folded flipped follower: PMOS M1 with its well on its source, its drain current folded so the shunt
       gate is free, inside a one-stage error amplifier.
     - buf_block (M1 headroom), function bench (OUT's DC error)
   * - R6
     - A live IREF diode sinks 10 uA in power-down.
     - Binding row
     - hs_bias opens IREF and clamps the diode; wake-up starts from a dead diode.
     - pd and wakeup benches
   * - R7
     - EN is undefined while VDDD is absent; the macro may run with a random code.
     - Binding row
     - A VDDD-present detector forces power-down.
     - pd bench, VDDD lost with the EN latch left high and left low
   * - R8
     - Power-down clamped only the bias gates; output gates floated and the buffer's shunt fought the OUT
       switch.
     - Binding row
     - Every block clamps its output and copy gates as well as its bias lines.
     - pd bench at every corner
   * - S1
     - The buffer has two nested loops, but one probe at the error amplifier's input reads only the first
       crossing of the outer loop; with a high-impedance fold node the inner loop crosses near 71 MHz with
       about 6 degrees of margin.
     - Binding row
     - The fold node is a diode (low impedance); the loop bench probes the inner loop at the shunt gate and the
       outer loop at the feedback input, each at the operating point, and takes the worst margin over every
       unity-gain crossing; buf_block adds a small-step transient into 5 pF.
     - loop bench (row buffer_stability), buf_block
   * - S2
     - Distortion was tested only with IN's DC at VREF - 50 mV, while the buffer's input pair is tightest at
       VREF + 50 mV (the tail source keeps about 0.3 V at ss_cold, 3.0 V).
     - Binding row
     - The thd and function benches run both ends of IN's DC range at every corner and print the worst.
     - thd and function benches
   * - R9
     - A run whose operating point fell back to a transient one passed the log check ("Dynamic gmin stepping
       failed", "source stepping failed", "Transient op started"), although the level shifters' latches can
       then sit between the rails and the .nodeset guesses hold no voltage.
     - Coverage
     - The post scripts refuse those lines. The phase bench reads d0 to d5, run and VDD from the operating
       point of each AC run, the noise bench from an op before each noise run, and both posts require every
       line at its rail and equal to the code analysed.
     - phase and noise benches, the log check of every macro bench, tests of the log check and of both posts
       with a stuck bit, a latch between the rails and a powered-down macro
   * - R10
     - The thd bench checked its own counter nets (c0, c5), not the macro's latched bits, so a level shifter
       that could not flip would have left the previous code analysed.
     - Coverage
     - The thd bench writes d0 to d5 and VDD, and the post requires all six bits at their rails and equal to
       the code over every analysed period.
     - thd bench, tests with a known answer, each bit stuck low and bits that flip two periods late
   * - R11
     - The CCII's loop was probed at rest only. At ff_cold with 56 uA in R1 it gave 70.5 degrees sourcing and
       59.8 sinking, against 67.5 at rest.
     - Binding row
     - The loop bench also probes the CCII with Z, and so X, held 90 mV above and below IN, which drives the
       carrier's peak current through R1 (about 56 uA at tt). The post prints the three margins and the worst
       as ccii_pm_deg.
     - loop bench (row ccii_stability), tests of the loop post
   * - R12
     - The code range's margins were lopsided before drawing, which only adds lag: lag_min 77.1 degrees at
       ss_hot (2.9 of margin to 80) against lag_max 113.8 at ff_cold (13.8 to 100).
     - Binding row
     - The DAC unit current from 1.67 to 1.96 uA (the IREF diode's fingers 4.25 um against the 5 um unit), so
       gm/C rises about 18 % at every code; the largest step stays 2.2 degrees.
     - phase bench at every corner (rows phase_reach_80, phase_reach_100, phase_step)
   * - R13
     - CI time is dominated by operating points: every code's op fails direct Newton and falls back to dynamic
       gmin stepping, about 2 to 3.5 s a code, 64 codes a phase run and 30 mismatch samples.
     - CI time
     - The phase, loop and noise benches and the model's macro sweep learn the operating points of code 0
       and of the six one-bit codes, and give every node a nodeset of its code-0 voltage plus the change of
       each bit that is set; every later code converges directly (hakea.sweep). The phase bench at tt runs in
       64 s instead of 198 s. The earlier trials are in "Design failures".
     - phase, loop and noise benches; tests of hakea.sweep
   * - R14
     - On a fresh machine ``make check`` failed until the pinned Python packages were installed by hand.
     - Build
     - Every make target that runs Python installs requirements.txt first, and again whenever it changes.
     - ``make check``
   * - R15
     - Device comments stated old figures (hs_ccii's output devices at 11 uA, its zero at 180 MHz, hs_r12
       citing a missing budget line) and budget C9 summed to 255 uA where its terms make 258.
     - Documentation
     - Every cell's comments read once against today's figures and corrected (output devices 24 uA, zero
       near 115 MHz with the new compensation, the OTA unit at 0.98 uA a side, the DAC unit at 1.96 uA, hs_r12
       citing budget M4); budget C9 corrected.
     - reading of cells/ against doc/budget.md
   * - R16
     - Wake-up was resolved to whole carrier periods, so the 2 us printed at every corner was a bound rather
       than a figure.
     - Measurement
     - The one-period fitting window steps by an eighth of a period, so t_wake_us resolves to 0.125 us.
     - wakeup bench, tests of the settling measure with a known answer and an eighth-period step
   * - R17
     - THD under mismatch: 10 fixed-seed samples at tt and at ss_hot gave -44.8 and -44.6 dB at worst, past
       the -46 dB of the THD row, which holds only without samples.
     - Binding row under mismatch
     - The W copy's output devices went into triode at the carrier's peak, where their cascodes' offsets and
       their own moved the copied current. The cascode bias diodes are three times longer and the copy
       devices four times larger at the same W/L; an own row holds THD at code 0 over 10 samples at tt and
       at ss_hot. The attempts are in "Design failures".
     - thd_short bench (row thd_mismatch), ``make mc`` (30 samples), thd_ratios
   * - R18
     - Extracted margins read high: Magic writes pre_layout=0, which drops the gate overlap charge (about 27 fF
       on each side of the CCII pair) and adds back only about 5.5 fF as wiring.
     - Binding row
     - Every extracted netlist that a bench simulates is written by hakea.merge with pre_layout=1 on every
       transistor, which counts a few fF of fringe twice, the safe side.
     - tests of hakea.merge; every macro bench on the merged netlists
   * - R19
     - The CCII's output devices had no end dummies, and its error amplifier's loads were not common-centroid.
     - Matching
     - hs_ccii redrawn with end dummies at the output rows and XMN1/XMN2, XMCP1/XMCP2 and XMCN1/XMCN2
       common-centroid.
     - hs_ccii configuration (DRC, LVS); "Layout"
   * - R20
     - The loop benches took the series injection across a shorted probe resistor (buffer) or read the far
       side of it (macro loop post), so each loop missed the pole of its own probe resistor into the gate.
     - Binding row
     - Both injections at one break point: the series volt as a current of v/R across the resistor, read at
       the source's inner node. A known-answer test (two-pole loop, series resistor into a gate capacitance,
       47.4 degrees at 78.4 MHz by hand) holds the post to 0.5 degree.
     - loop bench, buf_block, tests of the loop post
   * - R21
     - Wake-up read about half a period early: the settling measure returned the start of the first one-period
       window after which every window holds.
     - Measurement
     - The measure returns that window's centre, where a one-period fit reads the envelope; its known answer
       (tau 0.5 us, 0.2 dB band entered at 1.89 us) reads 2.0 us, within the eighth-period step.
     - wakeup bench; tests of the settling measure
   * - R22
     - The THD input was set on the EMF: 100 mV behind 10 ohm gave 99.1 mV peak at IN at code 0, tt.
     - Binding row
     - The EMF is 103 mV and the post fits IN's own carrier at every code and refuses a run under 100 mV peak.
     - thd and thd_short benches; tests of the thd post
   * - R23
     - A block bench accepted an operating point found only by ngspice's transient fallback (buf_block).
     - Binding row
     - Every block bench has a post that refuses the fallback, as the macro benches do, and buf_block starts
       from nodesets of the running state and converges directly.
     - block benches (post "block"); tests of the block post
