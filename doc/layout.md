# Layout

Every leaf cell (hs_ota, hs_ccii, hs_r12, hs_cint, hs_ls, hs_bias, hs_dac, hs_buf, hs_pd) is drawn by a Python
script in layout/, one function a cell.
`python3 -m layout.draw [CELL ...]` draws the named cells (all of them by default), writes build/gds/CELL.gds
and doc/layout_CELL.png, and prints the two rule measures below for each cell. It exits non-zero if any
cell fails. The GDS is built, never committed. The kit's DRC and LVS in the sign-off are the checks, and the
script judges nothing.

## Devices

Every device is a PCell of the PDK's library SG13_dev, written by KLayout one call at a time and read back
with gdstk, which places and wires them. KLayout runs once for each PCell and parameter set, and the result
is cached in build/gds/devices/. PCell texts are dropped so that no device label can name a net.

| schematic device | PCell | parameters | terminals as drawn |
|---|---|---|---|
| sg13_hv_nmos | nmosHV | w (total), l, ng | Metal1 strips over the contacts, S D S D ... from the left; one GatPoly finger each, not joined |
| sg13_hv_pmos | pmosHV | w (total), l, ng | as nmosHV, inside an NWell 0.62 um larger than the Activ |
| rppd | rppd | w, l, b = 0 | a Metal1 head at each end of a vertical body |
| cap_cmim | cmim | w, l | top plate TopMetal1, bottom plate Metal5 0.6 um larger than the MIM |

The MOS PCells draw neither a gate contact nor a body tie. The kit's gate strap joins the fingers with a
GatPoly bar 0.16 um clear of the Activ and contacts it to Metal1. Substrate ties are p+ Activ with the
Substrate marker (40/0) over it, because Magic extracts p+ Activ without that marker as a plain diffusion
rather than a tie. Ports are a shape and a text on the metal's pin purpose (datatype 2), which Magic takes
as a port.

The cmim PCell sets the top plate's inset from the Vmim grid, so it changes with the size (0.11 um at
54.4 um, 0.48 um at 81.6 um). Plate spacings are taken from the drawn plates, not from the MIM.

## hs_r12

The five rppd units (w = 2 um, l = 12.1 um) stand in one row at a 3 um pitch:

    dummy  R2A  R1  R2B  dummy

R1 is the centre unit (X to IN). R2 is the two outer units in series (W to mid to IN), so R1 and R2 share
the row's mean gradient. LVS merges the series pair and can't tell this wiring from one that takes R2 from
the centre unit and one outer unit, so the script and this note state it. The dummies have both heads on
the p+ ring around the row.

- IN joins the bottom heads of R1 and R2B on Metal1.
- mid joins the top heads of R2A and R2B on Metal2, over R1's head.
- X, W and IN leave over the ring on Metal2.

| port | layer | place |
|---|---|---|
| X | Metal2 | top edge, above R1 |
| W | Metal2 | bottom edge, below R2A |
| IN | Metal2 | bottom edge, below R2B |
| VSS | Metal1 | bottom side of the ring |

The R1/R2 noise is budget M4. The schematic's estimated wire load on mid is gone, since the extraction now
gives it.

## hs_cint

The 40 pF is nine cap_cmim plates of 54.4 um in a 3 x 3 array, the same MIM area as the four 81.6 um plates
first planned. The kit's DRC allows at most 5625 um2 of MIM in one device (MIM.g), and an 81.6 um plate has
6659 um2.

- The top plates (Z) are joined by 10 um TopMetal1 bridges and brought out above the array, where a stack
  of TopVia1, Via4 and Via3 lands Z on Metal3.
- The bottom plates are one Metal5 sheet (VSS). The plates stand 0.8 um further apart than their Metal5,
  which leaves 2.2 um between top plates against the 1.64 um of TM1.b. A gap in the Metal5 under 0.6 um
  would break the wide-line space rule, so the sheet is drawn whole.
- A p+ ring surrounds the array, and eight Metal1 to Metal5 stacks tie the sheet to its lower side.

