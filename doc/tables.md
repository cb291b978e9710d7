# Device tables

The sizing tool never calls the simulator. It reads device data from tables that `make tables` sweeps once from the PDK's models, and from a table of the feedback resistor segment. Both are built into build/gmid/ and are never committed.

## Transistor tables

`bin/azuta table` writes build/gmid/CORNER.csv for each process corner (tt, ff, ss, fs, sf). Each corner is one ngspice process with one load of the PDK's combined library section, in which the three temperatures (-40, 27 and 125 C) are set in turn by `option temp`. The corners run in parallel, one ngspice thread each, up to the number of cores, each in its own folder under build/gmid/run/. A line with its run time (for example "table tt: 9.1 s" in `make test` on commit af15e66, three cores) is printed as each corner finishes. Every file is written under a temporary name and renamed when complete, and the tables are written only after every corner has finished, so a failed run leaves no partial table.

Each sweep drives one finger of each device at every tabulated length from a common gate and drain source, with the source and body at 0 V. The finger widths are the inv_pair defaults, read from the .subckt line of its schematic, and the drain and source areas are those of the inv_pair layout (0.33 um of diffusion beside the gate).

| device | model | finger width |
|---|---|---|
| nfet | sky130_fd_pr__nfet_g5v0d10v5 | 1.5 um |
| pfet | sky130_fd_pr__pfet_g5v0d10v5 | 5.8 um |

| axis | values |
|---|---|
| l | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 um |
| vgs, vds | 0 to 3.63 V in 33 steps of 0.11 V |
| temp | -40, 27, 125 C |

The pfet is swept with negative gate and drain voltages, and every voltage and current in its rows is a magnitude. The body sits at the source, so the tables carry no body effect.

| column | unit | content |
|---|---|---|
| device, temp, l, vgs, vds, w | | the point, and the swept finger width in um |
| id | A/um | drain current |
| gm, gds, gmb | S/um | transconductances and output conductance |
| cgg | F/um | total gate capacitance, intrinsic plus the three overlaps |
| cgs, cgd | F/um | gate to source and gate to drain, intrinsic plus overlap, positive |
| cdg | F/um | drain to gate transcapacitance (drain charge against gate voltage), intrinsic plus overlap, positive |
| cdd | F/um | drain capacitance, intrinsic plus gate overlap plus drain junction |
| cjd | F/um | drain junction alone |
| isub | A/um | drain to body current from impact ionization, a magnitude |
| vth | V | threshold voltage of the model |

The capacitances come from the model's charge derivatives (ngspice's @m[cgg], @m[cgs], @m[cgd], @m[cdg], @m[cdd] and @m[capbd]), which leave out the overlaps, so cgso, cgdo and cgbo are added to them, and the transcapacitances are stored with their sign turned. The charge model is not reciprocal. cgd (gate charge against drain voltage) is little more than the overlap in saturation, while cdg (drain charge against gate voltage) also holds the intrinsic part. At l 1.5 um, vgs = vds = 1.65 V, tt and 27 C, cdg is 4.3 times cgd for the nfet and 5.7 times for the pfet (look-ups in the tables built on commit a773fbf). A stage's reverse admittance y12 therefore uses cgd and its forward admittance y21 uses cdg (Sizing, section Prediction).

The model's gds is that of the channel alone. It leaves out the impact ionization current isub, which flows from the drain to the body and rises steeply with vds, so the prediction adds the slope of isub over one grid step to gds. For an inverter at l 2 um biased at its trip point at ff, -40 C and 3.63 V this raises the output conductance by a factor of 2.06, and at tt, 27 C and 3.3 V by 0.02%, in the same tables.

Every quantity except vth is divided by the finger width, so a table value times the width of one finger gives that finger's figure. Note that the PDK's models are binned in width, so a finger of another width must be swept again and not scaled.

## Look-up

azuta::gmid reads a table and interpolates bilinearly in vgs and vds at a tabulated length and temperature. A length or temperature off the table, or a bias outside the grid, is an error. The reader is given the axes that the table must hold (by default the temperatures, lengths and vgs and vds grid of the sweep above, while the small test tables name their own), and it refuses a table that lacks any of their temperatures, lengths or grid points, naming the file and the missing value. A table cut between two temperatures therefore fails although every grid in it is complete. The inverse look-ups (vgs for a current density or for a gm/ID) bisect the interpolated curve.

The look-up test (tests/lookup.test) compares interpolated id and gm with a direct ngspice operating point at fractions of 0.25 in vgs and 0.75 in vds of a grid cell, in saturation (1.6775 V, 1.7325 V) and in triode (2.2275 V, 0.3025 V), for both devices at tt and ss. The worst difference was 0.50% at tt and 0.51% at ss against a limit of 2%. At the cell centre a reversed interpolation slope gives the right value, so the test also confirms that at its points the reversed value differs from the correct one by more than 4%. The same file checks that 125 C was really set inside the run (table and ngspice agree at 29.53 uA/um, against 34.41 uA/um at 27 C), and compares gm/ID at 1.65 V with 2/(VGS - VTH), which gives 2.05 against 2.41 for the nfet and 2.64 against 2.98 for the pfet. The figures are from `tclsh tests/lookup.test` on the tables of the commit that added them. The file also loads the full tt table and three copies of it with rows left out, without 125 C (36992 rows left), without l 0.6 um and without vgs 0.44 V, each of which must be refused.

## Resistor segment

res_seg is one sky130_fd_pr__res_high_po_0p69 segment, 0.69 um wide and 2 um long. The same ngspice process that sweeps a process corner also sources three small decks, one for each resistor corner (nominal, low, high). Each of them includes only the PDK's parameter and model files of that process and resistor corner, because the resistor parameters of a corner cannot be changed by alterparam once the library is loaded. It measures one segment and ten in series at each temperature, and the results go to build/gmid/res.csv.

| column | content |
|---|---|
| process | tt, ff, ss, fs, sf |
| res | nom, low, high |
| temp | C |
| segments | 1 or 10 |
| w, l | segment size, um |
| ohm | resistance |
| farad | capacitance to the substrate, both ends together (ac at 1 MHz) |

The PDK's card adds a head resistance of about 409 ohm to each segment, so one segment reads 1467.65 ohm at tt, nominal and 27 C, where 2 um of body alone gives 1058.3 ohm and the head 409.4 ohm from the card's formula. tests/res.test checks that value against the card's formula within 0.5%, checks ten segments against ten times one at every row, checks the capacitance of one segment against the card's 1.06e-4 F/m2 over the segment's area (2.98e-16 F at tt) within 1% and ten segments against ten times one, and compares the table with ngspice on the full library section (with its resistor and capacitor corner swapped in) for one segment at ss, high, 125 C and for ten at ff, low, -40 C, each within 0.5%.
