# CI budget

CI must finish within 60 minutes on two cores, and signoff runs two simulations at a time there. The extracted netlist sets the cost, because it runs about five times slower per time step than the schematic.

## Whole run

The project's CI passed the landing that ended with commit 409d546 (the noise sources) in 2799 s and the one before it, which ended with commit 5635dda (the tracking bias), in 1861 s. Runs on this development machine have taken 1.3 to 1.7 times as long as the project's CI for the same work, and runs of the same commit here have spread by a fifth or more between sessions and between hours, so each change is timed back to back with the commit before it.

The runs below are `.ci/run` on a clean clone placed beside a copy of ../shared, pinned to two cores with `taskset -c 6,7`, with an empty HOME. Each exited 0 with SIGNOFF OPEN (lef and nf_dsb on pending rows), lock PASS and faults 6 of 6. The figures of the spec step agree within 0.001 dB between the runs of one commit, whose extracted netlists differ in the names of some wiring nodes. Run 1 shared the machine with up to five simulations of the tone-plan comparison on its other cores for its first 18 minutes, with one or two more until its 26th minute, and with a timing run on one core during its faults step. Run 3 shared it with a pytest run on one other core for 9 minutes of its pytest step. Runs 2 and 4 had the machine to themselves.

| Run | Commit | pytest | Spec step | Faults step | Whole run | Twotone runs | Conversion runs |
|---|---|---|---|---|---|---|---|
| 1 | 409d546, 1 MHz plan | 404 s | 2676 s | 629 s | 3759 s (62 min 39 s) | 783 to 873 s | 188 to 200 s |
| 2 | 39fb6ef, 2 MHz plan | 364 s | 2162 s | 661 s | 3228 s (53 min 48 s) | 567 to 620 s | 202 to 248 s |
| 3 | 409d546, 1 MHz plan | 425 s | 2902 s | 658 s | 4033 s (67 min 13 s) | 851 to 917 s | 209 to 221 s |
| 4 | 69b6127, 2 MHz plan, crossing row first | 380 s | 1980 s | 725 s | 3134 s (52 min 14 s) | 519 to 584 s | 211 to 216 s |

The runs followed each other on the same cores in the order of the table. Run 2 took 531 s less than run 1 before it and 805 s less than run 3 after it, and run 4 took 899 s (15 min) less than run 3 before it. The conversion deck did not change, and its runs took 188 to 200 s in run 1, 202 to 248 s in run 2, 209 to 221 s in run 3 and 211 to 216 s in run 4, so the machine ran fastest during run 1 although other simulations shared it, and runs 3 and 4 are the pair that ran at the same speed.

The twotone bench is the only bench whose length changed. Its four runs on the extracted netlist cost 3536 core-seconds in run 3 and 2224 in run 4. The spec step of run 2 also showed an idle core: signoff starts the runs row by row, the locked rows first, and the own row iip3_crossing stood last, so its twotone run (620 s) started only after every offset and cmloop run had ended and ran alone. Commit d64eecb puts that row first among the own rows. It still starts after the 120 offset samples of the locked row offset_3sigma, and in run 4 it started beside the cmloop runs, about a minute earlier than in run 2, and then ran alone for about 7 minutes.

## Room left for the noise bench

Run 4 leaves 7.8 of the 60 minutes on this machine. The noise bench, not built yet, is to run about 0.8 us at each of the three corners (0.1 us of settling and a record of about 0.7 us, for a spread of 1 dB over a band flat within 0.5 dB) and needs the image conversion gain beside the RF one. An estimate, not a run: at the conversion rate of run 4 (about 355 s of one core for each simulated microsecond) and about 1.33 times the plain deck's cost a step for the tones of a 0.7 us record, between the 1.24 and 1.45 measured for 0.5 and 1 us records (Noise sources below), the noise runs cost about 1130 core-seconds, and three conversion runs at the image about 640 more, about 15 minutes of two cores. So the noise bench does not fit yet on this machine. A fifth less a step, which the sizing search's fewer and wider fingers are to bring (23 percent a step in the trial under Cuts not taken), would take run 4 to about 42 minutes and the noise line to about 12, about 54 minutes in all. The project's CI has run the same work 1.3 to 1.7 times faster than this machine, which would put run 4 at 31 to 40 minutes there.

## Cost of each bench

The figures below come from runs 3 and 4 above, two runs at a time on two cores, and from one pair of decks timed back to back on one core. The time per step is the run's time over the steps that the maximum step sets (1 / (20 f_lo)).

| Bench | Simulated time | Steps at 20 points per LO period | Run at ff_cold | Time per step |
|---|---|---|---|---|
| conversion | 0.6 us | 29,376 | 214 s (run 4) | 7.3 ms |
| twotone, 2 MHz plan | 1.6 us | 78,336 | 519 s (run 4) | 6.6 ms |
| twotone, 1 MHz plan (long form) | 2.6 us | 127,296 | 851 s (run 3) | 6.7 ms |
| offset, one sample | 33 DC points | - | 4 s on average (498 s for 123 runs, run 4) | - |

The two twotone decks differ only in their tone offsets and windows, so a step should cost the same in both. The decks that signoff wrote for tt in run 1 and for the short-form comparison, stopped at 0.1 us (4904 time points) with their `wrdata` removed and run on the same cells.spice, took 36.3 s (short form) and 37.4 s (long form) as medians of three alternating pairs pinned to core 5, a ratio of 0.93 (0.92 to 1.07) taken pair by pair. So the 2 MHz plan cuts each twotone run by its length, to 1.6 / 2.6 = 0.62 of the 1 MHz plan's.

Per corner, CI runs one conversion, one twotone, one cmloop and one offset run without mismatch, and the offset bench runs 40 times at each corner. The own row iip3_crossing adds one twotone run at ff_cold with vdd = 1.14. The faults halve_gm_fingers and double_tail_ratio each rebuild the design and run the conversion bench at the three corners on their own extracted netlist, so they cost six more conversion runs.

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

The conversion bench settles for 0.1 us. On the schematic at 20 points per LO period it read 19.098, 16.800 and 21.285 dB at tt, ss_hot and ff_cold with 0.1 us, against 19.095, 16.800 and 21.280 dB with 0.2 us, and the supply current moved by at most 0.1 percent (`signoff sim` with `--schematic` on copies of the deck rendered with `settle_us=0.1` and `0.2`). The twotone bench settles for 0.5 us, because the IF common-mode loop settles with a time constant of about 84 ns after the LO starts, and a gain that still drifts in the window leaks the IF tones into the IM3 bins. With the 2 MHz plan, 0.25 us of settling read the lower level 0.4 to 0.6 dB low at ff_cold and at the crossing (doc/benches.md).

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

Fewer and wider fingers cut the cost of a step most. A copy with the pair at 8 units of two 4 um fingers and the common-mode amplifier's MA and MB at 3 units of two 4 um fingers extracted to 142 devices against 190. Its conversion run at tt took 6.2 ms a step, against 8.1 ms for the committed layout at ff_cold in the same loaded hour. The pair's fingers then no longer matched MREF's 2 um fingers, so the pair drew more current (3.09 mA of supply current at tt on the schematic against 2.75 mA). IIP3 at -40 and -34 dBm fell from -3.45 to -5.21 dBm at tt and from -5.31 to -6.77 dBm at ff_cold. That change needs MREF re-sized and its own sizing run, so it was left to the sizing search. A shorter twotone settling was not taken, because 0.25 us, the only shorter time that keeps the level step on a common zero crossing of the 2 MHz tones, read the lower level 0.4 to 0.6 dB low (doc/benches.md).
