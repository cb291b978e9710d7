Design review
=============

The Azuta receiver is a three-stage CMOS-inverter transimpedance amplifier with shunt feedback resistors and a clocked StrongARM latch comparator, built from the 5 V devices of SKY130 at 3.3 V and powered only while EN is high.
The table holds the faults found in its plan, each with the case that shows it, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R1
     - high
     - A one-finger replica at L = 0.5 um has a trip-point sigma near 8.5 mV, and the trip mismatch of stages 1 and 2 reaches VOUT with a gain of about 2.5 (gm2 Rf3).
       Dark VOUT minus VQ then has about 18 mV sigma, or 56 mV at 3 sigma, against the 20 mV of vos_mv if it were counted there.
     - The offset rows cover the comparator cell alone.
       VOUT minus VQ is held by its own rows (thresh_sys, thresh_3sigma) to 130 mV, which is the 150 mV threshold margin less the comparator's 20 mV.
       Every stage uses one L, and the replica may grow in area at the same W/L.
     - Offset bench on the comparator cell (benches/offset.sp, 40 samples in signoff).
       benches/thresh.sp on rx_top: err_mv of 1.5 to 5.5 mV over the 11 corners, and 40 samples at tt from -12.0 to 12.6 mV with a 3 sigma of 18.7 mV about the mean (signoff sim of the kickback and thresh benches on commit 53ff51c, doc/benches.md, thresh).
       The 500 samples of make mc are pending as plan:make:mc.
   * - R2
     - high
     - With gmid_slope planted, a look-up moves by one grid cell at most (4 to 10% in ID, 3 to 5% in gm), and not at all on a node other than the top VGS node, where the fraction of 1 becomes -1.
       Predicted Z_T, bandwidth and current shift by 6 to 18%, inside the 25% pred rows, so the fault is not caught.
     - A look-up test compares interpolated ID and gm with a direct ngspice operating point within 2%, at the points given in C2.
       The gmid_slope entry names that command.
       The grid is kept as fine as it is.
     - Look-up test, tests/lookup.test (worst 0.5% at tt and ss against 2%), and the gmid_slope [[fault]] entry, whose command `tclsh tests/all.tcl lookup.test` fails under the patch (signoff faults check).
   * - R3
     - high
     - Every footer is a fully-on nfet_g5v0d10v5, for which the PDK gives negative thermal noise.
       A trnoise amplitude taken from its .noise contribution is NaN (void run), or the .noise total reads low, so noise_tran fails or passes falsely.
     - Each fully-on switch is modelled as 4kT g_on at its operating point in both the trnoise source and the .noise reference, and the bench states this.
       The noise sizer fails on a negative or NaN contribution.
     - tests/noise.test (noise-negative, noise-nan, noise-segment-sizer, noise-switch-kit, noise-switch-sizer) and benches/noise.tcl, which models 39 fully-on devices as 4kT g_on at every corner and lists them in its output.
       With the kit's own noise for those devices the band power would read 0.689 of the reference at sf_cold_high and 0.935 at tt (signoff sim of the noise bench on commit a244de5, doc/benches.md, noise).
   * - R4
     - medium
     - The res_high_po card adds about 400 ohm of head resistance to each 0.69 um wide segment.
       A 2 kohm segment sized from 325 ohm/sq is 24% high, and with Rf1 and Rf3 both high the simulated Z_T rises by 50% or more (pred_zt near 0.65).
     - The table step characterises res_seg in ngspice, alone and as N in series, at every process, resistor corner and temperature.
       Sizing uses those values.
     - tests/res.test: one segment against the card's formula, ten against ten times one, and the table against the full library on 1 and on 10 segments; pred_zt of the predict bench (1.03 at tt on the schematic).
   * - R5
     - medium
     - Under footer_open no DOUT edge is ever correct, so the wake measure has no value and the run is void instead of failing.
       comparator_narrow gives 100 to 170 mV of offset, beyond a narrow search.
       A footer patch applied to the schematic alone leaves the extracted netlist unchanged.
     - The wake bench prints its window length when it finds no valid edge.
       The offset search spans at least +-300 mV and prints its bound when nothing trips.
       Both footer patches change the tiler as well as the schematic.
     - tests/offset.test (offset-above-span and offset-below-span print the bound at +-305 mV, offset-first-step and offset-last-step find trips at +-296 mV) and the comparator_narrow entry, caught by the offset row in signoff's faults check.
       tests/wake.test (wake-dead gives the 1000 ns window to the three lit runs of a receiver that reads dark throughout, and wake-past-window and wake-flip-last give the window when the last decision is wrong).
       The footer_shorted and footer_open patches change stage 3 in the netlist generator; their layout side comes with the tiler.
       In signoff's faults check on commit 70ca006 footer_shorted is caught by the ipd row (181 to 485 uA) and footer_open by the t_wake row (2000 ns at all 11 corners, and 1000 ns, the shorter window, on commit d4f1e29, doc/benches.md, Planted faults).
   * - R6
     - medium
     - An offset search by alterparam and reset can draw a new mismatch sample when the seed is not in the deck, and it costs about 10 transients per sample.
     - The offset bench never resets.
       A coarse staircase over +-300 mV in one transient brackets the trip point, and a fine staircase over the bracket is set by alter on the source.
       DOUT is read at every CLK edge.
     - tests/offset.test, offset-seed-repeats: the sized comparator at one seed (`.option seed=11`) gives one offset twice, and a slow ramp at that seed agrees within 2 mV.
   * - R7
     - medium
     - About 200 ngspice starts at 6 s of model load each (20 CPU minutes), plus 80 offset samples found by bisection on the whole receiver, take 45 to 60 minutes of wall time on 2 cores.
     - Offset is found on the comparator alone, now by a search of single decisions, and make test repeats no signoff bench.
       One run of each bench is timed when the bench is written, and the time is kept in doc/ci_budget.md.
       The hand checks of make test still rerun one corner of the pulse, pd, wake, offset, supply and thresh benches, about 60 CPU s, which stands open as plan:ci:hand_checks.
     - doc/ci_budget.md, which holds the time of the whole CI run and of one signoff run, and gains a line for each bench as it is written; the CI log.
   * - R8
     - medium
     - The plan had Rf2 setting the stage 2 bias.
       Nodes 1 and 2 are held by the feedback of stages 1 and 3, so Rf2 sets nothing at DC, and the imbalance current of stage 2 flows through Rf3.
     - The plan now gives Rf2 the role of lowering the output resistance of stage 2.
       Trip-point differences are held by the thresh rows, and every stage uses one L.
     - benches/thresh.sp, 1.5 to 5.5 mV over the 11 corners on commit 53ff51c.
       The hand check thresh-hand-check in tests/thresh.test solves the three stages about their own trip points at tt: 3.03 mV against 3.16 mV from the bench, of which stages 1 and 2 give -0.03 mV, because Rf2 carries most of the imbalance current of stage 2 back to node 1 (doc/benches.md, thresh).
   * - R9
     - low
     - With VQ clamped to VDD in sleep, VQ steps by 1.5 to 1.9 V at wake-up.
       Any VREF filter in the system slower than about 200 ns then breaks the 500 ns wake-up limit.
     - VQ has no clamp and floats in sleep.
       The load that holds it is covered by C1.
     - benches/wake.sp, whose runs leave VQ floating from 100 ns into the sleep until EN.
       t_wake is at most 105 ns at the five corners run so far (doc/benches.md, wake results).
   * - R10
     - low
     - 300 uA at the tt transimpedance of 6 to 20 kohm needs more swing than the supply gives, so gain_large cannot be met at tt or at the faster corners.
     - None, because the swing is bounded by the supply.
       gain_large stays a stretch row and is listed as unmet with this reason.
     - benches/pulse.sp, whose gain_drop_db of 10.07 to 14.20 dB misses the row at all 11 corners on the schematic (`signoff sim signoff/receiver.toml pulse --schematic -j 2` on commit 5de6ef4, doc/benches.md, pulse), and 10.00 to 13.93 dB with the photodiode clamp on commit d4f1e29.
       A stretch row gates nothing in signoff, so gain_large has no row in signoff/pending.
   * - R11
     - low
     - Each step of the plan is 5 to 15 times the size of a three-hour issue.
     - Every step is split into issues of about three hours, each ending in a passing check.
     - The issue list.
   * - R12
     - low
     - Switches sized for a 5% drop at ff_cold_high drop about 7.5% at ss_hot_low.
     - The tool models the switch resistance at every corner.
     - azuta::predict models the switch resistance at every corner; predict bench on the schematic (pred_idd_corners worst 1.03 over the 11 corners).
   * - C1
     - high
     - The plan relies on a system hold capacitor on VQ but gives it no value, and the planned wake bench leaves it out.
       At ss_hot_low the replica carries about 37 uA and has about 3.4 kohm of output resistance, so 1 nF gives a time constant of 3.4 us.
       After power-on, VQ reaches only about 0.2 V in 500 ns and a lit input reads dark.
       A load small enough to settle in time (under about 60 pF) is moved by 150 mV in 9 ms of sleep by 1 nA of leakage.
     - The wake bench carries the largest load that the system may hang on VQ, and starts VQ at 0 V and at VDD.
       The replica is sized or buffered to settle that load within the wake-up limit.
     - benches/wake.sp with 2 pF on VQ, started at 0 V and at VDD.
       tests/wake.test, wake-vq-hand: VQ settling at ss_hot_low within a factor of 2 of the replica's time constant (166 and 180 ns against 172 and 171 ns, see doc/benches.md, wake).
   * - C2
     - high
     - At the centre of a grid cell (t = 0.5 in VGS and VDS) every bilinear weight is 1/4, so code that uses 1-t for t, or swaps the VGS and VDS fractions, returns the correct value there.
       With 100 and 125 uA at adjacent VGS nodes both give 112.5 uA at the centre, but at t = 0.1 the reversed code gives 122.5 uA instead of 102.5 uA.
       A tool with this error passes both parts of the prediction check.
     - The look-up test compares at unequal fractions (0.25 in VGS, 0.75 in VDS) and includes a triode point where ID depends on both voltages.
     - tests/lookup.test, which also confirms that at its points a reversed slope moves id by more than 4%.
   * - D1
     - high
     - The noise bench of the plan replaced only the footers.
       With EN high and CLK held low, the enable inverter's and the clock gate's pull-down nfets and the low NAND2 of the SR latch are fully on too, so the sizer stops or the .noise total is NaN, and noise_tran has no value.
     - Fully-on devices are chosen from the operating point (VDS under 0.1 V, VGS more than 1 V over VTH), not by name, and the bench lists them.
       Gmin and source stepping are switched off in the bench, because gmin stepping left the SR latch at its metastable point at four corners, where the rule then found fewer devices.
     - benches/noise.tcl picks 39 devices at every corner, among them the enable inverter's pull-down, three devices of the clock gate, the four reset pfets and four devices of the SR latch (doc/benches.md, noise).
       tests/noise.test checks the rule 0.1 mV and 1 mV on either side of its limits.
   * - D2
     - high
     - A pd bench that starts asleep never clocks the comparator, so the SR latch rests at its symmetric metastable point and both NAND2 gates draw trip-point current of tens of uA.
       ipd then fails, and footer_shorted proves nothing.
     - The pd bench starts awake with a lit input, takes four clocked decisions, then drops EN, CLK and the photocurrent and averages the supply current over the last 100 ns of 1 us asleep.
       It fails when DOUT does not hold its 1 through sleep.
     - benches/pd.sp (ipd_ua at every corner, 1.9 to 33.0 nA on the schematic in signoff run on commit 70ca006), tests/pd.test with its hand check at ff_hot_high, and the footer_shorted entry.
   * - D3
     - medium
     - Counting 40 samples per row at all 11 corners gives 880 model loads, about 44 minutes on 2 cores.
     - None, because the count is wrong: rows with samples run at the typical corner (signoff help spec), so CI runs 40 comparator samples.
     - doc/ci_budget.md, which holds the time of the offset bench and of the whole signoff run.
   * - D4
     - medium
     - The rule that zt_mid holds with every feedback resistor 10% low failed on the sizing of commit 5e72879, at 2470 ohm in the prediction at ss_hot_low_rlow.
     - The search holds zt_mid with every feedback resistor at 0.9 of its value as a row at every corner, against 3000 ohm, and the size step checks the final sizing and prints d ln Z_T / d ln R.
       Header and footer fingers are added while each gives back 1% of a stage's gm at ss_hot_low, which gains the margin without more current.
     - tests/size.test (size-rule-holds, size-rule-past, size-search-infeasible); the study with `-resistors low` in doc/sizing.md, 3250 ohm in ngspice at ss_hot_low_rlow.
   * - D5
     - medium
     - Kickback of several fC into VOUT, which sees the output resistance of stage 3, moves the clocked decision by up to tens of mV, while VREF on INN is stiff.
       The offset and thresh rows measure with ideal inputs and cannot see it.
     - The kickback bench also finds the clocked trip point of the amplifier and comparator and compares it with the static one.
       It found a shift of over 100 mV (K2).
     - benches/kickback.sp (kick_mv, trip_ua, trip_shift_mv at every corner) and tests/kickback.test.
   * - N1
     - high
     - The review found that the kit's res_high_po reads no thermal noise in .noise, because its resistance is an expression.
       Its one-segment deck read 0 against 4.98 nV/rtHz for a plain 1.49 kohm resistor, so irn and the noise_tran reference would read 25 to 35% low.
     - None needed with ngspice 45 and the installed kit, where one res_seg reads 4kT R in .noise within 1%.
       The bench takes the resistor noise from the kit and adds no 4kT/R source of its own, which would count it twice.
       It stops on a resistor element that reads no noise, and at tt on one whose density is more than 1% from 4kT/R.
     - tests/noise.test (noise-segment-kit, noise-segment-sizer); benches/noise.tcl, where the 162 resistor elements of rx_top read 1.0000 to 1.0015 of 4kT/R at tt (doc/benches.md, noise).
   * - N2
     - medium
     - Z_T at ss_hot_low_rlow falls as about R to the power 3, because each local loop has a small gm Rf there and the undecoupled switches take part of the gm.
     - The sizing holds the rule of D4, and the study scales the resistors in ngspice through the kit's res_high_po parameters, with no ideal resistor in the netlist.
     - tests/study.test (study-scaled-segment); doc/sizing.md, section Resistors low, with d ln Z_T / d ln R of 3.23 in the prediction and 3.33 over the 10% step in ngspice.
   * - L2
     - high
     - With both comparator halves as one subcircuit, a patch to comp_half narrows both input devices, which adds no systematic offset.
     - Every size of comp_half is an instance parameter of each half, and the comparator_narrow patch narrows the input device of the INP half alone, in the netlist generator.
       The layout side comes with the tiler.
     - comparator_narrow entry, caught by the offset row in signoff's faults check; tests/comparator.test (comparator-netlist-sizes).
       In layout, comp_half.tcl draws each half under a name of its own with its own sizes (`bin/azuta cell comp_half -name`), and comparator_pair places comp_half_a and comp_half_b mirrored about the axis; it is clean in DRC and LVS (`signoff run signoff/receiver.toml --only drc,lvs,pex` on commit 53bda0a), and tests/comp_half.test draws a pair with one narrowed pre-amplifier input and finds each half's own width in the extraction.
   * - L1
     - high
     - signoff's lvs merges series resistors and does not compare resistor bodies, so a serpentine closed over a dropped segment still matches, and a 1.4% change in a long Rf passes every row.
     - The segment check (`bin/azuta segments`, run by .ci/run after signoff) counts the segments between the ends of each serpentine in its extracted netlist against its schematic, and compares one extracted segment with build/gmid/res.csv at tt within 2%.
       The segment_dropped patch, which leaves the place empty with both jumpers drawn, comes with the tiler.
     - tests/segment.test (a serpentine one short and closed over the gap, one too many, one left out with its jumpers, 1.9% and 2.1% off on either side); res_seg 1467.65 ohm extracted against 1467.65 ohm in the table and res_seg_row3 3 of 3 segments; segment_dropped pending as plan:fault:segment_dropped.
   * - L3
     - high
     - Rings around each NMOS and PMOS group cannot close, because the common gate and the OUT bar cross the 1 um between them.
     - One closed P+ loop to VSS outside the N-wells around each block as a whole, from ring_strip_p strips that join end to end and end to side, with no corner cell.
       signoff's lvs refuses the strips alone (their schematic holds no device), which stays pending with a tool: reason, and tests/ring_strip.test extracts them instead.
     - ring_p_inv and ring_p_inv_flip (inv_pair inside a P+ ring) clean in DRC and LVS, ring_n_test and the strip rows clean in DRC, on commit 53bda0a; tests/ring_strip.test; the ring closure check and ring_deleted come with the tiler (plan:check:ring_closure, plan:fault:ring_deleted).
   * - L4
     - medium
     - Half-spacing boxes cover like layers only; a P+ ring against an N+ strip, separate N-wells and a serpentine against a finger row need the cross-layer spacings (diff/tap.20 0.76 um, nwell.8 2.0 um, poly.9 0.48 um).
     - Finger rows end in finger_endcap (1.40 um, half of nwell.8 beyond the well overhang and half of diff/tap.20 to the VSS strip), serpentines in res_seg_end (a dummy segment with both heads on the substrate rail and a 0.475 um margin), and doc/cells.md gives the spacings the tiler keeps between rows of different kinds and between a ring and a row.
     - finger_row (cap, inv_pair, switch_p, switch_n, cap) and serpentine (res_seg_end at both ends) clean in DRC and LVS; ring_p_inv and ring_p_inv_flip at 0.76 um, where 0.755 um fails Magic's diff/tap.20; the pairs finger_serpentine_side, finger_serpentine_stack, ring_p_serpentine and ring_p_finger_row, each with its flip, clean in DRC and LVS at the gaps of doc/cells.md (Rows of different kinds), and DRC fails in each of the six that keeps a gap with that gap 5 nm smaller (`signoff run signoff/receiver.toml --only drc,lvs,pex` on commit 43dfad1).
   * - L5
     - high
     - inv_pair had its diffusions at its box edge, so at its pitch neighbouring fingers merged and met1 and li1 broke their spacing, and at a wider pitch its rails stopped short.
     - inv_pair is redrawn with a fixed box (FIXED_BBOX) that holds its diffusions 0.15 um inside the sides, with taps, rails and N-well running to the edges; switch_p and switch_n follow the same row layout.
     - inv_pair_row3, switch_p_row3 and switch_n_row3 clean in DRC and LVS (`signoff run signoff/receiver.toml --only drc,lvs,pex` on commit 53bda0a); tests/inv_pair.test and tests/finger_row.test.
   * - K1
     - medium
     - In the first draft of comp_half, X drove the upper nfet of its NAND2, whose source follows the other input (QO).
       The load on each X then depended on the latch state, and the trip point moved with the previous decision by 13 mV with 1 um NAND2 devices and by 5 mV with 0.42 um devices, a hysteresis that a one-way staircase reads as offset.
     - X drives the nfet next to VSS, whose source never moves, so both X nodes see one load whatever the state in the schematic (the drawn pair, K3).
     - tests/offset.test, offset-no-hysteresis: rising and falling staircases on the sized comparator without mismatch agree within 1 mV.
   * - K2
     - high
     - With the comparator on VOUT and VREF from a stiff source, the rising clock pulls the input-pair source down by about 0.3 V, and the gate charge that the input pair takes pulls VOUT down by over 100 mV at the moment of decision.
       At tt the clocked trip lies at -0.55 uA against 8.43 uA from the static figures, a shift of 114 mV against the 150 mV threshold margin, so a dark input reads light.
       A matched 3 kohm and 60 fF on INN cut the shift only to 43 mV in a trial at tt.
     - A continuous pre-amplifier (NMOS pair, diode-connected pfet loads, tail gated by EN) now sits in front of the latch, inside each comp_half.
       The latch sees two matched inputs of equal impedance, so the common-mode charge of the clock edge cancels in the decision.
       The comparator gains an EN pin, and the change was given to one fresh reviewer with the requirements and the plan (rows A1 and on).
     - benches/kickback.sp on rx_top: trip_shift_mv 0.6 to 3.0 mV and kick_mv 17 to 37 mV over the 11 corners (signoff run on commit 1be7222, doc/benches.md, kickback).
   * - K3
     - low
     - The drawn comparator_pair, extracted by Magic with its wiring capacitance and run without mismatch on offset_staircase.sp at tt, trips at 0.25 mV on the rising staircase and at -2.25 mV on the falling one, where the schematic trips within 0.5 mV.
       The extraction holds 6.24 fF between each NAND2 output and the other half's X (DOUT to the X of comp_half_b, QB to that of comp_half_a), so the NAND2 output that rises during an evaluation pulls on the opposite X, and the trip moves with the previous decision.
       The same extraction without those two capacitors trips at -1.25 and -1.75 mV.
     - None in the circuit or the layout yet, because the offset rows and every bench run on the schematic until the comparator is tiled (plan:block:comparator, plan:block:rx_top), where the offset bench will see the drawn pair.
       doc/benches.md (Comparator netlist) and doc/cells.md (comparator_pair) now name the schematic where they claim equal loads.
     - tests/offset.test, offset-no-hysteresis-pair, a listed miss that `make test` does not run; run once with the constraint set on commit 9d8e8a9, it failed with 0.25 against -2.25 mV.
   * - P1
     - medium
     - The prediction read the bandwidth 12 to 16% low, because each stage's forward admittance took cgd, the change of gate charge with the drain voltage, where the drain current follows cdg.
       In an ac run of one stage at tt the capacitive part of y21 was 39.0 fF against 7.3 fF from cgd.
       At ff, -40 C and 3.63 V the pfet's impact ionization doubled the output conductance at L = 2 um, which the prediction also left out.
     - The tables carry cdg and isub, y21 takes cdg and y22 adds the slope of isub.
       The search on the corrected prediction returns a sizing with 0.8% of bandwidth margin at ss_hot_low_rlow.
     - tests/predict.test (predict-stage-y, predict-stage-y-cold); the study in doc/sizing.md, bandwidth within 1% at tt, ss_hot_low and ff_cold_high.
   * - A1
     - medium
     - The offset rows run their samples at tt only, while the pre-amplifier's gain, which divides the load and latch parts of the offset, is least at the hot corners of low supply.
       The reviewer's decks gave 2.64 at fs_hot_low against 3.60 at tt and projected a 3 sigma of 17.3 to 19.0 mV there.
     - The sizing measures the pre-amplifier at every corner, takes the corner of least gain (2.97 at ss_hot_low on the sizing of commit 19b0420), scales the parts behind the pre-amplifier by the ratio of gains, and refuses an expected sigma above 5.33 mV (3 sigma of 16 mV) there.
       The expected sigma is 4.73 mV at tt and 5.08 mV at ss_hot_low.
       make mc is to run the offset samples at ss_hot_low and fs_hot_low as well as at tt and ss_cold_low.
     - tests/comparator.test (comparator-sigma-bound, comparator-weakest, comparator-weakest-sigma).
       `signoff sim signoff/receiver.toml offset --schematic --samples 40` at ss_hot_low gave -12.25 to 13.25 mV and a 3 sigma of 14.6 mV, and at fs_hot_low -11.75 to 13.25 mV and 14.8 mV, on commit 19b0420; make mc is pending (plan:make:mc).
   * - A2
     - low
     - The sizing refused a pre-amplifier gain under 2 only at tt and ss_cold_low, neither of which has the least gain, and the gain falls with the input common mode because the triode tail current follows it.
     - The pre-amplifier is measured at all 11 corners, each at its own VQ less 150 mV from an operating point of the replica, and a gain under 2 or a missing bandwidth edge at any corner stops the sizing.
     - tests/comparator.test (comparator-preamp-gain-limit, comparator-preamp-no-bandwidth, comparator-preamp-off).
   * - A3
     - low
     - The offset bench did not state its input common mode, and with the triode tail the offset depends on it.
     - The bench holds INN at VDD/2 less 150 mV, 1.500 V at tt against 1.499 V for VQ less 150 mV in the sizing, and prints that level as a plain line.
       Its samples run at tt only.
     - benches/offset.sp; doc/sizing.md (input common mode at tt).
   * - A4
     - low
     - The latch inputs see 1/gm_p of the loads, 27 to 48 kohm, so the clock edge pulls both pre-amplifier outputs down by about 0.11 V (hand) and cuts the latch's headroom at the decision below the static 0.45 V.
       The clocked trip of the sized comparator had been run at two corners only.
     - None to the sizes.
       The clocked trip was run at all 11 corners with the sized comparator, and the latch decides within 1.26 ns (rising) and 1.39 ns (falling) at ss_cold_low for a 1 mV input, against 10 ns of evaluation.
     - benches/kickback.sp (trip_shift_mv 0.6 to 3.0 mV, signoff run on commit 1be7222); benches/decision.sp at ss_cold_low on commit 0c7c9cb.
   * - A5
     - low
     - The thresh rows take 130 mV, the 150 mV threshold margin less the 20 mV comparator limit, which leaves no room for the clocked trip shift (up to 3.0 mV) or the pre-amplifier's noise (0.63 mV rms input-referred in the reviewer's deck), and nothing checks the sum.
     - The kickback bench prints trip_shift_mv at every corner.
       A check of the project's own holds the thresh 3 sigma plus 20 mV plus the largest trip shift within 150 mV, with every limit as it is.
     - `bin/azuta budget`, which .ci/run runs after `signoff run`, with tests/budget.test.
       On the signoff sim run of the kickback and thresh benches on commit 53ff51c it gave 18.72 mV of thresh 3 sigma, 20 mV for the comparator and 5.04 mV of trip shift at ss_hot_low_rlow, 43.76 mV in all against 150 mV (doc/benches.md, threshold budget).
       The pre-amplifier's noise is not in the sum until the noise bench measures it.
   * - A6
     - low
     - With each pre-amplifier output driving the latch input of the other half, two nets cross the mirror axis, and a crossing drawn on one layer leaves the halves unequal (about 0.4 mV of offset by hand, seen only after extraction).
     - Each pre-amplifier output drives the latch input of its own half, and DOUT is the NAND2 output of the INP half, which restores its sense.
     - tests/comparator.test (comparator-netlist-halves); the offset runs of A1 and at tt on commit 19b0420 (-11.25 to 12.75 mV, 3 sigma 13.7 mV).
   * - A7
     - medium
     - The reviewer timed 15 to 17 s for one ngspice start with the kit's whole library, which would make about 200 starts take 28 minutes on 2 cores before any simulation.
     - The project's own decks take only the kit's process section (azuta::spice::library), which loads in 0.17 s (one nfet op at tt and at ss_hot_low), and signoff's own runs are timed in the whole CI run.
       The sizing adds 11 pre-amplifier runs of about 0.8 s each.
     - doc/ci_budget.md.
   * - S1
     - medium
     - A falling 100 mV, 1 ns step on VDD takes VOUT minus VQ down by up to 208 mV (ff_cold_high), 201 mV (fs_cold_high) and 185 mV (sf_cold_high) with 2 pF on VQ, so VOUT falls below VREF for about 1.2 to 1.4 ns and a clock edge in that time reads a dark input as light.
       The 2 pF on VQ holds VQ while VOUT follows the supply; with VQ unloaded VOUT minus VQ rejects the supply by 35.6 to 48.6 dB at 1 MHz, with the 2 pF by only 18.7 to 24.7 dB.
     - Not fixed.
       The plan allows the system up to 2 pF on VQ, and a larger or a faster threshold needs a VQ buffer and a new review.
       supply_step is a stretch row with no limit, and the finding stays open in signoff/pending.
     - benches/supply.sp (step_mv and step_diff_mv with a rising step at every corner) and the falling step on copies of commit c20c917 (doc/benches.md, supply); pending as plan:design:supply_step.
   * - B1
     - high
     - VREF was an ideal source equal to VQ less 150 mV in every receiver bench, so the wake-up counted only the replica's settling and the clock charge thrown into INN vanished.
     - Every receiver bench drives VREF through the system's network, a behavioural source at VQ less 150 mV behind 10 kohm with 1 pF on VREF, which draws nothing from VQ.
       The wake bench's worst t_ns rose from 85 to 145 ns and its tt figure from 65 to 105 ns, kick_mv rose by 0.05 to 0.23 mV, and the largest trip_shift_mv fell from 5.04 to 4.58 mV (one step of the fine staircase).
       thresh, zt_mid, bw, psrr and step_mv did not move beyond 0.05 MHz, 0.0001 dB and 0.03 mV.
     - tests/benches.test, bench-receiver-network, holds the network lines of all eight decks on rx_top equal.
       tests/wake.test, wake-vref-hand: the VREF time constant in both dark runs at ss_hot_low, 10.17 and 10.04 ns against 10.21 ns by hand (10 kohm times 1 pF and INN's 21.3 fF).
       signoff sim of kickback, thresh and wake on commits 3d41403 and 7f8480f (doc/benches.md, kickback and wake).
   * - B2
     - high
     - The offset rows ran at tt only, with INN at VDD/2 less 150 mV, while the threshold common mode is VQ less 150 mV (VQ minus VDD/2 is -79 mV at ss_cold_low and +133 mV at fs_hot_low).
       440 runs of the staircase bench at 4.1 CPU s, twice over with comparator_narrow, would not fit CI.
     - INN is VQ of vq_reference, the replica in kit devices written by `bin/azuta netlist`, less 150 mV, and the trip is found by a binary search of single decisions from reset on the 0.5 mV grid over +-300 mV, 12 or 13 decisions and about 1 CPU s a run.
       Both rows hold at all 11 corners on the schematic, with no change to the comparator.
     - signoff run on commit d4f1e29: 440 samples from -12.25 to 13.25 mV, mean less and plus 3 sigma -17.43 and 14.65 mV at the worst corners (doc/benches.md, offset).
       tests/offset.test, offset-hand-check: the search against the staircase at seed 14, ss_cold_low, 0.75 against 1.25 mV.
       comparator_narrow is still caught, 373 of 440 samples outside the row.
   * - B3
     - medium
     - The wake bench's lit runs used 100 uA, 3 to 13 times the static trip current, so an input just past the threshold was never tried.
     - Two more runs at 1.25 times the corner's static trip with VQ from 0 V and at 0.75 times it with VQ from VDD, which must read 0, the static trip found in the deck by an op and an ac as the kickback bench finds it.
       The near dark run from VDD sets t_ns at every corner, 85 to 145 ns.
     - tests/wake.test (the fake's trip at 1.24 and 1.26 and at 0.76 and 0.74 times the static trip, the near runs held to 300 uA); signoff run on commit d4f1e29.
   * - B4
     - medium
     - pd held CLK low in sleep, while the system may run the clock through sleep, and tried sleep after a lit decision only.
     - pd runs four transients, CLK held low and running at 50 MHz, each after lit and after dark decisions, and ipd_ua is the largest; 600 ns of sleep, read over the last five clock periods.
       The running clock reads 3.0 to 7.6 nA more, most of it the integration error of 50 ps steps at the clock edges (within 1.5 nA of nothing at 10 ps), and the row reads 39.4 nA at sf_hot_low against 33.0 nA before.
     - tests/pd.test (each run's DOUT checks just past 80%, the largest in each run in turn and in both orders, a pumped 1.65 uA clock current within 1 nA); tests/pulse.test, the clock_current test on the project's own switched list (267 fC a cycle, 13.35 uA, each share halved in turn fails it); signoff sim of pd on commit d89a923; footer_shorted still caught, 181 to 485 uA.
   * - B5
     - medium
     - psrr_db was printed as a supply gain (-4.4 to -5.0 dB), so a bound written as rejection would pass a design that amplifies the supply.
       The lit transients drove IN 0.8 to 3.4 V above VDD, up to 6.35 V, past the 5 V gate rating, through an ideal source.
     - psrr_db and psrr_diff_db are -20 log of the gain at 1 MHz, 4.43 to 4.96 dB and 18.72 to 24.67 dB over the corners.
       A kit pd2nw diode of 400 um2 on IN, its cathode on a source of its own at the supply, clamps every lit transient: IN now peaks 0.45 to 0.90 V above VDD and at 4.43 V at most.
       The 0.8 V of the plan holds at 27 C and above (0.796 V with all of 300 uA in the diode at tt) but not at -40 C, where the junction needs 0.90 V at ss_cold_low; about 40 times the area would be needed there.
       The kit's hvt variant of the diode needs only 0.858 V for 300 uA at -40 C (400 um2, ss), but ngspice found no operating point for it in 6 of 12 one-diode decks (timed out after 20 s), so it is not used.
       IN stays below the gate rating at every corner, so the diode is not grown, and the cold figure stays open in signoff/pending as plan:bench:clamp_cold.
     - tests/supply.test (gains of 0.5 and 2 read +6.02 and -6.02 dB in the ac and the sine decks, a sign flip between them fails); tests/pulse.test (pulse-clamp-hand, 104.8 uA and 0.605 V against the hand figures); signoff run on commit d4f1e29 (doc/benches.md, supply and pulse).
   * - T1
     - high
     - The plan allowed 75 minutes of CI against the 60 of the requirements, with 880 offset runs at 4.1 CPU s and six long wake runs.
     - The offset run costs 1.07 CPU s, the six wake runs 40.5 CPU s at tt against 61.5 CPU s for the four old ones, and make test runs its files in parallel.
     - doc/ci_budget.md, with the whole CI run on 2 cores.
   * - T2
     - medium
     - A lit near-threshold run with VQ from VDD cannot fail, because VREF then settles from above.
     - The near lit run starts VQ at 0 V and the near dark run at VDD.
     - benches/wake.sp, runs near_lit_vss and near_dark_vdd; tests/wake.test.
   * - T5
     - low
     - A clamp diode with its cathode on VDD returns its current into the measured supply and hid the lit maximum of idd_active at ss_cold_low (0.1508 down to 0.1264 mA).
     - The diode's cathode sits on a source of its own, and the pulse bench prints IN's peak and the diode's current.
       The lit average at ss_cold_low reads 0.1522 mA, above the dark 0.1382 mA, and sets the row there.
     - tests/pulse.test, pulse-clamp-supply (105 uA in the clamp leaves the supply current at 1 mA); signoff run on commit d4f1e29.
   * - V1
     - high
     - The offset_3sigma row held only the mean plus three sigma, while the mean less three sigma reads -17.4 mV at ss_hot_low, so a comparator whose mean drifts negative could pass with that side past -20 mV.
     - The locked row holds both sides, -20 to 20 mV, and thresh_3sigma the same at 130 mV.
       No limit moved and the project's copy of the specification was made equal to the lock.
     - signoff run on commit d4f1e29: offset_3sigma -17.43 to 14.65 mV over the 11 corners, thresh_3sigma -12.95 to 18.72 mV at tt.
   * - V2
     - medium
     - A fixed-seed mutation draw (seed 20261225, 12 single changes over benches/offset.sp, wake.sp, thresh.sp, kickback.sp, decision.sp and azuta/netlist.tcl, each run against its test file) left three changes that passed every test and one that hung.
       Starting the near_dark_vdd run's VQ at twice the supply passed, because the settling and VREF-lag tests read only lit_vss, lit_vdd and dark_vdd.
     - A test reads every run's start level and VREF at EN.
     - tests/wake.test, wake-starts: with the rail at 2 VREF at EN reads 6.449 V against 3.15 V and VQ settles in 138.46 ns against 117.72 ns.
   * - V3
     - medium
     - Loosening the wake bench's check that VREF lies inside the rails at the operating point (gt 0 to gt 1) passed every test.
     - Cases with VREF 1 mV inside and 1 mV outside each rail at the op.
     - tests/wake.test, wake-vref-rail; the loosened check stops the case 1 mV inside VSS.
   * - V4
     - medium
     - With the offset search's end condition off by one (`while phase le 3`) the bench ran 4804 decisions in 15 s until a CPU limit stopped ngspice, so a bench fault would hang CI instead of failing it.
     - Every while loop in the benches stops after a fixed count with a line beginning "error:", exit status 1 and no figure: 16 offset decisions, 60 wake samples a run, 80 coarse and 110 fine kickback samples, 70 staircase samples a pass and 45 ramp samples.
       Figures print after their loop.
       The decks written by azuta/*.tcl hold no loop.
     - tests/offset.test, offset-endless (the changed condition stops at 16 decisions; 18 of 32 offset tests fail in 23 s, none hangs); tests/kickback.test and tests/wake.test, the cases that reach each limit.
       signoff sim of offset (no mismatch and three samples) and wake at ss_hot_low on commits 52f2a50 and 5f70b40 gave byte-identical logs.
   * - V5
     - low
     - Bisecting the offset search at a third of the bracket instead of the half passed, because the bracket and vos_mv come out the same.
       benches/decision.sp had no test file, and it printed empty figures with exit status 0 when DOUT never crossed VDD/2.
     - A test on the exact order and count of the search's decisions for one trip.
       tests/decision.test on a behavioural comparator with unequal rising and falling delays, a hand check at tt against the bench manual, and a bench that now stops with an error line and no figure when an edge is missing or DOUT crosses only after CLKI has fallen.
     - tests/offset.test, offset-order (the third-point bisection fails it alone); tests/decision.test (swapped rise and fall lines, rise=1 for rise=2 and VDD/4 for VDD/2 each fail four cases; decision-never-rises, -never-falls and -late-fall failed when first written and pass since the bench checks its meas; decision-hand-check 0.903 and 1.037 ns at tt against 0.90 and 1.04 ns).
