# CI budget

CI must finish `bash .ci/run` within 60 minutes on as few as 2 cores. Each step below is timed once when it is written, from a clean clone with an empty HOME.

| step | wall time | machine | run |
|---|---|---|---|
| whole .ci/run | 9 s | 8 cores | clean clone of the commit that added inv_pair |
| make test (16 cases) | 2.2 s | 8 cores | same run |
| signoff run, inv_pair only (drc 5 s, lvs 1 s, pex 1 s) | 5 s | 8 cores | same run |
| whole .ci/run | 235 s | 2 cores (taskset -c 0,1) | clean clone of the commit that added the ac and predict benches |
| whole .ci/run | 316 s | 2 cores (taskset -c 6,7) | clean clone of commit 482ce68 (the repairs of the first four steps) |
| whole .ci/run, make test 367 cases, signoff spec 307 s and faults 113 s | 682 s | 2 cores (taskset -c 6,7) | clean clone of commit 7e63a52 (comparator, offset and kickback benches) |
| whole .ci/run, make test 469 cases, signoff spec 838 s and faults 860 s | 1999 s | 2 cores (taskset -c 6,7), other jobs on the other cores | clean clone of commit d92221d (rx_top, pre-amplifier, wake and pd benches, four faults) |
| whole .ci/run, make test 549 cases, signoff spec 947 s and faults 992 s | 2279 s | 2 cores (taskset -c 6,7), other jobs on the other cores | clean clone of commit ab7c005 (pulse, thresh and supply benches, the threshold budget check) |
| whole .ci/run, make test 737 cases, signoff spec 1118 s and faults 924 s | 2576 s | 2 cores (taskset -c 6,7), a second CI run on two other cores | clean clone of commit f21c986 (noise bench, every leaf cell but the row pairs) |
| whole .ci/run, make test 862 cases, signoff spec 1120 s (offset at 11 corners, 440 runs) and faults 771 s, 3842 CPU s | 2220 s | 2 cores (taskset -c 6,7), no other CI run | clean clone of commit 1361969 (bench conditions: offset search at every corner, VREF network, near-threshold wake, pd with the clock running, PSRR as rejection, photodiode clamp) |
| make layout, eight finger cells and test rows | 4 s | 8 cores, shared with other jobs | worktree at commit 358ceab (finger rows) |
| signoff run --only drc,lvs,pex, seven finger cells and test rows (drc 6 s, lvs 2 s, pex 2 s) | 7 s | same | same |

The Debian packages were already installed on that machine, so the run did no apt-get install.

## Device tables

Each process corner is one ngspice run of 48 DC sweeps (two devices, eight lengths, three temperatures, 1,156 points each) and three small resistor decks. Each run was timed alone with `bin/azuta table -jobs 1` on an otherwise idle machine, on the commit that added the tables.

| corner | wall time | table size |
|---|---|---|
| tt | 11.5 s | 8.64 MB |
| ff | 8.8 s | 8.64 MB |
| ss | 9.6 s | 8.64 MB |
| fs | 8.0 s | 8.64 MB |
| sf | 9.6 s | 8.64 MB |

All five in parallel took 19.5 s on 8 cores, and 24.7 s when held to two cores with `taskset -c 0,1 bin/azuta table -jobs 2`. The tables are built in CI and never committed.

## Sizing

The search of `bin/azuta size` took about 80 s on one core (`make size` 99.5 s with the tables rebuilt first, on 8 cores). It runs in one Tcl process, so it takes about as long on 2 cores. On commit 59f3355, where the search walks the finger pairs in order of their sum and sizes the amplifier twice around the comparator, `make size` took 27 s with the tables in place, and tests/size.test took 30 s.

The prediction and ngspice were timed side by side in one run of `make study` on the commit that added the sizing tool. The prediction was timed after the tables were loaded and with its bias cache emptied, and ngspice includes its start and model load.

| corner | one prediction | one ngspice op and ac | ratio |
|---|---|---|---|
| tt | 146.0 ms | 575.0 ms | 3.9 |
| ss_hot_low | 147.4 ms | 326.1 ms | 2.2 |
| ff_cold_high | 147.8 ms | 560.0 ms | 3.8 |

A prediction whose stage biases are already cached (as in the search, where only the feedback segments change) takes about 7 ms, most of it in the bandwidth search.

## Benches

Timed with `signoff sim signoff/receiver.toml BENCH --corner tt --schematic` on the commit that added the benches, on 8 cores. signoff runs each bench at the 11 locked corners.

