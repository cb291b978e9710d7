# Sizing

`make size` turns the specification into the sizes of the amplifier. It writes build/spec.json from signoff/receiver.limits.toml (python3's tomllib), reads it with tcllib's json package, and searches for the sizing of least current at ff_cold_high that meets the transimpedance, bandwidth and current rows at every locked corner with a design margin. The result is build/sizing.tcl (a Tcl dict, read by the netlist and layout steps) and build/sizing.md (the same as tables, with the margin of every row at every corner). Neither is committed, because both are rebuilt from the tables on every run.

## Prediction

azuta::predict models each stage as a two-port at its operating point. The trip point of a stage is solved from the device tables with the drops of its header and footer, and the body effect of the raised sources is taken as a threshold shift of gmb/gm times VSB, because the tables hold no body bias. At that bias the tables give gm, gds, gmb and the gate and drain capacitances of every finger. The header and footer resistance degenerates gm and gds, and the off clamp adds its drain capacitance to the stage output. The feedback resistor is a uniform RC line with the resistance and substrate capacitance of its segments from build/gmid/res.csv, heads included.

The source capacitance (0.15 pF photodiode and 0.15 pF pad), the three stages and the load (50 fF and a 15 fF estimate of the comparator input, until the comparator exists) are multiplied as 2x2 complex chain matrices at each frequency, and the transimpedance is 1/C of the product. The bandwidth is the first frequency above 1 MHz at which the magnitude falls 3 dB below its 1 MHz value, found on a grid of 5 points per decade and refined by bisection. The quiescent current adds the replica to the three stages.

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

The design margins are 10% on the transimpedance, 15% on the bandwidth and 10% on the current (which adds 0.05 mA for the comparator and logic). The search is deterministic, and an infeasible specification stops it with the row, the corner and the best figure found.

## Prediction against ngspice

The study (`make study`, which runs `bin/azuta study`) writes a schematic-level deck of the sized amplifier into build/study/ with ideal EN and supply sources, every finger and segment as its own instance, and compares its op and ac results with the prediction. On the sizing of the commit that added the tool (L = 1.5 um, 4, 1 and 3 finger pairs, Rf1, Rf2 and Rf3 of 8, 60 and 10 segments) it gave:

| corner | figure | predicted | ngspice | ratio |
|---|---|---|---|---|
| tt | zt_ohm | 13080 | 12660 | 1.033 |
| tt | bw_mhz | 204.4 | 232.2 | 0.880 |
| tt | idd_ma | 0.2433 | 0.2383 | 1.021 |
| ss_hot_low | zt_ohm | 9124 | 8882 | 1.027 |
| ss_hot_low | bw_mhz | 127.6 | 148.1 | 0.861 |
| ss_hot_low | idd_ma | 0.1428 | 0.1405 | 1.017 |
| ff_cold_high | zt_ohm | 16900 | 16200 | 1.043 |
| ff_cold_high | bw_mhz | 307.4 | 340.0 | 0.904 |
| ff_cold_high | idd_ma | 0.428 | 0.4163 | 1.028 |

The prediction reads the bandwidth 10 to 14% low at all three corners. The gate capacitance of the tables was checked against the ac gate current of one finger (3.93 fF against 3.95 fF for cgg plus the overlaps), so the cause is not yet found. A low bandwidth prediction is on the safe side. Before the body-effect correction the predicted current was 7 to 12% high.

Note that the spread of the transimpedance over the corners is large (3882 ohm at ss_hot_low_rlow against 16900 ohm at ff_cold_high), because gm Rf of stages 1 and 3 is only 2 to 4 at the slow corners, where the transimpedance and bandwidth rows bind. The current row has a wide margin (0.48 mA against 2 mA at ff_cold_high). The stretch rows that depend on the swing (gain_large) are expected to miss at every corner with this transimpedance.

## Crossings

The study was also run once, outside CI, at crossings of the specification's ranges that are not locked corners: slow and cold, fast and hot at low supply, and the resistor corner against the transistor corner (`tclsh bin/azuta study -out build/crossings ss/2.97/-40/low ff/2.97/125/low ff/2.97/-40/high sf/2.97/125/low fs/2.97/125/low ss/3.63/125/low tt/2.97/125/low` on the commit that added the ac bench). A crossing is written as process, supply, temperature and resistor corner, with the capacitor corner equal to the resistor corner.

| crossing | zt_ohm (ngspice) | bw_mhz (ngspice) | idd_ma (ngspice) |
|---|---|---|---|
| ss, 2.97 V, -40 C, low | 6365 | 216.0 | 0.1247 |
| ff, 2.97 V, 125 C, low | 5563 | 165.8 | 0.1812 |
| ff, 2.97 V, -40 C, high | 19620 | 251.3 | 0.1763 |
| sf, 2.97 V, 125 C, low | 4500 | 152.4 | 0.1576 |
| fs, 2.97 V, 125 C, low | 4695 | 155.8 | 0.1622 |
| ss, 3.63 V, 125 C, low | 6577 | 189.8 | 0.2779 |
| tt, 2.97 V, 125 C, low | 4604 | 154.3 | 0.1600 |

Every crossing meets the transimpedance and bandwidth rows. The prediction at all 40 crossings of process, supply (2.97 and 3.63 V), temperature (-40 and 125 C) and resistor corner (a one-off loop over azuta::predict::figures, not kept in the repository) put the least transimpedance and bandwidth at ss, 2.97 V, 125 C, low, which is the locked corner ss_hot_low_rlow, so no row was added.
