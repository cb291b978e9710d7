# Sizing

`make size` turns the specification into the sizes of the amplifier. It writes build/spec.json from signoff/receiver.limits.toml (python3's tomllib), reads it with tcllib's json package, and searches for the sizing of least current at ff_cold_high that meets the transimpedance, bandwidth and current rows at every locked corner with a design margin. The result is build/sizing.tcl (a Tcl dict, read by the netlist and layout steps) and build/sizing.md (the same as tables, with the margin of every row at every corner). Neither is committed, because both are rebuilt from the tables on every run.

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

The source and load capacitances are read from the capacitors of the ac bench, benches/ac.sp, which is their one home. The source is cpd plus cpad (0.15 pF each) and the load is cload (50 fF) plus the comparator. The ac bench loads VOUT with the comparator of rx_top itself, so the sizing takes the comparator as azuta::size::comparator_estimate, 15 fF, and writes it into build/sizing.tcl as load comparator, which the study and the predict bench then use in place of the comparator (Benches, ac).

## Search

| quantity | how it is chosen |
|---|---|
| channel length | one for all stages, from the table grid (0.5 to 2 um) |
| nfet finger width | 1.5 um, the inv_pair default |
| pfet finger width | the width that puts the trip point at VDD/2 at tt, 27 C and 3.3 V, on the 5 nm grid |
| finger pairs per stage | descent from 6, 4 and 8, growing until feasible, then removing one finger at a time while the sizing stays feasible |
| Rf1 and Rf3 segments | for each Rf1 from 1 to 12 segments, the least Rf3 (1 to 10) that meets the transimpedance, the best worst margin kept |
| Rf2 segments | 60, large, so that stage 2 loses little gain |
| header and footer fingers | the least count that keeps the drop within 5% of VDD at the stage's current, at every corner |
| replica | one finger pair at the stage length, with its own switches |
| clamps | one 1.5/0.5 um pfet per stage output |

The design margins are 10% on the transimpedance, 15% on the bandwidth and 10% on the current (which adds 0.05 mA for the comparator and logic, so the current column of build/sizing.md reads 0.05 mA above the predict bench's predicted_idd_ma). The search is deterministic, prints one line for each channel length it tries, and an infeasible specification stops it with the row, the corner and the best figure found. Note that the descent from a fixed start can stop at a local optimum. On commit 1691337 it returns L = 2 um with 4, 1 and 7 finger pairs at 0.49 mA and 0.8% of bandwidth margin at ss_hot_low_rlow, while the earlier sizing of 4, 1 and 3 finger pairs at L = 1.5 um would hold 0.48 mA with wider margins under the same prediction.

## Prediction against ngspice

The study (`make study`, which runs `bin/azuta study`) writes the amplifier netlist of the sizing it is given (azuta::netlist::tia) into a run folder for each corner under build/study/ and runs the ac bench, benches/ac.sp, on it below a header of the corner's library section, `.temp`, `.param vdd` and the leaf cell schematics. The predict bench runs the same deck on signoff's netlist (azuta::study::simulate). Both place the tia in a stand-in rx_top with the sizing's comparator load. Every corner name is checked, and every prediction made, before the first ngspice run. The sizing that `make size` gives on commit a773fbf has L = 2 um, 4, 1 and 7 finger pairs, and Rf1, Rf2 and Rf3 of 9, 60 and 10 segments. On it `tclsh bin/azuta study -out /tmp/h1study tt ss_hot_low ff_cold_high` gave the following on the same commit.

| corner | figure | predicted | ngspice | ratio |
|---|---|---|---|---|
| tt | zt_ohm | 11800 | 11580 | 1.019 |
| tt | bw_mhz | 177.7 | 179.5 | 0.990 |
| tt | idd_ma | 0.25 | 0.2438 | 1.025 |
| ss_hot_low | zt_ohm | 8194 | 8090 | 1.013 |
| ss_hot_low | bw_mhz | 117.6 | 118.5 | 0.993 |
| ss_hot_low | idd_ma | 0.1464 | 0.1434 | 1.021 |
| ff_cold_high | zt_ohm | 15060 | 14510 | 1.038 |
| ff_cold_high | bw_mhz | 240.4 | 238.1 | 1.009 |
| ff_cold_high | idd_ma | 0.4426 | 0.4314 | 1.026 |

The bandwidth agrees within 1% and the transimpedance and current within 4% at all three corners. Note that the bandwidth is now read up to 1% high (ff_cold_high), where it used to be read low.

The same command on commit a64f8ef, on the sizing of that commit (L = 1.5 um, 4, 1 and 3 finger pairs, 8, 60 and 10 segments), read the bandwidth 10 to 14% low: ratios of 0.880 at tt, 0.861 at ss_hot_low and 0.904 at ff_cold_high, with the transimpedance and current within 4%. The cause was the forward admittance of each stage. y21 took cgd, the change of gate charge with the drain voltage, which in saturation is little more than the overlap, while the drain current follows cdg, the change of drain charge with the gate voltage, which also holds the intrinsic charge. An ac run of one stage (four finger pairs at L = 1.5 um and the sized pfet width, tt, 27 C, input and output held at the 1.65 V trip point, 200 MHz) gave a capacitive part of y21 of 39.0 fF against 7.3 fF from cgd, while the capacitive parts of y11, y12 and y22 and the real part of y21 agreed within 0.5%. The run was a one-off script on the tables of commit a64f8ef and is not kept, but the test predict-stage-y repeats the comparison at L = 1 um with two finger pairs. The tables now carry cdg, and y21 uses it.

With cdg alone (commit af15e66), the same command on the sizing above gave bandwidth ratios of 0.990, 0.993 and 1.060 and a transimpedance ratio of 1.063 at ff_cold_high. That residue came from the output conductance. At ff, -40 C and 3.63 V the impact ionization current of the 5 V pfet rises steeply with vds, and its slope doubles the output conductance of a stage at L = 2 um. The tables now carry isub, and y22 adds its slope (test predict-stage-y-cold), which gives the figures of the table above.

Note that the spread of the transimpedance over the corners is large (3513 ohm at ss_hot_low_rlow against 15060 ohm at ff_cold_high in the sizing report of `make size` on commit a773fbf), because the loop gains are small at the slow corners, where the transimpedance and bandwidth rows bind. In the prediction on that sizing, gm Rf is 2.5 for stage 1 and 4.7 for stage 3 at ss_hot_low_rlow, and 3.4 and 6.3 at ss_hot_low. The current row has a wide margin (0.49 mA against 2 mA at ff_cold_high). The stretch rows that depend on the swing (gain_large) are expected to miss at every corner with this transimpedance.

## Comparator

The comparator is sized after the amplifier, by azuta::comparator, and written into build/sizing.tcl under the key comparator, with a section of its own in build/sizing.md. The offset rows are held at tt, so the input pair and the latch are sized there, and the tail is sized at ss_cold_low, where the common mode is lowest and the threshold highest.

| device | rule |
|---|---|
| input pair | W L = 2 (A_VT / sigma)^2 with A_VT = 8.2 mV um, for a pair sigma of 4 mV (5 mV less a 20% design margin), at L = 1 um |
| latch nfet | its pair sigma, divided by the first-phase gain 2 VTH / VOV of the input pair, under 1.13 mV at the input (half the 1.6 mV budget in power) |
| latch pfet | the same with A_VT = 12 mV um, divided by the square of that gain because the pfets conduct only after the second phase |
| reset pfets | 1.0/0.5 um; they are off while the comparator decides and add no offset beyond their drain capacitance |
| tail | two fingers at L = 0.5 um whose drop at the pair's starting current is 10% of the headroom at ss_cold_low |
| SR latch NAND2 | 1.0/0.5 um nfets and pfets |

The common mode is the replica's VQ from the prediction less the 150 mV threshold, 1.499 V at tt and 1.256 V at ss_cold_low. The headroom is the common mode less the input device's VTH from the tables and less the tail drop. The tool prints the expected offset sigma and the headroom at ss_cold_low as it sizes. On commit 2d8bc91 `make size` gave an input pair of 8.405/1.0 um, latch nfets of 17.84/1.0 um, latch pfets of 6.485/1.0 um and tail fingers of 4.205/0.5 um, with an expected sigma of 4.31 mV (4.00 mV from the pair, 1.13 mV from each latch pair) and 0.285 V of headroom at ss_cold_low.

The gain model is the simple one of the first integration phase, and it reads the latch pairs pessimistically. In a study of 24 mismatch samples of a 3.0/0.5 um latch (`.option seed=1` to 24, not kept), the latch added about 1.6 mV where the model gives 4.9 mV, so the latch devices are larger than they need to be. Their size costs only the capacitance of the internal nodes, which does not reach the inputs.

The comparator's input capacitance at INP is measured by ngspice on the sized cell at tt with INN and INP at the common mode, once in reset (CLKI low) and once decided (CLKI high, the latch held in one state by .nodeset, because a latch at rest also has a metastable solution). On commit 2d8bc91 it was 10.75 fF in reset and 26.08 fF decided, 18.42 fF on average, and the average is written into the sizing as comparator cin. The test comparator-input-capacitance holds the decided value within 25% of the input device's cgg from the tables. Note that the amplifier is still sized with the 15 fF estimate, while the ac bench now loads VOUT with the real comparator of rx_top. The measured value replaces the estimate when the amplifier is sized again.

## Crossings

`bin/azuta crossings` (`make crossings`) runs the prediction at every crossing of the specification's ranges, which are the five process corners, the supply at 2.97 and 3.63 V, the temperature at -40 and 125 C and the resistor corner low and high, with the capacitor corner equal to the resistor corner (40 crossings). A crossing is written as PROCESS/VDD/TEMP/RES, the form that `bin/azuta study` also accepts. The command writes the predicted zt_ohm, bw_mhz and idd_ma of every crossing into build/crossings/crossings.md and prints the least transimpedance and bandwidth with their crossings.

On the sizing of commit 1691337 (`tclsh bin/azuta crossings`), both minima fall at ss/2.97/125/low, which is the locked corner ss_hot_low_rlow, so no row was added. The greatest predicted current is at ff/3.63/-40/low, the locked corner ff_cold_high.

| figure | extreme | crossing |
|---|---|---|
| zt_ohm, least | 3513 | ss/2.97/125/low |
| bw_mhz, least | 115.9 | ss/2.97/125/low |
| idd_ma, greatest | 0.4426 | ff/3.63/-40/low |

The study was also run in ngspice at seven crossings that are not locked corners (slow and cold, fast and hot at low supply, and the resistor corner against the transistor corner) and at ss/2.97/125/low, by `tclsh bin/azuta study -out build/crossings ss/2.97/-40/low ff/2.97/125/low ff/2.97/-40/high sf/2.97/125/low fs/2.97/125/low ss/3.63/125/low tt/2.97/125/low ss/2.97/125/low` on the same commit.

| crossing | zt_ohm (ngspice) | bw_mhz (ngspice) | idd_ma (ngspice) |
|---|---|---|---|
| ss/2.97/-40/low | 5776 | 173.6 | 0.1290 |
| ff/2.97/125/low | 4992 | 129.2 | 0.1835 |
| ff/2.97/-40/high | 17328 | 181.3 | 0.1809 |
| sf/2.97/125/low | 4083 | 122.4 | 0.1590 |
| fs/2.97/125/low | 4331 | 126.6 | 0.1657 |
| ss/3.63/125/low | 6166 | 153.7 | 0.2845 |
| tt/2.97/125/low | 4211 | 124.6 | 0.1624 |
| ss/2.97/125/low | 3442 | 116.1 | 0.1434 |

Every crossing meets the transimpedance and bandwidth rows. At each of them the prediction reads the transimpedance 2 to 3% high, the bandwidth within 1% and the current 2 to 3% high.
