# Core layout

The core (ladder, feedback units and switch array, without the drivers) is the one
block that is drawn. `make layout` runs layout/cenrad_core.tcl in Magic, which places
the kit's generated devices and draws every wire, and writes
build/layout/cenrad_core.gds in about 2 s. `make layout-plot` draws the picture below
with KLayout.

![The drawn core](plots/core_layout.png)

The resistor array sits at the bottom, the channel of horizontal tracks above it, and
the two switch rows at the top right (the vgn row below the vgp row, with the
always-on strings of the low legs). The feedback capacitors are at the two ends of the
channel. The cell is 1031 by 537 um (553,724 um2), of which the resistor array with its
ring of dummies takes 877 by 297 um.

## Floorplan

| region | what it holds |
|---|---|
| resistor array | one generated res_high_po_5p73 device of 140 strips (5.73 by 281.2 um, 6.21 um pitch), cut by metal into 35 slots of four strips |
| dummy rows | a generated row of 140 strips 1 um long on the same pitch along each head end, shorted by a metal1 plate |
| channel | 32 metal3 tracks from 150 to 289 um, reached by metal4 stubs from the unit terminals |
| vgn row | every leg's vgn switches, and the always-on strings of legs 0 to 5 |
| vgp row | every leg's vgp switches, and the dummy at its end |
| star taps | a metal4 bar a side near x = 0, where the star wires, the feedback unit's wire and the port meet |
| feedback capacitors | four 29.5 um MIM squares a side at x = -482 and +482 um |

Each unit is four strips: the left pair in parallel is terminal A, the right pair is
terminal B, and all four bottom heads are joined, so the unit is two parallel pairs in
series (16 kOhm at tt). Every terminal is stacked from metal1 up to metal4 over the
whole head (11.3 um wide), so that each unit sees the same contact and via resistance.

Metal is used in one direction a layer: metal1 inside devices, columns and gate bars,
metal2 for the switch buses, metal3 horizontal (tracks and star wires), metal4 vertical
(stubs, risers and tap bars).

The two rows' n-wells are joined to vdd by a metal2 spine at their right end, which also
holds the dummy's NMOS gates on.

Every substrate tap is joined to vss in metal. The dummy ring's metal1 (the two plates
over the head-end rows and the tie bars down both long sides) carries the taps beside
the array. A metal2 rail, 1.5 um wide at x = 12.6 um, rises from the top plate through
the channel to the left end of both switch rows, just outside their wells. There it
takes each row's upper tap strip and its middle tap strip, which is local interconnect
only inside the row and reaches metal1 at the rail. The tap at the end of the dummy's
PMOS gate bar joins the vgn row's upper tap strip through a metal1 strap right of the
vdd spine. The vss port is labelled on the rail in the channel. A connectivity check of
the GDS through metal, vias, local interconnect and contacts alone (no substrate, no
poly, KLayout, 2026-12-22) puts all seven substrate tap islands on the labelled vss net,
where the layout of commit 119af20 has seven separate nets.

## Unit order

The slots are filled from the centre out. A leg's two units sit at -d and +d, so a
linear gradient across the array cancels in each 2R, and the MSB leg is innermost, so
it cancels against the rest of the ladder at the smallest distance. The series units
fill the slots between the mirrored legs next to their rungs, and the least critical
units go outward.

| offset from centre | left unit | right unit |
|---|---|---|
| 0 | s9 | |
| 1 | a9 | b9 |
| 2 | s8 | s7 |
| 3 | a8 | b8 |
| 4 | s6 | s5 |
| 5 | a7 | b7 |
| 6 | s4 | s3 |
| 7 | a6 | b6 |
| 8 | s2 | s1 |
| 9 to 14 | a5 to a0 | b5 to b0 |
| 15 | at | bt |
| 16 | rf_p | rf_n |
| 17 | dummy | dummy |

Here sk is the series unit from rung k to rung k - 1 (s9 from vref), ak is leg k's unit
on its rung and bk its unit on the switches. Each dummy unit has its four strips
shorted end to end and tied to a substrate tap beside the array, so LVS drops it.

## Ring of dummies

