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

The crossing is drawn in comparator_pair itself, once for X with Y and once for Q with QO. A met2 jumper joins the left half's Y track to the right half's X track through a vertical piece on the axis, and a met1 jumper under it joins the left half's X track to the right half's Y track, with a via1 at each end. The jumpers take 0.82 um on each side of the axis at the heights of the four crossing tracks (6.93 to 8.13 um), where the halves hold no met1 and no other met2.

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
