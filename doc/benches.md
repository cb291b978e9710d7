# Benches

The benches are run by signoff (signoff/receiver.toml) at every locked corner. Until the blocks are laid out they hold their schematics, build/netlist/tia.spice, build/netlist/comparator.spice and build/netlist/rx_top.spice, which `make netlist` writes from the sizing together with build/netlist/vq_reference.spice, the replica alone, from which the comparator benches take their common mode (see offset).

## Amplifier netlist

tia is built from the leaf cells only. Every finger pair is its own inv_pair instance at the sized widths and length, every feedback segment its own res_seg instance, and every header, footer and clamp finger its own switch_p or switch_n instance. No instance carries m=. The transistor schematics give each finger the drain and source area of its layout (0.33 um of diffusion beside the gate), so the schematic benches see the junction capacitance that extraction will find.

| pin | direction | function |
|---|---|---|
| IN | input | photodiode current |
| VOUT | output | amplifier output |
| VQ | output | replica of the quiescent VOUT, not clamped |
| EN | input | enable, active high |
| VDD, VSS | supply | 3.3 V nominal |

| cell | schematic | contents |
|---|---|---|
| inv_pair | cells/inv_pair/inv_pair.spice | one nfet and one pfet finger, parameters wn, wp and l |
| res_seg | cells/res_seg/res_seg.spice | one sky130_fd_pr__res_high_po_0p69 segment, 2 um long |
| switch_p | cells/switch_p/switch_p.spice | one pfet finger (header or clamp), parameters w and l |
| switch_n | cells/switch_n/switch_n.spice | one nfet finger (footer), parameters w and l |

Each stage has its own header (gate ENB) and footer (gate EN). The enable inverter is an inv_pair of 0.42/1.5/0.5 um on VDD and VSS. The clamps (gate EN) hold n1, n2 and VOUT at VDD in sleep. The replica is a finger pair at the replica length with its gate and drain on VQ, behind its own header and footer.

## Comparator netlist

comparator is a continuous pre-amplifier, a StrongARM latch with an NMOS input pair and an SR latch of two NAND2 gates, built from two comp_half instances. The halves are mirrored by their port order: each gives its own output X to the other's cross-coupled gates (Y) and its NAND2 output to the other's NAND2 (QO), and both share TAIL and the pre-amplifier's common source PS. Each pre-amplifier output (PO) drives the latch input of its own half, and DOUT is the NAND2 output of the INP half, so that DOUT is high when INP is below INN in spite of the pre-amplifier's inversion. Every size is an instance parameter of each half, so one input device can be changed in one half alone. No instance carries m=.

| pin | direction | function |
|---|---|---|
| INP | input | compared voltage, VOUT in the receiver |
| INN | input | threshold, VREF in the receiver |
| CLKI | input | clock, rising edge decides, low resets |
| EN | input | biases the pre-amplifier, active high |
| DOUT | output | latched decision, high when INP is below INN (light) |
| VDD, VSS | supply | always-on rails |

| cell | schematic | contents |
|---|---|---|
| comp_half | cells/comp_half/comp_half.spice | pre-amplifier input nfet, diode-connected pfet load and tail nfet (gate EN); latch input nfet (gate PO), cross-coupled nfet and pfet, two reset pfets (output and input-pair drain), one tail finger; one NAND2 |

The pre-amplifier is a differential pair with diode-connected pfet loads, so its gain is gm_n/gm_p. Its tail devices have EN on their gates and sit in triode while EN is high, and they cut the pre-amplifier off in sleep. It sits in front of the latch because the latch alone threw its clock-edge charge back into VOUT, whose source is the few-kohm output of stage 3, while VREF is stiff. That moved the clocked trip point by 46 to 148 mV (design review K2). The latch now sees two matched, low-impedance inputs, so the common-mode part of that charge cancels in the decision.

While CLKI is low the reset pfets hold both outputs and both input-pair drains at VDD. On the rising edge the tail turns on, the input pair discharges its drains, and the cross-coupled pair regenerates, so the half whose latch input is higher pulls its X low. In each NAND2, X drives the nfet next to VSS and QO the nfet above it. The source of the lower nfet never moves, so the state of the latch loads both X nodes alike in the schematic. With X on the upper nfet the trip point moved with the previous decision by 5 mV (0.42 um gates) to 13 mV (1 um gates) in a staircase study of the first draft (design review K1), and the test offset-no-hysteresis holds a rising and a falling staircase within 1 mV of each other on the schematic. On the extracted comparator_pair it fails, because the wiring couples each NAND2 output to the other half's X, so the trip moves with the previous decision and DOUT can alternate from clock to clock for a steady input near the trip (design review K3).

## Receiver netlist

rx_top holds one tia, the clock gate and one comparator. The tia's pins are the receiver's pins of the same names. The comparator instance is built pin by pin from azuta::comparator::ports, each pin looked up by name in azuta::netlist::comparator_nodes (INP on VOUT, INN on VREF, CLKI on the gated clock, EN, DOUT and the rails on theirs). A comparator that gains a pin therefore needs only a node for it there, and a pin without a node or named twice stops the netlist step.

| pin | direction | function |
|---|---|---|
| IN | input | photodiode current |
| EN | input | enable, active high |
| CLK | input | comparator clock, rising edge samples |
| VREF | input | decision threshold, set by the system from VQ |
| VQ | output | replica of the quiescent VOUT level |
| VOUT | output | amplifier output |
| DOUT | output | latched decision, high when VOUT is below VREF (light) |
| VDD, VSS | supply | 3.3 V nominal |

The clock gate makes CLKI = CLK and EN, so the comparator stays in reset during sleep even when CLK runs. It is a NAND2 of two switch_p fingers in parallel from VDD to CLKB and two switch_n fingers in series from CLKB to VSS (CLK on the finger next to CLKB), followed by an inv_pair from CLKB to CLKI. All five sit on the always-on rails, VDD and VSS, and their sizes are set in azuta::netlist beside the enable inverter's.

| device | cell | W (um) | L (um) |
|---|---|---|---|
| NAND2 pull-up, two fingers | switch_p | 1.5 | 0.5 |
| NAND2 pull-down, two fingers | switch_n | 3.0 | 0.5 |
| inverter | inv_pair | 2.0 nfet, 10.0 pfet | 0.5 |

The gate drives the comparator's two tail fingers and four reset pfets. The deck of the test netlist-top-gate-edge (tests/netlist.test), a transient of rx_top at ss_cold_low with CLK at 50 MHz and 100 ps edges, gave a CLKI rise of 160 ps from 10% to 90% with the first gate (1.5 um pull-down, 6 um inverter pfet) once the comparator's tail grew to 5.9 um, and 110 ps with the gate above, and CLKI stayed under 5 mV after EN fell with CLK still running. The test holds the rise under 150 ps and the sleep level under 0.1 V.

## ac

benches/ac.sp runs on rx_top. It drives IN with an ac current of 1 A and a dc level of zero, loads IN with the 0.15 pF photodiode and the 0.15 pF pad, and VOUT with 50 fF. EN is tied to VDD, VREF comes from the threshold network of the system (see kickback), and CLK is held at 0 V, so the comparator in reset is the rest of the load on VOUT. The ac and noise benches carry no photodiode clamp.

| figure | definition |
|---|---|
| zt_ohm | magnitude of v(vout) at 1 MHz |
| bw_mhz | first frequency above 1 MHz at which the magnitude falls to zt_ohm/sqrt(2) |
| gd_var_ps | greatest less least group delay (-dphase/domega) from 1 MHz to the -3 dB frequency, the value at that frequency included |
| idd_ma | supply current at the operating point, not held to any row |

The study and the predict bench run the same deck on the amplifier alone. azuta::study::deck puts the corner's header, the tia netlist and a stand-in rx_top after the bench's title line. The stand-in has the pins of rx_top and holds the tia and one capacitor from VOUT to VSS equal to the sizing's comparator load (load comparator in build/sizing.tcl), while CLK, VREF and DOUT end in it unconnected. The sources and loads are thus written once, in benches/ac.sp, and the comparator load once, in the sizing.

`signoff sim signoff/receiver.toml ac --schematic --corner tt` on commit c6dd21c gave zt_ohm = 11578, bw_mhz = 178.9 and gd_var_ps = 450.9, with idd_ma = 0.2438. `tclsh bin/azuta study -out /tmp/rxtop/study tt` on the same commit and sizing, with the 15 fF comparator load, gave 11578 ohm, 179.5 MHz and 0.2438 mA.

## predict

