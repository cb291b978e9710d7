# Benches

The benches are run by signoff (signoff/receiver.toml) at every locked corner. Until the blocks are laid out they hold their schematics, build/netlist/tia.spice and build/netlist/comparator.spice, which `make netlist` writes from the sizing.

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

comparator is a StrongARM latch with an NMOS input pair and an SR latch of two NAND2 gates, built from two comp_half instances. The halves are mirrored by their port order: each gives its own output X to the other's cross-coupled gates (Y) and its NAND2 output to the other's NAND2 (QO), and both share TAIL. Every size is an instance parameter of each half, so one input device can be changed in one half alone. No instance carries m=.

| pin | direction | function |
|---|---|---|
| INP | input | compared voltage, VOUT in the receiver |
| INN | input | threshold, VREF in the receiver |
| CLKI | input | clock, rising edge decides, low resets |
| DOUT | output | latched decision, high when INP is below INN (light) |
| VDD, VSS | supply | always-on rails |

| cell | schematic | contents |
|---|---|---|
| comp_half | cells/comp_half/comp_half.spice | input nfet, cross-coupled nfet and pfet, two reset pfets (output and input-pair drain), one tail finger, one NAND2 |

While CLKI is low the reset pfets hold both outputs and both input-pair drains at VDD. On the rising edge the tail turns on, the input pair discharges its drains, and the cross-coupled pair regenerates, so the half whose input is higher pulls its X low. DOUT is the NAND2 output of the INN half. In each NAND2, X drives the nfet next to VSS and QO the nfet above it. The source of the lower nfet never moves, so the state of the latch loads both X nodes alike. With X on the upper nfet the trip point moved with the previous decision by 5 mV (0.42 um gates) to 13 mV (1 um gates) in a staircase study of the first draft (design review K1), and the test offset-no-hysteresis holds a rising and a falling staircase within 1 mV of each other.

## ac

benches/ac.sp drives IN with an ac current of 1 A and a dc level of zero, loads IN with the 0.15 pF photodiode and the 0.15 pF pad, and VOUT with 50 fF. It carries no comparator load, because the amplifier netlist holds no comparator. EN is tied to VDD.

| figure | definition |
|---|---|
| zt_ohm | magnitude of v(vout) at 1 MHz |
| bw_mhz | first frequency above 1 MHz at which the magnitude falls to zt_ohm/sqrt(2) |
| gd_var_ps | greatest less least group delay (-dphase/domega) from 1 MHz to the -3 dB frequency, the value at that frequency included |
| idd_ma | supply current at the operating point, not held to any row |

## predict