The dummy units line the two long sides of the array, and a dummy row lines each head
end, so the ring is closed. A head-end row is the same generated device as the array,
140 strips of 5.73 um on the 6.21 um pitch, only 1 um long (Magic's full rules refuse
the generator's 0.5 um minimum). It sits 0.48 um past the strips' ends, the same gap
that every strip has to its side neighbours. So every contact head faces a dummy head
with the same poly, implant and contact edges across the same gap, and the RPM and PSDM
implants run on unbroken over the heads, which keeps the head resistance (6.3 % over
the square root of the width, the larger of the two mismatch terms of a short unit)
the same at the centre and at the corners. A row of turned strips was not used: it
would put one long poly edge across all the heads, and its own heads would sit at the
corners, so the corner strips would see a different neighbour from the rest.

Each row is shorted by a metal1 plate over its whole length, and the plates meet the
tie bars of the side dummies, so every dummy strip is on vss and LVS drops it. The top
row lies under the terminal stacks, whose metal2, via2 and metal3 pass over the plate
as before, so the centre, the unit order, the stacks, the star and every leg wire are
unchanged and the plates add only capacitance.

## Switch rows

Every switch is the unit transmission gate of the schematic (nfet_01v8_lvt 17.5/0.5 over
pfet_01v8 15/0.15). A group is a row of units at a 1.6 um pitch whose facing source
and drain strips are joined by a metal1 column, NMOS and PMOS alike. A parallel group
ties the even columns to the leg bus and the odd ones to the virtual-ground bus, both in
metal2 between the NMOS and PMOS halves. Every group's gate lines are metal1 bars along
its top (NMOS) and bottom (PMOS), labelled with the port names. Taps run above, below
and through the middle of each row, so every diffusion is within the latch-up distance.

Legs 0 to 5 toggle only their last unit gate a side. A leg's switch charge comes from
the gates that toggle, while its drop needs every gate in its path, so each of these
legs keeps its old path but shares all of it except the last stage between both sides
(doc/design_notes.md, Switch charge). Legs 0 to 4 have a string of 1, 3, 7, 15 and 31
always-on units from the leg to a split node, and from there one unit to each virtual
ground. In the vgn row the string and the vgn switch are one series group of 2, 4, 8,
16 and 32 units whose last unit is the vgn switch, and the column before it is the
split node. The vgp switch is a single unit in the vgp row, right under the last unit
of the string, and the split node reaches it through a 1.5 um metal4 strip beside the
group.

Leg 5 is two and two: two always-on units in parallel from the leg to its split node,
then two switches in parallel to each side. A lone unit would put about 24 uV of sigma
on its drop at slow_cold, against the 14 uV allowed. Its vgn group has an always-on
unit at each end and the two vgn switches between them, with its two split columns
strapped in metal2 above the leg bus, and its vgp group is the two vgp switches.

The always-on units have their own short gate bars. A metal2 line along the top of the
vgn row ties their NMOS bars to the vdd spine, and one along the bottom ties their PMOS
bars to the vss rail. The dummy at the end of the vgp row is a series stack of 32, with
its NMOS gates on the vdd spine and its PMOS gates on a substrate tap.

Each leg rises in metal4 from its B unit. Legs 9 to 6 go to both rows and legs 5 to 0
stop at the vgn row. Legs 9 and 8 rise straight from their units; the others go along a
channel track to a riser placed over a free A terminal so that no riser crosses another
stub. Over its groups, a riser widens to the group's width (for a string, up to its
split column) and feeds the leg bus through via arrays along it.

| row | leg 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | dummy |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vgn | 16 | 8 | 4 | 2 | 2 + 2 | 1 + 1 | 3 + 1 | 7 + 1 | 15 + 1 | 31 + 1 | |
| vgp | 16 | 8 | 4 | 2 | 2 | 1 | 1 | 1 | 1 | 1 | 32 |

Here "a + b" is a always-on units and b switches. The rows hold 165 unit gates, 330
transistors in all: 37 switches a side, 59 always-on units in the strings of legs 0 to
5 and the 32 of the dummy. Before legs 0 to 5 shared their strings there were 224, and
every unit gate of a leg toggled.

