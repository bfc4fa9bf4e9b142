# CI budget

CI must finish within 60 minutes on two cores, and signoff runs two simulations at a time there. The extracted netlist sets the cost, because it runs about five times slower per time step than the schematic.

## Whole run

The project's CI ran `.ci/run` for the landing that ended with commit f10d659 and passed in 2598 s (43 min 18 s), within the 60 minutes of the budget. It ran on a machine of the project's two-core kind. The earlier landing that ended with commit 1d3084c passed in 860 s there.

On this development machine, pinned to two cores, `.ci/run` on a clean clone took 1467 s (24 min 27 s) for 1d3084c and 3346 s to 4112 s for c1eaac5 and edec42b, which differ from f10d659 only in docs, pending rows and the helper that the twotone post script and the bench renderer call to convert between dBm and amplitude. So the same work took 1.3 to 1.7 times as long here, and the figures below, which come from here, bound the CI run from above. The margin of 17 minutes on CI was what later benches had to fit in. The offset samples at three corners, offset_nominal and iip3_crossing take about 8 to 11 minutes of it (estimate below), so the noise bench needs the step cost cut first. The VSS straps did not cut it (below), so fewer and wider fingers with the sizing come next.

The project's CI passed the landing that ended with commit 5b2b461 in 1466 s.

`.ci/run` on a clean clone of commit 3521921, which adds the noise sources and their tests (doc/noise_method.md), placed beside a copy of ../shared, pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on those cores, took 5055 s (84 min 15 s) and exited 0 with SIGNOFF OPEN and lock PASS. pytest took 430 s (360 passed, 3 xfailed) with tests/test_noise.py (47 passed, 212 s) running beside it, the spec step 3766 s and the faults step 811 s (6 of 6), and every figure of the spec step matched the run of commit 5635dda. That is over the 60 minutes. The spec and faults steps did the same work as in the earlier run of 5635dda (3296 s in all, with pytest 309 s, spec 2431 s and faults 522 s) and took 1.55 times as long, and the conversion deck of this run's tt folder, stopped at 0.1 us, took 45 to 58 s on one core against 28.37 s for the same kind of run on the netlist of commit 855f821 in an earlier session. `.ci/run` on a clean clone of commit 5635dda, run the same way right after it, took 4765 s (79 min 25 s) and exited 0 with SIGNOFF OPEN and lock PASS, with pytest 507 s, the spec step 3430 s and the faults step 782 s. So the machine ran at about two thirds of its earlier speed during these runs, neither commit ended within 60 minutes on it, and the 290 s between the two runs is within the spread of the same work here (the spec step took 336 s longer in the first run). The noise tests add about 140 s of one core beside the other tests, which keep both cores busy for part of their run. The 60-minute bar was not shown on this machine for commit 3521921.

`.ci/run` on a clean clone of commit b480b49, which adds tests and the study's first-sizing base to the commit below, placed beside a copy of ../shared, pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on the machine, took 3427 s (57 min 7 s) and exited 0 with SIGNOFF OPEN and lock PASS. pytest took 321 s (360 passed, 3 xfailed), the spec step 2474 s and the faults step 599 s, and the figures matched the run of 34c416a within 0.002 dB. The same work took 138 s longer than in that run, within the spread of about a fifth between runs here, so the margin on this machine is under 3 minutes. CI has run 1.3 to 1.7 times faster than this machine, but the next bench cannot join before the step cost falls (the nf_dsb row of signoff/pending).

`.ci/run` on a clean clone of commit 34c416a, the chosen bias of doc/bias_study.md, placed beside a copy of ../shared, pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on the machine, took 3289 s (54 min 49 s) and exited 0 with SIGNOFF OPEN and lock PASS. pytest took 349 s (358 passed, 3 xfailed), the spec step 2403 s and the faults step 501 s, against 249 s, 1824 s and 399 s for commit d0d1051 below. The spec step grew by 1.32 times, a little more than the 1.17 times of the step cost measured below, and the run leaves 5 minutes of the 60 here. The new tests of the bias (two supply ramps and a release from the zero-current state at four corners, and the operating points of the hand values) add about 100 s to pytest.

