# Leaf cells

## Finger rows

The amplifier's finger pairs and the power-down switches are drawn on one row frame, so that a stage row of inv_pair cells, its headers, footers and clamps and the end caps share one height, one VSS strip, one VDD strip, one N-well and one gate line. Each cell has a fixed abutment box with its lower left corner at the origin, recorded in Magic as the FIXED_BBOX property, which Magic's LEF writer takes as the cell's size. Cells placed box to box join their strips, rails and wells and never their diffusions.

The rules and the drawing procedures of all finger cells are in cells/finger.tcl (Magic Tcl, box and paint only). Each cell has a short script beside its schematic that calls them.

The frame is set by two widths, the NMOS and the PMOS width that the row is drawn for (options -row_wn and -row_wp of every finger cell, N and P below). The NMOS finger touches the top of its band and the PMOS finger the bottom of its band, so the gate pad and the inner ends of every source and drain column sit at the same heights in every cell of a row. A strap across the row meets every NMOS column within the narrowest NMOS finger below the top of the NMOS band, and every PMOS column within the narrowest PMOS finger above the bottom of the PMOS band.

| part | from (um above the box bottom) | to |
|---|---|---|
| VSS P+ strip | 0.135 | 0.615 |
| VSS met1 rail | 0.23 | 0.52 |
| NMOS band | 1.015 | 1.015 + N |
| gate pad, met1 (IN, G) | 1.475 + N | 1.765 + N |
| N-well | 1.615 + N | box top |
| PMOS band | 2.015 + N | 2.015 + N + P |
| VDD N+ strip | 2.415 + N + P | 2.895 + N + P |
| VDD met1 rail | 2.51 + N + P | 2.80 + N + P |
| box top | 3.295 + N + P | |

A finger cell of gate length l is 0.96 + l um wide. Its diffusion runs from 0.15 um to 0.81 + l um, half of the 0.30 um MV diffusion spacing inside each side. Both strips and both rails run the full width. The N-well overhangs each side by 0.40 um, its enclosure of the N+ strip, so that a cell alone is clean in DRC and the wells of neighbours overlap.

The P+ strip is 0.48 um tall. Under about 0.47 um Magic grows the thick-oxide layer (HVI) of a thin P+ strip to its 0.84 um minimum width in steps, and where two such cells meet the steps leave a notch that fails hvi.2a.

### Between rows

The half-spacing inside the box covers like layers only. The tiler keeps the following between a finger row and its neighbours.

| neighbour | what the tiler keeps |
|---|---|
| another finger cell of the row | nothing, box to box |
| a row end | finger_endcap, the left one mirrored |
| a P+ strip or a second capped row beyond an end cap | nothing, box to box |
| a finger row mirrored about the shared VDD or VSS edge | nothing, box to box |
| a finger row above, not mirrored | 0.225 um between the boxes (diff/tap.20, P+ strip to N+ strip) |
| a P+ tap above the box top | 0.36 um above the box top (diff/tap.20) |
| a separate N-well above the box top | 2.0 um (nwell.8) |
| an N+ tap or a PMOS below the box bottom | 0.625 um below the box bottom (diff/tap.20) |

The spacings to a serpentine and to a P+ ring are those of Rows of different kinds below.

## inv_pair

inv_pair is the unit finger pair of the amplifier stages. It holds one sky130_fd_pr__nfet_g5v0d10v5 finger and one sky130_fd_pr__pfet_g5v0d10v5 finger with a common vertical poly gate, contacted on the gate line between them, and their drains joined by a met1 bar. The NMOS sits over the VSS strip and the PMOS in the N-well under the VDD strip. Sources and bodies are separate pins, because the stage sources go to the switched rails VDDI and VSSI while the bodies stay on VDD and VSS.

Its drawing script is cells/inv_pair/inv_pair.tcl and its schematic cells/inv_pair/inv_pair.spice.

| pin | direction | layer | place |
|---|---|---|---|
| IN | input | met1 | gate pad |
| OUT | output | met1 | drain bar from the NMOS to the PMOS drain column |
| VDDI | supply | met1 | PMOS source column |
| VSSI | supply | met1 | NMOS source column |
| VDD | supply | met1 | VDD rail, N-well tie |
| VSS | supply | met1 | VSS rail, substrate tie |

| parameter | option | default | least |
|---|---|---|---|
| NMOS width | -wn | 1.5 um | 0.42 um |
| PMOS width | -wp | 5.8 um | 0.42 um |
| length of both | -l | 1.0 um | 0.5 um |
| NMOS band of the row | -row_wn | -wn | -wn |
| PMOS band of the row | -row_wp | -wp | -wp |

At the default sizes the self-biased cell sits at 1.649 V with VDD at 3.3 V and tt at 27 C (`ngspice -b trip.sp` in cells/inv_pair, one operating point with IN tied to OUT), and it draws 51.5 uA.

## switch_p and switch_n

switch_p is one header or clamp finger, a sky130_fd_pr__pfet_g5v0d10v5 in the PMOS band, and switch_n one footer finger, a sky130_fd_pr__nfet_g5v0d10v5 in the NMOS band. Each is drawn on the full row frame, with both strips and the N-well, so that it can stand in a stage row between inv_pair cells. The gate is contacted on the gate line. The strip that is not the finger's body has no pin. In switch_p the VSS strip ties the substrate, and in switch_n the VDD strip ties the N-well, and each joins its rail in a row.