benches/predict.tcl is a command bench on tia. At each corner it runs the prediction of azuta::predict for build/sizing.tcl and the ac bench on the netlist that signoff hands over (with signoff's model header), in the stand-in rx_top of the ac section, and prints the ratios of predicted over simulated transimpedance, bandwidth and quiescent current (zt_ratio, bw_ratio, idd_ratio), followed by the predicted figures. It exits non-zero when a variable of signoff's is missing or a simulation fails. The rows pred_zt, pred_bw and pred_idd hold it at tt, and the stretch rows print it at every corner.

## offset

benches/offset.sp measures the input-referred offset of the comparator cell alone, at the threshold common mode of its corner. INN sits at VQ less 150 mV, where VQ is the quiescent level of the receiver's own replica at that corner, and INP is INN plus a DC source, vinput, that the bench sets by alter. The trip is found by a binary search of single clocked decisions on a 0.5 mV grid over +-300 mV.

### Common mode

A deck cannot tell its corner by name, because signoff's header gives only the models, the temperature, the supply and the seed. VQ is therefore made in the deck by vq_reference, a copy of the replica in kit devices that `bin/azuta netlist` writes from build/sizing.tcl into build/netlist/vq_reference.spice. signoff passes that file to every simulation through `include` in the `[spice]` table of signoff/receiver.toml, and the offset, decision, staircase and ramp decks instantiate it.

| pin | direction | function |
|---|---|---|
| VQ | output | quiescent level of the replica, to be loaded by no DC current |
| VDD, VSS | supply | the corner's supply |

vq_reference holds the replica's finger pairs at the replica length with gate and drain on VQ, its headers with their gates on VSS and its footers with their gates on VDD, so it is the receiver's replica with EN high. Each device is written with the widths, length and drain and source diffusion (0.33 um beside the gate) of the inv_pair, switch_p and switch_n schematics, and none carries m=. INN is a behavioural source at v(vq) - 0.15, which draws no current from VQ. Under mismatch the reference's devices are drawn with the rest of the deck, so the common mode moves by about +-5 mV from sample to sample while INP minus INN does not.

The test netlist-reference-vq compares VQ of vq_reference with VQ of the tia netlist (EN high) in one operating point: both gave 1.40585 V at ss_cold_low and 1.61795 V at fs_hot_low, 79.2 mV below and 133.0 mV above VDD/2.

### Search

Each decision is a transient of its own, `tran 0.1n 28.6n`, which starts from an operating point with CLKI low, so the latch is in reset. CLKI then runs at 50 MHz with 100 ps edges and rises at 0.5 ns and at 20.5 ns, and DOUT is read 8 ns after the second rising edge. The first cycle is taken at the same input and its decision is not read. A decision taken straight from the operating point starts from a tail and latch state that the clocked comparator never has, and it read up to 0.5 mV off the staircase, while after one cycle the search and the staircase agree.

The mismatch sample is drawn once for the deck from `.option seed`, which signoff writes, and every transient of the run keeps it. The bench never uses reset. The first two decisions are taken at -300 mV and +300 mV. When they differ, the search halves the bracket on the 0.5 mV grid, keeping the end whose decision equals the decision at -300 mV, until the bracket is one grid step wide. The 1200 steps of the span take 11 halvings at most, so a run takes 12 or 13 decisions. The sense of DOUT does not matter, so an inverted comparator is read the same way.

| figure | definition |
|---|---|
| vos_mv | INP minus INN at the midpoint of the last 0.5 mV bracket, positive when INP must be above INN for DOUT to fall |

The bench also prints plain lines that signoff does not judge: the common mode ("INN held at ... V, VQ of ... V less 150 mV"), each decision with its input and DOUT, the bracket and the number of decisions. Every meas writes to /dev/null for the same reason. When DOUT is the same at both ends of the span, no trip lies inside it, and the bench prints the bound beyond which the offset lies (300 when DOUT is high at both ends, -300 when it is low) with a line that says so.

A run stops with a line beginning "error: offset bench" and exit status 1, so that no vos_mv is printed and the offset rows see the figure missing, when:

- VQ reads under 30% or over 70% of the supply at the first decision, which means that vq_reference is missing or broken. The replica's quiescent level lies between 47% and 55% of the supply over the corners.
- DOUT reads between 20% and 80% of the supply at its read time.
- DOUT cannot be read because the transient stopped early. The failed meas leaves the reading at half the supply, so it is reported as undecided.

A deck without vq_reference does not parse, and ngspice exits with status 1.

### Tests and hand checks

tests/offset.test runs the bench on behavioural comparators and references in tests/cases (offset_*.spice): trips between two grid points and on one, trips just inside and just past each end of the span, both senses of DOUT, decisions that flip back and forth near the trip, the printed common mode, VQ just inside and just outside 30% and 70% of the supply, a reference that leaves VQ open, a deck without the reference, an undecided DOUT at the first decision and near the trip, and a transient that stops before DOUT is read, at the first decision and at a later one. For every bracket it checks that its two ends were decided apart and that vos_mv is its midpoint.

benches/offset_staircase.sp is the hand-check deck, the earlier bench. It takes the same common mode from vq_reference and finds the trip in one transient with a coarse staircase of 61 steps of 10 mV over +-300 mV and then, after alter, a fine one of 31 steps of 0.5 mV around the coarse bracket, DOUT read 8 ns after every rising edge. signoff does not run it. benches/offset_ramp.sp ramps INP at 1 mV per clock period through +-20 mV around center_mv, set in its header, and prints ramp_mv, the input midway between the first edge at which DOUT falls and the edge before it.

| check | result |
|---|---|
| search against staircase, test offset-hand-check, ss_cold_low, `.option seed=14` | 0.75 mV against 1.25 mV |
| search against staircase, the 80 samples of tt and ss_cold_low of the run below | equal at 75, the search 0.5 mV lower at 5 |
| the search twice and the ramp, test offset-seed-repeats, tt, seed 11 | one value twice, the ramp within 2 mV |
| rising against falling staircase without mismatch on the schematic, test offset-no-hysteresis, tt | within 1 mV |
| the same on the extracted comparator_pair, test offset-no-hysteresis-pair (a listed miss, not run by `make test`), tt | fails |
| measured sigma against the sizing's expected sigma (4.73 mV at tt, 5.08 mV at ss_hot_low, the corner of least pre-amplifier gain) | 5.03 mV at tt (1.06 times), 5.34 mV at ss_hot_low (1.05 times), inside the factor of 1.5 |

### Results

`signoff sim signoff/receiver.toml offset --schematic -j 2` on commit fa3a08a, 40 samples at each of the 11 corners (440 runs, files under build/sim_offset_all/spec/offset). Both rows are met at every corner: the largest sample is 13.25 mV (ss_hot_low, ss_hot_low_rlow, sf_hot_low and fs_hot_low) and the largest mean plus 3 sigma is 14.65 mV (fs_hot_low), against 20 mV. The sigma is taken over the 40 samples with n - 1, as signoff takes it. The common mode is the mean over the samples.

| corner | least (mV) | greatest (mV) | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | INN (V) |
|---|---|---|---|---|---|---|---|
| tt | -11.25 | 12.75 | -1.43 | 5.03 | -16.52 | 13.67 | 1.498 |
| ss_hot_low | -12.25 | 13.25 | -1.40 | 5.34 | -17.43 | 14.63 | 1.376 |
| ss_hot_low_rlow | -12.25 | 13.25 | -1.40 | 5.34 | -17.43 | 14.63 | 1.376 |
| ss_cold_low | -12.25 | 12.75 | -1.40 | 5.24 | -17.13 | 14.33 | 1.258 |
| ff_cold_high | -10.25 | 12.25 | -1.40 | 4.87 | -16.00 | 13.20 | 1.642 |
| ff_hot_high | -10.25 | 12.75 | -1.41 | 4.96 | -16.30 | 13.47 | 1.777 |
| ff_hot_low | -11.25 | 12.75 | -1.39 | 5.18 | -16.92 | 14.15 | 1.393 |
| sf_hot_low | -11.75 | 13.25 | -1.43 | 5.25 | -17.17 | 14.32 | 1.301 |
| fs_hot_low | -11.75 | 13.25 | -1.38 | 5.34 | -17.40 | 14.65 | 1.468 |
| sf_cold_high | -10.25 | 12.25 | -1.41 | 4.88 | -16.04 | 13.22 | 1.552 |
| fs_cold_high | -10.75 | 12.25 | -1.39 | 4.92 | -16.13 | 13.36 | 1.718 |

ss_hot_low and ss_hot_low_rlow differ only in the resistor and capacitor corners, which no device of the comparator or the reference uses. The 440 runs took 447 s of user and 22 s of system CPU time in signoff (247 s on two cores), 1.07 CPU s a run, and one ngspice run took 0.9 to 1.0 CPU s at tt and at ss_cold_low. The staircase bench it replaces took 110.5 s of user CPU time for 40 samples at tt and 126.3 s at ss_cold_low on commit f99f91a (2.8 and 3.3 CPU s a run with signoff), and 2.9 CPU s for one ngspice run at either corner.

## decision

benches/decision.sp times the comparator alone for an input of 1 mV at the threshold common mode of its corner. INN is VQ of vq_reference less 150 mV, as in the offset bench, and INP is INN plus a piecewise-linear source. CLKI runs at 50 MHz with 100 ps edges and rises first at 10 ns. A first decision sets the latch, and the next two are timed from the rising CLKI edge to DOUT crossing VDD/2, rising (INP 1 mV below INN) and falling (1 mV above). The bench prints the common mode as a plain line.

| figure | definition |
|---|---|
| decide_rise_ns | second rising CLKI edge to DOUT rising through VDD/2 |
| decide_fall_ns | third rising CLKI edge to DOUT falling through VDD/2 |

No row holds the bench, so `signoff run` does not run it. `signoff sim signoff/receiver.toml decision --schematic -j 1` on commit fa3a08a gave the figures below, against 10 ns of evaluation phase (11 runs in 8.0 s of user CPU time). At VDD/2 less 150 mV, on commit 0c7c9cb, ss_cold_low gave 1.26 ns and 1.39 ns.

| corner | INN (V) | decide_rise_ns | decide_fall_ns |
|---|---|---|---|
| tt | 1.498 | 0.90 | 1.04 |
| ss_hot_low | 1.376 | 1.39 | 1.62 |
| ss_hot_low_rlow | 1.376 | 1.39 | 1.62 |
| ss_cold_low | 1.257 | 1.20 | 1.33 |
| ff_cold_high | 1.642 | 0.60 | 0.69 |
| ff_hot_high | 1.776 | 0.90 | 1.09 |
| ff_hot_low | 1.393 | 1.20 | 1.41 |
| sf_hot_low | 1.300 | 1.33 | 1.50 |
| fs_hot_low | 1.468 | 1.23 | 1.52 |
| sf_cold_high | 1.551 | 0.65 | 0.73 |
| fs_cold_high | 1.718 | 0.62 | 0.73 |

## kickback

benches/kickback.sp holds rx_top with EN high, the dark input, and the 0.15 pF photodiode, 0.15 pF pad and 50 fF load of the ac bench. CLK drives the clock gate. VREF is driven as the system drives it, by a behavioural source at VQ less 150 mV behind 10 kohm, with 1 pF from VREF to VSS. The source draws no current from VQ, so the network puts no DC load on it, and the clock charge that the comparator throws into INN moves VREF as it would in the system. Every receiver bench drives VREF through this network, and the test bench-receiver-network in tests/benches.test holds the lines of each deck on rx_top equal to those of the wake bench.

In every lit transient a kit diode, sky130_fd_pr__diode_pd2nw_05v5 of 400 um2 (20 um square), stands for the photodiode's own forward clamp, with its anode on IN and its cathode on a source of its own at the corner's supply. Its current therefore returns through that source and not through VDD, so the supply figures hold the receiver's current alone. The kit's internal series resistance of the diode (rs_int, 600e-12 ohm) leaves a node that stalls the transient, so it is set to zero, as the kit's own ESD diode sets it. The diode is sized to hold IN within 0.8 V of VDD with the whole 300 uA in it at 27 C, where it needs 0.796 V (one operating point of the diode alone, tt). At -40 C the same junction needs 0.93 V (ss), so IN rises 0.90 V above VDD at ss_cold_low (see pulse). The kickback staircase reaches 80 uA, and the diode carries no more than 0.91 uA there, the charge of its junction.

| figure | definition |
|---|---|
| zt_ohm | magnitude of v(vout) at 1 MHz per ampere into IN |
| static_ua | input current at which the static figures expect the trip, (VOUT - VREF) / zt_ohm at the dark operating point |
| kick_mv | peak-to-peak VOUT from 200 to 400 ns with the clock running, less the same from 500 to 700 ns with the clock held low, in one transient |
| trip_ua | clocked trip point, the input current at which DOUT last rises, with the clock running |
| trip_shift_mv | (static_ua - trip_ua) x zt_ohm, the threshold lost to clocking, positive when a dark input reads light sooner |

The trip point is found as in the offset bench, by a coarse staircase of input current from -60 uA in 2 uA steps (71 steps) and a fine one of 0.1 uA steps from two coarse steps below the bracket to two above it, DOUT read 8 ns after each rising edge. The staircase starts below zero so that a trip pulled under zero is still found. An undecided or missing sample, a trip outside -60 to 80 uA, or a fine staircase that does not hold the trip stops the run with exit status 1 and no trip_ua. tests/kickback.test checks the reading on a behavioural rx_top (tests/cases/kickback_top.spice) that passes CLK straight to CLKI of behavioural amplifiers and comparators in tests/cases (kickback_*.spice), with an offset of +-20 mV, a kick during and after the decision, decisions that flip near the trip and the failure cases.

The case kickback-inn checks that the charge thrown into INN reaches the trip through the network. Its comparator (tests/cases/kickback_inn.spice) draws 2 uA from INN while CLKI is high. The network's 10 ns time constant then leaves VREF 20 mV e/(1 + e) = 5.38 mV low at each rising edge and 6.77 mV low at the decision 1 ns later, so the trip must move up by 6.77 mV over the fake's 9.7 kohm, to 13.069 uA, and half as far at 1 uA. An ideal VREF source would read no shift, and a network of 5 kohm would read half of it.

### Results

`signoff sim signoff/receiver.toml kickback thresh wake --schematic -j 2 --out build/signoff/new` on commit 3d41403 (files under build/signoff/new/spec/kickback), before the clamp diode, gave the following.

| corner | zt_ohm | static_ua | trip_ua | trip_shift_mv | kick_mv |
|---|---|---|---|---|---|
| tt | 15502 | 9.88 | 9.65 | 3.56 | 30.0 |
| ss_hot_low | 10760 | 14.21 | 13.85 | 3.93 | 26.1 |
| ss_hot_low_rlow | 4616 | 33.14 | 32.15 | 4.58 | 25.4 |
| ss_cold_low | 15896 | 9.53 | 9.25 | 4.47 | 20.9 |
| ff_cold_high | 19826 | 7.78 | 7.65 | 2.50 | 34.6 |
| ff_hot_high | 10955 | 14.20 | 14.05 | 1.60 | 43.6 |
| ff_hot_low | 14755 | 10.39 | 10.25 | 2.05 | 32.0 |
| sf_hot_low | 12428 | 12.30 | 12.05 | 3.13 | 28.5 |
| fs_hot_low | 13086 | 11.72 | 11.45 | 3.58 | 29.1 |
| sf_cold_high | 17512 | 8.75 | 8.65 | 1.67 | 31.7 |
| fs_cold_high | 18390 | 8.40 | 8.25 | 2.80 | 32.3 |

The same command on commit 7f8480f, whose deck drove VREF from an ideal source at VQ less 150 mV, wrote build/signoff/old on the same netlists. The network leaves zt_ohm and static_ua unchanged, because an operating point and an ac run draw nothing from VREF. It raises kick_mv by 0.05 to 0.23 mV at every corner (29.9 to 30.0 mV at tt, 43.3 to 43.6 mV at ff_hot_high). The clocked trip moves by one 0.1 uA step of the fine staircase at four corners and not at all at the other seven, so trip_shift_mv falls from 5.00 to 3.93 mV at ss_hot_low, from 5.04 to 4.58 mV at ss_hot_low_rlow, from 3.52 to 2.05 mV at ff_hot_low and from 4.37 to 3.13 mV at sf_hot_low. The step of the staircase is 0.46 to 1.98 mV of threshold, so these moves are at the bench's resolution. The largest shift, 4.58 mV at ss_hot_low_rlow, is what the threshold budget takes (see thresh).

With the clamp diode on IN (`signoff run signoff/receiver.toml` on commit d4f1e29, files under build/signoff/receiver/spec/kickback), zt_ohm, static_ua, trip_ua and kick_mv are unchanged at every corner to the digits of the table, kick_mv to 0.01 mV. The diode's reverse leakage at 125 C lowers static_ua by about 3 nA at ss_hot_low and ss_hot_low_rlow, so trip_shift_mv reads 3.89 and 4.57 mV there, the second the largest.

The static trip is 150 mV over Z_T less the dark VOUT - VQ offset of the amplifier, which sits in static_ua. Clocking moves the trip by 1.6 to 4.6 mV, inside the 20 mV that the threshold budget allows. On the amplifier of commit 5e72879 (stage 3 of 7 finger pairs) the bench with an ideal VREF moved it by 0.6 to 3.0 mV (commit 1be7222); stage 3 now has 3 finger pairs and a higher output resistance.

Without the pre-amplifier (the StrongARM's input pair on VOUT and VREF, clock on CLKI directly, commit c18354e) the bench with an ideal VREF moved the trip by 46 to 148 mV (99 mV at tt, 148 mV at ff_hot_high) with kick_mv of 157 to 376 mV, and at five corners the trip lay below zero current, so a dark input read light. The rising clock pulled the input pair's common source down by about 0.3 V, and the pair's gate charge pulled VOUT, behind the output resistance of stage 3, down at the moment of decision, while VREF was stiff (design review K2). A matched 3 kohm and 60 fF on INN cut the shift at tt only to 43 mV.

One run of the bench took 41.7 CPU s at tt and 45.1 CPU s at ff_cold_high, the slowest corner, against 42.3 and 43.7 CPU s with the ideal VREF (ngspice on signoff's run.sp of each run, with /usr/bin/time, on the two runs above).

## wake

benches/wake.sp takes rx_top out of sleep and reads its first decisions. It carries the loads of the kickback bench (0.15 pF photodiode, 0.15 pF pad, the clamp diode, 50 fF on VOUT), the threshold network of the kickback bench (a behavioural source at VQ less 150 mV behind 10 kohm, 1 pF from VREF to VSS), and 2 pF on VQ, the largest load that the system may hang on it. CLK runs at 50 MHz for the whole transient, so the clock gate inside rx_top must hold the comparator in reset through the sleep. EN rises after 0.3 us of sleep, at 305 ns, in the low phase of the clock and 5 ns before a rising edge.

VQ is not clamped and holds no charge across sleep, so a wake-up may find it anywhere between the rails. Each run therefore sets VQ to its start level through a behavioural 100 ohm conductance that is switched off at 100 ns. From then until EN, VQ floats on its 2 pF and the replica's off devices, as it does in the system. VREF follows VQ through the network during the sleep, so at EN it sits at the start level less 150 mV.

| run | photocurrent | VQ at the start of sleep | DOUT must read |
|---|---|---|---|
| lit_vss | 100 uA | 0 V | 1 |
| lit_vdd | 100 uA | VDD | 1 |
| dark_vss | none | 0 V | 0 |
| dark_vdd | none | VDD | 0 |
| near_lit_vss | 1.25 static_ua | 0 V | 1 |
| near_dark_vdd | 0.75 static_ua | VDD | 0 |

The photocurrent flows from the start of sleep. A near lit run from VDD is not tried, because VREF then settles from above and DOUT reads light as soon as the amplifier wakes (design review T2). The near dark run from VDD is the hard one for the same reason: VREF comes down from VDD less 150 mV, and DOUT must wait for it to fall below VOUT with only 0.25 of the threshold's 150 mV to spare.

### Static trip

Two of the runs sit near the threshold, at 1.25 and 0.75 times the corner's static trip current. The bench finds that current itself, as the kickback bench does, before its transients: an op and a one-point ac at 1 MHz with EN high and no photocurrent give static_ua = (VOUT - VREF) / Z_T, with Z_T the magnitude of v(vout) per ampere into IN. EN and the VQ preset are sources with both a DC value and a pwl wave. ngspice takes the DC value in op and ac (awake, VQ free) and the pwl value at time 0 in a transient (asleep, VQ held at its rail), so one deck serves both. The clamp diode is in the op and the ac as well, reverse biased, as it is in the kickback bench. The op and the ac are those of the kickback bench, and the signoff run below gave the same static_ua in both benches at every corner.

An op that fails or leaves VOUT or VREF outside the rails, an ac that does not run at 1 MHz, and a Z_T that is not positive stop the bench with a line beginning "error: wake bench: no static trip" and exit status 1, before any transient.

### Reading

The six runs are transients of one ngspice run, changed with alter. In each, DOUT is read 8 ns after every rising CLK edge of the 1 us window that follows EN, 50 edges of which the first comes 5 ns after EN. The valid edge of a run is the edge after its last wrong decision, so a decision that is right, flips and comes back counts from its return.

| figure | definition |
|---|---|
| static_ua | static trip current, (VOUT - VREF) / Z_T at 1 MHz, awake and dark |
| lit_vss_ns, lit_vdd_ns, dark_vss_ns, dark_vdd_ns, near_lit_vss_ns, near_dark_vdd_ns | time from the 50% crossing of EN to that of the run's valid CLK edge |
| t_ns | the largest of the six, held by the row t_wake |

A run whose last decision in the window is wrong has no valid edge. Its figure is then the window length, 1000 ns, twice the 500 ns limit, and the bench prints a line that says so, so a receiver that never wakes (footer_open) fails t_wake instead of voiding the run (design review R5). A DOUT sample between 20% and 80% of VDD, a sample that cannot be read because the transient stopped early, and a missing EN edge or fewer than two CLK edges after it stop the run with a line beginning "error: wake bench" and exit status 1, so no t_ns is printed. Each run also prints, as plain lines that signoff does not judge, the time from EN after which VQ stays within 5 mV of its value at the end of the window, the time constant with which VREF follows its source (see Hand checks), the highest IN of the run and the clamp diode's current 1 ns before EN. In sleep the stages are off and n1 is clamped to VDD, so a lit input charges IN above VDD until the diode and Rf1 carry the photocurrent. At 100 uA the diode took 60 uA with IN at 3.857 V, 0.89 V above VDD, at ss_cold_low (`signoff sim signoff/receiver.toml wake --corner ss_cold_low --schematic` on commit 4bc8140), and in the dark runs it carries about 1 pA.

tests/wake.test checks the reading on a behavioural rx_top in tests/cases/wake_pattern.spice. The fake latches at each rising CLK edge a decision that turns right at a chosen time after EN for each of the six runs, which it tells apart by its input current and by the level of VQ at EN, can turn wrong again in a flip window, and can sit at mid-rail in another. Its replica drives VQ towards 1.5 V through 10 kohm while EN is high, its VOUT is 1.5 V less 10 kohm times the input current, so the static trip is 15 uA, and it reads light above a trip current of its own. The cases are:

- a valid edge at each run's own time, at the first edge (5 ns) and at the last edge of the window (985 ns), and a right decision only at the edge after the window (1000 ns).
- a receiver that reads dark throughout (1000 ns in the three lit runs), a flip after the first right edge and one at the last edge.
- the largest time in the first run and in the last, lit later than dark and the reverse, VQ from VDD later than from VSS and the reverse, a near run later than the others and the others later than both near runs.
- the static trip and the near currents at 10 and at 5 kohm.
- the fake's own trip at 1.24 and 1.26 times the static trip (the near lit run right, then counted as the window) and at 0.76 and 0.74 times it (the near dark run right, then counted as the window).
- DOUT levels at 81% and 79% and at 19% and 21% of VDD, a mid-rail DOUT, a transient that stops early, and EN or CLK that never rises.
- an op that fails, VOUT 1 mV outside and inside each rail at the op, an ac that does not run at 1 MHz, and a VOUT that does not move with the input.
- the settling line of VQ, held to 20 ns times ln(1500/5) from VSS and ln(1800/5) from VDD within 0.5 ns, and the VREF time constant of the fake, 10 kohm times 1.001 pF and twice that with 1 pF more on INN.

### Results

`signoff sim signoff/receiver.toml kickback thresh wake --schematic -j 2 --out build/signoff/new` on commit 3d41403 gave the following (files under build/signoff/new/spec/wake). t_wake holds at every corner, with 355 ns to spare at the worst. `signoff run signoff/receiver.toml` on commit d4f1e29, with the clamp diode on IN, gave the same figures in every run at every corner.

| corner | static_ua | lit_vss_ns | lit_vdd_ns | dark_vss_ns | dark_vdd_ns | near_lit_vss_ns | near_dark_vdd_ns | t_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 9.88 | 45 | 5 | 5 | 85 | 85 | 105 | 105 |
| ss_hot_low | 14.21 | 65 | 5 | 5 | 105 | 125 | 145 | 145 |
| ss_hot_low_rlow | 33.14 | 85 | 5 | 5 | 105 | 125 | 145 | 145 |
| ss_cold_low | 9.53 | 45 | 5 | 5 | 85 | 105 | 105 | 105 |
| ff_cold_high | 7.78 | 25 | 5 | 5 | 65 | 65 | 85 | 85 |
| ff_hot_high | 14.20 | 45 | 5 | 5 | 85 | 105 | 105 | 105 |
| ff_hot_low | 10.39 | 45 | 5 | 5 | 85 | 105 | 125 | 125 |
| sf_hot_low | 12.30 | 45 | 5 | 5 | 105 | 125 | 145 | 145 |
| fs_hot_low | 11.72 | 45 | 5 | 5 | 85 | 125 | 125 | 125 |
| sf_cold_high | 8.75 | 25 | 5 | 5 | 65 | 85 | 85 | 85 |
| fs_cold_high | 8.40 | 45 | 5 | 5 | 65 | 85 | 85 | 85 |

The same command on commit 7f8480f, whose deck had the four runs of 100 uA and none, an ideal VREF source, 1 us of sleep and a 2 us window, wrote build/signoff/old on the same netlists.

| corner | lit_vss_ns | dark_vdd_ns | t_ns |
|---|---|---|---|
| tt | 25 | 65 | 65 |
| ss_hot_low | 45 | 85 | 85 |
| ss_hot_low_rlow | 65 | 85 | 85 |
| ss_cold_low | 45 | 65 | 65 |
| ff_cold_high | 25 | 45 | 45 |
| ff_hot_high | 25 | 65 | 65 |
| ff_hot_low | 25 | 85 | 85 |
| sf_hot_low | 45 | 85 | 85 |
| fs_hot_low | 45 | 85 | 85 |
| sf_cold_high | 25 | 45 | 45 |
| fs_cold_high | 25 | 45 | 45 |

lit_vdd_ns and dark_vss_ns were 5 ns there too. t_ns grows by 40 to 60 ns (60 ns at ss_hot_low, ss_hot_low_rlow and sf_hot_low). lit_vss comes one clock period (20 ns) later at six corners and dark_vdd at nine, because VREF lags VQ by about 10 ns on its way from the rail. lit_vss keeps its time at ss_cold_low, ff_cold_high, sf_hot_low, fs_hot_low and sf_cold_high, and dark_vdd at ff_hot_low and fs_hot_low. The near dark run comes 20 to 40 ns after the dark run from VDD, and near_dark_vdd sets t_ns at every corner, at five of them together with near_lit_vss. The deck of commit 3d41403 with the network replaced by the ideal source, run through azuta::study::bench_deck outside signoff, read the old figures of all four runs at tt and at ss_hot_low, so the shorter sleep and window move no run there and the network makes the difference. It read 85 and 85 ns (tt) and 105 and 125 ns (ss_hot_low) in the near runs, 20 ns less than with the network in three of the four.

The dark run from VDD waits for the replica. There VREF starts 150 mV below VDD and reads light until VQ has come down far enough. Its decisions are right before VQ has settled to 5 mV (105 ns against 180 ns at ss_hot_low), because the 150 mV threshold leaves room for the rest of the settling. The near dark run has only 37.5 mV of that room, a quarter of the threshold, so it waits one or two edges longer than the dark run.

One run of the bench took 40.5 CPU s at tt and 42.7 and 39.4 CPU s at ss_hot_low and ss_hot_low_rlow, against 61.5 CPU s at tt and 58.4 CPU s at ss_hot_low for the four runs of the old deck (ngspice on signoff's run.sp of each run of the two runs above, with /usr/bin/time). The six shorter runs cost a third less than the four long ones, so the row and its rerun under footer_open, 22 runs, cost about 7 CPU minutes less than before.

In the faults check of `signoff run signoff/receiver.toml --only faults -j 2` on commit b4969d3 (build/signoff/receiver/faults/footer_open), footer_open left the lit, the lit from VDD and the near lit runs without a valid edge at every corner, so t_ns read 1000 ns at all 11 corners and the t_wake row missed. The open footer leaves the amplifier a Z_T of only 317 ohm to 3.98 kohm, so static_ua read 124 uA (ss_cold_low) to 2940 uA (ff_hot_high), and the near runs drove up to 3.7 mA into IN. Every run still completed, with no void. One such run took 41.5 CPU s at tt.

On commit cd2b002 a provisional top cell that was not committed, whose comparator had no pre-amplifier, read light in both dark runs at ff_hot_high at every edge from 85 ns after EN to the end of the window, so both counted as the window. This was the clocked trip below zero current of design review K2, and the pre-amplifier has removed it.

### Hand checks

The replica is a diode-connected finger pair, so it settles VQ as one pole of C/(gm_n + gm_p). The test wake-vq-hand takes gm, cgg and cdd of the replica at ss_hot_low from azuta::predict::stage_devices, which folds in the degeneration by its header and footer, and predicts the time to settle within 5 mV as that time constant times ln(|V_start - VQ|/5 mV). It runs the dark runs of the bench at ss_hot_low and holds each settling time within a factor of 2 of the prediction.

VREF follows its source through 10 kohm into 1 pF and the comparator's INN, so its time constant is 10 kohm times their sum. The bench reads it from each transient as the integral of the source less VREF from EN to the end of the window, divided by VREF's swing over the same span (R C dV/dt = V_source - V), which holds however VQ moves. The test wake-vref-hand takes the comparator's input capacitance from build/sizing.tcl (comparator cin, average) and holds the time constant of both dark runs at ss_hot_low within 0.8 to 1.25 times 10 kohm times the sum, so a factor of 2 in the resistance or the capacitance fails.

| quantity | VQ from 0 V | VQ from 2.97 V |
|---|---|---|
| gm_n + gm_p, tool | 67.8 uS | 67.8 uS |
| C, 2 pF and the replica's own | 2.04 pF | 2.04 pF |
| time constant | 30.1 ns | 30.1 ns |
| VQ, tool | 1.526 V | 1.526 V |
| VQ settling, hand | 172.2 ns | 170.6 ns |
| VQ settling, bench (VQ ends at 1.525 V) | 167.4 ns | 180.1 ns |
| ratio | 0.97 | 1.06 |
| VREF node, 1 pF and INN (21.27 fF) | 1.0213 pF | 1.0213 pF |
| VREF time constant, hand | 10.21 ns | 10.21 ns |
| VREF time constant, bench | 10.17 ns | 10.04 ns |
| ratio | 0.996 | 0.983 |

These figures come from `tclsh tests/all.tcl wake.test` on commit bae7be3. Over the signoff run above, the VREF time constant read 10.17 to 10.21 ns in the runs from VSS and 9.99 to 10.05 ns in those from VDD at every corner. The runs from VDD read 2% less, because INN then starts near VDD, where the comparator's input capacitance differs from the 21.27 fF measured at the threshold. VQ settled to 5 mV in 70.7 to 167.4 ns from VSS and in 75.5 to 180.2 ns from VDD, the longest at ss_hot_low and ss_hot_low_rlow.

## pd

benches/pd.sp holds rx_top with the sources and loads of the kickback bench: VREF from the threshold network, the 0.15 pF photodiode, the 0.15 pF pad and the clamp diode on IN, and 50 fF on VOUT. Each run starts awake, with EN high and CLK at 50 MHz with 100 ps edges, so the rising edges at 10, 30, 50 and 70 ns take four decisions. At 85 ns, in the low phase of the clock, EN and the photocurrent fall in 100 ps, and the transient ends after 600 ns of sleep, at 685 ns. The system may hold the clock low or keep it running through sleep, so the deck runs four transients, changed with alter.

| run | photocurrent before sleep | CLK in sleep | DOUT must hold | longest step |
|---|---|---|---|---|
| low_lit | 100 uA | held low | high | 1 ns |
| low_dark | none | held low | low | 1 ns |
| running_lit | 100 uA | 50 MHz | high | 50 ps |
| running_dark | none | 50 MHz | low | 50 ps |

The runs start awake because a run that starts asleep never clocks the comparator. Its SR latch would then rest at the symmetric metastable point, where both NAND2 gates draw trip-point current of tens of uA (design review D2). The decisions also leave the latch in the state that the run must show sleep does not lose. With the clock held, nothing moves faster than the leakage, and 1 ns steps read within 0.1% of 10 ps steps at 0.9 instead of 6.4 CPU s. With the clock running the trapezoidal error at its edges adds a current that grows with the step. At ff_hot_high the clock added within 1.5 nA of nothing with 10 ps steps and about 7.5 nA with 50 ps, which the bench keeps. The running runs therefore read high by about a quarter of their 27 nA there, under 1% of the limit, and the bench errs on the side of more current.

| figure | definition |
|---|---|
| ipd_low_lit_ua, ipd_low_dark_ua, ipd_running_lit_ua, ipd_running_dark_ua | average VDD current of the run over the last 100 ns of sleep, 585 to 685 ns, five whole clock periods |
| ipd_ua | the largest of the four, held by the row ipd |

DOUT is printed in a plain line, which signoff does not judge, 1 ns before sleep, at the end of the run and at its extreme in sleep. DOUT within 80% of VDD of the rail that it must hold, before sleep or at any time in sleep, ends the bench with a line beginning "pd:" and exit status 1, so no ipd_ua is printed. A run that stops early and a current of zero or less fail the same way. The current still falls slowly after 600 ns of sleep. At sf_hot_low and ff_hot_high, which set the row, every run read 1 to 5% above its value after 2 us, and at tt and ss_cold_low the current was still falling at 2 us, so the shorter run reads high.

tests/pd.test checks this reading on a fake rx_top (tests/cases/pd_top.spice) whose DOUT and supply current follow set times and which tells the runs apart by the bench's node running. The fake's clamp is 1 Mohm, whose 3.3 uA must stay out of ipd_ua. The cases hold DOUT at 79% and 81% of VDD before and in sleep in each of the four runs, the largest current in each run in turn and the least in one, the largest in a clock-low run and in a clock-running run with the currents in both orders, a run that stops early (the first, and the last after the others have printed), and runs that read zero or a negative current. A pumped current of 10 fF times 3.3 V at 50 MHz while the clock runs must read 1.65 uA within 1 nA, where a 90 ns or 110 ns window would read 1.467 or 1.5 uA.

`signoff sim signoff/receiver.toml pd --schematic` on commit d89a923 gave the following (files under build/signoff/receiver.sim.pd/spec/pd), in nA. DOUT held through sleep in every run at every corner.

| corner | low_lit | low_dark | running_lit | running_dark | ipd_ua |
|---|---|---|---|---|---|
| tt | 4.31 | 4.17 | 10.04 | 9.90 | 0.0100 |
| ss_hot_low | 7.87 | 9.63 | 12.99 | 14.77 | 0.0148 |
| ss_hot_low_rlow | 7.12 | 9.63 | 12.25 | 14.77 | 0.0148 |
| ss_cold_low | 3.39 | 4.73 | 6.36 | 7.72 | 0.0077 |
| ff_cold_high | 3.16 | 3.56 | 9.79 | 10.17 | 0.0102 |
| ff_hot_high | 19.55 | 20.96 | 27.13 | 28.67 | 0.0287 |
| ff_hot_low | 17.30 | 18.20 | 23.05 | 23.99 | 0.0240 |
| sf_hot_low | 33.49 | 33.12 | 39.43 | 39.08 | 0.0394 |
| fs_hot_low | 7.10 | 8.88 | 12.55 | 14.36 | 0.0144 |
| sf_cold_high | 3.08 | 3.60 | 7.79 | 8.30 | 0.0083 |
| fs_cold_high | 3.38 | 3.69 | 10.51 | 10.79 | 0.0108 |

The largest figure, 39.4 nA at sf_hot_low in the running lit run, is about 25 times below the 1 uA limit. A running clock reads 3.0 to 7.6 nA more than a held one at every corner, most of it the integration error above. Sleep after dark decisions reads up to 2.5 nA more than after lit ones at the ss corners and fs_hot_low. On commit 70ca006, with one run of 1 us asleep after lit decisions and the clock held low, the row read 33.0 nA at sf_hot_low and 1.9 to 5.7 nA at the cool corners. At ff_hot_high and sf_hot_low the figure is the leakage of the off devices. At the cool corners it is mostly the current that still charges the floating VSSI rails of the stages, which the stage nfets pull up from the clamped outputs, so the shorter sleep reads more there (4.3 nA at tt against 2.6 nA after 1 us).

### Leakage hand check

The test pd-hand-check in tests/pd.test holds the bench against the leakage of the off devices at ff_hot_high. It runs benches/pd.sp with the project's own model header (azuta::study::header), then two operating points of rx_top asleep, with EN, CLK and IN at zero and DOUT started high by .nodeset, the state in which the bench ends. The first lists the devices of the expanded netlist, and the second prints vgs, vds and id of each. A device blocks its path when its gate-source voltage, taken in the sense that turns it on, is below 50 mV and more than 0.5 V lies across it, and the check sums the drain currents of those devices (azuta::leakage). The bench and the sum must agree within a factor of 2.

The bench figure is that of the run the operating point stands for, ipd_low_lit_ua. `tclsh tests/all.tcl pd.test` on commit d89a923 gave 0.01955 uA from the bench, 0.01698 uA summed over 23 devices and 0.01803 uA drawn at the operating point, a ratio of 1.15. The largest of the four runs, a clock-running one, would have read 1.69 times the sum. `make test` on commit 70ca006, with the old bench of 1 us asleep, gave 0.01908 uA from the bench, a ratio of 1.12. `tclsh tests/all.tcl pd.test` on commit 98173c5, with the sizing of that time (five stage footers), gave 0.01309 uA from the bench, 0.01079 uA summed over 16 devices and 0.01186 uA drawn at the operating point, a ratio of 1.21, split as below. The operating point draws 1.07 nA more than the sum, which is close to the 1.11 nA of drain and source junction leakage that ngspice reports for all devices at that point.

| group, commit 98173c5 | devices | current (nA) |
|---|---|---|
| stage footers | xf1_1, xf1_2, xf2_1, xf3_1, xf3_2 | 4.59 |
| replica header, in series with its footer | xhq_1 | 0.05 |
| enable inverter nfet | xenb | 0.93 |
| clock gate | nfet next to CLKB, inverter pfet | 0.37 |
| comparator latch tails | xa.xmt, xb.xmt | 3.56 |
| pre-amplifier tails | xa.xpt, xb.xpt | 0.01 |
| SR latch | both pfets of the low NAND2 (xa), the QO nfet of the high one (xb) | 1.28 |
| sum | 16 | 10.79 |

The check is held at ff_hot_high because leakage sets the figure there. azuta::leakage::check at tt on the same commit summed 0.034 nA against the bench's 2.5 nA, for the reason given above.

## pulse

benches/pulse.sp holds rx_top with the sources and loads of the kickback bench, that is EN high, VREF from the threshold network, the 0.15 pF photodiode, the 0.15 pF pad and the clamp diode on IN, and 50 fF on VOUT. CLK runs at 50 MHz with 100 ps edges throughout. The photocurrent is a train of pulses 100 ns wide at half height, with 1 ns edges and a period of 200 ns, and the first pulse starts at 408 ns, after two dark periods. Each pulse starts and ends 2 ns before a rising CLK edge, 8 ns into the reset phase, when VOUT has settled from the clock's kick, so both ends of a step are read at the same phase of the clock.

The deck runs twice in one ngspice run. The large-signal run drives 300 uA pulses and ends at 808 ns. The small-signal run drives 10 uA pulses, set by alterparam, and ends with its second pulse at 708 ns.

| figure | definition |
|---|---|
| dark_ma | average VDD current of the large-signal run over the two dark periods, 8 to 408 ns |
| lit_ma | average VDD current over the first two pulse periods, 408 to 808 ns |
| idd_ma | the larger of dark_ma and lit_ma, held by the row idd_active |
| zt_small_ohm | VOUT at the start of the second 10 uA pulse (608 ns) less VOUT at its end (708 ns), over 10 uA |
| zt_large_ohm | the same step of the second 300 uA pulse, over 300 uA |
| gain_drop_db | 20 log of zt_small_ohm over zt_large_ohm, held by the stretch row gain_large |
| in_v | IN at the end of the second 300 uA pulse |
| in_peak_v | highest IN over the two 300 uA pulse periods, 408 to 808 ns |
| in_over_v | in_peak_v less the corner's VDD |
| clamp_peak_ua | largest current of the clamp diode over the same span |
| clamp_avg_ua | average current of the clamp diode over the same span |

Both averages span 400 ns, which is 20 clock cycles, so each holds the whole charge of the clock. Both steps are also printed in a plain line. A run that stops before its end, a supply current of zero or less in either window, and a VOUT that does not fall under either pulse end the run with a line beginning "pulse:" and exit status 1, so no figure is printed. A meas that fails leaves no current or a rising step behind it, so it fails in the same way.

tests/pulse.test checks this reading on a fake rx_top (tests/cases/pulse_top.spice). Its supply current is a set dark current plus a part that follows the input current, and its VOUT falls from 1.5 V through a set transimpedance, with a square-law term that gives part of the swing back at 300 uA. The tests include tests/cases/clamp_diode.spice, a stand-in for the kit diode that conducts 1 kohm past 0.5 V forward. The cases are a linear fake, IN held 0.3 V above VSS with the clamp off, IN on 20 kohm held 0.605 V above VDD by 104.8 uA in the clamp with its supply current unchanged (pulse-clamp-hand and pulse-clamp-supply, against the hand figures in the test), a lit average above and below the dark one, current steps 1 ns inside the ends of both windows, a square law that drops the gain by 9.348 dB, a transimpedance that changes after the first pulse, steps of -1 mV and +1 mV at each level, currents of +1 nA and -1 nA, and transients that stop in the dark, 1 ns before the end of the large-signal run and 1 ns before the end of the small-signal pulse. Eight cases that failed on their first run are kept as listed misses, each beside its corrected case. Five expected the exponent of an ngspice vector in lower case, one of them also a lit current of exactly -1 nA. Two held the transimpedance to finer than the six figures that ngspice prints, and one took a node that the headers of its case reach for one that no device reaches.

### Results

`signoff run signoff/receiver.toml` on commit d4f1e29 gave the following (files under build/signoff/receiver/spec/pulse).

| corner | dark_ma | lit_ma | idd_ma | zt_small_ohm | zt_large_ohm | gain_drop_db | in_peak_v | in_over_v | clamp_peak_ua | clamp_avg_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2513 | 0.2263 | 0.2513 | 15747 | 3775 | 12.41 | 4.046 | 0.746 | 85.8 | 31.8 |
| ss_hot_low | 0.1519 | 0.1391 | 0.1519 | 10956 | 2471 | 12.93 | 3.461 | 0.491 | 153.5 | 66.0 |
| ss_hot_low_rlow | 0.1519 | 0.1370 | 0.1519 | 4678 | 1405 | 10.45 | 3.446 | 0.476 | 114.0 | 47.1 |
| ss_cold_low | 0.1382 | 0.1522 | 0.1522 | 16323 | 3394 | 13.64 | 3.869 | 0.899 | 96.5 | 42.5 |
| ff_cold_high | 0.4414 | 0.3748 | 0.4414 | 19973 | 4696 | 12.57 | 4.429 | 0.799 | 71.0 | 0.7 |
| ff_hot_high | 0.3519 | 0.2999 | 0.3519 | 11039 | 3490 | 10.00 | 4.082 | 0.452 | 81.9 | 27.0 |
| ff_hot_low | 0.1915 | 0.1690 | 0.1915 | 14981 | 3012 | 13.93 | 3.462 | 0.492 | 154.6 | 67.1 |
| sf_hot_low | 0.1677 | 0.1499 | 0.1677 | 12637 | 2612 | 13.70 | 3.461 | 0.491 | 153.4 | 65.7 |
| fs_hot_low | 0.1737 | 0.1568 | 0.1737 | 13334 | 2890 | 13.28 | 3.462 | 0.492 | 154.6 | 67.4 |
| sf_cold_high | 0.3849 | 0.3367 | 0.3849 | 17695 | 4333 | 12.22 | 4.399 | 0.769 | 80.2 | 0.2 |
| fs_cold_high | 0.4003 | 0.3500 | 0.4003 | 18622 | 4771 | 11.83 | 4.413 | 0.783 | 70.4 | 0.4 |

idd_active is met at every corner, with 0.441 mA at ff_cold_high against 2 mA. The lit average lies below the dark one at ten corners, as the design review found (Checked and found to close). At ss_cold_low it lies 10% above it, and there the row reads the lit figure, 0.1522 mA. The clamp's current returns through its own source, so the lit figure keeps the receiver's current alone. With the cathode on VDD a 1 um2 diode took it down to 0.1264 mA (design review T5).

gain_large misses at all 11 corners, by 10.00 dB (ff_hot_high) to 13.93 dB (ff_hot_low), as design review R10 expects. At tt the 300 uA pulse would need a swing of 4.72 V at the small-signal transimpedance, and VOUT falls by only 1.13 V. It is a stretch row, which gates nothing in signoff, so it has no row in signoff/pending.

IN now stands 0.45 V (ff_hot_high) to 0.90 V (ss_cold_low) above VDD under 300 uA, and 4.43 V at its highest (ff_cold_high), below the 5 V gate rating of sky130_fd_pr__nfet_g5v0d10v5. Stage 1 is driven to its low rail there, so the current that Rf1 cannot carry goes into the diode, up to 155 uA at the hot corners. At the cold corners of high supply the diode conducts only briefly at the start of each pulse (0.2 to 0.7 uA on average), because Rf1 carries nearly all of the current. The 0.8 V of the sizing holds at 27 C and above. At ss_cold_low the kit junction needs 0.90 V at 96.5 uA, and holding 0.8 V there would take about 40 times the area. The same run on commit 5de6ef4, with an ideal source and no clamp, put IN 0.78 V (sf_cold_high) to 3.38 V (ff_hot_low) above VDD, 6.35 V at its highest. With the clamp zt_large_ohm rises by up to 6% at the hot corners (2327 to 2471 ohm at ss_hot_low), since IN no longer charges to several volts above VDD during each pulse, and gain_drop_db falls by up to 0.53 dB (ss_hot_low).

### Hand check

The test pulse-hand-check in tests/pulse.test holds dark_ma at tt against a figure from one operating point within 10%. It runs benches/pulse.sp with the project's own model header (azuta::study::header), then two operating points of the bench's own circuit, where its sources sit at their time-zero values, that is EN high, CLK low and no photocurrent. The first lists the devices of the expanded netlist, and the second prints their currents and capacitances (azuta::active).

The hand figure is the static current of the stage and replica headers and the pre-amplifier tails, plus f times the charge C ΔV that the clock draws from VDD in each cycle. C of a node is the sum of the terminal capacitances of the devices on it at the operating point, with the gate as cgg + cgso + cgdo + cgbo and the drain as cdd + cgdo + capbd, as in the device tables, and the source as css + cgso + capbs. CLKB, CLKI and both drains of the input pair fall by VDD in every cycle, one latch output of the two falls at each decision, and the tail falls from the level at which it rests in reset. The clock frequency is read from the bench's CLK source. The parts of the check are tested on readings written in the test file, with the terminals of a listing, the currents of each group, node capacitances whose terms are unequal powers of two, the charge of a node that falls in half the cycles and of one that falls from its own level, ratios of 9.9% and 10.1% either way, and missing or garbled readings.

| part, tt | C (fF) | ΔV (V) | current (mA) |
|---|---|---|---|
| stage 1 headers | | | 0.0896 |
| stage 2 headers | | | 0.0235 |
| stage 3 headers | | | 0.0680 |
| replica header | | | 0.0220 |
| pre-amplifier tails | | | 0.0277 |
| static sum | | | 0.2308 |
| CLKB | 17.42 | 3.3 | |
| CLKI | 26.69 | 3.3 | |
| latch outputs XA and XB, one a cycle | 11.30 each | 3.3 | |
| input-pair drains | 7.40 and 7.42 | 3.3 | |
| tail | 18.96 | 1.369 | |
| clock charge at 50 MHz | | | 0.0129 |
| hand figure | | | 0.2436 |
| bench, dark_ma | | | 0.2513 |

The ratio of the bench to the hand figure is 1.032. These figures come from `tclsh tests/all.tcl pulse.test` on commit 5de6ef4. azuta::active::check on the same commit gave 0.4413 mA against 0.4267 mA at ff_cold_high (1.034) and 0.1519 mA against 0.1449 mA at ss_hot_low (1.048).

The bench draws 20.6 uA more than the static sum at tt, and the charged capacitance explains 12.9 uA of it. The hand figure leaves out the crowbar current of the clock gate and of the latch while they switch, and the change of the device capacitances over the swing, which one operating point does not see. The operating point at ff_cold_high leaves the SR latch at its metastable point, with DOUT at 1.55 V, where both NAND2 gates draw current. The hand figure sums the groups above and not the supply current of the operating point, so the latch does not enter it.

## supply

benches/supply.sp holds rx_top awake and dark, with the sources and loads of the ac bench. VREF comes from the threshold network, IN carries the 0.15 pF photodiode and the 0.15 pF pad, and VOUT carries 50 fF. CLK is held at 0 V, so the comparator stays in reset and loads VOUT as in the ac bench. VQ carries 2 pF, the largest load that the system may hang on it. That load makes VQ lag VOUT the most, so it leaves the least rejection in VOUT minus VQ.

VDD is one source with an ac amplitude of 1 V for the ac analysis and a transient step of 100 mV that rises from 10 to 11 ns. EN comes from its own source at the corner's supply and does not follow VDD. EN is a logic input driven from outside the block, and the figures are meant to show the block's own supply pin. With EN tied to VDD the figures moved by about 0.1 dB and at most 2.3 mV (table below).

| figure | definition |
|---|---|
| psrr_db | rejection of VDD at VOUT, -20 log abs(VOUT / VDD) at 1 MHz, positive where VOUT moves less than VDD |
| psrr_diff_db | rejection of VDD at VOUT minus VQ, -20 log abs((VOUT - VQ) / VDD) at 1 MHz |
| step_mv | the larger of the rise and the fall of VOUT from its value at 10 ns, up to 310 ns |
| step_diff_mv | the larger of the rise and the fall of VOUT - VQ from its value at 10 ns, up to 310 ns |

The rows psrr and supply_step print psrr_db and step_mv as stretch rows with no limit. psrr_diff_db and step_diff_mv are printed beside them because the threshold is taken from VQ, so VOUT minus VQ is what reaches the decision.

The transient runs to 310 ns with a step of at most 50 ps, and the rise and the fall of VOUT and of VOUT minus VQ are printed in plain lines. A response that still moves by more than 1 mV over the last 100 ns may peak after the window, so it stops the run with exit status 1 and no figure. An ac analysis that gives no result, a VDD without its ac source, a VOUT or a VOUT minus VQ that does not follow VDD at all, and a transient that stops before 310 ns fail in the same way. Each of these prints a line beginning "supply:".

tests/supply.test checks the reading on a fake rx_top (tests/cases/supply_top.spice, and supply_top_vq.spice with VQ behind a resistance) whose VOUT and VQ follow VDD by set gains and carry rectangular pulses and a final creep at set times. The cases are the gains against their hand values, a VOUT rise larger and smaller than a VOUT fall with either one first, a VQ pulse larger and smaller than the VOUT pulse, a creep of 0.9 mV and of 1.1 mV in VOUT and in VQ, a response of 1e-6 and one of zero, a VQ that follows VDD as VOUT does, a VDD without its ac source, outputs that are no number from the start, and a transient that stops at 309 ns. Gains of 0.5 and 2 must read +6.02 and -6.02 dB in both figures of both decks, an inverted VOUT minus VQ +6.02 dB, and VQ behind 10 kohm must keep its level, since the network draws nothing from it.

### Results

`signoff run signoff/receiver.toml` on commit d4f1e29 gave the following (files under build/signoff/receiver/spec/supply). One run at tt took 3.4 s on commit c20c917.

| corner | psrr_db | psrr_diff_db | step_mv | step_diff_mv |
|---|---|---|---|---|
| tt | 4.77 | 22.08 | 181.6 | 173.4 |
| ss_hot_low | 4.48 | 18.72 | 126.5 | 119.1 |
| ss_hot_low_rlow | 4.50 | 19.16 | 92.0 | 85.4 |
| ss_cold_low | 4.93 | 21.30 | 179.8 | 171.7 |
| ff_cold_high | 4.81 | 24.67 | 254.2 | 245.1 |
| ff_hot_high | 4.54 | 22.00 | 143.6 | 135.8 |
| ff_hot_low | 4.54 | 19.60 | 152.9 | 145.0 |
| sf_hot_low | 4.60 | 19.19 | 135.6 | 128.0 |
| fs_hot_low | 4.43 | 19.16 | 144.5 | 136.8 |
| sf_cold_high | 4.96 | 24.57 | 229.5 | 220.8 |
| fs_cold_high | 4.76 | 24.41 | 248.5 | 239.6 |

Before commit 10f5a8d the bench printed both figures as gains, 20 log abs(VOUT / VDD), which read -4.43 to -4.96 dB, so a bound written as rejection would have passed a design that amplified the supply (design review B5). The figures above are the same magnitudes with the sign of a rejection, and the threshold network leaves them within 0.0001 dB and step_mv within 0.03 mV of `signoff sim signoff/receiver.toml ac supply --schematic` on commit 52f2a50, whose decks drove VREF from an ideal source.

At 1 MHz VOUT follows 0.57 to 0.60 of the supply, since the self-biased stages sit near half of it. VQ follows it almost alike, so VOUT minus VQ rejects the supply by 18.7 to 24.7 dB. The peak is a rise at every corner. The step lifts VOUT by up to 2.5 times its own height at the cold corners of high supply, and VOUT minus VQ by nearly as much, because VQ behind its 2 pF follows only with the replica's time constant.

`signoff sim signoff/receiver.toml supply --schematic -j 2` on copies of commit c20c917 with one line of the bench changed gave the ranges below over the 11 corners, given here as rejection.

| change | psrr_db | psrr_diff_db | step_mv | step_diff_mv |
|---|---|---|---|---|
| none | 4.43 to 4.96 | 18.72 to 24.67 | 92.0 to 254.2 | 85.4 to 245.1 |
| step falling to {vdd - 0.1} | 4.43 to 4.96 | 18.72 to 24.67 | 83.3 to 221.2 | 77.0 to 212.4 |
| no load on VQ | 4.43 to 4.96 | 35.60 to 48.65 | 91.6 to 253.4 | 38.5 to 196.6 |
| EN tied to VDD | 4.53 to 5.03 | 18.81 to 24.79 | 91.2 to 252.0 | 84.6 to 243.0 |

The design review (Checked and found to close) expected VOUT minus VQ to reject the supply by about 30 dB. With VQ unloaded it rejects by 35.6 to 48.6 dB, and the 2 pF that the system may add takes it down to 18.7 dB at ss_hot_low.

A falling step takes VOUT minus VQ down, towards VREF. Before the step VOUT sits 1.5 to 5.5 mV above VQ, so a fall of a little over 150 mV takes VOUT below VREF, where DOUT reads light. With the step falling, VOUT minus VQ reached -208 mV at ff_cold_high, -201 mV at fs_cold_high and -185 mV at sf_cold_high, so a dark input sampled in that moment reads light at those corners. At tt it reached -144 mV.

### Hand check

The test supply-sine-hand runs the bench and benches/supply_sine.sp at tt with the project's own model header. The sine deck drives VDD with a 10 mV, 1 MHz sine about the corner's supply in a 3 us transient with a step of at most 1 ns. It lets the first period settle and projects VDD, VOUT and VOUT minus VQ onto the sine and the cosine at 1 MHz over the next two whole periods. That gives the amplitude of each at 1 MHz, and the offsets drop out. The ac and the sine reading must agree within 1 dB.

| quantity | VOUT | VOUT minus VQ |
|---|---|---|
| amplitude at 1 MHz, VDD at 10 mV | 5.773 mV | 0.787 mV |
| sine run, rejection | 4.772 dB | 22.082 dB |
| bench, rejection | 4.772 dB | 22.082 dB |

These figures come from `tclsh tests/all.tcl supply.test` on commit 9f741c1, where both decks printed gains (-4.772 and -22.082 dB), and the same test on commit 1945a12 gave them as rejection. The comparison fails when the two readings differ only in sign, and the sine deck fails on an amplitude under 1 uV, which also catches a reading that is no number.

## thresh

benches/thresh.sp holds rx_top at its operating point in the dark, with EN high, CLK held low, the threshold network of the kickback bench (a behavioural source at VQ less 150 mV behind 10 kohm, 1 pF from VREF to VSS), and the photodiode, pad and load capacitors of the ac bench, which an operating point does not see. The run is one op.

| figure | definition |
|---|---|
| err_mv | v(vout) - v(vq) at the operating point |

The rows thresh_sys (every corner) and thresh_3sigma (40 mismatch samples at tt, three sigma about the mean) hold err_mv. VOUT, VQ and VDD are printed as a plain line, which signoff does not judge. An op that fails leaves no node voltages, and the bench then stops with "thresh: VOUT or VQ is missing or not between the rails" and exit status 1, so no err_mv is printed. It stops the same way when VOUT or VQ is not strictly between 0 V and VDD. tests/thresh.test checks this reading on a fake rx_top (tests/cases/thresh_top.spice) that holds VOUT and VQ at set levels: VOUT 50 mV above and below VQ, VOUT and VQ each 1 mV outside and 1 mV inside each rail, VQ behind 10 kohm in the fake (the network must draw nothing from VQ, so err_mv stays 50 mV), and an op that fails.

### Results

`signoff sim signoff/receiver.toml kickback thresh wake --schematic -j 2 --out build/signoff/new` on commit 3d41403 gave the following (files under build/signoff/new/spec/thresh). The same command on commit 7f8480f, whose deck drove VREF from an ideal source, gave the same err_mv to the six digits printed at all 11 corners and in all 40 samples, because the network carries no current at the operating point.

| corner | err_mv |
|---|---|
| tt | 3.16 |
| ss_hot_low | 2.96 |
| ss_hot_low_rlow | 3.00 |
| ss_cold_low | 1.51 |
| ff_cold_high | 4.17 |
| ff_hot_high | 5.52 |
| ff_hot_low | 3.29 |
| sf_hot_low | 2.88 |
| fs_hot_low | 3.41 |
| sf_cold_high | 3.15 |
| fs_cold_high | 4.51 |

VOUT sits above VQ at every corner, by 1.5 to 5.5 mV. The 40 samples at tt in the same run lay from -11.95 to 12.56 mV, with a mean of 2.88 mV and a sigma of 5.28 mV. The mean less and plus three sigma are -12.95 and 18.72 mV, and thresh_3sigma reads the latter. The design review expected about 18 mV of sigma for a one-finger replica at L = 0.5 um, and the sizing gives every stage and the replica L = 2 um. One run at tt took 1.3 to 1.6 s (`signoff sim signoff/receiver.toml thresh --schematic --corner tt --samples 0 -j 1`, three runs on commit 53ff51c). Of that, ngspice took 0.6 CPU s at tt and at ss_hot_low, with the network and without it (signoff's run.sp of each run of the two runs above, with /usr/bin/time).

### Hand check

The test thresh-hand-check in tests/thresh.test holds the bench at tt within 10 mV of a figure built from the device tables. azuta::threshold::dark_error takes the trip point of the replica and of each stage from azuta::predict::stage_devices. The trip point is the voltage at which the nfet and pfet currents of a finger pair are equal with its input on its output, with the source of each device raised or lowered by the drop across the stage's own header and footer at the stage current and the body effect of that drop. The replica is one finger pair at its own length behind one header and one footer, and stage 3 is its three finger pairs behind five headers and four footers. Each stage is then linearised about its trip point (gm and gds degenerated by its switches, and its feedback resistor from the segment table), and the three stages are solved together at DC with no current into IN. The figure thus includes the trip difference of stage 3 and the replica, and what the trip differences of stages 1 and 2 drive through Rf2 and Rf3. It leaves out the gate leakage of the comparator on VOUT and the leakage of the off clamps.

| quantity at tt | value |
|---|---|
| replica trip point (VQ) | 1.64907 V |
| stage 1, 2 and 3 trip points | 1.64923, 1.64962 and 1.65212 V |
| nodes 1 and 2 and VOUT, solved | 1.64930, 1.65213 and 1.65210 V |
| stage 3 less replica | 3.05 mV |
| VOUT less VQ, solved | 3.03 mV |
| VOUT less VQ, bench | 3.16 mV (VOUT 1.65099 V, VQ 1.64784 V) |

These figures come from `tclsh tests/all.tcl thresh.test` on commit f0d8a66, which also prints the switch drops and the terms of each stage. Most of the systematic error is the share of switch per finger pair. The replica's one finger pair draws 22.3 uA through one header and one footer, which drop 24.8 and 30.3 mV, while stage 3 draws 68.7 uA through five headers and four footers, which drop 15.3 and 23.3 mV. A footer drop raises the trip point and a header drop lowers it. In stage 3 the footer drop exceeds the header drop by 8.0 mV, against 5.5 mV in the replica, so stage 3 trips 3.05 mV higher.

The plan has the imbalance current of stage 2 flow through Rf3. With stage 1 tripping 0.39 mV below stage 2 and gm2 Rf3 of 1.72 (117.1 uS and 14.7 kohm), that would move VOUT by about 0.7 mV. In the solved network most of the current returns through Rf2 instead. Node 2 sits at the trip point of stage 3, 2.83 mV above node 1, so Rf2 (88.1 kohm) carries 32 nA back to node 1, against 37 nA that stage 2 puts out with its input 0.32 mV below its trip point. Stages 1 and 2 therefore move VOUT by only -0.03 mV at tt.

### Threshold budget

`bin/azuta budget` holds the threshold budget of design review A5 on what signoff has written into build/signoff/receiver (`-signoff DIR` names another folder). It reads both values of thresh_3sigma from spec/values.csv, the mean less and plus three sigma, and trip_shift_mv from the kickback run log of every corner of the specification (spec/kickback/CORNER/run.log). The sum of the larger thresh value by size, the comparator's offset limit and the largest trip shift by size must not exceed the threshold margin. A spread or shift of either sign counts by its size, because it takes the margin from one side of the threshold or the other. The margin is the 150 mV by which VREF sits below VQ, which the specification splits into the thresh_sys and offset limits, and the comparator's part is the offset limit. No limit is changed, and no row that signoff judges is judged again. .ci/run runs the check after `signoff run`, and a sum over the margin, a missing file, or a figure that is missing, printed twice or not a number fails CI.

| part | read from | run on commit d4f1e29 |
|---|---|---|
| thresh 3 sigma | spec/values.csv, row thresh_3sigma | 18.72 mV |
| comparator offset | the offset limit | 20 mV |
| clocked trip shift | spec/kickback/*/run.log, trip_shift_mv | 4.57 mV at ss_hot_low_rlow |
| sum | | 43.29 mV |
| margin | thresh_sys and offset limits | 150 mV |

The figures come from `tclsh bin/azuta budget` after `signoff run signoff/receiver.toml` on commit d4f1e29, with the clamp diode on IN. The signoff sim run of commit 3d41403, before the diode, read 4.58 mV and 43.30 mV. On the run of commit 7f8480f, with an ideal VREF source (build/signoff/old), the same check read a shift of 5.04 mV at the same corner and a sum of 43.76 mV. The noise of the pre-amplifier (0.63 mV rms input-referred in the reviewer's deck of design review A5) is not in the sum, because no bench measures it yet. tests/budget.test checks the sum just past the margin (125.01 mV of thresh) and just inside it, the lower side of the spread, the largest shift with either corner first and with a negative shift, and a values.csv without thresh_3sigma, a garbled value, a file without signoff's header, a kickback log without trip_shift_mv, with a garbled one and with two, and a corner without its log. The case tests/cases/budget_run holds a values.csv and eleven kickback run logs in the folders that signoff writes, with the thresh figures above and the kickback figures of the signoff run on commit 70ca006.

## noise

benches/noise.tcl is a command bench on rx_top. At each corner it writes its own decks into signoff's run folder, each with signoff's model header and netlist and the circuit of the ac bench. EN is high and CLK held low, the input is dark with the 0.15 pF photodiode and 0.15 pF pad on IN, VOUT carries 50 fF, and VREF comes from the threshold network. The network's 10 kohm is a resistor of the bench itself, outside every subcircuit, and is listed and sized with the others. Gmin and source stepping are switched off in these decks, because gmin stepping settled the SR latch at its metastable point (both latch outputs at 1.55 V at ff_cold_high). ngspice then finds the operating point by a transient from power-up, which leaves the latch in a stable state. A nodeset asks for DOUT low, as a dark input leaves it, and the latch settles there at nine corners and with DOUT high at fs_hot_low and sf_cold_high. Either state leaves four devices of the latch fully on. azuta::noise::run runs the decks and sizes the noise sources.

| deck | contents |
|---|---|
| listing.sp | the flattened mosfets and resistors with their nodes, and the -3 dB frequency found as the ac bench finds it |
| analysis.sp | VGS, VDS, VTH and gds of every mosfet and the resistance of every resistor at the operating point, .noise with the contribution of every element at 50 points a decade from 1 MHz to past 1.25 times the -3 dB frequency, and one ac run of the same grid for each node that a transfer needs, with a unit current injected there |
| transient.sp | at tt only, the circuit with one trnoise current source per contributor, 4096 steps of 0.25 ns after 50 ns of settling, and an fft of VOUT |

At tt every node of every element gets an ac run (190 runs), and at the other corners only the drain and source nodes of the mosfets. ac spreads its points evenly in log up to its stop frequency, while .noise steps by a factor of 10^(1/50) and stops short of it, so the stop frequency is put on a point of the .noise grid and the two grids are compared point by point. The band is integrated by the trapezoid rule in frequency, with the last interval cut at the -3 dB frequency by linear interpolation.

| figure | definition |
|---|---|
| irn_na | input-referred rms noise current, the output density over the squared transimpedance integrated from 1 MHz to the -3 dB frequency, square root |
| onoise_uv | rms output noise over the same band, the .noise reference |
| band_mhz | the -3 dB frequency, the top of the band |
| tran_uv | rms of VOUT over the same band in the trnoise transient, tt only |
| tran_ratio | tran_uv over onoise_uv, tt only |

The row noise_tran holds tran_ratio at tt, and the stretch row irn prints irn_na at every corner. signoff accepts tran_ratio missing at the corners outside the row's, and `signoff sim` of all 11 corners judges it at tt alone. The bench prints, as plain lines that signoff does not judge, the band, each replaced device, the resistor check, the number of sources and the share of the band power that the switches and the kit's flicker terms carry. Any failed step stops the run with a line beginning "noise bench:" and exit status 1, so no figure is printed.

### Fully-on switches

The kit gives a fully-on nfet_g5v0d10v5 negative channel thermal noise, which .noise turns into NaN when it prints noise in its usual root form (design review R3). The bench therefore chooses fully-on devices from the operating point alone. A mosfet is fully on when its VDS is under 0.1 V in size and its VGS exceeds its VTH by more than 1 V, with VGS taken from the other end when VDS is negative. Each such device, nfet or pfet, is modelled as 4kT g_on between its drain and source in place of all of its kit noise, with g_on the gds of its operating point. The .noise reference carries 4kT g_on through the transfer from a unit current between those nodes to VOUT, and the transient carries it as a trnoise current source. Every other contribution is read from .noise, and a negative or NaN one stops the run.

The rule picks 39 devices at every corner, the same ones but for the latch, whose state differs at two corners.

| group | devices | VDS at tt |
|---|---|---|
| footers | 12 stage footers and the replica's | 10.7 to 30.3 mV |
| headers | 13 stage headers and the replica's | 8.8 to 24.7 mV |
| enable inverter | the pull-down nfet | under 0.2 mV |
| clock gate | the NAND2 nfet on EN, the NAND2 pfet on CLK, the inverter's nfet | under 0.2 mV |
| comparator | the four reset pfets | under 0.2 mV |
| SR latch | both nfets of the NAND2 whose output is low, the nfet on X of the other NAND2, and its pfet on the low output | under 0.2 mV |

The largest VDS of a chosen device over the 11 corners is 52.9 mV, the replica's footer at ff_hot_high. The nearest device that the rule leaves out is the pre-amplifier's bias nfet, with 2.1 to 3.0 V of gate drive and 0.26 to 0.76 V across it, whose kit noise is positive (readings.txt of each corner of the run below). At tt the kit gives a stage 1 footer finger -2.15e-9 V^2 of output noise in the band against 1.44e-9 V^2 for 4kT g_on, and a stage 1 header finger 1.06e-9 V^2 against 1.34e-9 V^2. The kit's fully-on pfets are thus positive, at 0.78 to 0.83 of 4kT g_on at tt, and the rule replaces them as well. The replaced devices carry 3.5 to 5.5% of the output band power. With the kit's own noise for them the band power would read 0.689 of the reference at sf_cold_high and 0.935 at tt, while at ss_hot_low their kit noise is positive and it would read 0.981.

### Resistors

Design review N1 found that the kit's res_high_po read no thermal noise in .noise. With ngspice 45 and the installed kit it does. The test noise-segment-kit reads the .noise density of one res_seg within 1% of 4kT R of its two elements, and at tt each of the 162 rhead and rbody elements of rx_top gives a density of 1.0000 to 1.0015 times 4kT/R from its .noise contribution and its transfer. The bench therefore takes the resistor noise from the kit and adds no 4kT/R source of its own, which would count it twice. A resistor element that reads no noise stops the run at every corner, and at tt so does one whose density is more than 1% from 4kT/R, so a later kit that drops the noise or adds a second source is noticed.

### Transient sources

Each contributor with more than 1e-6 of the band power gets one white current source between its two nodes. Its density S is its band power at VOUT over the band integral of its |H|^2, the squared transfer from a unit current between its nodes to VOUT. The transient's expected band power thus equals the reference, whatever the shape of each density inside the band. At tt 213 sources are sized, and the 31 contributors left out carry 2.2e-7 of the band power.

trnoise(NA NT 0 0) draws a Gaussian sample of rms NA every NT and interpolates linearly between samples. Its one-sided density is 2 NA^2 NT well below 1/NT, falling as sinc(f NT)^4. A density S therefore needs NA = sqrt(S / (2 NT)), which is sqrt(S fs / 2) with fs = 1/NT. The test noise-segment-trnoise holds this rule on one res_seg, whose two sources sized by it must give a transient band power within 0.8 to 1.25 of .noise. With NT = 0.25 ns, that factor takes 1.5% off the density at 190 MHz and about 0.5% off the band power.

The stage nfets have a 1/f corner near 2.9 MHz and the pfets near 0.5 MHz, from the ratio of the kit's flicker and channel terms at 1 MHz in noise.raw of the tt run. Flicker noise is 41% of the output density at 1 MHz, but the kit's flicker terms carry only 2.0 to 2.4% of the band power. It is kept in each contributor's band power and carried by its white source, so the transient holds its power and not its 1/f shape.

### Statistics of the transient

trnoise does not repeat in ngspice 45. Two runs of one deck with `.option seed=5`, and two with `set rndseed=5`, gave different results. The length of the transient is therefore chosen for its spread. 4096 steps of 0.25 ns are 1.024 us, so the band of 1 to 190.5 MHz at tt holds 194 fft bins, each an independent complex sample. The band power then spreads by 1/sqrt(194), 7.2%, and its rms by 3.6%, which puts the row's lower edge of 0.8 at 5.6 sigma and its upper edge of 1.25 at 6.9 sigma. Seven runs at tt on commit ef59f93 (`signoff sim signoff/receiver.toml noise --schematic --corner tt`, six, and the run of all corners) and two on commit a244de5 gave 0.933 to 1.036, with a mean of 1.003 and a sigma of 0.038.

### Results

`signoff sim signoff/receiver.toml noise --schematic -j 2` on commit a244de5 gave the following (files under build/signoff/receiver.sim.noise/spec/noise). One run at tt took 30.3 s (`--corner tt -j 1`), 1.0 s of it the listing, 17.0 s the operating point, .noise and the 190 ac runs, and 9.6 s the transient. The other corners run no transient and inject only at the mosfets' nodes, and took about 4 s each.

| corner | irn_na | onoise_uv | band_mhz | tran_uv | tran_ratio |
|---|---|---|---|---|---|
| tt | 44.41 | 625.6 | 190.5 | 603.9 | 0.9654 |
| ss_hot_low | 45.80 | 436.4 | 123.9 | | |
| ss_hot_low_rlow | 74.47 | 299.5 | 122.9 | | |
| ss_cold_low | 36.63 | 531.0 | 171.9 | | |
| ff_cold_high | 45.90 | 829.4 | 263.9 | | |
| ff_hot_high | 53.36 | 515.2 | 173.3 | | |
| ff_hot_low | 41.20 | 540.7 | 135.9 | | |
| sf_hot_low | 43.68 | 482.8 | 129.5 | | |
| fs_hot_low | 43.43 | 505.7 | 133.7 | | |
| sf_cold_high | 48.65 | 791.8 | 264.8 | | |
| fs_cold_high | 49.13 | 841.5 | 273.2 | | |

irn is largest at ss_hot_low_rlow, where the transimpedance is least (4616 ohm in the ac bench). The band tops are found as the ac bench finds its bandwidth, and both give 122.9 MHz at ss_hot_low_rlow. The output noise follows the transimpedance and the band, from 299.5 uV at ss_hot_low_rlow to 841.5 uV at fs_cold_high.

### Tests

tests/noise.test checks the sizer on inputs in tests/cases (noise_switch.txt, a .noise output of one nfet switch and one resistor body, with a garbled and a truncated copy) and on one-device decks of the kit at tt.

| test | case |
|---|---|
| noise-negative, noise-nan and their -replaced cases | a negative and a NaN contribution of a device that is not a switch fail, and the same device told to replace passes |
| noise-band-inside, noise-band-past | a narrow line ending 0.1% inside the -3 dB frequency counts in full, one starting 0.1% past it adds nothing |
| noise-fft-inside, noise-fft-past | fft bins at the band edges and just outside them |
| noise-rule-* | VDS 0.1 mV on either side of 0.1 V, gate drive 1 mV on either side of 1 V, and a negative VDS |
| noise-raw-garbled, noise-raw-truncated | a garbled number and a .noise output that stops short fail |
| noise-segment-kit | one res_seg reads 4kT R in .noise within 1% (design review N1) |
| noise-segment-sizer | the sizer's density of each element of one res_seg within 1% of 4kT/R of its resistance |
| noise-segment-trnoise | the trnoise rule on one res_seg, transient over .noise within 0.8 to 1.25 |
| noise-switch-kit, noise-switch-sizer | one fully-on footer finger still reads negative channel noise from the kit, is chosen by the rule, and its source is 4kT g_on of its operating point within 1e-6 |
| noise-pfet-header, noise-pfet-reset | a fully-on header finger and reset pfet read positive noise from the kit, 0.7 to 0.9 of 4kT g_on |
| noise-resistor-* | a resistor at 1.0099 of 4kT/R passes, at 1.0101 and 0.9899 fails, and one that reads no noise fails |

Missing and garbled transfers, op readings and band edges fail too. `tclsh tests/all.tcl noise.test` on commit a244de5 passed all 56 cases in 3.6 s.

## Results on the schematic

From `signoff run signoff/receiver.toml` on commit d4f1e29 (items ROW/schematic of report.json), and for ipd from `signoff sim signoff/receiver.toml pd --schematic` on commit d89a923. zt_mid, bw, idd_active, ipd, t_wake and the stretch rows of those benches are measured on rx_top, offset on the comparator and the pred rows on tia.

| row | least or worst value | corner |
|---|---|---|
| zt_mid | 4616 ohm | ss_hot_low_rlow |
| bw | 122.9 MHz | ss_hot_low_rlow |
| idd_active | 0.441 mA | ff_cold_high |
| ipd | 0.039 uA, the clock running after lit decisions | sf_hot_low |
| t_wake | 145 ns | ss_hot_low, ss_hot_low_rlow, sf_hot_low |
| offset | 13.25 mV, 440 samples from -12.25 to 13.25 mV | ss_hot_low, ss_hot_low_rlow, sf_hot_low, fs_hot_low |
| offset_3sigma | -17.43 mV (sigma 5.34 mV about a mean of -1.40 mV), and 14.65 mV on the other side at fs_hot_low | ss_hot_low, ss_hot_low_rlow |
| pred_zt | 1.009 | tt |
| pred_bw | 0.996 | tt |
| pred_idd | 1.010 | tt |
| pred_zt_corners | 1.016 | ff_hot_high |
| pred_bw_corners | 0.992 | ss_hot_low_rlow |
| pred_idd_corners | 1.016 | ss_cold_low |
| gd_var (stretch) | 633 ps, missed at 8 of 11 corners | ss_cold_low |
| thresh_sys (stretch) | 5.52 mV | ff_hot_high |
| thresh_3sigma (stretch) | 18.72 mV (40 samples, -12.95 to 18.72 mV about the mean) | tt |
| gain_large (stretch) | 13.93 dB, missed at all 11 corners (least 10.00 dB at ff_hot_high) | ff_hot_low |
| psrr (stretch) | 4.43 to 4.96 dB of rejection | all 11, see supply |
| supply_step (stretch) | 92.0 to 254.2 mV | all 11, see supply |
| kickback (stretch) | 20.9 to 43.6 mV | all 11, see kickback |
| irn (stretch) | 74.47 nA | ss_hot_low_rlow |
| noise_tran | 0.971 | tt |

The sigma of the 40 offset samples at tt, 5.03 mV, is 1.06 times the 4.73 mV that the sizing expects, and 5.34 mV at ss_hot_low is 1.05 times its 5.08 mV, inside the factor of 1.5 of the hand check.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| gmid_slope | tests/faults/gmid_slope.patch inverts the slope of the VGS interpolation | `tclsh tests/all.tcl lookup.test`, which compares interpolated id and gm at fractions of 0.25 and 0.75 of a grid cell with ngspice within 2% |
| comparator_narrow | tests/faults/comparator_narrow.patch gives the pre-amplifier input device of the INP half 70% of its width in the netlist generator | the offset row (fails = "spec:offset"), after `bin/azuta netlist` rebuilds the comparator, 373 of the 440 samples outside on commit d4f1e29 (6.25 to 52.75 mV) |
| footer_shorted | tests/faults/footer_shorted.patch leaves out every footer finger of stage 3 in the netlist generator and ties the sources of the stage's finger pairs to VSS | the ipd row (fails = "spec:ipd"), after `bin/azuta netlist` rebuilds the netlists |
| footer_open | tests/faults/footer_open.patch leaves out every footer finger of stage 3 and leaves vssi3 on the sources of the stage's finger pairs alone | the t_wake row (fails = "spec:t_wake"), after `bin/azuta netlist` rebuilds the netlists |

The inverted slope leaves a look-up on a grid node below the top of the VGS grid unchanged and moves the predictions by less than the 25% of the pred rows, so the rows alone would not catch it. The narrowed input device gives the comparator a systematic offset of tens of mV, which every sample of the offset row sees. `signoff sim signoff/receiver.toml offset --schematic --samples 0` on a copy with the patched netlist of commit 0c7c9cb read 28.25 mV at tt and 21.25 to 35.75 mV over the corners. Narrowing the latch input device of the same half instead read only -0.75 to 5.75 mV in the same runs, because the pre-amplifier divides it.

Stage 3 carries both footer faults because its output VOUT is clamped in sleep, while the replica is not clamped and would show a shorted footer in no row. With the footer shorted, the clamps on VOUT and n2 drive current through the stage 3 nfets in sleep. In the faults check of `signoff run signoff/receiver.toml` on commit 70ca006 (build/signoff/receiver/faults/footer_shorted) the pd bench read 181.0 uA (ss_hot_low_rlow) to 484.7 uA (ff_cold_high), so the ipd row misses at every corner. On commit 98173c5, with the sizing of that time, all of the 366.7 uA at tt passed through the stage 3 nfets, 228.3 uA of it from the VOUT clamp and the rest through Rf3 from n2, which stayed at 2.52 V, while VOUT fell to 0.49 V. The design review estimated about 100 uA (Checked and found to close). The VOUT clamp alone gives more than twice that, and Rf3 adds a second path.

With the footer open, the stage 3 nfets carry only picoamps, and VOUT is held by the stage's pfets and by Rf3 to n2. Operating points of rx_top with EN high and CLK low on a copy of commit 98173c5 with the patch applied put VOUT 0.70 to 0.89 V above VREF in the dark and 1.37 to 1.81 V above it at 100 uA, at tt, ss_hot_low and ff_cold_high. The stage no longer inverts, so a lit input raises VOUT and DOUT reads 0. In the faults check of the same run on commit 70ca006 the wake bench found no valid edge in a lit run and printed t_ns = 2000 at all 11 corners, so the t_wake row misses. With the shorter window it printed t_ns = 1000 at all 11 corners in the faults check on commit d4f1e29.