| bench | one run at tt | notes |
|---|---|---|
| ac | 1.0 s | op and ac from 100 kHz to 10 GHz, 40 points a decade |
| predict | 2.7 s | loads one table (about 1 s), predicts, runs the ac bench |
| offset | 1.0 s | a binary search of 12 or 13 single decisions from reset (commit fa3a08a); the rows run 40 samples at each of the 11 corners, 440 runs, 469 CPU s in all and 247 s on 2 cores, against 2.8 to 3.3 CPU s a run for the staircase bench it replaces |
| kickback | 31.4 s | amplifier and comparator, 0.7 us of dark transient and two staircases of 1.4 and 2.0 us |
| decision | under 1 s | not run by signoff run, because no row holds it |
| wake | 40.5 CPU s | six transients of 1.32 us, 0.3 us of sleep and a 1 us window (commit 3d41403), against 61.5 CPU s for the four transients of 3 us before; footer_open reruns all 11 corners |
| pd | 15.3 CPU s | rx_top, four transients of 85 ns awake and 600 ns asleep, CLK held low (1 ns steps) and running (50 ps steps), after lit and dark decisions (commit 6a0d829); all 11 corners took 93 s with -j 2, against 11.0 CPU s a corner and 66 s for the one transient of 1 us asleep before |
| supply | 3.4 s | rx_top, one ac point at 1 MHz and a 310 ns transient, 2.8 s of CPU in ngspice, all 11 corners in 18 s with -j 2 |
| pulse | 19.4 s | rx_top, 808 ns at 300 uA and 708 ns at 10 uA with the clock running, timed on commit 5de6ef4; all 11 corners took 118 s with -j 2 and 218 CPU s, about 3.6 CPU minutes more for each signoff run |
| thresh | 1.3 s | one op of rx_top; the 11 corners and 40 samples at tt, 51 runs, took 19.6 s with -j 2 (35 s of CPU) on commit f0d8a66 |
| noise | 30.3 s | rx_top; the listing, the op, .noise and 190 ac runs (17.0 s) and a 1.07 us trnoise transient (9.6 s) at tt, about 4 s at each other corner, which runs no transient; all 11 corners took 42.7 s with -j 2 and 80 s of CPU on commit a244de5, and tests/noise.test 3.6 s |

The first three rows were timed on the commit that added the benches, and offset and kickback on commit c18354e. With the ac and kickback benches on rx_top (commit c6dd21c), one run at tt took 1.2 s (ac) and 45.9 s (kickback) on a machine shared with other runs. The whole `signoff run` with the ac and predict benches and the gmid_slope fault took 39 s, of which the fault took 34 s. On commit c18354e, with the offset and kickback benches and the comparator_narrow fault added, it took 150 s on 6 cores (taskset -c 0-5), of which the spec check took 94 s and the two faults 56 s. On commit 70ca006, with the wake and pd benches and the two footer faults added, the whole `signoff run` took 665 s on 8 cores shared with no other run, 45.6 CPU minutes, of which the spec check took 227 s and the four faults 437 s. footer_open reruns the wake bench at all 11 corners, so the wake bench runs 22 times in one signoff run. The pd bench was timed on commit 98173c5, on a machine shared with other runs. ngspice alone took 7.4 s of the 7.9 s at tt, and `tclsh tests/all.tcl pd.test`, which runs the bench at ff_hot_high beside its fakes and two operating points, took 10 s. The supply bench was timed on commit c20c917, on a machine shared with other runs. `tclsh tests/all.tcl supply.test` on commit 9f741c1, which runs the bench and its sine deck at tt beside its fakes, took 8.1 s, 7.7 s of it CPU.

The clamp diode on IN (commit 4471194) was timed side by side on signoff's run.sp of tt from the run of commit d4f1e29, each deck on a core of its own with and without the diode line, four at once: kickback 53.0 against 50.5 CPU s and wake 57.1 against 51.4 CPU s, so it costs 5 and 11%. The same decks took 40 to 45 CPU s on a quieter machine, so the absolute times of this paragraph are high. The pulse bench took 20.3 CPU s at tt with the diode and the threshold network.

The hand checks of make test rerun one corner of six signoff benches beside their own operating points. Each was timed alone on one core (`tclsh tests/FILE.test -match NAME` on commit 1361969): pulse-hand-check 25.7 s, wake-vq-hand 21.2 s (with wake-vref-hand, which shares its two dark runs), pd-hand-check 16.5 s, offset-hand-check 6.2 s, supply-sine-hand 5.8 s and thresh-hand-check 2.7 s, about 78 s, of which about 60 s is the rerun bench. Design review R7 has make test repeat no signoff bench, so this stands open in signoff/pending as plan:ci:hand_checks. decision-hand-check (1.3 s) runs a deck that signoff does not run.

The run of commit 1361969 took 2220 s against the 60-minute limit and the 50-minute target, 356 s less than the 2576 s of commit f21c986, although the offset rows went from 40 to 440 runs: the offset search, the shorter wake runs and the faults check (771 s against 924 s) won back more than the pd runs and the clamp cost. make test and the builds took the remaining 300 s or so, and the longest test file, wake.test, about 100 s. The runs had grown from 682 s to 2576 s in three issues, most of it in signoff's spec and faults checks, and footer_open alone reruns the wake bench (about 61 s a corner) at all 11 corners. The 60-minute limit leaves about 17 minutes for the tiled blocks and the benches on extracted netlists, so those steps must measure their cost when they are written.