The drawing scripts are cells/switch_p/switch_p.tcl and cells/switch_n/switch_n.tcl, and the schematics cells/switch_p/switch_p.spice and cells/switch_n/switch_n.spice.

| pin | direction | layer | place |
|---|---|---|---|
| D | inout | met1 | drain column, on the right |
| G | input | met1 | gate pad |
| S | inout | met1 | source column, on the left |
| B of switch_p | supply | met1 | VDD rail, N-well tie |
| B of switch_n | supply | met1 | VSS rail, substrate tie |

| parameter | option | switch_p default | switch_p least | switch_n default | switch_n least |
|---|---|---|---|---|---|
| finger width | -w | 5.8 um | 0.42 um | 1.5 um | 0.42 um |
| length | -l | 0.5 um | 0.5 um | 0.5 um | 0.5 um |
| NMOS band of the row | -row_wn | 0.42 um | 0.42 um | -w | -w |
| PMOS band of the row | -row_wp | -w | -w | 0.42 um | 0.42 um |

## finger_endcap

finger_endcap closes a finger row at either end, mirrored at the left. It is 1.40 um wide, the 0.40 um over which the last cell's N-well overhangs its box and half of the 2.0 um that nwell.8 asks between separate high-voltage N-wells. It carries the VSS strip and rail on to 0.38 um short of its outer edge, half of the 0.76 um that diff/tap.20 asks between a P+ tap and an N+ tap, and holds nothing else. A capped row end thus keeps at least half of diff/tap.20, nwell.8 and poly.9 to its outer edge, whatever stands beyond it. Its only pin is VSS, on the rail.

The drawing script is cells/finger_endcap/finger_endcap.tcl and its schematic cells/finger_endcap/finger_endcap.spice, a subcircuit without devices. It takes -row_wn and -row_wp, 0.42 um by default and at least, which set only its height.

signoff's lvs refuses a schematic without a device, so the end cap is not listed alone in signoff/receiver.toml. It is checked in DRC, LVS and extraction inside finger_row.

## Options

bin/azuta cell NAME draws every cell above and every test cell below, at the sizes given as options in um. Every size must lie on the 5 nm grid. A size under its least value, a row band narrower than the cell's own finger, a non-number, an unknown option or an option without a value stops the drawing with a message and exit status 1, and no file is written.

## Test cells

Each test cell is drawn by a script beside its leaf, which draws the leaf and places it with getcell at its box pitch, and it has a schematic of its own. Every port left open in the row is a pin of the test cell, and the rails, joined by abutment, are labelled once along the row.

| cell | contents | options | schematic |
|---|---|---|---|
| inv_pair_row3 | three inv_pair | those of inv_pair | cells/inv_pair/inv_pair_row3.spice |
| switch_p_row3 | three switch_p | those of switch_p | cells/switch_p/switch_p_row3.spice |
| switch_n_row3 | three switch_n | those of switch_n | cells/switch_n/switch_n_row3.spice |
| finger_row | a mirrored end cap, inv_pair, switch_p, switch_n and an end cap, each leaf at its default sizes and all at the widest row of the three | none | cells/finger_endcap/finger_row.spice |

## Sign-off figures

`signoff run signoff/receiver.toml --only drc,lvs,pex` on commit 358ceab passed DRC, LVS and extraction for each cell below. The area is signoff's CELL.area_um2, the extent of the layout with the N-well overhang and the implants, and the wiring capacitance is CELL.wiring_fF. The box is the FIXED_BBOX.

