# Azuta

Azuta sizes, tiles and signs off a duty-cycled photodiode receiver on SKY130. The receiver is a three-stage CMOS-inverter transimpedance amplifier with shunt feedback, followed by a clocked StrongARM comparator, and it is powered only while EN is high, during each LED pulse of a proximity sensor. Every device is a 5 V SKY130 device (sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5, and sky130_fd_pr__res_high_po for the resistors) at 3.3 V.

The tool is a Tcl package (azuta/) with a command-line entry, bin/azuta. It sweeps gm/ID tables of both devices and the resistance of the feedback resistor segment from the PDK's models (doc/tables.md), holds the relations of the reference design (azuta::equations), sizes the amplifier from the specification with its own prediction of transimpedance, bandwidth and current, sizes the comparator (a pre-amplifier in front of a StrongARM latch) from the PDK's mismatch and measures its input capacitance (doc/sizing.md), writes the receiver top cell rx_top (doc/benches.md), and draws the leaf cells with the project's own Magic Tcl. It will tile the receiver from those cells. Today it draws inv_pair, the unit inverter finger pair of the amplifier stages, the switch fingers switch_p and switch_n, the end cap of their rows, res_seg, one segment of the feedback resistors, the guard-ring strips, and comp_half, one half of the comparator, with the test cell comparator_pair of two mirrored halves (doc/cells.md). It also draws res_seg_end, the end cell of a serpentine, and test cells of the rows of different kinds that meet in the floorplan.

## Commands

| command | what it does |
|---|---|
| `make` | builds the tables, the sizing, every netlist and layout from source and runs `signoff run signoff/receiver.toml` |
| `make test` | builds the device tables, runs every tcltest file under tests/, one file per core at a time (AZUTA_TEST_JOBS sets another count), and ends with a line "N passed, N failed, N skipped" |

`make tables` sweeps the device tables alone, into build/gmid. `make size` writes build/spec.json from the limits file and the sizing of the amplifier and the comparator into build/sizing.tcl and build/sizing.md. `make netlist` writes the netlists of the amplifier, the comparator and the receiver top into build/netlist/tia.spice, build/netlist/comparator.spice and build/netlist/rx_top.spice, and the replica alone into build/netlist/vq_reference.spice, from which the comparator benches take their common mode (doc/benches.md). `make study` runs the ac bench (benches/ac.sp) on the amplifier netlist of the sizing, with the comparator as its sized load, at tt, ss_hot_low, ss_hot_low_rlow and ff_cold_high, compares ngspice with the prediction and writes build/study/study.md, and then does the same with every feedback resistor low by the sizing rule (`bin/azuta study -resistors low`) into build/study_low. `bin/azuta study` also takes crossings written as PROCESS/VDD/TEMP/RES. `make crossings` (`bin/azuta crossings`) predicts the transimpedance, bandwidth and current at all 40 crossings of process, supply, temperature and resistor corner, writes build/crossings/crossings.md and prints the least transimpedance and bandwidth with their crossings. `make layout` builds the layouts alone, into build/mag and build/gds. `bin/azuta cell inv_pair -wn 1.5 -wp 5.8 -l 1.0 -out build` draws one cell at other sizes (um). comp_half also takes `-name`, the name of the drawn cell, so that the comparator's two halves are two cells. `bin/azuta place cells/comp_half/comparator_pair.spice -out build` draws the instances of a test cell's schematic and places them with the test cell's script. Every option needs a value, and the cell's mag and gds files are replaced only when Magic has written both. `bin/azuta segments` compares the extracted resistance of res_seg with the table and counts the segments of each serpentine against its schematic, after `signoff run` (doc/cells.md, res_seg).

## Sign-off

The project's sign-off is the `signoff` command, configured in signoff/receiver.toml. That file includes signoff/receiver.limits.toml, which is an equal copy of the locked specification, and `signoff run` compares the two. The last line of a run decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row of the specification and every cell, bench, fault, view and tool step of the plan that is not built yet.

## Requirements

| tool | used for |
|---|---|
| tclsh 8.6 with tcltest and tcllib | the tool and its tests |
| Magic 8.3 | drawing the leaf cells, extraction |
| netgen | LVS, through signoff |
| KLayout | the PDK's DRC deck, through signoff |
| ngspice 45 | benches and characterisation |
| python3 | signoff, and reading the limits file |
| signoff | the sign-off |
| sky130A under PDK_ROOT | the PDK (default /opt/pdk) |

.ci/run installs the Debian packages it needs (tcl, tcllib, make, patch, python3, git) and stops with a message naming any of magic, netgen, ngspice, klayout or signoff that is missing, because those are not served by Debian in the versions the flow needs. It then runs `make test`, builds every table and layout, runs signoff and prints signoff/pending.

## Folders

| folder | contents |
|---|---|
| azuta/ | the Tcl package |
| bin/ | azuta, the command-line entry |
| cells/ | leaf cell drawings (Magic Tcl) and their SPICE schematics |
| benches/ | signoff's decks (ac, offset, kickback, decision, wake, pd, pulse, supply, thresh), the predict and noise command benches, the staircase and slow-ramp decks of the offset hand checks and the sine deck of the supply hand check |
| signoff/ | receiver.toml, receiver.limits.toml (locked copy), pending |
| doc/ | cell reference, design review table, CI budget |
| tests/ | tcltest files; cases/ for inputs the project writes, faults/ for planted-bug patches. No test reads a file from elsewhere yet, so tests/fixtures/ does not exist |

The tiler (layout/) and the views (views/, lef/) follow the plan and are listed as pending until they exist.
