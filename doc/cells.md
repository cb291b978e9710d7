# Leaf cells

## inv_pair

inv_pair is the unit finger pair of the amplifier stages. It holds one sky130_fd_pr__nfet_g5v0d10v5 finger and one sky130_fd_pr__pfet_g5v0d10v5 finger with a common vertical poly gate, their drains joined by a met1 bar. The NMOS sits at the bottom over its own P+ substrate tie, and the PMOS sits above it in an N-well with its own N+ tie, so the cell is clean in DRC on its own. The gate is contacted between the two devices. Sources and bodies are separate pins, because the stage sources go to the switched rails VDDI and VSSI while the bodies stay on VDD and VSS.

The cell is drawn by cells/inv_pair/inv_pair.tcl (Magic Tcl, box and paint only) and its schematic is cells/inv_pair/inv_pair.spice.

| pin | direction | layer | function |
|---|---|---|---|
| IN | input | met1 | common gate |
| OUT | output | met1 | joined drains |
| VDDI | supply | met1 | PMOS source, switched rail |
| VSSI | supply | met1 | NMOS source, switched ground |
| VDD | supply | met1 | N-well tie |
| VSS | supply | met1 | substrate tie |

| parameter | option | default | least |
|---|---|---|---|
| NMOS width | -wn | 1.5 um | 0.42 um |
| PMOS width | -wp | 5.8 um | 0.42 um |
| length of both | -l | 1.0 um | 0.5 um |

Every size must lie on the 5 nm grid. A size under its least value, a non-number, an unknown option or an option without a value stops the drawing with a message and exit status 1.

At the default sizes the self-biased cell sits at 1.649 V with VDD at 3.3 V and tt at 27 C (`ngspice -b trip.sp` in cells/inv_pair, one operating point with IN tied to OUT), and it draws 51.5 uA. The drawn cell is 25.84 um2 (signoff's inv_pair.area_um2) with 5.57 fF of wiring capacitance after extraction (inv_pair.wiring_fF), both from `signoff run signoff/receiver.toml` on the commit that added the cell.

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

`bin/azuta segments` checks the extracted layout of the segment and of every serpentine cell. It runs in .ci/run after `signoff run`, on the extracted netlists that signoff leaves in build/signoff/receiver/netlists (`-extracted build/extracted` reads those of `signoff extract signoff/receiver.toml res_seg res_seg_row3` instead), and a failure fails CI.

| check | extracted netlist | compared with | passes when |
|---|---|---|---|
| resistance | res_seg, one ngspice op at tt, nominal resistor corner, 27 C, A at 1 V and B and SUB grounded | the one-segment row of build/gmid/res.csv at the same corner | within 2% |
| segment count | res_seg_row3, res_high_po devices in series from A to B through nodes that join two segments only | the res_seg instances in series from A to B in the cell's schematic | equal |

The resistance deck includes the kit's library section of the corner and the extracted subcircuit. A netlist that is missing, that lacks .ends, that holds a device line with a node missing, that has more or fewer than one resistor in res_seg or other ports than A, B and SUB, a chain that is open, branched or doubled, and a table without the row all fail the check.

tests/res_seg.test draws the cell at 0.51, 2 and 3 um and reads the extracted l back, refuses 0.505 um, a non-number, an unknown option and a length off the grid, and draws the row, whose extraction holds three segments from A to B. tests/segment.test reads the cases of tests/cases (segment_*) and holds the check to a serpentine one short and closed over the gap, one segment too many, one left out with its jumpers in place, 2.1% off the table on either side against 1.9%, a body 0.16 um too long (5% high), a cut and a garbled netlist, a missing netlist and table, and chains that share an end in either order of the netlist.

### Results

`make layout`, then `signoff run signoff/receiver.toml --only drc,lvs,pex` and `tclsh bin/azuta segments`, on commit da65eb3.

| cell | drc | lvs | pex | area_um2 | wiring_fF |
|---|---|---|---|---|---|
| res_seg | pass | 1 device, 3 ports | pass | 12.143 | 1.336 |
| res_seg_row3 | pass | 3 devices, 3 ports | pass | 30.594 | 3.029 |

signoff's area is that of the drawn extent with the generated layers of the table above, against 8.97 um2 of box for res_seg. The segment extracts as l = 2 and reads 1467.65 ohm, equal to res.csv at tt, and the row holds three segments from A to B, as placed. Lengths of 0.51, 3 and 12 um were drawn once while the cell was written and passed signoff's DRC, where lvs then reports the length against the 2 um of the schematic.