| port | layer | place |
|---|---|---|
| Z | Metal3 | top edge, centre |
| VSS | Metal1 | bottom side of the ring |

## hs_ota

The cell is 97.3 x 59.7 um. The pair is an array of 11 rows, each one 16-finger nmosHV of 0.95/4 um units.
A unit is a P finger and an N finger on either side of their own tail, and units alternate P N and N P along
a row. The slice plan is point-symmetric about the array's centre, so every slice of two units or more has
its centroid there for both halves; the one-unit slice (T0) and one base unit take the two places beside
the centre.

- A dummy row above and below the array and a two-finger dummy at each row end, all on VSS, and a p+ ring
  around it. Every dummy is tied to the ring by a Metal1 bar across its row.
- Each tail (TB, T0 to T5) runs on its own Metal3 track and Metal2 line to the left edge.
- Alternate rows swap the sides of their P and N drain buses, which brought the P to N coupling from 84 fF
  to 48 fF in the extraction.
- The mirror sits above the pair: XM3 and XM4 common-centroid (ABBAABBA) with the two power-down clamps in
  one VDD well, XM5 and XM6 side by side, each in its own well tied to its source.
- mirror, top_in and top_out carry text labels, so the extracted netlist keeps their names for the probes.

## hs_ccii

The cell is 89.6 x 93.7 um, with the error amplifier in the left column, the output stage in the right under
XCC, and the bias row along the bottom.

- The pair XMP1/XMP2 is two rows of 36 fingers of 6.34 um in one well on the tail, tied between the rows. The
  first row's drains run ABBA four times then AB, and the second row is the complement, so the two centroids
  coincide.
- The loads are common-centroid as well. The mirror XMN1/XMN2 is one 16-finger row on a common source with its
  drains B A A B B A A B. The mirror cascodes and the pair cascodes each stand A B A, with XMCN2 and XMCP2 whole
  in the middle and XMCN1 and XMCP1 halved at the ends. Every PMOS cascode has a well of its own on its source.
- XMNO with XMNOW (drains A B B A) and XMPO with XMPOW (A B B A A B B A) are each one row with a dummy finger at
  both ends on the row's rail, so no finger of a W copy ends a row. The schematic lists the four dummies. The
  output cascodes stand side by side between the rows, and the class-AB replicas XMRN1 and XMRP1 beside the
  rows they copy.
- XCC lies on the VSS rail over the output stage and XCAB (3.5 pF) above it. XRC lies on its side between them,
  one end under XCAB's bottom plate (gate_n) and the other clear of both plates, where a TopMetal1 tab takes
  comp onto XCC's top plate. XRS sits between sense and X.
- The 12 um cascode bias diodes XMDO and XMDP lengthen the bias row. XMRN2 and XMRP2 sit beside the floating
  pair XMFN and XMFP.
- Metal4 is left free under X and W, where the top level runs them down to hs_r12. sense, gate_n, gate_p and
  the other inner nets carry text labels for the benches' probes.

Finger counts differ from the schematic where the drawing needed it (XMT 20, XMNO and XMNOW 4 fingers of
4.5 um each, and so on). Total width and length are the schematic's, and LVS merges the fingers.

| port | layer | place |
|---|---|---|
| IB, EN, ENB | Metal3 | left edge, bias channel |
| Z | Metal2 | left, the pair's gate line |
| X, W | Metal3 | output level, left and middle of the output stage |
| VDD, VSS | Metal1 | bottom rail, rail above the bias row |

## hs_dac

The 88 units and their dummies form one array of nine rows. Each row is a 12-finger nmosHV of 5/4 um fingers
with a dummy at both ends. The two fingers on either side of a drain strip always belong to one bit, so the
plan is written in drain-sharing pairs. It is point-symmetric about the drain strip of bit 1 in the middle
row. Bit 0 and the odd base unit take the two places beside it, and each of them shares its drain strip with
a dummy. Rows are mirrored in pairs, so two rows share either a p+ tie row or one NB gate bar.

