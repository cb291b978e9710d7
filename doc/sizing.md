# Sizing

`make size` turns the specification into the sizes of the amplifier and the comparator. It writes build/spec.json from signoff/receiver.limits.toml (python3's tomllib), reads it with tcllib's json package, and searches for the sizing of least current at ff_cold_high that meets the transimpedance, bandwidth and current rows at every locked corner with a design margin, and that still meets zt_mid with every feedback resistor a further 10% low. The amplifier is sized twice, first for a 15 fF estimate of the comparator input and then for the measured input capacitance of the comparator sized after it. The result is build/sizing.tcl (a Tcl dict, read by the netlist and layout steps) and build/sizing.md (the same as tables, with the margin of every row at every corner). Neither is committed, because both are rebuilt from the tables on every run.

## Prediction

azuta::predict models each stage as a two-port at its operating point. The trip point of a stage is solved from the device tables with the drops of its header and footer, and the body effect of the raised sources is taken as a threshold shift of gmb/gm times VSB, because the tables hold no body bias. At that bias the tables give gm, gds, gmb and the gate and drain capacitances of every finger, and the stage's admittances are as follows.

| parameter | value |
|---|---|
| y11 | jω cgg |
| y12 | -jω cgd |
| y21 | gm - jω cdg |
| y22 | gds + d(isub)/d(vds) + jω (cdd + the clamp's cdd) |

y21 takes cdg and not cgd, because the charge model is not reciprocal, and y22 adds the slope of the impact ionization current to the channel's gds (Device tables, section Transistor tables). The header and footer resistance degenerates gm and gds, and the off clamp adds its drain capacitance to the stage output. The feedback resistor is a uniform RC line with the resistance and substrate capacitance of its segments from build/gmid/res.csv, heads included.

The source capacitance, the three stages and the load are multiplied as 2x2 complex chain matrices at each frequency, and the transimpedance is 1/C of the product. The bandwidth is the first frequency above 1 MHz at which the magnitude falls 3 dB below its 1 MHz value, found on a grid of 5 points per decade and refined by bisection. The quiescent current adds the replica to the three stages.

The source and output capacitances are read from the capacitors of the ac bench, benches/ac.sp, which is their one home. The source is cpd plus cpad (0.15 pF each) and the output is cload (50 fF). The comparator adds its input capacitance to the output, first as the 15 fF estimate of azuta::size (comparator_estimate) and then as measured (section Comparator load). The ac bench runs on rx_top with the comparator itself as the load. The study and the predict bench run it on the amplifier alone, in a stand-in rx_top that holds the tia and one capacitor equal to the sizing's comparator load (doc/benches.md, ac), so the prediction and ngspice see the same load.

A resistor scale multiplies the resistance of every feedback segment, heads included, and leaves its substrate capacitance as it is. The sensitivity d ln Z_T / d ln R is the log ratio of the 1 MHz transimpedance with every feedback resistor 1% high and 1% low, over the log ratio of those resistances.

## Search

| quantity | how it is chosen |
|---|---|
| channel length | one for all stages, from the table grid (0.5 to 2 um) |
| nfet finger width | 1.5 um, the inv_pair default |
| pfet finger width | the width that puts the trip point at VDD/2 at tt, 27 C and 3.3 V, on the 5 nm grid |
| finger pairs per stage | 1 to 30, every combination, walked in order of their sum |
| Rf1 and Rf3 segments | for each Rf1 from 1 to 12 segments the least Rf3 (1 to 10) that holds both transimpedance rows, and of those the one with the widest worst margin |
| Rf2 segments | 60, large, so that stage 2 loses little gain |
| header and footer fingers | the least count that keeps the drop within 5% of VDD at the stage's current at every corner, then more while each raises the stage's gm at ss_hot_low by 1% or more (section Switch fingers) |
| replica | one finger pair at the stage length, with the least switch count for the drop |
| clamps | one 1.5/0.5 um pfet per stage output |

| row | limit |
|---|---|
| zt_mid | 3000 ohm and a design margin of 10% |
| zt_mid with every feedback resistor at 0.9 of its value | 3000 ohm, with no further margin (section Resistors low) |
| bw | 100 MHz and a design margin of 15% |
| idd_active | 2 mA less a design margin of 10%, with 0.05 mA added for the comparator and logic |

The current column of build/sizing.md therefore reads 0.05 mA above the predict bench's predicted_idd_ma.

The current of a stage at ff_cold_high is close to proportional to its finger pairs, whatever the stage, because every stage is the same inverter at the same trip point. The search therefore walks the finger pairs of the three stages in order of their sum, which orders the current up to the switch drops. At each sum it tries every combination, and the first sum that holds a feasible sizing gives the result (the least current of that sum's feasible sizings, and on a tie the widest worst margin). At one length the walk stops when every combination of a sum misses the current row, or after 3000 combinations, which it reports. The search is deterministic, prints one line for each channel length, and an infeasible specification stops it with the row, the corner and the best figure found.

The walk replaces a descent from 6, 4 and 8 finger pairs that removed one finger at a time. The descent could stop at a local optimum. On commit 1691337 it returned L = 2 um with 4, 1 and 7 finger pairs at 0.49 mA, while 4, 1 and 3 finger pairs at L = 1.5 um held 0.48 mA with wider margins under the same prediction. The test size-search-exact-least shows the difference on a stand-in prediction, where the walk finds 4, 4 and 1 finger pairs and the descent stopped at 4, 3 and 3.

Most combinations fail, so each is first tried at its largest resistors, where the current and both transimpedance rows are computed at every corner, and it is dropped when one of them misses. For the others, the least Rf3 of each Rf1 is found down a staircase, because the least Rf3 does not grow with Rf1. The rows of a candidate are computed in the order current, transimpedance, resistors low and bandwidth, each at the corner where it last missed first, and they stop at the first margin below the best worst margin found so far for those finger pairs (below zero before one is found). A bandwidth is first tried at the frequency of that margin, so a candidate that misses there costs one evaluation. Note that the rows of a candidate dropped this way are partial, and only the winning sizing and the best infeasible one are reported with every row. `make size` took 27 s on one core on commit 59f3355, with both passes and the two ngspice runs of the comparator, and tests/size.test took 30 s.

## Switch fingers

The header and footer resistance degenerates every stage, and at the least count for the 5% drop it took about 30% of the gm of stages 1 and 3 at ss_hot_low (against switches of no resistance, in a one-off prediction on commit 664917e that is not kept). An off switch leaks little. The ff table gives about 0.8 nA per um for the nfet at 125 C, VGS = 0 and VDS = 3.63 V (1.2 nA for one 1.5 um footer finger) and about 0.01 nA per um for the pfet, so tens of fingers stay far below the 1 uA power-down limit, and the cost of a switch finger is its area. The tool starts each stage at the drop count and adds one header or footer finger at a time, the one that raises the stage's gm at ss_hot_low the more, as long as it raises it by at least 1%. The gain of each added finger falls about as the inverse square of the count, so the rule ends at a few fingers per stage, where the switches still take about 10% of gm in the same one-off prediction. build/sizing.md lists the drop count and the sized count of every stage with the gm that the added fingers give back. The replica keeps the drop count, because it carries no signal, and in the same prediction its trip point differs from that of stage 3 by 2.5 to 4 mV at tt, ss_hot_low and ff_cold_high.

## Resistors low

Each stage is a local shunt-feedback loop with a small loop gain at the slow corners, so the transimpedance falls faster than the resistors do. The sizing therefore holds zt_mid at its worst corner with every feedback resistor a further 10% low. The search holds it as a row at every corner (zt_low_resistors, the resistors at 0.9 of their value, azuta::size::resistors_low), against the 3000 ohm limit with no design margin of its own, and `bin/azuta size` checks the final sizing with azuta::size::resistor_rule and prints the figure, its margin and d ln Z_T / d ln R at that corner. The tests size-rule-holds and size-rule-past hold the rule on tests/cases/sizing_resized.tcl, the sizing of `make size` on commit 664917e, which is the same as that of the section Result. A limit 0.1% above its figure fails and one 0.1% below passes.

The study scales the resistors in ngspice through the kit's own parameters of res_high_po, the body sheet resistance sw_sky130_fd_pr__res_high_po_rs and the head factor sw_poly_head_res, which the corner's continuous/parameters_res_*.spice sets. `bin/azuta study -resistors low` (or `-resistors SCALE`) replaces the include of that file in the deck by a copy with both values multiplied by the scale. The amplifier netlist keeps its res_seg instances, and no ideal resistor enters it. Note that a later .param of the same name in the deck leaves the kit's value in place in ngspice 45, which is why the file is copied. The test study-scaled-segment holds both facts on one segment at ss, low and 125 C, which reads 0.9 of its resistance with the copy and is unchanged by a later .param.

On commit 59f3355, `make size` and then `tclsh bin/azuta study -sizing build/sizing.tcl -out build/study tt ss_hot_low ss_hot_low_rlow ff_cold_high` and the same with `-resistors low -out build/study_low` gave the following transimpedance.

| corner | predicted, as drawn (ohm) | ngspice, as drawn (ohm) | predicted, resistors 10% low (ohm) | ngspice, resistors 10% low (ohm) |
|---|---|---|---|---|
| tt | 15648 | 15502 | 11865 | 11747 |
| ss_hot_low | 10822 | 10760 | 7963.8 | 7914.3 |
| ss_hot_low_rlow | 4650.4 | 4616.4 | 3276.4 | 3249.6 |
| ff_cold_high | 20134 | 19826 | 15558 | 15309 |

| figure at ss_hot_low_rlow | prediction | ngspice |
|---|---|---|
| zt_mid with every feedback resistor 10% low | 3276 ohm, 9.2% over 3000 ohm | 3250 ohm, 8.3% over 3000 ohm |
| d ln Z_T / d ln R, 1% steps about the drawn resistors | 3.23 | |
| ln(Z_T ratio) / ln 0.9 over the 10% step | 3.32 | 3.33 |

The sizing of commit 5e72879 (4, 1 and 7 finger pairs, Rf1 and Rf3 of 9 and 10 segments) reads 2470 ohm under the same rule in azuta::size::resistor_rule (a one-off run on commit 59f3355, not kept), with a sensitivity of 3.24.

## Comparator load

The comparator is sized after the amplifier and its input capacitance is measured (section Comparator), so the amplifier is sized for a load that depends on the comparator. azuta::size::with_comparator runs a fixed count of passes (azuta::size::passes, 2). The first pass sizes the amplifier with the 15 fF estimate, sizes the comparator and measures its input capacitance at INP (the average of reset and decided). Each later pass sizes the amplifier with the capacitance measured in the pass before, then sizes and measures the comparator again. Every pass prints one line, and build/sizing.md lists the load that each pass was sized with and the capacitance it measured. The sizing keeps the load that its amplifier was sized with (load comparator) and the last measurement (comparator cin), which may differ by the change of the last pass. A comparator with a pre-amplifier is measured by the same call, azuta::comparator::input_capacitance.

| pass | comparator load of the amplifier | measured input capacitance, average |
|---|---|---|
| 1 | 15.00 fF | 21.27 fF |
| 2 | 21.27 fF | 21.27 fF |

These are the figures of `make size` on commit 70ca006, with the pre-amplifier in the comparator. The comparator sizes do not depend on the amplifier beyond the replica's VQ, so the second measurement repeats the first, and the amplifier of both passes is the same.

## Result

`make size` on commit 59f3355 gave the following amplifier, at 0.418 mA at ff_cold_high with 0.05 mA for the comparator and logic. The walk found the least current at L = 2 um, and the other lengths gave 0.434 mA (L = 1.5 um) and more in the same run. `make size` on commit 70ca006, with the pre-amplifier in the comparator, its 21.27 fF at INP and 0.1 mA for the comparator and logic, gave the same amplifier at 0.468 mA, and the table below is from that run.

| parameter | value |
|---|---|
| channel length | 2 um |
| finger widths, nfet and pfet | 1.5 um, 6.610 um |
| stage 1 | 4 finger pairs, Rf1 of 11 segments, 5 header and 5 footer fingers |
| stage 2 | 1 finger pair, Rf2 of 60 segments, 3 header and 3 footer fingers |
| stage 3 | 3 finger pairs, Rf3 of 10 segments, 5 header and 4 footer fingers |
| replica | 1 finger pair at L = 2 um, 1 header and 1 footer finger |
| load at VOUT | 71.27 fF, of which 21.27 fF for the comparator |

Margins are over the limit with the design margin, and the column with the resistors low is held against 3000 ohm alone (section Search).

| corner | zt_mid (ohm) | margin | zt_mid, resistors 10% low (ohm) | margin | bw (MHz) | margin | idd_active with logic (mA) | margin |
|---|---|---|---|---|---|---|---|---|
| tt | 1.565e+04 | +374.2% | 1.187e+04 | +295.5% | 191.2 | +66.3% | 0.3051 | +83.0% |
| ss_hot_low | 1.082e+04 | +227.9% | 7964 | +165.5% | 123.6 | +7.5% | 0.2195 | +87.8% |
| ss_hot_low_rlow | 4650 | +40.9% | 3276 | +9.2% | 122.5 | +6.5% | 0.2195 | +87.8% |
| ss_cold_low | 1.604e+04 | +386.0% | 1.212e+04 | +304.0% | 171.8 | +49.4% | 0.2059 | +88.6% |
| ff_cold_high | 2.013e+04 | +510.1% | 1.556e+04 | +418.6% | 267.7 | +132.8% | 0.4676 | +74.0% |
| ff_hot_high | 1.113e+04 | +237.4% | 8347 | +178.2% | 175.8 | +52.9% | 0.393 | +78.2% |
| ff_hot_low | 1.49e+04 | +351.5% | 1.117e+04 | +272.3% | 136.8 | +18.9% | 0.2532 | +85.9% |
| sf_hot_low | 1.249e+04 | +278.6% | 9271 | +209.0% | 129.7 | +12.8% | 0.2325 | +87.1% |
| fs_hot_low | 1.317e+04 | +299.1% | 9803 | +226.8% | 133.6 | +16.2% | 0.2387 | +86.7% |
| sf_cold_high | 1.773e+04 | +437.4% | 1.363e+04 | +354.2% | 266.8 | +132.0% | 0.4203 | +76.6% |
| fs_cold_high | 1.864e+04 | +464.9% | 1.435e+04 | +378.4% | 274.7 | +138.8% | 0.4377 | +75.7% |

| stage | headers and footers for the drop | headers and footers | gm at ss_hot_low over that at the drop count |
|---|---|---|---|
| 1 | 1 and 2 | 5 and 5 | +27.6% |
| 2 | 1 and 1 | 3 and 3 | +9.0% |
| 3 | 1 and 1 | 5 and 4 | +29.2% |

The bandwidth at ss_hot_low_rlow and ss_hot_low binds, and the resistor rule comes next with 9.2%. Against the sizing of commit 5e72879 (4, 1 and 7 finger pairs, Rf1, Rf2 and Rf3 of 9, 60 and 10 segments, 0.49 mA), stages 1 and 2 keep their finger pairs, stage 3 has 3 instead of 7, and Rf1 has 11 segments instead of 9. The margin for the rule came from the switch fingers, which give back 9 to 29% of gm at ss_hot_low, and from the two segments of Rf1, while the current fell by 0.075 mA. In the prediction (a one-off run on commit 59f3355, not kept), gm Rf at ss_hot_low_rlow is 3.96, 5.74 and 2.75 for stages 1, 2 and 3, and 5.24, 7.59 and 3.63 at ss_hot_low, where the sizing of commit a773fbf had 2.5 and 4.7 for stages 1 and 3 at ss_hot_low_rlow. Note that with fewer fingers stage 3 has a higher output resistance, so the comparator's kickback moves VOUT more. With the comparator of that time, without its pre-amplifier, `signoff sim signoff/receiver.toml kickback --corner tt` and `--corner ss_hot_low` on commit 2e5fc5c gave trip shifts of 119.8 and 104.0 mV, against 99.2 and 87.0 mV on commit c18354e. With the pre-amplifier the trip moves by 1.6 to 5.0 mV over the 11 corners on this sizing (Benches, section kickback, commit 70ca006).

## Prediction against ngspice

The study (`make study`, which runs `bin/azuta study`) writes the amplifier netlist of the sizing it is given (azuta::netlist::tia) into a run folder for each corner under build/study/ and runs the ac bench, benches/ac.sp, on it below a header of the corner's library section, `.temp`, `.param vdd` and the leaf cell schematics. The predict bench runs the same deck on signoff's netlist (azuta::study::simulate). Every corner name is checked, and every prediction made, before the first ngspice run. `make study` runs ss_hot_low_rlow besides tt, ss_hot_low and ff_cold_high, once with the resistors as drawn into build/study and once with the resistors low by the sizing rule into build/study_low. Both place the tia in a stand-in rx_top with the sizing's comparator load. On the sizing of the section Result, `make study` gave the following on commit 70ca006, with the comparator load of 21.27 fF in the deck and in the prediction.

| corner | figure | predicted | ngspice | ratio |
|---|---|---|---|---|
| tt | zt_ohm | 15648 | 15502 | 1.009 |
| tt | bw_mhz | 191.21 | 191.94 | 0.996 |
| tt | idd_ma | 0.20514 | 0.20308 | 1.010 |
| ss_hot_low | zt_ohm | 10822 | 10760 | 1.006 |
| ss_hot_low | bw_mhz | 123.58 | 124.43 | 0.993 |
| ss_hot_low | idd_ma | 0.11948 | 0.11851 | 1.008 |
| ss_hot_low_rlow | zt_ohm | 4650.4 | 4616.4 | 1.007 |
| ss_hot_low_rlow | bw_mhz | 122.47 | 123.45 | 0.992 |
| ss_hot_low_rlow | idd_ma | 0.11948 | 0.11851 | 1.008 |
| ff_cold_high | zt_ohm | 20134 | 19826 | 1.016 |
| ff_cold_high | bw_mhz | 267.68 | 267.13 | 1.002 |
| ff_cold_high | idd_ma | 0.36755 | 0.36602 | 1.004 |

The bandwidth agrees within 1% and the transimpedance and current within 1.6% at all four corners. With the resistors 10% low (build/study_low of the same run) the ratios stay within 0.1% of these.

The study on commit a64f8ef, on the sizing of that commit (L = 1.5 um, 4, 1 and 3 finger pairs, 8, 60 and 10 segments), read the bandwidth 10 to 14% low: ratios of 0.880 at tt, 0.861 at ss_hot_low and 0.904 at ff_cold_high, with the transimpedance and current within 4%. The cause was the forward admittance of each stage. y21 took cgd, the change of gate charge with the drain voltage, which in saturation is little more than the overlap, while the drain current follows cdg, the change of drain charge with the gate voltage, which also holds the intrinsic charge. An ac run of one stage (four finger pairs at L = 1.5 um and the sized pfet width, tt, 27 C, input and output held at the 1.65 V trip point, 200 MHz) gave a capacitive part of y21 of 39.0 fF against 7.3 fF from cgd, while the capacitive parts of y11, y12 and y22 and the real part of y21 agreed within 0.5%. The run was a one-off script on the tables of commit a64f8ef and is not kept, but the test predict-stage-y repeats the comparison at L = 1 um with two finger pairs. The tables now carry cdg, and y21 uses it.

With cdg alone (commit af15e66), the study of the sizing of commit a773fbf (L = 2 um, 4, 1 and 7 finger pairs) gave bandwidth ratios of 0.990, 0.993 and 1.060 and a transimpedance ratio of 1.063 at ff_cold_high. That residue came from the output conductance. At ff, -40 C and 3.63 V the impact ionization current of the 5 V pfet rises steeply with vds, and its slope doubles the output conductance of a stage at L = 2 um. The tables now carry isub, and y22 adds its slope (test predict-stage-y-cold).

Note that the spread of the transimpedance over the corners is large (4650 ohm at ss_hot_low_rlow against 20134 ohm at ff_cold_high in the prediction), because the loop gains are small at the slow corners, where the transimpedance and bandwidth rows bind. The current row has a wide margin (0.418 mA against 2 mA at ff_cold_high). The stretch rows that depend on the swing (gain_large) are expected to miss at every corner with this transimpedance.

## Comparator

The comparator is sized after the amplifier, by azuta::comparator, and written into build/sizing.tcl under the key comparator, with a section of its own in build/sizing.md. It is a pre-amplifier (an nfet pair with diode-connected pfet loads and a tail gated by EN) in front of a StrongARM latch (Benches, Comparator netlist). The offset rows are held at tt, so the pairs and the latch are sized there, and the latch tail is sized at ss_cold_low, where the common mode is lowest and the threshold highest.

| device | rule |
|---|---|
| pre-amplifier pair | W L = 2 (A_VT / sigma)^2 with A_VT = 8.2 mV um, for a pair sigma of 4 mV (5 mV less a 20% design margin), at L = 1 um |
| pre-amplifier load | 4.0/2.0 um pfets, diode-connected, which set the gain gm_n/gm_p and the latch's common mode |
| pre-amplifier tail | 0.42/3.0 um nfets with EN on the gate, in triode while EN is high |
| latch input pair | the pre-amplifier pair's rule, 8.405/1.0 um |
| latch nfet | its pair sigma, divided by the first-phase gain 2 VTH / VOV of the latch input pair and by the pre-amplifier gain, under 1.13 mV at the input (half the 1.6 mV budget in power) |
| latch pfet | the same with A_VT = 12 mV um, divided by the square of the first-phase gain because the pfets conduct only after the second phase |
| reset pfets | 1.0/0.5 um; they are off while the comparator decides and add no offset beyond their drain capacitance |
| latch tail | two fingers at L = 0.5 um whose drop at the pair's starting current is 10% of the headroom at ss_cold_low |
| SR latch NAND2 | 1.0/0.5 um nfets and pfets |

The pre-amplifier is measured by ngspice before the latch is sized. One op and ac run at each of the 11 corners (azuta::comparator::preamplifier) holds both inputs at that corner's VQ less 150 mV, the replica's VQ from the prediction, with the latch in reset, and reads the mean output level, the gain, the bandwidth and the tail current. A gain under 2 or a missing bandwidth edge at any corner stops the sizing. The latch input common mode is the pre-amplifier's output level. The expected sigma adds the pre-amplifier pair, its load divided by the gain, and the latch parts divided by the gain. At the corner of least gain the parts behind the pre-amplifier are scaled by the ratio of gains, and an expected sigma there above 5.33 mV (3 sigma of 16 mV, azuta::comparator::sigma_bound) stops the sizing (design review A1).

`make size` on commit 70ca006 gave the following.

| device | W (um) | L (um) |
|---|---|---|
| pre-amplifier pair | 8.405 | 1.0 |
| pre-amplifier load | 4.0 | 2.0 |
| pre-amplifier tail | 0.42 | 3.0 |
| latch input pair | 8.405 | 1.0 |
| latch nfet | 2.310 | 1.0 |
| latch pfet | 1.465 | 1.0 |
| latch tail | 5.900 | 0.5 |

| figure | value |
|---|---|
| expected offset sigma at tt | 4.73 mV (pre-amplifier pair 4.00, load 1.63, latch input pair 1.09, latch nfet and pfet 1.13 each) |
| pre-amplifier gain, bandwidth and current at tt | 3.67, 215 MHz, 24.5 uA |
| least pre-amplifier gain and the expected sigma there | 2.97 at ss_hot_low, 5.08 mV |
| input common mode at tt and ss_cold_low | 1.499 V, 1.256 V |
| latch common mode at tt and ss_cold_low | 1.718 V, 1.445 V |
| headroom of the latch pair at ss_cold_low, tail drop taken | 0.454 V |
| input capacitance at INP, reset and decided | 21.28 and 21.27 fF |

The gain model of the latch is the simple one of the first integration phase, and it reads the latch pairs pessimistically. In a study of 24 mismatch samples of a 3.0/0.5 um latch without the pre-amplifier (`.option seed=1` to 24, not kept), the latch added about 1.6 mV where the model gives 4.9 mV.

The comparator's input capacitance at INP is measured by ngspice on the sized cell at tt with INN and INP at the common mode, once in reset (CLKI low) and once decided (CLKI high, the latch held in one state by .nodeset, because a latch at rest also has a metastable solution). With the pre-amplifier in front, the two agree within 0.1%, and the average goes back into the amplifier's load (section Comparator load). The test comparator-input-capacitance holds the average within 25% of a hand figure from the pre-amplifier device, (cgg - cgd)(1 - a) + cgd(1 + A(1 - a)), where a = gm/(2 gm + g_tail) is the share of the input that the common source follows, A the measured gain, gm taken as A times the load's gm from the tables (the tables carry no body effect), and cgg and cgd from the tables at the device's bias. Without the pre-amplifier (commit 2d8bc91) the latch input pair gave 10.75 fF in reset and 26.08 fF decided.

## Crossings

`bin/azuta crossings` (`make crossings`) runs the prediction at every crossing of the specification's ranges, which are the five process corners, the supply at 2.97 and 3.63 V, the temperature at -40 and 125 C and the resistor corner low and high, with the capacitor corner equal to the resistor corner (40 crossings). A crossing is written as PROCESS/VDD/TEMP/RES, the form that `bin/azuta study` also accepts. The command writes the predicted zt_ohm, bw_mhz and idd_ma of every crossing into build/crossings/crossings.md and prints the least transimpedance and bandwidth with their crossings.

On the sizing of the section Result, `tclsh bin/azuta crossings` on commit 59f3355 puts both minima at ss/2.97/125/low, which is the locked corner ss_hot_low_rlow, so no row was added. The greatest predicted current is at ff/3.63/-40/low, the locked corner ff_cold_high. These figures carry the comparator load and leave out the 0.05 mA for the comparator and logic.

| figure | extreme | crossing |
|---|---|---|
| zt_ohm, least | 4650 | ss/2.97/125/low |
| bw_mhz, least | 122.6 | ss/2.97/125/low |
| idd_ma, greatest | 0.3676 | ff/3.63/-40/low |

The study was also run in ngspice at seven crossings that are not locked corners (slow and cold, fast and hot at low supply, and the resistor corner against the transistor corner) and at ss/2.97/125/low, by `tclsh bin/azuta study -out build/crossings ss/2.97/-40/low ff/2.97/125/low ff/2.97/-40/high sf/2.97/125/low fs/2.97/125/low ss/3.63/125/low tt/2.97/125/low ss/2.97/125/low` on the same commit, without the comparator load.

| crossing | zt_ohm (ngspice) | bw_mhz (ngspice) | idd_ma (ngspice) |
|---|---|---|---|
| ss/2.97/-40/low | 7407.6 | 175.17 | 0.1042 |
| ff/2.97/125/low | 6697.6 | 137.84 | 0.15208 |
| ff/2.97/-40/high | 22674 | 191.46 | 0.14765 |
| sf/2.97/125/low | 5471.2 | 130.11 | 0.13137 |
| fs/2.97/125/low | 5815.1 | 134.09 | 0.13755 |
| ss/3.63/125/low | 8502.4 | 165.76 | 0.24077 |
| tt/2.97/125/low | 5644.4 | 132.15 | 0.13447 |
| ss/2.97/125/low | 4616.4 | 123.23 | 0.11851 |

Every crossing meets the transimpedance and bandwidth rows. At each of them the prediction reads the transimpedance 0.7 to 1.2% high, the bandwidth within 1% and the current 0.7 to 1.6% high.
