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