## Star taps and wire widths

Each group's virtual-ground bus has its own metal3 star wire to its side's tap bar, so
no two legs share metal before the tap. The MSB group's star wire runs over its own bus
with vias along it, so that bus carries no current lengthwise. The widths follow the
legs' currents, as their switches do.

| wire | width | estimate from the drawing |
|---|---|---|
| leg 9 riser, B stack to the vgn row | 11.3 um metal4, 148 um | 0.62 Ohm |
| mid9 (a9 to b9) | 8 um metal3, 37 um | 0.22 Ohm |
| vref (a9 and s9) | 8 um metal3, 25 um | 0.15 Ohm |
| rung8 (s9, s8, a8) | 8 um metal3, 87 um | 0.51 Ohm |
| rung7 (s8, s7, a7) | 6 um metal3, 174 um | 1.36 Ohm |
| mid8 (a8 to b8) | 6 um metal3, 137 um | 1.07 Ohm |
| leg 9 star wire | 2.5 um metal3 over its own bus | below 0.4 Ohm |
| leg 8 star wire | 3 um metal3 | |
| legs 7 to 5, dummy | 1.5 um metal3 | |
| legs 4 to 0 | 1 um metal3 | up to 17 Ohm (leg 0, whose weight is 1/512 of the MSB's) |
| split strips, legs 5 to 0 | 1.5 um metal4, about 50 um | 1.6 Ohm, in the vgp path only |
| rungs 6 to 0, mids 7 to 0 | 4 to 2 um metal3 | |

The estimates use 0.047 Ohm per square for metal3 and metal4. The extracted netlist
carries the real figures, and the bench below measures what they cost.

## Checks

`signoff run signoff/cenrad_core.toml -j 1` on commit 91499a8 (the shared strings of
legs 0 to 5), 2026-12-23, ended in SIGNOFF PASS:

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | clean |
| LVS, Magic and netgen | circuits match uniquely, 470 devices (330 transistors, 132 resistor strips, 8 MIM capacitors) and 47 ports, 291 after parallel and series merging; the 288 dummy strips (both head-end rows and the two side dummy units) are dropped as shorted |
| extraction | Magic, resistance and capacitance (`parasitics = "rc"`), 9,322 fF and 7,818 resistors of wiring |
| area | 553,724 um2 |
| core_dnl, 30 mismatch samples at tt | worst 0.256 LSB (sample 3, at 512), limit 0.5 |
| core_dnl_corners, nominal at every corner | worst 0.056 LSB (fast_hot), limit 0.5 |
| core_rebuild, nominal at every corner | worst 0.0027 LSB (fast_hot), limit 0.02 |
| planted fault | core_dnl_corners fails at 0.582 LSB (fast_hot) |

The run took 9 minutes of wall time on one core: LVS 19 s, DRC 80 s, the extraction
141 s, the rows 434 s and the fault 107 s. The last run before the switch change (the
CI run of commit 2c91066, 2026-12-23) gave 0.223 LSB on the 30 samples. The switch
change took 118 transistors out, and each device takes its own mismatch draw, so a
sample number no longer draws the same units as before and the two worst cases are not
comparable one to one.

## The core bench

benches/core.sp holds both virtual grounds and both feedback ends at 0.9 V with bench
sources, feeds vref at 1.4 V through 10 Ohm and drives the 40 gate lines from the code
through 50 Ohm. Its figure is the current steered to vgn less that steered to vgp.

With the virtual grounds fixed, that current is a quadratic form in the bits, so code 0,
the ten single bits and the 45 bit pairs fix every code. The bench plays these 56 codes
and the five check codes 171, 511, 512, 852 and 1023 in one `.dc`, and
`python3 -m cenrad.post core` rebuilds all 1024 codes and takes the endpoint INL and DNL
with cenrad/linearity.py. The project's own row core_rebuild holds the checks within
0.02 LSB of the rebuild. A sweep of all 1024 codes is not run, because ngspice solves
every .dc point of the extracted core afresh (about 1 s a point with KLU and 1 TOhm
node shunts, 20 s with gmin stepping without them).

Nominal figures at each corner on commit 91499a8, 2026-12-23. The extracted core's
come from the sign-off run above, the schematic's from `signoff sim
signoff/cenrad_core.toml core --corner C --schematic --samples 0 -j 1` on the same tree:

| corner | netlist | DNL (LSB) | INL (LSB) | checks against the rebuild (LSB) |
|---|---|---|---|---|
| tt | schematic | 0.0138 at 512 | 0.0117 at 63 | 6.9e-6 |
| tt | extracted, R and C | 0.0462 at 512 | 0.0368 at 808 | 0.0023 |
| slow_cold | schematic | 0.0162 at 512 | 0.0139 at 960 | 0.0004 |
| slow_cold | extracted, R and C | 0.0499 at 512 | 0.0381 at 800 | 0.0020 |
| fast_hot | schematic | 0.0244 at 512 | 0.0218 at 960 | 0.0001 |
| fast_hot | extracted, R and C | 0.0561 at 512 | 0.0447 at 808 | 0.0027 |

So the drawn wires cost 0.032 to 0.034 LSB of DNL at the MSB transition and 0.023 to
0.025 LSB of INL at every corner. One LSB is 60.9 nA of differential current at tt,
55.1 nA at slow_cold and 69.0 nA at fast_hot.

The layout of commit 614db2d, before the dummy ring, the vss rail and the switch
change, read 0.0563 LSB of DNL and 0.0424 LSB of INL at tt with R and C, 0.0144 and
0.0120 with capacitance only, and the same 0.0138 on the schematic. Which of the three
changes took the 0.010 LSB off the DNL has not been looked for. On that netlist the
rebuild was also compared once with a `.dc` through all 1024 codes (ngspice run
directly on the bench's deck with the sweep widened, nominal, tt, 2026-12-22, 31
minutes on one core). The sweep gave DNL 0.0540 LSB at 512 and INL 0.0406 LSB at 800,
and the rebuilt codes lay within 0.0023 LSB of it at every code. No mismatch sample has
been swept in full, and the present layout has not been swept.

## Planted fault

tests/faults/core_msb_riser.patch draws the MSB leg's terminal stack and riser at
minimum width with single vias, the slip of a wire copied from a gate line. It is aimed
at core_dnl_corners, the same DNL limit at each corner's nominal point, which needs
three core runs instead of the 30 samples. In the sign-off run above the fault moved
the DNL at 512 to 0.517 LSB at tt, 0.460 LSB at slow_cold and 0.582 LSB at fast_hot, so
the row fails at tt and fast_hot. Before it was aimed at that row, the fault read
0.744 LSB over the 30 samples of core_dnl (commit 614db2d).

## In the whole circuit

signoff/cenrad.toml simulates the drawn core in every whole-circuit bench, extracted
with capacitance only. With resistance as well, the settle bench at tt was still in its
operating point after 26 minutes (dynamic gmin stepping failed after 21), against about
4 minutes with capacitance only, so the wire resistance is judged by the core's own row.
The settling figures on the extracted core with the shared strings (`signoff sim
signoff/cenrad.toml settle --corner C -j 1`, commit 19c2a02, 2026-12-23) are 1.116 us
at tt, 1.098 us at slow_cold and 0.998 us at fast_hot, which leaves more than 0.38 us to
the limit, so Cf stays at 7 pF.

Run times of ngspice alone at tt, one bench at a time with `signoff sim` on a machine
shared with other jobs (working tree on top of commit 614db2d, 2026-12-22):

| bench | schematic core | capacitance-only core | R and C core |
|---|---|---|---|
| settle | 122 s | 254 s | stopped after 26 min, still in its operating point |
| func | 298 s | 358 s | not run |
| loop | 539 s | 661 s | not run |
| noise | 90 s | 82 s | not run |
| drops | 96 s | 139 s | not run |
| sine | 1273 s | 2082 s | not run |

The figures on the capacitance-only core at tt were 1.144 us of settling, 0.024 LSB of
function error, 2.04 mW, 78.2 degrees of margin, 17.1 uVrms of noise, drop spreads of
0.04 and 0.37 uV, and 67.18 dB of SFDR.
