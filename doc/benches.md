# Benches

The benches are run by signoff (signoff/receiver.toml) at every locked corner. Until the amplifier is laid out they hold its schematic, build/netlist/tia.spice, which `make netlist` writes from the sizing.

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

## ac

benches/ac.sp drives IN with an ac current of 1 A and a dc level of zero, loads IN with the 0.15 pF photodiode and the 0.15 pF pad, and VOUT with 50 fF and a 15 fF estimate of the comparator input (until the comparator exists). EN is tied to VDD.

| figure | definition |
|---|---|
| zt_ohm | magnitude of v(vout) at 1 MHz |
| bw_mhz | first frequency above 1 MHz at which the magnitude falls to zt_ohm/sqrt(2) |
| gd_var_ps | greatest less least group delay (-dphase/domega) from 1 MHz to the -3 dB frequency, the value at that frequency included |
| idd_ma | supply current at the operating point, not held to any row |

## predict

benches/predict.tcl is a command bench on tia. At each corner it runs the prediction of azuta::predict for build/sizing.tcl and the ac bench on the netlist that signoff hands over (with signoff's model header), and prints the ratios of predicted over simulated transimpedance, bandwidth and quiescent current (zt_ratio, bw_ratio, idd_ratio), followed by the predicted figures. It exits non-zero when a variable of signoff's is missing or a simulation fails. The rows pred_zt, pred_bw and pred_idd hold it at tt, and the stretch rows print it at every corner.

## Results on the schematic

From `signoff run signoff/receiver.toml` on the commit that added the benches (items ROW/schematic of report.json):

| row | least or worst value | corner |
|---|---|---|
| zt_mid | 3748 ohm | ss_hot_low_rlow |
| bw | 142.7 MHz | ss_hot_low_rlow |
| pred_zt | 1.033 | tt |
| pred_bw | 0.880 | tt |
| pred_idd | 1.021 | tt |
| pred_zt_corners | 1.043 | worst of 11 |
| pred_bw_corners | 0.843 | worst of 11 |
| pred_idd_corners | 1.028 | worst of 11 |
| gd_var (stretch) | 343 ps | worst of 11 |

## Planted fault

| fault | patch | caught by |
|---|---|---|
| gmid_slope | tests/faults/gmid_slope.patch inverts the slope of the VGS interpolation | `tclsh tests/all.tcl lookup.test`, which compares interpolated id and gm at fractions of 0.25 and 0.75 of a grid cell with ngspice within 2% |

The inverted slope leaves a look-up on a grid node unchanged and moves the predictions by less than the 25% of the pred rows, so the rows alone would not catch it.
