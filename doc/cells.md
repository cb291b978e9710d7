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