- Each bit's drains reach a Metal3 track in each row and a Metal2 collector, which rises to its switch above
  the array. The switches stand in port order outside the array.
- The switches' drains fan in on four shared Metal3 levels to the tail ports, which sit at a 0.7 um pitch on
  the top edge (T5 to TB from left to right, as at the OTA's bottom edge).
- The cell has 20 dummies: 18 at the row ends and the two beside the centre.

| port | layer | place |
|---|---|---|
| T5 ... TB | Metal2 | top edge, 0.7 um pitch |
| D5 to D2 | Metal3 | left edge |
| EN, D0, D1 | Metal3 | right edge |
| NB | Metal2 | bottom edge |
| VSS | Metal1 | bottom tie |

## hs_bias

XDIODE, XIBC and XIBB share three rows of 8-finger nmosHV (4.25/4 um) with a dummy at both ends. Each device
has one drain-sharing pair in every row and every column of a 3 x 3 Latin square, so all three centroids sit
on the array centre. Drains reach Metal3 tracks and three Metal2 risers, and the NB riser also takes both gate
bars. XSWITCH and XCLAMPNB stand above the array on either side of the NB riser. Every signal port (EN, IREF,
NB, ENB, IBC, IBB) is on Metal2 at the top edge. VDD has no device in this cell and is a Metal1 stub for the
level above.

## hs_ls

The shifter is 7.8 x 17.2 um and is placed seven times at a 7.8 um pitch. VDDD, VSS and VDD run as 0.5 um
rails across the full width, so abutted shifters share them. The input PMOS XIP stands on the VDDD rail in its
own well. XN1 and XN2 hang from the VSS rail on either side of XIN, and the output NMOS stand on it. The output
PMOS hang from the VDD rail, and the keepers XP1 and XP2 stand above it in the same VDD well. Each latch node
rises on Metal2 from its pull-down, meets both output gates between the output devices, and goes on to its
keeper's drain. Every device and tie keeps 0.62 um from the side edges, so a row of shifters, with or without
mirrored neighbours, passes the kit's DRC.

| port | layer | place |
|---|---|---|
| A | Metal2 | bottom edge |
| Y, YB | Metal2 | top edge |
| VDDD, VSS, VDD | Metal1 | full-width rails |

## hs_pd

The cell is 55.6 x 22.5 um. It stands in the shifters' row on the same three rails and reaches 5.3 um
further towards the core. The detector's four 0.5/50 um PMOS lie under the VSS rail, stacked at a 0.8 um pitch
in a VDD well of their own, with their gates joined into one poly plate on the VDDD rail. Between the VSS and
VDD rails the logic runs left to right: the detector NMOS, the inverter, the NAND, the run and ENB drivers,
then the stop, go and EN drivers, each stage an NMOS under a PMOS. The transmission gates stand above the VDD
rail, and Z, OUT and VREF run straight up to the top edge. The 24/12 um drivers have 12 fingers and the Z
switches 2, with the schematic's total widths.

| port | layer | place |
|---|---|---|
| ENIN | Metal3 | bottom edge |
| ENB, EN, Z, OUT, VREF | Metal2 | top edge |
| VDDD, VSS, VDD | Metal1 | full-width rails, as in hs_ls |

## hs_buf

The cell is 103.8 x 107.2 um. XCF (60 um) and XCS (36 um) hang below the VSS rail with their bottom plates
tied to it, XRZ stands in the gap between them and XRS (rhigh, 40 um) lies under XCS. Above the rail come the
NMOS row, a channel, the PMOS wells, a second channel and the VDD row under the VDD rail.

- The pair XMA/XMF is two rows of 40 fingers of 7.5 um in one well on the tail, ABBA five times in the upper
  row and the complement in the lower, so both centroids coincide. The tail tie and XMCB sit between the rows.
- XCA and XCB stand side by side in wells on their sources, and XM1 in a well on OUT.
- The devices that carry ratios stand side by side: XMB, XMT, XMPS and XMPC above the pair; XMD and XM2;
  XMNS and XMK; XNA and XNB.
- Every internal net carries a text label for the benches' probes.

| port | layer | place |
|---|---|---|
| INP, OUT | Metal3 | left edge |
| IB, EN, ENB | Metal3 | right edge |
| VDD, VSS | Metal1 | rails across the cell (VSS between the capacitors and the transistors) |

## hakea_shift

The macro is 273.8 x 289.6 um (0.0793 mm2). The capacitor takes the lower left corner, and the VDCC stands in
a column on its right. From the bottom of the column: hs_r12, turned so that X faces the CCII's X line and W
its W line, then the CCII, then the OTA, mirrored so that its tails face up. hs_dac stands on the OTA's tails,
mirrored too, and overhangs the capacitor by 26 um. hs_buf is turned a quarter so that OUT is on the top edge,
and stands over the capacitor. The seven shifters and hs_pd run along the top edge over the DAC, mirrored so
that their inputs face the edge, inside a 1 um p+ ring 1 um clear of the cells. hs_bias stands under the
ring's east end, below IREF. Every position comes from the leaves' bounding boxes and pins.

- Lines between leaves are straight Metal2 and Metal3. Metal4 and Metal5 are used over the cells that leave
  them free, and Metal2 to Metal4 over the capacitor, whose bottom plate (Metal5) is VSS. The script records
  each shape with its net and refuses two nets closer than the kit's spacing before the kit's DRC and LVS run.
- The OTA's output current reaches the capacitor's plate on a line of its own. The CCII's Z, the OTA's N and
  the hold switch read the plate on a second line, so the drop of the first never reaches an input.
- X runs down the CCII's own X line on 0.7 um Metal4 to R1, with nine cuts a via level, which adds about
  7 ohm outside the follower's loop. IN reaches R1 and R2 from its pin on 1 um Metal2 (about 2 ohm). The
  extraction is capacitance only, so these resistances are estimates from the kit's sheet and via figures.
- The code lines leave the shifters on Metal4 and land on the DAC's gate pins lowest first, which is why
  XLS0 stands west of XLS1 and CODE0 west of CODE1.
- VDD is a Metal5 strap over the logic row, joining straps down the side channel (the buffer's rail) and the
  east edge (hs_bias, the OTA and the CCII). VSS is the capacitor's bottom plate, a Metal5 strap to the DAC's
  and hs_bias's ties, via stacks from the CCII's and the buffer's rails, and Metal1 or Metal2 joins to every
  ring. VDDD is a Metal4 strap to the row's west end.
- `python3 -m layout.lef hakea_shift` writes the abstract (build/lef/hakea_shift.lef) from the GDS: CLASS
  BLOCK, SIZE, the pins in the schematic's port order, and OBS over the whole macro on every metal that it uses,
  Metal1 to TopMetal1. TopMetal2 is not in the OBS, so the chip's router must keep it clear of the macro.

| pin | layer | place |
|---|---|---|
| CODE5..CODE2, CODE0, CODE1, EN, VREF, IREF | Metal2 | top edge |
| OUT | Metal3 | top edge, above hs_buf |
| VDD, VDDD | Metal5, Metal4 | top edge |
| IN | Metal2 | bottom edge, beside hs_r12 |
| VSS | Metal5 | bottom edge, on the capacitor's plate |

### Wire loads

The macro benches simulate every leaf extracted and the top level as its schematic, with the wires between
blocks as capacitors from benches/lib/wires.sp. The drawn top's extracted capacitance on each net, less what
its leaves hold on their own, was read against the floorplan's estimate, and each load was raised where the
drawing has more.

| net | estimate (fF) | drawn (fF) | in the benches (fF) |
|---|---|---|---|
| z | 20 | 14.7 | 20 |
| x | 10 | 11.6 | 12 |
| w | 20 | 48.2 | 50 |
| IN | 30 | 17.3 | 30 |
| OUT | 20 | 21.7 | 22 |
| run | 60 | 94.9 | 95 |
| run_b | 60 | 90.7 | 91 |
| iref | 20 | 3.1 | 20 |
| nb | 20 | 13.7 | 20 |
| ibc | 20 | 65.0 | 65 |
| ibb | 20 | 42.1 | 43 |
| tb, t0..t5 | 10 each | 0.6 to 0.8 | 10 each |
| d0..d5 | none | 6.3 to 14.8 | 15 each |
| en_raw | none | 2.8 | 5 |

## Rule measures

Two of the kit's rules are also measured by the drawing script on the drawn polygons:

- LU.b, the largest distance from any N+ area outside an NWell to a substrate tie (at most 20 um).
- The smallest space beside a wide line over a run above the rule's: 0.22 um on Metal1 (wider than 0.3 um),
  0.24 um on Metal2 to Metal5 (wider than 0.39 um, run above 1 um), 0.6 um where width and run pass 10 um,
  and 5 um on TopMetal2 (wider than 5 um, run above 50 um).

The script counts only edges that face each other, so a space between a wide line and its own polygon (a
notch) is left to the DRC. "None" means that no wide line of that kind has a neighbour alongside.

| cell | LU.b farthest N+ (um) | Metal1 > 0.3 um | Metal2-5 > 0.39 um | Metal2-5 > 10 um | TopMetal2 > 5 um |
|---|---|---|---|---|---|
| hs_ota | 16.10 | 0.72 | none | none | no wide line |
| hs_ccii | 13.43 | 0.29 | 1.00 (Metal5) | 1.00 (Metal5) | no wide line |
| hs_r12 | no N+ area | 1.72 | 5.40 (Metal2) | no wide line | no wide line |
| hs_cint | no N+ area | none | 3.00 (Metal5) | none (Metal5) | no wide line |
| hs_dac | 5.70 | 0.50 | no wide line | no wide line | no wide line |
| hs_bias | 5.20 | 0.50 | no wide line | no wide line | no wide line |
| hs_ls | 2.55 | 1.23 | no wide line | no wide line | no wide line |
| hs_pd | 13.80 | 0.24 | no wide line | no wide line | no wide line |
| hs_buf | 5.50 | 0.29 | 4.80 (Metal5) | 4.80 (Metal5) | no wide line |
| hakea_shift | 16.05 | 0.24 | 0.255 (Metal4) | 1.00 (Metal5) | no wide line |

## Sign-off of the drawn cells

Each drawn cell has its own configuration of kind analog with one row from its own testbench, judged on
the extracted netlist at tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C, wcs) and ff_cold (3.6 V, -40 C, bcs).
The OTA's and the CCII's benches feed the cell from the bench's own transistors and rppd units, so each
configuration holds the drawn cell alone.

| cell | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| hs_ota | gm at code 63 over gm at code 0 | 3.45 to 3.60 | 3.506 | 3.499 | 3.510 |
| hs_ccii | follower loop phase margin at rest | at least 55 deg | 77.9 | 82.0 | 73.3 |
| hs_r12 | R2/R1 at 1 MHz | 1.99 to 2.01 | 2.000 (R1 1.599 kohm) | 2.000 (1.787 kohm) | 2.000 (1.431 kohm) |
| hs_cint | C at 1 MHz | 35 to 45 pF | 40.13 | 44.14 | 36.13 |
| hs_dac | tail current at code 63 over code 0 | 3.50 to 3.54 | 3.5200 | 3.5200 | 3.5200 |
| hs_bias | IBC and IBB with 10 uA into IREF | 9.5 to 11.5 uA | 10.38 to 10.39 | 10.27 to 10.28 | 10.52 to 10.53 |
| hs_ls | A's edge to Y and YB within 10 % of their rails, 20 fF | at most 20 ns | 2.35 | 3.81 | 1.58 (ss_cold 2.87) |
| hs_pd | OUT to within 1 mV of VREF on 5 pF, EN low | at most 150 ns | 52.3 | 96.9 | 31.2 |
| hs_buf | least loop margin into 5 pF | at least 55 deg | 69.6 | 73.6 | 65.2 |
| hakea_shift | lag beyond 100 deg at code 0 and short of 80 deg at code 63, the nearer margin | at least 0 deg | 23.9 | 7.4 | 9.1 |

The capacitance limits allow the kit's 10 % MIM spread at the wcs and bcs corners. The ratios are exact
because no mismatch is simulated. Every cell passes DRC and LVS, and hakea_shift passes them as one cell with
its abstract accepted by the lef check. Extracted wiring: hs_ota 450.5 fF, hs_ccii 525.2 fF, hs_r12 20.8 fF,
hs_cint 101.5 fF, hs_buf 422.3 fF, hs_pd 73.1 fF, hs_ls 11.7 fF. The cells' own configurations and
hakea_shift's simulate Magic's netlists as they are (pre_layout=0).

## Extraction

The extracted netlists are capacitance only. Magic writes every gate finger as its own transistor (286 in
hs_ota and 225 in hs_ccii against 20 and 57 in their schematics), which made every operating point of a macro
bench about 2.4 times slower. The macro benches therefore simulate every drawn leaf that holds a transistor
(hs_ota, hs_ccii, hs_dac, hs_bias, hs_ls, hs_pd, hs_buf) from Magic's netlist with its parallel fingers merged
(`make extract`, hakea/merge.py): fingers on the same drain, gate, source, bulk, model and length become one
transistor with the sum of their widths, junction areas and perimeters, tied dummies are dropped, and every
extracted capacitance is kept. hs_r12 and hs_cint are simulated from the sign-off's own extraction. On the
phase bench at tt (codes 0 to 9) the merged and the unmerged netlists agreed within 0.001 degrees and
0.003 dB.

Magic writes every transistor with pre_layout=0, which in the kit's model cards drops the gate overlap
allowance (about 27 fF on each side of the CCII pair), and adds back only the part it extracts as wiring
(about 5.5 fF). The merged netlists carry pre_layout=1 on every transistor instead, which counts a few fF of
fringe twice, the safe side. The CCII's follower margin at the sinking peak on the macro loop bench then reads
about 2.5 degrees below the schematic's (60.1 against 62.6 degrees at ff_cold, 60.7 against 63.4 at ss_cold),
mostly from the pair's wiring. The cells' own configurations, which simulate Magic's netlists as they are, read
2 to 5 degrees above the schematic on the CCII's own bench (73.3 against 68.1 at ff_cold).

The loop margins moved as follows with the gate charge (R18) and with the probes' break point (R20), read on
the loop bench at tt and ff_cold (worst loop margin, degrees). The first three columns are the earlier
revision, with only the core drawn and the earlier hs_ccii and hs_buf; the last is this revision, with every
leaf drawn (CI run).

| loop | as landed before (pre_layout=0, old probe post) | with pre_layout=1 | and the probe resistor kept in the loop | this revision |
|---|---|---|---|---|
| CCII follower, worst of rest and both peaks | 85.4 / 76.8 | 75.8 / 65.0 | 75.0 / 64.1 | 67.2 / 60.1 |
| buffer, worst of both loops | 64.8 / 59.3 | 64.8 / 59.3 | 64.6 / 59.1 | 65.1 / 60.2 |
| OTA and capacitor, worst code | 88.7 / 88.5 | 88.7 / 88.4 | 88.7 / 88.4 | 88.7 / 88.4 |

The buffer was a schematic in the first three columns, so R18 did not touch it there. In this revision its zero
sits at 53 MHz (XRZ 552 ohm), and the CCII's output devices are four times larger with their cascodes biased
higher (R17), which together with the other leaves now drawn leaves the follower 4 degrees lower at ff_cold. Runs: `signoff sim signoff/hakea.toml loop --corner tt,ff_cold` on the
earlier revision's checkout with its merged netlists rewritten, then with this revision's loop post.