benches/predict.tcl is a command bench on tia. At each corner it runs the prediction of azuta::predict for build/sizing.tcl and the ac bench on the netlist that signoff hands over (with signoff's model header), and prints the ratios of predicted over simulated transimpedance, bandwidth and quiescent current (zt_ratio, bw_ratio, idd_ratio), followed by the predicted figures. It exits non-zero when a variable of signoff's is missing or a simulation fails. The rows pred_zt, pred_bw and pred_idd hold it at tt, and the stretch rows print it at every corner.

## offset

benches/offset.sp runs on the comparator cell alone. INN is held at VDD/2 - 0.15 V, the common mode of the threshold, and INP is INN plus a staircase, base + step x index. base and step are DC sources, and index rises by one at each falling CLKI edge. CLKI runs at 50 MHz with 100 ps edges, so each step lasts one period and changes 10 ns away from the rising edges. DOUT is read 8 ns after every rising edge, when the SR latch has settled and before the reset phase.

Both staircases are transients of one ngspice run without reset, so they see the same mismatch sample. The coarse staircase runs from -300 mV to +300 mV in 61 steps of 10 mV. Its bracket is the pair of neighbouring steps across the last change of DOUT, the first step from which every later decision equals the final one, so decisions that flip back and forth near the trip still give one bracket. The sources are then changed with alter, and the fine staircase runs in 31 steps of 0.5 mV from 2.5 mV outside the bracket on each side. The same rule gives the fine bracket. A change of DOUT is read in either direction and the fine staircase follows the sign of step, so a falling staircase or an inverted comparator is read the same way.

| figure | definition |
|---|---|
| vos_mv | INP minus INN at the midpoint of the fine bracket, positive when INP must be above INN for DOUT to fall |

The coarse and fine brackets and the number of decisions are printed as plain lines, which signoff does not judge, and every meas writes to /dev/null for the same reason. When DOUT is the same at every coarse step, the offset lies outside the span, and the bench prints the bound beyond which it lies (300 when DOUT is high at every step, -300 when it is low) with a line that says so. A DOUT sample between 20% and 80% of VDD, a sample that cannot be read because the transient stopped early, and a fine staircase without a change all end the run with a line beginning "error: offset bench" and exit status 1, so no vos_mv is printed and the offset rows see the figure missing.

tests/offset.test checks the reading against behavioural comparators in tests/cases (offset_*.spice), the same seed twice, and the hysteresis of the sized cell. benches/offset_ramp.sp is the hand check of one sample. It ramps INP at 1 mV per clock period through +-20 mV around center_mv, set in its header to the bench's vos_mv, and prints ramp_mv, the midpoint between the first edge at which DOUT falls and the edge before it. At `.option seed=11` on the sized comparator of commit c18354e the bench read 4.75 mV twice and the ramp 4.75 mV (test offset-seed-repeats).

## decision

benches/decision.sp times the comparator alone for an input of 1 mV at the threshold common mode. A first decision sets the latch, and the next two are timed from the rising CLKI edge to DOUT crossing VDD/2, rising (INP 1 mV below INN) and falling (1 mV above). No row holds it, so signoff run does not run it. `signoff sim signoff/receiver.toml decision --corner ss_cold_low --schematic` on commit c18354e gave 2.09 ns rising and 2.26 ns falling, against 10 ns of evaluation phase (1.78 and 1.92 ns at tt).

## kickback

benches/kickback.sp holds the amplifier (tia) with the comparator on VOUT and VREF from a source at VQ less 150 mV, the dark input, and the 0.15 pF photodiode, 0.15 pF pad and 50 fF load of the ac bench. Until the receiver top exists the clock drives CLKI directly.

| figure | definition |
|---|---|
| zt_ohm | magnitude of v(vout) at 1 MHz per ampere into IN |
| static_ua | input current at which the static figures expect the trip, (VOUT - VREF) / zt_ohm at the dark operating point |
| kick_mv | peak-to-peak VOUT from 200 to 400 ns with the clock running, less the same from 500 to 700 ns with the clock held low, in one transient |
| trip_ua | clocked trip point, the input current at which DOUT last rises, with the clock running |
| trip_shift_mv | (static_ua - trip_ua) x zt_ohm, the threshold lost to clocking, positive when a dark input reads light sooner |

The trip point is found as in the offset bench, by a coarse staircase of input current from -60 uA in 2 uA steps (71 steps) and a fine one of 0.1 uA steps from two coarse steps below the bracket to two above it, DOUT read 8 ns after each rising edge. The staircase starts below zero so that a trip pulled under zero is still found. An undecided or missing sample, a trip outside -60 to 80 uA, or a fine staircase that does not hold the trip stops the run with exit status 1 and no trip_ua. tests/kickback.test checks the reading on behavioural amplifiers and comparators in tests/cases (kickback_*.spice), with an offset of +-20 mV, a kick during and after the decision, decisions that flip near the trip and the failure cases.

Results of `signoff run signoff/receiver.toml` on commit c18354e (files under build/signoff/receiver/spec/kickback):

| corner | zt_ohm | static_ua | trip_ua | trip_shift_mv | kick_mv |
|---|---|---|---|---|---|
| tt | 11578 | 9.32 | 0.75 | 99.2 | 241.5 |
| ss_hot_low | 8090 | 15.51 | 4.75 | 87.0 | 217.6 |
| ss_hot_low_rlow | 3442 | 38.82 | 15.25 | 81.1 | 209.5 |
| ss_cold_low | 12341 | 10.36 | 6.65 | 45.7 | 156.8 |
| ff_cold_high | 14512 | 5.59 | -2.45 | 116.7 | 310.0 |
| ff_hot_high | 7961 | 12.48 | -6.05 | 147.5 | 375.6 |
| ff_hot_low | 11065 | 10.44 | 0.85 | 106.1 | 255.3 |
| sf_hot_low | 9343 | 12.39 | 1.85 | 98.5 | 234.3 |
| fs_hot_low | 9817 | 12.79 | 3.05 | 95.7 | 239.7 |
| sf_cold_high | 12894 | 6.57 | -1.95 | 109.9 | 290.8 |
| fs_cold_high | 13522 | 6.85 | -1.25 | 109.5 | 292.4 |

The static trip is 150 mV over Z_T less the dark VOUT - VQ offset of the amplifier, which sits in static_ua. Clocking moves the trip by 46 to 148 mV, far beyond the 20 mV that the threshold budget allows, and at five corners the trip lies below zero current, so a dark input reads light. The rising clock pulls the input pair's common source down by about 0.3 V, and the gate charge of the input pair pulls VOUT, behind the output resistance of stage 3, down at the moment of decision, while VREF is stiff. The comparator input must be isolated before the receiver top is built (design review K2).

## Results on the schematic

From `signoff run signoff/receiver.toml` on commit c18354e (items ROW/schematic of report.json):

| row | least or worst value | corner |
|---|---|---|
| zt_mid | 3442 ohm | ss_hot_low_rlow |
| bw | 116.1 MHz | ss_hot_low_rlow |
| offset | 15.75 mV, 40 samples from -10.75 to 15.75 mV | tt |
| offset_3sigma | 13.76 mV (sigma 4.72 mV about a mean of -0.41 mV) | tt |
| pred_zt | 1.019 | tt |
| pred_bw | 0.990 | tt |
| pred_idd | 1.026 | tt |
| pred_zt_corners | 1.038 | ff_cold_high |
| pred_bw_corners | 1.013 | ff_hot_high |
| pred_idd_corners | 1.034 | fs_cold_high |
| gd_var (stretch) | 672 ps, missed at 4 of 11 corners | ss_cold_low |
| kickback (stretch) | 157 to 376 mV | all 11, see kickback |

The sigma of the 40 offset samples, 4.72 mV, is 1.10 times the 4.31 mV that the sizing expects, inside the factor of 1.5 of the hand check.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| gmid_slope | tests/faults/gmid_slope.patch inverts the slope of the VGS interpolation | `tclsh tests/all.tcl lookup.test`, which compares interpolated id and gm at fractions of 0.25 and 0.75 of a grid cell with ngspice within 2% |
| comparator_narrow | tests/faults/comparator_narrow.patch gives the input device of the INP half 70% of its width in the netlist generator | the offset row (fails = "spec:offset"), after `bin/azuta netlist` rebuilds the comparator |

The inverted slope leaves a look-up on a grid node below the top of the VGS grid unchanged and moves the predictions by less than the 25% of the pred rows, so the rows alone would not catch it. The narrowed input device gives the comparator a systematic offset of tens of mV (about 78 mV in a trial at one seed on a first draft of the cell), which every sample of the offset row sees.