`.ci/run` on a clean clone of commit d0d1051, placed beside a copy of ../shared and pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on the machine, took 2508 s (41 min 48 s) and exited 0 with SIGNOFF OPEN and lock PASS. That commit adds tests and the refusal of cut netlists and of labels off their metal, and changes no bench, netlist or layout. pytest took 249 s (312 passed, 3 xfailed), the spec step 1824 s and the faults step 399 s, and the gains, IIP3 and area matched the run of 012ea0f. Its spec step took 338 s longer than that run's for the same work.

`.ci/run` on a clean clone of commit 721730e, the compact folding node and gate feed, pinned to two cores with `taskset -c 6,7`, with an empty HOME, took 1918 s (31 min 58 s) while one other simulation ran on the machine's other cores. pytest took 193 s (288 passed, 2 xfailed), `make wiring` about 10 s, the spec step 1383 s and the faults step 313 s. It exited 1 on the faults check alone, because the patch of the fault open_switch_drain no longer applied to a wrapped line of the layout compiler. The next commit made the patch again against that line, and the patched copy fails LVS as before. The new layout's extracted netlist holds 2162 wiring resistors and 501 wiring capacitors, against 2135 and 531 for the layout of commit b38a831, and the spec step took less than in the runs of that layout below.

`.ci/run` on a clean clone of commit b7c14d1, the symmetric supply feed and LO tree with docs, pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on the machine, took 2069 s (34 min 29 s) and exited 0 with SIGNOFF OPEN. pytest took 186 s (260 passed, 2 xfailed), the spec step 1525 s and the faults step 340 s. Its twotone runs took 446 to 484 s and its conversion runs 115 to 120 s, two at a time, close to the rates of the run of 8df59f9, as the step cost measured below (1.06 times the first layout's) leads one to expect. The lock check read N/A there, because a clone outside the project's folder has no ../shared/lock beside it.

`.ci/run` on a clean clone of commit 123e41b, which changes only docs from 8df59f9, run the same way right after it, took 2599 s (43 min 19 s) and exited 0 with SIGNOFF OPEN. pytest took 232 s, the spec step 1941 s and the faults step 406 s. Its twotone runs took 490 to 673 s and its conversion runs 121 to 150 s, so the same work took 423 s longer than in the run before it.

`.ci/run` on a clean clone of commit 8df59f9, pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on the machine, took 2176 s (36 min 16 s) from its start to its last line, and exited 0 with SIGNOFF OPEN. pytest took 203 s (235 passed, 2 xfailed), the spec step 1507 s and the faults step 442 s. Against the run of edec42b below, this spec step also ran the offset bench on 40 samples at ss_hot and ff_cold, the offset bench without mismatch at every corner for offset_nominal, and a fourth twotone run for iip3_crossing, and still took 736 s less. Each extracted twotone run took 408 to 521 s and each conversion run 119 to 134 s, two at a time, against about 20 and 5 minutes in the run of c1eaac5. The benches step as many times as before, and the cause of the faster runs was not found, so the spread between runs here is larger than the fifth stated below, and the margin of this run is not one that CI can count on.

An estimate of the new work, not a run: one twotone run and 83 offset runs cost about 420 s and 170 s of one core at this run's rates, or about 5 minutes of wall time on two cores. At the rates of the c1eaac5 run, about 20 minutes for a twotone run and 5 s for an offset run, they would cost about 14 minutes. That would take the 55 min 46 s of the edec42b run here to about 70 minutes, and the 43 min 18 s of the project's CI for f10d659 to about 52 to 54 minutes if CI stays 1.3 to 1.7 times faster than here.

`.ci/run` on a clean clone of commit edec42b, which changes only docs from f10d659, pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on the machine, took 3346 s (55 min 46 s) and exited 0 with SIGNOFF OPEN. pytest took 361 s (213 passed, 2 xfailed), the spec step 2243 s and the faults step 713 s, and every figure of the spec step matched the c1eaac5 run below. So the same work took 766 s less than in the c1eaac5 run, on the same cores of the same machine, which puts the spread between runs here at about a fifth.

`.ci/run` on a clean clone of commit c1eaac5, pinned to two cores with `taskset -c 6,7`, with an empty HOME and no other simulation on the machine, took 4112 s (68 min 32 s) and exited 0 with SIGNOFF OPEN. That is over 60 minutes here, though CI ran the same work in 43 minutes. pytest took 367 s, the spec step 2753 s and the faults step 958 s. Each extracted twotone run took about 20 minutes and each conversion run about 5 minutes, two at a time, and the faults halve_gm_fingers and double_tail_ratio ran six more conversion runs. The run pays about 10 ms a step on the extracted netlist at 20 points per LO period, against the 7.3 ms that the plan took from 40 points per LO period.

The last timed run before the twotone and offset benches was `.ci/run` on a clean clone of commit 3d275a8, pinned to two cores with `taskset -c 6,7` and an empty HOME. It took 26 min 51 s, of which the spec step, with the conversion bench at 40 points per LO period and the cmloop bench, took 1143 s. 

## Cost of each bench

Each bench was timed on its own core with `signoff sim ... -j 1` on the extracted netlist of commits a487af3 and 7ae5a87, whose netlists are the same, while the other cores of the machine ran other simulations, so the figures include some sharing. The time per step is the run's time, less about 25 s of extraction, over the steps that the maximum step sets.

| Bench | Simulated time | Steps at 20 points per LO period | Run at ff_cold | Time per step |
|---|---|---|---|---|
| conversion | 0.6 us | 29,400 | 290 s | 9.0 ms |
| twotone | 2.6 us | 127,300 | 1254 s | 9.7 ms |
| offset, one sample | 33 DC points | - | about 5 s (216 s for 40 samples with the extraction) | - |

The commands were `taskset -c N signoff sim signoff/folded_mixer.toml BENCH --corner ff_cold -j 1`, and `signoff sim signoff/folded_mixer.toml offset -j 1` for the 40 samples at tt.

Per corner, CI runs one conversion, one twotone, one cmloop and one offset run without mismatch, and the offset bench runs 40 times at each corner. The own row iip3_crossing adds one twotone run at ff_cold with vdd = 1.14. In the run of commit 8df59f9 the 123 offset runs took 252 s of run time together, about 2 s each, and 338 s of wall time on the two cores. The faults halve_gm_fingers and double_tail_ratio each rebuild the design and run the conversion bench at the three corners on their own extracted netlist, so they cost six more conversion runs.

## Bias devices and the cost of a step

The chosen bias (doc/bias_study.md) adds the constant-gm cell, its start-up and the bias feeds. The extracted netlist of its layout at commit 855f821 holds 265 devices, 2902 wiring resistors and 780 wiring capacitors, against 212, 2162 and 501 for the layout of commit 99e663b (`python3 -m germix.study caps`). A 0.1 us conversion run at tt on each extracted netlist, run in three alternating pairs pinned to one core with `taskset -c 7` and timed as whole processes (the old netlist as the baseline), took 28.37 s against 24.19 s (medians), 1.17 times as long. The layout of commit 34c416a, with narrower MP3 and MBO fingers, extracts to 2749 wiring resistors. The benches and their lengths are unchanged, so the spec and faults steps are expected to grow by about that factor.

## Noise sources and the cost of a step

The noise sources of doc/noise_method.md were timed on a 0.1 us conversion run at tt (`python3 -m germix noise-deck --kind tones|held|none --netlist NETLIST`), on the schematic and on the extracted netlist of the layout of commit 5635dda (`signoff extract signoff/folded_mixer.toml folded_mixer`). The sources are the 36 thermal rows of the table, the 27 flicker rows that reach 1 percent of their device's thermal density in the band, and the two source halves, over a 40 MHz band around baseband, f_lo, 2 f_lo and 3 f_lo. Each figure is the median ratio of whole-process times, taken pair by pair from runs pinned to one core with `taskset` and alternating with the deck without sources. The machine's other cores ran other simulations during some of these runs, and the plain runs spread by up to a fifth.

| Netlist | Plain deck | Tones, 0.5 us record (5,936 tones) | Tones, 1 us record (11,761 tones) | Held, at the bench step |
|---|---|---|---|---|
| schematic | about 10 s | 1.53 (1.43 to 1.84, 3 pairs) | 1.86 (1.81 to 2.33, 3 pairs) | 4.78 (3.36 to 5.38, 3 pairs) |
| extracted | about 41 s | 1.24 (0.85 to 1.38, 5 pairs) | 1.45 (1.36 to 1.46, 3 pairs) | 5.64 (5.12 to 5.74, 3 pairs) |

The held kind keeps the flicker rows as 1,007 tones. It costs more on the extracted netlist than on the schematic, because every hold breaks the step and each step there is dearer. The tones cost about 46 ns per tone and Newton iteration, so their share falls as the netlist's own step cost grows. A 0.5 us record, which the noise method needs for a spread of 1 dB over the flat band, costs 1.24 times the plain deck on the extracted netlist. The tests of tests/test_noise.py took 140 s on one core, and `make test` runs them beside the other tests, which took 309 s in the two-core run of commit 5635dda.

## Step size and settling

The conversion and twotone decks step at 20 points per LO period. On the extracted netlist at ff_cold the conversion bench read 20.121 dB at 20 points (0.1 us of settling) and 20.073 dB at 40 points (0.2 us of settling), and the 40-point run took 526 s against 290 s. The twotone bench at 40 points per LO period does not finish within the 30 minutes that signoff allows a run on the extracted netlist, so it was run with ngspice directly on the deck that `signoff sim` wrote, with the levels of the committed deck. It read 20.04 dB and -5.47 dBm at 40 points in 2580 s, against 20.09 dB and -5.49 dBm at 20 points in 1254 s, and the four intercepts agree within 0.05 dB (-4.64, -5.21, -4.72 and -5.47 dBm at 40 points against -4.62, -5.16, -4.75 and -5.49 dBm). Both agree well within the 0.3 dB that the step change allows.

The conversion bench settles for 0.1 us. On the schematic at 20 points per LO period it read 19.098, 16.800 and 21.285 dB at tt, ss_hot and ff_cold with 0.1 us, against 19.095, 16.800 and 21.280 dB with 0.2 us, and the supply current moved by at most 0.1 percent (`signoff sim` with `--schematic` on copies of the deck rendered with `settle_us=0.1` and `0.2`). The twotone bench settles for 0.5 us, because the IF common-mode loop settles with a time constant of about 84 ns after the LO starts, and a gain that still drifts in the window leaks the IF tones into the IM3 bins (doc/benches.md).

## VSS straps and the cost of a step

The plan needs about a quarter off the time per step on the extracted netlist before the noise bench joins CI, and it counted on VSS drawn as continuous straps for the first cut, because collapsing the first layout's VSS mesh into one node had cut a 0.1 us conversion run at tt from 31.9 s to 20.9 s. The layout of commit b38a831 keeps the guard ring and the ten tap bars as continuous Activ and Metal1 and ties the VSS trunks to them with Via1 arrays, and that did not cut the step cost.

Each figure below is the median of whole-process times of runs pinned to one core with `taskset -c 7`, alternating pair by pair with runs of the netlist named in the last column, on a 0.1 us conversion run at tt (4904 time points and about 16,000 Newton iterations in every case). The deck is the one that `signoff sim signoff/folded_mixer.toml conversion --corner tt` wrote, with `.tran` stopped at 0.1 us and its `wrdata` removed, and each netlist is the cells.spice of a `signoff sim` or `signoff run` folder. Nothing else ran on the machine during these calls.

| Extracted netlist | Wiring resistors, on VSS | Median time (runs) | Ratio (least to greatest) | Against |
|---|---|---|---|---|
| first layout (commit 5b2b461) | 1978, 1282 | 15.82 s (5), 3.23 ms a step | | |
| commit b38a831 | 2135, 1430 | 17.87 s (5), 3.64 ms a step | 1.06 (0.87 to 1.18) | first layout |
| commit b38a831, every NMOS bulk node joined to the VSS pin | 2021, 1316 | 13.42 s (3) | 0.74 (0.66 to 0.90) | commit b38a831 |
| commit b38a831, VSS collapsed | 705, 0 | 12.26 s (3) | 0.65 (0.63 to 0.68) | commit b38a831 |

Each pair ran `taskset -c 7 ngspice -b run.sp` in the folder of the new netlist and then in that of the old one, five pairs after one pair that was not counted, and three pairs without it for the last two lines. The ratio is taken pair by pair. Single runs of the same decks here spread by about 10 percent.

So the new layout costs about as much a step as the first one. The VSS net of its extraction has 1430 resistors among only 288 nodes, and 118 of those nodes are bulk nodes of the 154 NMOS devices, which the extraction keeps apart and joins to the tap nodes and to each other through the substrate. Joining those bulk nodes alone gives most of what collapsing all of VSS gives. A layout study on copies of the built GDS tried the taps drawn other ways, each extracted with `signoff sim ... offset --corner tt --samples 0`:

| Taps drawn | VSS resistors | Ratio to commit b38a831 |
|---|---|---|
| ring and bars as built, with one contact every 3 um instead of at minimum pitch | 1452 | not timed against b38a831; 1.11 (0.89 to 1.23) against the first layout, 3 runs |
| six bars next to the NMOS rows, ring as built | 1084 | 0.95 (0.90 to 1.03), 5 runs |
| ring contacted only near the trunks, two bars with Metal1 and contacts only where the trunks cross them | 513 | 0.92 (0.80 to 0.96), 5 runs |
| ring and every bar removed (a bound, not a layout) | 290 | 12.6 s in a single run, against 18.2 s for the first layout |

The contact density did not matter, and the variant with the fewest VSS resistors leaves N+ up to 25.7 um from a contacted tie, past the 20 um of LU.b, so none of them was taken. The straps give no cut of the step cost, and the quarter is still missing (named in the reason of the nf_dsb row of signoff/pending, since the noise bench is the bench that needs it; the locked list of open items has no row of its own for the step cost). The bulk nodes come from how the extraction models the substrate, so the levers left are fewer and wider fingers, which cut the number of devices and so of bulk nodes (23 percent a step in the trial below, with the sizing), and the twotone on a 2 MHz grid.

## Cuts not taken

Fewer and wider fingers cut the cost of a step most. A copy with the pair at 8 units of two 4 um fingers and the common-mode amplifier's MA and MB at 3 units of two 4 um fingers extracted to 142 devices against 190. Its conversion run at tt took 6.2 ms a step, against 8.1 ms for the committed layout at ff_cold in the same loaded hour. The pair's fingers then no longer matched MREF's 2 um fingers, so the pair drew more current (3.09 mA of supply current at tt on the schematic against 2.75 mA). IIP3 at -40 and -34 dBm fell from -3.45 to -5.21 dBm at tt and from -5.31 to -6.77 dBm at ff_cold. That change needs MREF re-sized and its own sizing run, so it was left to the sizing search. A shorter twotone settling was not taken, because the loop's 84 ns settling leaks the IF tones into the IM3 bins below 0.5 us (doc/benches.md).