| cell | box (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| inv_pair | 1.96 by 10.595 | 29.38 | 5.886 |
| switch_p | 1.46 by 9.515 | 21.62 | 4.478 |
| switch_n | 1.46 by 5.215 | 11.90 | 1.581 |
| inv_pair_row3 | 5.88 by 10.595 | 71.11 | 15.85 |
| switch_p_row3 | 4.38 by 9.515 | 49.55 | 11.71 |
| switch_n_row3 | 4.38 by 5.215 | 27.27 | 4.162 |
| finger_row | 7.68 by 10.595 | 81.75 | 11.67 |

Rows of three were also drawn with bin/azuta cell at the least sizes (0.42 um and 0.5 um), at the stage sizes of build/sizing.tcl (1.5 um, 6.61 um and 2 um), with 4 um and 12 um fingers in a 5 um by 13 um row, with a 12 um by 3 um switch_p and with an 8 um switch_n, and end caps for rows of 0.42 um and of 4 um by 9 um. Each passed signoff's DRC once while the cells were written. So did a stage row at those sizes with end caps, two such rows mirrored about their VDD and about their VSS edge, two rows stacked 0.225 um apart, two capped rows end to end, and a capped row between two P+ strips placed box to box, all drawn with the procedures of cells/finger.tcl in scratch scripts that are not kept. signoff checks the default sizes on every run.

The 0.42 um and 0.5 um limits and one size of 4, 12 and 2 um were drawn and passed signoff's DRC once while the cell was written; signoff checks the default sizes on every run.

## res_seg

res_seg is one segment of the feedback resistors, a single sky130_fd_pr__res_high_po_0p69 drawn vertically. Its body of P+ poly under the resistor implant (Magic's xhrpoly) is 0.69 um wide and runs between two heads of resistor contact (xpc), each 2.16 um long. Magic cuts one 0.19 by 2.0 um licon slot into each head and covers it with li1, and two columns of mcon join the li1 to a met1 pad. Magic extracts the length of the body as drawn plus 0.16 um, as the kit's own drawing of the device does, so the body is drawn 0.16 um shorter than the l of the schematic. A P+ substrate tap with its li1 and met1 rail runs along the bottom edge and ties the resistor's body terminal, 0.48 um below the lower head (poly.9).

The cell is drawn by cells/res_seg/res_seg.tcl and its schematic is cells/res_seg/res_seg.spice, where l is a parameter of the subcircuit with a default of 2 um.

| pin | direction | layer | place |
|---|---|---|---|
| A | inout | met1 | pad over the upper head, y from 2.91 + l to 5.03 + l um |
| B | inout | met1 | pad over the lower head, y from 0.91 to 3.03 um |
| SUB | supply | met1 | rail along the bottom edge, y from 0.06 to 0.35 um, full width |

| parameter | option | default | least |
|---|---|---|---|
| length of the body | -l | 2 um | 0.51 um |

The width belongs to the device and is no option. The least length is set by poly.1a, because a body drawn 0.16 um short must still be 0.35 um long. Every other rule of the options is that of inv_pair.

The abutment box is 1.17 um wide and 5.67 + l um high (7.67 um at the default), from the origin, and Magic records it as the property FIXED_BBOX. The heads sit 0.24 um inside the side edges, half the 0.48 um that the kit keeps between resistors side by side, and the tap, its li1 and its met1 rail run to both side edges. The upper head ends 0.62 um below the top edge, so that the resistor implant (0.2 um beyond the head) stays 0.84 um from that of a facing row (rpm.2). Some generated layers reach beyond the box, and they merge with those of the next segment in a row.

| layer | beyond the side edges | beyond the bottom edge |
|---|---|---|
| resistor implant (86/20) | 0.05 um | none |
| P+ implant (94/20) | 0.125 um | 0.125 um |
| thick-oxide marker of the tap (75/20) | 0.185 um | 0.215 um |

### Serpentine

Segments placed side by side at the 1.17 um pitch form a serpentine, with met1 jumpers over the pads drawn alternately at the bottom and at the top. res_seg_row3 is the test row of three, drawn by cells/res_seg/res_seg_row3.tcl. The script reads the box and the pads of the built res_seg from its FIXED_BBOX and its labels, places three copies by getcell, joins the first two at the bottom and the last two at the top, and labels A on the first upper pad, B on the last lower pad and SUB on the rail across the row. Its schematic, cells/res_seg/res_seg_row3.spice, holds three res_seg in series. `make layout` draws res_seg before the row, and `bin/azuta cell res_seg_row3 -out DIR` fails when DIR/mag holds no res_seg.

signoff's lvs merges series resistors before it compares, so a serpentine closed over a missing segment would still match. The segment check below counts the segments.

### Segment check

`bin/azuta segments` checks the extracted layout of the segment and of every serpentine cell. It runs in .ci/run after `signoff run`, on the extracted netlists that signoff leaves in build/signoff/receiver/netlists (`-extracted build/extracted` reads those of `signoff extract signoff/receiver.toml res_seg res_seg_row3 serpentine` instead), and a failure fails CI.

| check | extracted netlist | compared with | passes when |
|---|---|---|---|
| resistance | res_seg, one ngspice op at tt, nominal resistor corner, 27 C, A at 1 V and B and SUB grounded | the one-segment row of build/gmid/res.csv at the same corner | within 2% |
| segment count | res_seg_row3 and serpentine, res_high_po devices in series from A to B through nodes that join two segments only | the res_seg instances in series from A to B in the cell's schematic | equal |
| dummy count | serpentine, res_high_po devices with both heads on their body | the res_seg instances with all three terminals on SUB in the cell's schematic | equal |

The resistance deck includes the kit's library section of the corner and the extracted subcircuit. A netlist that is missing, that lacks .ends, that holds a device line with a node missing, that has more or fewer than one resistor in res_seg or other ports than A, B and SUB, a chain that is open, branched or doubled, and a table without the row all fail the check.

tests/res_seg.test draws the cell at 0.51, 2 and 3 um and reads the extracted l back, refuses 0.505 um, a non-number, an unknown option and a length off the grid, and draws the row, whose extraction holds three segments from A to B. tests/segment.test reads the cases of tests/cases (segment_*) and holds the check to a serpentine one short and closed over the gap, one segment too many, one left out with its jumpers in place, 2.1% off the table on either side against 1.9%, a body 0.16 um too long (5% high), a cut and a garbled netlist, a missing netlist and table, and chains that share an end in either order of the netlist. It also holds the dummy count to a serpentine with the upper head of one dummy off the rail and to one with a third dummy, keeps dummies out of the chain wherever they stand in the netlist, and fails a segment with both heads on one node of the chain, which is no dummy.

### Results

`make layout`, then `signoff run signoff/receiver.toml --only drc,lvs,pex` and `tclsh bin/azuta segments`, on commit da65eb3.

| cell | drc | lvs | pex | area_um2 | wiring_fF |
|---|---|---|---|---|---|
| res_seg | pass | 1 device, 3 ports | pass | 12.143 | 1.336 |
| res_seg_row3 | pass | 3 devices, 3 ports | pass | 30.594 | 3.029 |

signoff's area is that of the drawn extent with the generated layers of the table above, against 8.97 um2 of box for res_seg. The segment extracts as l = 2 and reads 1467.65 ohm, equal to res.csv at tt, and the row holds three segments from A to B, as placed. Lengths of 0.51, 3 and 12 um were drawn once while the cell was written and passed signoff's DRC, where lvs then reports the length against the 2 um of the schematic.

## res_seg_end and serpentine

A serpentine ends in res_seg_end at either end, the left one mirrored. The end cell is a dummy segment and a cap in one cell. The dummy is the res_seg of the library, placed by getcell at the pitch of the row, so that the outer segments of a resistor have the same neighbour as the inner ones, as the tiler of Azuta receiver architecture, Layout, places them. The cap is the room beyond the dummy, 0.475 um wide, which holds the outer edge of the row. A dummy alone would leave its resistor implant 0.05 um beyond its outer edge, its head 0.24 um inside it and its substrate tap at it. With the room, the implant stays 0.425 um inside the outer edge, more than half of rpm.2, the head 0.715 um, more than half of poly.9, and the tap 0.475 um, more than half of diff/tap.20. Two serpentines thus stand end to end box to box, and so do a serpentine and a capped finger row.

Magic closes gaps of up to 0.84 um in the resistor implant. Two ends whose implants are exactly 0.84 um apart are left with a sliver that fails rpm.1a in the KLayout deck, so the implant stays 0.425 um and not 0.42 um inside the edge.

Both heads of the dummy are tied to the substrate rail on met1. The lower pad joins the rail straight below it. The upper pad is joined by a bar across the room and a strap down the room, which stops 0.14 um short of the outer edge, so that no metal crosses the body of the dummy.

| pin | direction | layer | place |
|---|---|---|---|
| SUB | supply | met1 | rail along the bottom edge, y from 0.06 to 0.35 um, x from 0 to 1.505 um |

The box is 1.645 by 7.67 um. The cell is drawn by cells/res_seg/serpentine.tcl from the res_seg already built in the same output folder and takes no options. Its schematic, cells/res_seg/res_seg_end.spice, holds one res_seg with all three terminals on SUB.

signoff's lvs drops a shorted dummy before it compares, so a serpentine matches its schematic with or without its dummies. The segment check counts them instead. res_seg_end alone passes signoff's drc and lvs and fails pex with 0 fF of wiring, because its only net is the substrate. Like finger_endcap it is therefore not listed alone in signoff/receiver.toml, and it is checked inside serpentine and the pairs below. A run on commit 43dfad1 through a configuration outside the repository, which listed res_seg_end and matched serpentine against a copy of its schematic without the dummies, showed both.

### serpentine

serpentine is the test row of three segments with its ends. It holds res_seg_end mirrored, three res_seg joined as in res_seg_row3 and res_seg_end, and is drawn by cells/res_seg/serpentine.tcl from the res_seg and res_seg_end of the output folder. `make layout` draws res_seg, res_seg_end and serpentine in that order, and the drawing fails when one of the first two is missing. Its schematic, cells/res_seg/serpentine.spice, holds the three segments in series from A to B and the two dummies as res_seg with all three terminals on SUB.

| pin | direction | layer | place |
|---|---|---|---|
| A | inout | met1 | upper pad of the first segment |
| B | inout | met1 | lower pad of the third segment |
| SUB | supply | met1 | rail along the bottom edge, from 0.14 um inside either end |

The box is 6.8 by 7.67 um.

## ring_strip_p and ring_strip_n

A guard ring is built from strips. ring_strip_p is one unit of MV P+ tap on the substrate, tied to VSS, and ring_strip_n is one unit of MV N+ tap in its own N-well, tied to VDD. In both, the tap, li1 and met1 fill the whole abutment box, so strips placed box to box join whether they meet end to end or one strip's end meets another's side. One row of licon and mcon cuts runs along the middle of the strip, 0.12 um from its long sides (licon.7) and 0.095 um from its ends, so that the cuts of neighbouring strips stay 0.19 um apart (mcon.2). The N-well of ring_strip_n overhangs the box by 0.33 um on every side (diff/tap.19), so an open end is clean and the wells of neighbouring strips overlap and merge. The abutment box is recorded in the cell as FIXED_BBOX.

Both cells are drawn by cells/ring_strip/ring_strip.tcl (Magic Tcl, box and paint only) under their own names. Their schematics, cells/ring_strip/ring_strip_p.spice and ring_strip_n.spice, hold one port and no device, since a strip is a wire.

| cell | pin | direction | layer | function |
|---|---|---|---|---|
| ring_strip_p | VSS | supply | met1 | substrate tie over the whole strip |
| ring_strip_n | VDD | supply | met1 | N-well tie over the whole strip |

| parameter | option | default | least |
|---|---|---|---|
| length of the unit | -length | 2 um | 0.36 um |
| width of the tap | -width | 0.41 um | 0.41 um |

The least length holds one cut, and the least width is one 0.17 um cut with 0.12 um of tap on both sides. Sizes lie on the 5 nm grid and are refused as those of inv_pair are.

### Closing a ring

A ring is drawn with its horizontal strips running through the corners and its upright strips, turned by 90 degrees, standing between them with their ends against the long sides of the horizontal ones. A ring of `a` strips across and `u` strips up, each of length `L` and width `W`, is `a*L` wide and `u*L + 2*W` high, and encloses an area of `a*L - 2*W` by `u*L`. Opposite sides of a ring must stay 0.27 um apart (diff/tap.3).

### Spacings kept by the tiler

The half-spacing rule of the other leaf cells does not hold at a ring, whose tap reaches its box edges. The tiler keeps the following spacings, measured from the box of the ring.

| from | to | least spacing | rule |
|---|---|---|---|
| P+ ring | MV N+ tap or P diffusion inside an N-well | 0.76 um | diff/tap.20 |
| P+ ring | N-well edge | 0.13 um | diff/tap.11 |
| P+ ring | MV N diffusion outside an N-well | 0.37 um | diff/tap.15b |
| P+ ring | other MV diffusion or tap | 0.27 um | diff/tap.3 |
| N+ ring | P+ tap, such as a P+ ring | 0.76 um | diff/tap.20 |
| N+ ring | another HV N-well, unless the two overlap | 2.33 um (2.0 um from the ring's own well) | nwell.8 |

Between a P+ ring and a finger row, 0.76 um is kept from the ring's box to the row's box on every side, which is enough as long as the row's diffusion and taps stay inside its box. A P+ ring is kept 0.13 um from any N-well edge and 0.76 um from the diffusion the well holds. Since the well holds its diffusion at least 0.33 um inside, 0.43 um from the well edge is the least that meets both. An N+ ring and a separate N-well either overlap, so that the wells merge, or stand 2.0 um apart from well to well.

### Test cells

The test cells are drawn by cells/ring_strip/ring_test.tcl from the strips and inv_pair already built in the same output folder, so they are drawn after those and take no options. Each has a schematic of its own in cells/ring_strip.

| cell | contents |
|---|---|
| ring_strip_p_row3 | three P+ strips end to end |
| ring_strip_n_row3 | three N+ strips end to end |
| ring_n_test | a closed N+ ring of three strips across and two up around an empty area |
| ring_p_inv | inv_pair inside a closed P+ ring of two strips across and six up |
| ring_p_inv_flip | the same with inv_pair turned by 180 degrees |

In ring_p_inv the diffusion of inv_pair stands 0.76 um from the bottom, left and right strips and 1.32 um from the top strip. In ring_p_inv_flip, the turned cell faces the bottom strip with its N-well and VDD tap, so each side of inv_pair meets a strip at 0.76 um in one of the two cells.

### Results

`make layout` and `signoff run signoff/receiver.toml --only drc,lvs,pex` on commit 973a647 give the following.

| cell | drc | lvs | pex |
|---|---|---|---|
| ring_strip_p | pass | open | pass |
| ring_strip_n | pass | open | pass |
| ring_strip_p_row3 | pass | open | pass |
| ring_strip_n_row3 | pass | open | pass |
| ring_n_test | pass | open | pass |
| ring_p_inv | pass | pass | pass |
| ring_p_inv_flip | pass | pass | pass |

signoff's lvs fails a schematic without a device in an analog library, and so fails every cell above that holds no transistor, with "the schematic holds no device". Those rows stand in signoff/pending. tests/ring_strip.test checks them in its place. It extracts each strip, row and ring with Magic and finds one port and no device, and finds every N+ strip on the port's net. An N+ ring with one side moved 3 um away extracts as two nets. A P+ strip's port is the substrate itself, so Magic's extraction joins P+ strips even when they lie apart, and a broken P+ ring is found by the ring closure check alone.

On the same commit, with the spacing in ring_test.tcl set to 0.755 um in a working copy, Magic's full rules report 73 errors of diff/tap.20 in each of ring_p_inv and ring_p_inv_flip (`signoff run signoff/receiver.toml --only drc`). The KLayout deck reports none. Strips of the least size (`bin/azuta cell ring_strip_p -length 0.36 -width 0.41`, and the same for ring_strip_n) and strips 7.5 um by 1.2 um were each drawn with their rows and both pairs, and passed the same DRC. With the least strips, ring_n_test fails diff/tap.3, because its inside is 0.26 um wide.

## comp_half

comp_half is one half of the comparator of doc/benches.md (Comparator netlist). It holds the pre-amplifier input XPA, its diode-connected load XPL and its bias device XPT, the latch input XMI, the cross-coupled XMN and XMP, the reset pfets XRX and XRP, the tail finger XMT and the NAND2 XGA to XGD. The nfets stand in one row over the VSS tap strip at the bottom, and the pfets in one row under the VDD tap strip in the N-well at the top, with a routing channel between them. The right edge of the box is the axis against which the other half is placed mirrored. From left to right the nfet row holds the NAND2 nfets, XPT, XMN, XMI, XPA and the tail finger XMT, which ends at the right edge. The pfet row is set against the right edge and holds the NAND2 pfets, the reset pair, XMP and the load XPL. The tail fingers, pre-amplifier inputs and loads and latch inputs of the two halves thus sit nearest the axis, mirrored about it.

Each device is folded into equal fingers of at most 2.1 um (nfet) or 2.4 um (pfet). The finger count is the width divided by that limit, rounded up, and the finger width is rounded to the 5 nm grid, so the drawn width may differ from the asked one by 2.5 nm a finger (8.405 um is drawn as five fingers of 1.68 um). Neighbouring fingers share their source and drain columns. Two devices that share a diffusion (the NAND2 nfets, the NAND2 pfets, the two reset pfets) are folded as a pair repeated mirrored, and the middle node of the folded NAND2 nfets is joined on li1 under the diffusion. Each gate finger has its own poly contact, above the nfets and below the pfets.

Every source and drain column and every gate contact runs on met1 straight to a met2 track of its net. The nfets reach a lower band of eleven tracks and the pfets an upper band of seven. A net with devices in both rows (PO, P, X, Y, CLKI, Q, QO) has a track in each band, joined by a met1 riser in a bank at the left edge, where the signal pins also sit. The rows, tracks and pins stand at fixed heights, so every half is 15.64 um high with its pins in the same places, whatever its sizes, and only its width follows the sizes.

The box is held in the cell as `FIXED_BBOX`. The VSS tap, both met1 rails, li1 and the N-well run to both side edges, and device diffusions stay 0.15 um inside the box. The N tap and the pfets stay 0.33 um (the N-well overlap of MV diffusion) inside the side edges, because the well of a lone half ends there. TAIL, PS, CLKI and EN run on their met2 tracks to the right edge, where they meet the mirrored half. A mirrored copy cannot join its X to the other half's Y by abutment, because any shape that touches the axis meets its own image, which carries the same net. The X, Y, Q and QO tracks therefore stop 0.5 um short of the right edge, and the level above draws the crossing (comparator_pair below). The cell records for it, as properties in um, the heights of those four tracks (`cross_tracks`), their distance from the edge (`cross_gap`) and the box of every pin (`pin_boxes`).

The cell is drawn by cells/comp_half/comp_half.tcl (Magic Tcl, box and paint only) from the sizes it is given, under the cell name given by `-name` (default comp_half). `bin/azuta cell comp_half -name comp_half_a -w_pre 5.885 -out build` draws one half with a narrower pre-amplifier input as its own cell, while comp_half_b keeps its sizes. Its schematic is cells/comp_half/comp_half.spice.

| pin | direction | layer | label height (um) | track height (um) | function |
|---|---|---|---|---|---|
| IN | input | met1 | 3.71 to 3.97 | 4.13 | pre-amplifier input, gate of XPA |
| PO | output | met1 | 6.29 to 6.55 | 6.13 and 11.03 | pre-amplifier output, gate of XMI |
| X | output | met1 | 7.49 to 7.75 | 7.33 and 9.83 | latch output, NAND2 input |
| Y | input | met1 | 7.09 to 7.35 | 6.93 and 9.43 | gate of the cross-coupled pair, X of the other half |
| TAIL | inout | met1 | 4.91 to 5.17 | 5.33, to the axis | sources of XMI, drain of XMT |
| PS | inout | met1 | 4.11 to 4.37 | 4.53, to the axis | sources of XPA, drain of XPT |
| CLKI | input | met1 | 5.89 to 6.15 | 5.73, to the axis, and 10.23 | clock of the tail and reset devices |
| EN | input | met1 | 4.51 to 4.77 | 4.93, to the axis | gate of XPT |
| Q | output | met1 | 8.29 to 8.55 | 8.13 and 9.03 | NAND2 output |
| QO | input | met1 | 7.89 to 8.15 | 7.73 and 8.63 | NAND2 input, Q of the other half |
| VDD | supply | met1 | 14.96 to 15.25 | rail | N-well tie, pfet sources |
| VSS | supply | met1 | 0.21 to 0.50 | rail | substrate tie, nfet sources |

Every pin label is 0.26 um wide, from x = 0.15 um (IN, CLKI, EN), 0.55 um (PO, PS, TAIL), 1.35 um (Y), 1.75 um (X), 2.15 um (QO) or 2.55 um (Q). The first track height is on the lower band, the second on the upper band. The rails run the width of the box.

| device | width option | default | length option | default |
|---|---|---|---|---|
| XPA, pre-amplifier input | -w_pre | 8.4 um | -l_pre | 1.0 um |
| XPL, pre-amplifier load | -w_load | 4.0 um | -l_load | 2.0 um |
| XPT, pre-amplifier bias | -w_bias | 0.42 um | -l_bias | 3.0 um |
| XMI, latch input | -w_input | 8.4 um | -l_input | 1.0 um |
| XMN, cross-coupled nfet | -w_latch_n | 12.2 um | -l_latch | 1.0 um |
| XMP, cross-coupled pfet | -w_latch_p | 4.7 um | -l_latch | 1.0 um |
| XRX and XRP, reset | -w_reset | 1.0 um | -l_reset | 0.5 um |
| XMT, tail | -w_tail | 6.0 um | -l_tail | 0.5 um |
| XGC and XGD, NAND2 nfets | -w_gate_n | 1.0 um | -l_gate | 0.5 um |
| XGA and XGB, NAND2 pfets | -w_gate_p | 1.0 um | -l_gate | 0.5 um |

The least width is 0.42 um and the least length 0.5 um, and every size must lie on the 5 nm grid. A size under its least value, a non-number, an unknown option, an option without a value or a cell name that is not a plain identifier stops the drawing with a message and exit status 1.

At the default sizes the drawn cell is 34.0 by 15.64 um, 545.2 um2 in signoff's comp_half.area_um2, with 120.8 fF of wiring capacitance after extraction (comp_half.wiring_fF), both from `make layout` and `signoff run signoff/receiver.toml --only drc,lvs,pex` on commit 148cd62. X, Y, PO and P carry about 20 fF each of it, the sum of the capacitors on each net in signoff's extracted netlist, mostly in the met2 tracks that run from the bank to the axis. While the cell was written, the least sizes, a set of large sizes with lengths from 0.6 to 4 um, and widths 5 to 10 nm over one finger were drawn on the same commit and passed signoff's drc and lvs once, through a configuration outside the repository. signoff checks the default sizes and comparator_pair on every run.

## comparator_pair

comparator_pair is the test cell of the comparator's two halves. Its schematic, cells/comp_half/comparator_pair.spice, holds the two comp_half instances of build/netlist/comparator.spice with the sizing's sizes written out, so it does not follow a later sizing. `bin/azuta place cells/comp_half/comparator_pair.spice -out build` draws every instance of the schematic that carries sizes as a cell of its own, named after the cell and the instance (xa as comp_half_a, xb as comp_half_b), and then runs cells/comp_half/comparator_pair.tcl. That script places comp_half_a with its origin at the origin and comp_half_b mirrored against its right edge, and checks that the two halves share their height, tracks and gap.

The crossing is drawn in comparator_pair itself, once for X with Y and once for Q with QO. A met2 jumper joins the left half's Y track to the right half's X track through a vertical piece on the axis, and a met1 jumper under it joins the left half's X track to the right half's Y track, with a via1 at each end. The jumpers take 0.82 um on each side of the axis at the heights of the four crossing tracks (6.93 to 8.13 um), where the halves hold no met1 and no other met2. The crossing tracks couple each NAND2 output to the other half's X, so the drawn pair's trip moves with the previous decision (doc/benches.md, Comparator netlist).

| pin | direction | layer | on | function |
|---|---|---|---|---|
| INP | input | met1 | IN of comp_half_a | compared voltage |
| INN | input | met1 | IN of comp_half_b | threshold |
| CLKI | input | met1 | CLKI of comp_half_a | clock |
| EN | input | met1 | EN of comp_half_a | pre-amplifier bias |
| DOUT | output | met1 | Q of comp_half_a | decision |
| VDD | supply | met1 | VDD rail of comp_half_a | N-well ties, pfet sources |
| VSS | supply | met1 | VSS rail of comp_half_a | substrate ties, nfet sources |

The pair is 62.52 by 15.64 um, 987.69 um2 in signoff's comparator_pair.area_um2, with 218.9 fF of wiring capacitance (comparator_pair.wiring_fF). signoff's lvs matches its 26 devices and 7 ports against the schematic, from the same run as comp_half. A pair with a narrower pre-amplifier input in comp_half_a (tests/cases/pair_narrow) passed signoff's drc and lvs once on the same commit. tests/comp_half.test draws that pair on every `make test` and checks in its extraction that the latch outputs and the NAND2 outputs cross, that the six tail fingers share one TAIL and the two bias devices one PS, and that each half keeps its own input width.

The tiler keeps the halves' common height and places the right half mirrored at the left half's box edge, with the crossing jumpers as drawn here. The outer side edges of the pair carry the N-well and the VSS tap to the box edge, so the guard ring or end cap beside them keeps the cross-layer spacings of the Layout section of the plan (2.0 um between separate N-wells, 0.76 um from a P tap to MV diffusion in an N-well).

## Rows of different kinds

In the floorplan the resistor array stands beside the stage rows, and its serpentines run parallel to the finger rows. Beside a stage, the ends of the rows face each other, the end cell of a serpentine against the end cap of a finger row. Where the array reaches above or below a stage, the long edges face each other, the head edge or the tap edge of a serpentine against the VSS or the VDD edge of a finger row. The head edge of a serpentine is its top edge, 0.62 um above the upper heads, and the tap edge its bottom edge, where its substrate tap runs. A P+ ring closes each block and faces every edge and end of the rows inside it. The tiler keeps the following spacings between the boxes.

| facing edges | least spacing between the boxes (um) | rule |
|---|---|---|
| finger row end cap, serpentine end | box to box | |
| finger row VSS or VDD edge, serpentine head edge | box to box | |
| finger row VSS edge, serpentine tap edge | 0.135 | diff/tap.3 |
| finger row VDD edge, serpentine tap edge | 0.36 | diff/tap.20 |
| P+ ring, finger row end cap | box to box | |
| P+ ring, finger row VSS edge | 0.135 | diff/tap.3 |
| P+ ring, finger row VDD edge | 0.36 | diff/tap.20 |
| P+ ring, serpentine head edge | box to box | |
| P+ ring, serpentine tap edge | 0.27 | diff/tap.3 |
| P+ ring, serpentine end | 0.625 | hvi.2a, as written by Magic |
| serpentine end, serpentine end | box to box | |
| serpentine head edge, serpentine head edge | 0.005 | rpm.1a, as written by Magic |
| serpentine tap edge, serpentine tap edge | 0.27 | diff/tap.3 |

A P+ tap at its box edge, as in a ring or under a serpentine, stays 0.27 um from another P+ tap and from the VSS strip of a finger row, which lies 0.135 um inside its edge, and 0.76 um from the VDD strip, 0.40 um inside. Box to box, two serpentines facing by their tap edges would also hold their met1 rails 0.12 um apart (m1.2).

Two spacings are set by the layers that Magic writes and not by a rule between drawn layers. Magic grows the thick-oxide layer of the serpentine's 0.41 um substrate tap to its 0.84 um least width. Where the layer of a ring runs along the tap edge and around the end of the tap, Magic writes it with a 0.03 um step, which the KLayout deck reports as hvi.2a. At the spacing of the table the two layers stand 0.7 um apart and never meet. A corner of a ring with the tap edge 0.27 to 1.0 um from one side failed at every end spacing up to 0.5 um and passed from 0.625 um, and with the tap edge 1.13 um or more away it passed at every end spacing. The corners at the head edge of a serpentine and at either edge of a finger row, whose P+ strip is 0.48 um tall, passed at every spacing tried. Two serpentines facing box to box by their head edges hold their resistor implants exactly 0.84 um apart and leave the rpm.1a sliver of res_seg_end, which any gap removes.

### Test cells

Each pair is drawn in both flips, in two cells, so that every pair of facing edges of the table above except the last three stands at its least spacing in one cell. The side cells hold a serpentine between two finger rows, so that both of its ends meet an end cap.

| cell | contents | facing edges at the least spacing |
|---|---|---|
| finger_serpentine_side | finger_row, serpentine and finger_row end to end, bottoms aligned | end caps and serpentine ends |
| finger_serpentine_side_flip | the same with both finger rows mirrored top to bottom | end caps and serpentine ends, VDD strips at the bottom |
| finger_serpentine_stack | finger_row, serpentine and finger_row from the bottom up | VDD edge and tap edge, head edge and VSS edge |
| finger_serpentine_stack_flip | the same with both finger rows mirrored top to bottom | VSS edge and tap edge, head edge and VDD edge |
| ring_p_serpentine | serpentine inside a closed P+ ring | ring and end, ring and tap edge |
| ring_p_serpentine_flip | the same with the serpentine turned by 180 degrees | ring and end, ring and head edge |
| ring_p_finger_row | finger_row inside a closed P+ ring | ring and end cap, ring and VSS edge |
| ring_p_finger_row_flip | the same with finger_row turned by 180 degrees | ring and end cap, ring and VDD edge |

The rings are built of ring_strip_p at its default size, as in ring_p_inv. The row stands at its least spacing from the left and the bottom side, and the ring takes as many strips as keep at least the same spacings on the right and the top.

All eight cells are drawn by cells/pairs/pairs.tcl, which holds the spacings of the table, from the finger_row, serpentine and ring_strip_p already built in the output folder, and take no options. The script reads those cells from their GDS files, as signoff does. The .mag of finger_row names its leaf cells inv_pair, switch_p, switch_n and finger_endcap, which Magic would load from build/mag, where they are drawn for rows of their own and not for the common row of finger_row. The schematics are in cells/pairs, one for each cell. The ports of the rows are ports of the test cell, numbered 1 and 2 where a row kind stands twice, and VSS, which is also the serpentine's SUB and the ring, is labelled once, since all of them tie the substrate.

### Results

`make layout`, `signoff run signoff/receiver.toml --only drc,lvs,pex` and `tclsh bin/azuta segments` on commit 43dfad1 give the following. The box is the FIXED_BBOX, the area signoff's CELL.area_um2 and the wiring capacitance CELL.wiring_fF.

| cell | box (um) | drc | lvs | pex | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|
| serpentine | 6.8 by 7.67 | pass | 5 devices, 3 ports | pass | 53.62 | 3.398 |
| finger_serpentine_side | 22.16 by 10.595 | pass | 13 devices, 25 ports | pass | 239.55 | 26.81 |
| finger_serpentine_side_flip | 22.16 by 10.595 | pass | 13 devices, 25 ports | pass | 240.66 | 26.91 |
| finger_serpentine_stack | 7.68 by 29.22 | pass | 13 devices, 25 ports | pass | 224.79 | 26.88 |
| finger_serpentine_stack_flip | 7.68 by 28.995 | pass | 13 devices, 25 ports | pass | 223.07 | 26.65 |
| ring_p_serpentine | 10.0 by 8.82 | pass | 5 devices, 3 ports | pass | 96.48 | 3.407 |
| ring_p_serpentine_flip | 10.0 by 8.82 | pass | 5 devices, 3 ports | pass | 96.48 | 3.417 |
| ring_p_finger_row | 10.0 by 12.82 | pass | 4 devices, 12 ports | pass | 138.20 | 11.88 |
| ring_p_finger_row_flip | 10.0 by 12.82 | pass | 4 devices, 12 ports | pass | 138.20 | 12.02 |

The segment check finds 3 segments from A to B and 2 dummies in serpentine, as placed.

On the same commit, with every spacing of pairs.tcl 5 nm smaller in a working copy, signoff's drc failed every cell that keeps one. finger_serpentine_stack and ring_p_finger_row_flip failed diff/tap.20, finger_serpentine_stack_flip and ring_p_finger_row failed diff/tap.3, ring_p_serpentine failed diff/tap.3 and hvi.2a, and ring_p_serpentine_flip failed hvi.2a. The spacings between two serpentines were drawn by a scratch script on the same commit, and the ring corners while the cells were written, each checked once by signoff's drc through a configuration outside the repository.

tests/pairs.test draws res_seg_end and finds one dummy with both heads on its only port, SUB, draws serpentine and finds three segments from A to B and two dummies in its extraction, and checks where every pair places its rows. It also refuses a size for the end cell, the serpentine and a pair, and fails the drawing of each when a cell it places is not built.
