# Mismatch study

## Offset at each corner

The offset_3sigma row holds the mean plus and minus three sigma of the offset bench over 40 fixed-seed mismatch samples at each corner. The offset bench freezes the LO at 32 phases and averages the DC output. The conversion bench prints the DC of the IF with the LO running as `offset_mv`, without mismatch. Its excess over the offset bench without mismatch at the same corner is added to the mean below, so that the margin of the row is stated for the running LO.

| Corner | Offset bench, no mismatch | offset_mv, no mismatch | Excess | 40 samples: mean, sigma | Interval | Interval with the excess |
|---|---|---|---|---|---|---|
| tt | -0.047 mV | 0.147 mV | 0.19 mV | 0.52 mV, 5.31 mV | -15.42 to 16.46 mV | -15.23 to 16.65 mV |
| ss_hot | -0.052 mV | 0.116 mV | 0.17 mV | 0.50 mV, 5.04 mV | -14.61 to 15.61 mV | -14.45 to 15.78 mV |
| ff_cold | -0.048 mV | 0.167 mV | 0.21 mV | 0.57 mV, 5.80 mV | -16.84 to 17.97 mV | -16.63 to 18.19 mV |

Every interval lies within the +/-40 mV of the row, and the worst, ff_cold with the excess, leaves 21.8 mV. The figures come from `signoff run signoff/folded_mixer.toml -j 4` on commit b38a831. The compact folding node of commit 5c38578, in the `signoff run signoff/folded_mixer.toml` of that commit, reads:

| Corner | Offset bench, no mismatch | offset_mv, no mismatch | Excess | 40 samples: mean, sigma | Interval | Interval with the excess |
|---|---|---|---|---|---|---|
| tt | -0.040 mV | 0.115 mV | 0.15 mV | 0.41 mV, 5.05 mV | -14.73 to 15.55 mV | -14.57 to 15.70 mV |
| ss_hot | -0.045 mV | 0.091 mV | 0.14 mV | 0.39 mV, 4.77 mV | -13.93 to 14.71 mV | -13.80 to 14.85 mV |
| ff_cold | -0.041 mV | 0.130 mV | 0.17 mV | 0.44 mV, 5.50 mV | -16.07 to 16.96 mV | -15.90 to 17.13 mV |

The mean and sigma of that run are read back from the printed interval (its centre and a sixth of its width). The worst interval leaves 22.9 mV, and the pair's cross-coupled rows and its sources on the tap bars did not move the systematic offset. The offset bench without mismatch is the own row offset_nominal (+/-1.5 mV at every corner), which that run met at every corner. The sigma is that of the 40 samples, with n - 1 in the denominator.

### Before and after the symmetric supply feed and LO tree

The first layout (commit dc38357, the same layout up to commit 5b2b461) fed the two IF loads from VDD trunks at the block's sides that also carried the folding sources' current, and fed LOP and LON from one side, so that the switch gates sat in two groups at different wiring resistance from their pin. Commit b38a831 feeds both loads from one VDD node on the block's axis and draws each LO net as one track fed on the axis. The static figures below come from operating points of the extracted netlist at tt without mismatch: the offset deck that `signoff sim signoff/folded_mixer.toml offset --corner tt --samples 0` wrote, run with `.dc VPHASE 0 32 8` in place of its sweep, and with a print of the two load-top nodes that `python3 -m germix.study tops` names. The wiring resistance comes from `python3 -m germix.study lo` on the same extracted netlist.

| Figure at tt, no mismatch | First layout | Commit b38a831 |
|---|---|---|
| VDD at the top of RLP and of RLN, LO at its common mode | 1.19478 V and 1.18815 V | 1.196034 V and 1.196035 V |
| Static offset, LO at its common mode | 4.08 mV | -0.086 mV |
| Static offset, LO fully to one side and to the other | 13.18 mV and 0.05 mV | 0.128 mV and -0.208 mV |
| Wiring resistance from LOP to its 20 switch gates | 53.1 to 57.2 ohm and 117.3 to 120.5 ohm | 21.2 to 22.9 ohm |
| Wiring resistance from LON to its 20 switch gates | 53.8 to 56.9 ohm and 116.4 to 120.4 ohm | 21.4 to 23.2 ohm |
| Offset bench (offset_nominal) | 6.09 mV | -0.047 mV |
| Running LO (offset_mv) | 9.95 mV | 0.147 mV |

With the LO running, the new layout reads 0.19 to 0.21 mV above the offset bench at every corner, against 3.2 to 4.7 mV on the first layout, so no cause above 1 mV remains to be named. On the first layout, 0.3 us transients at tt with the wiring of single nets collapsed into one node read 9.97 mV as extracted, 4.52 mV with VDD collapsed, 6.74 mV with LOP and LON collapsed and 1.28 mV with VDD, VSS, LOP and LON collapsed, which is what led to the new feeds.

The first layout's 40-sample intervals, from the signoff run of commit 300d6d2, were -8.39 to 21.06 mV at tt, -7.99 to 19.91 mV at ss_hot and -9.51 to 22.70 mV at ff_cold (means of 6.34, 5.96 and 6.60 mV, sigmas of 4.91, 4.65 and 5.37 mV). The means now lie within 0.6 mV of zero. The sigmas read 0.39 to 0.43 mV (8 to 9 percent) higher, which is within the spread of a 40-sample estimate (about 11 percent), and the extracted netlist numbers its devices anew with each layout, so a seed draws other values than before.

## IIP3 at ss_hot and ff_cold

The common-mode loop holds only the sum of the two switch pairs' currents, so mismatch can split them and cost IIP3 while commutation hides the split from the offset row (case S2 of doc/design_review.rst). This study runs the conversion and twotone benches on ten fixed-seed mismatch samples at ss_hot and at ff_cold on the schematic, and the worst sample of each corner again on the extracted netlist, against the limits of the specification. It runs outside CI.

### Schematic

The ten samples of each corner came from two commands, which use the kit's mismatch sections with seeds 1 to 10:

```
signoff sim signoff/folded_mixer.toml conversion twotone --corner ss_hot,ff_cold --schematic --samples 10 -j 3
signoff sim signoff/folded_mixer.toml twotone --corner ss_hot,ff_cold --schematic --samples 10 -j 3
```

The first ran the twotone deck of an earlier revision at -40 and -34 dBm. The second ran the deck then committed, the 1 MHz plan at -36 and -30 dBm that is now the long form (`-D twotone=twotone_long`), and its figures are the IIP3 columns below. The gain and supply current columns are those of the conversion bench.

| Sample | ss_hot gain | ss_hot IIP3 | ss_hot slopes | ff_cold gain | ff_cold IIP3 | ff_cold slopes |
|---|---|---|---|---|---|---|
| none | 16.80 dB | -2.67 dBm | 3.01, 3.00 | 21.28 dB | -5.59 dBm | 3.09, 3.08 |
| 1 | 16.81 dB | -2.18 dBm | 2.98, 3.05 | 21.27 dB | -4.11 dBm | 3.06, 3.14 |
| 2 | 16.58 dB | -2.63 dBm | 3.12, 3.01 | 20.90 dB | -7.03 dBm | 3.15, 3.08 |
| 3 | 16.94 dB | -3.16 dBm | 3.00, 3.02 | 21.44 dB | -7.65 dBm | 3.06, 3.08 |
| 4 | 16.91 dB | -4.33 dBm | 2.87, 2.92 | 21.29 dB | -9.59 dBm | 2.88, 2.92 |
| 5 | 16.75 dB | -4.35 dBm | 2.76, 2.85 | 21.12 dB | -8.73 dBm | 2.82, 2.90 |
| 6 | 16.87 dB | -3.87 dBm | 2.86, 2.93 | 21.41 dB | -6.46 dBm | 2.98, 3.01 |
| 7 | 16.70 dB | -2.60 dBm | 3.07, 2.96 | 21.07 dB | -5.70 dBm | 3.11, 3.03 |
| 8 | 16.87 dB | withheld | 2.56, 3.06 | 21.38 dB | -7.98 dBm | 2.81, 3.12 |
| 9 | 16.70 dB | withheld | 3.18, 3.26 | 21.06 dB | withheld | 3.19, 3.32 |
| 10 | 16.80 dB | -1.88 dBm | 3.18, 3.14 | 21.24 dB | -4.28 dBm | 3.18, 3.17 |

The slopes are those of the 1 MHz and the 4 MHz product. The supply current spans 2.52 to 2.82 mA at ss_hot and 2.66 to 3.07 mA at ff_cold, within the 3.5 mA row. The gain spans 16.58 to 16.94 dB at ss_hot (sigma 0.11 dB) and 20.90 to 21.44 dB at ff_cold (sigma 0.18 dB), so the gain row holds on every sample with at least 1.58 dB of margin.

IIP3 spreads far more than the gain. Among the printed figures it spans -4.35 to -1.88 dBm at ss_hot and -9.59 to -4.11 dBm at ff_cold. Three of the twenty samples are withheld, because a product rises outside 3 plus or minus 0.25 dB per dB. The twotone deck of these runs placed its tones at f_rf and f_rf + 1 MHz, which puts the RF second-order product f2 - f1 on the 1 MHz bin of the lower IM3 product and the second harmonic of the 2 MHz IF tone on the 4 MHz bin of the upper one. The bench has since moved its tones to f_rf + 1 MHz and f_rf + 2 MHz (doc/benches.md), and the samples of this page were not run again. Without mismatch both cancel in the differential output, but mismatch lets them through. In the run at -40 and -34 dBm, where the third order is weaker against them, eight samples were withheld. There the 5 MHz bin, which only a second-order product (2 MHz plus 3 MHz) reaches, read 0.08 uV without mismatch at ss_hot and 10.5 uV on sample 8, where it rose by 12 dB for the 6 dB step. The printed figures of the other samples carry some of these products too. Sample 4 at ff_cold read IM3 products three times those of the design without mismatch at both levels of that run, with a second-order part of about 11 uV at 5 MHz against 33 uV at 1 MHz, so most of its loss is third order, which is the split between the switch pairs that case S2 describes.

The samples that miss a row are listed below. At ss_hot the samples 1, 2, 3, 6, 7 and 10 meet every row that the two benches measure. At ff_cold no sample meets the iip3 row, which the design without mismatch misses there too. After extraction, the reruns of ss_hot seed 5 and ff_cold seed 4 miss the iip3 row as well (next section).

| Corner | Samples | Row | Figure |
|---|---|---|---|
| ss_hot | 4, 5 | iip3 | -4.33 and -4.35 dBm |
| ss_hot | 8, 9 | iip3 | withheld by the slope check |
| ff_cold | 1 to 8, 10 | iip3 | -4.11, -7.03, -7.65, -9.59, -8.73, -6.46, -5.70, -7.98 and -4.28 dBm |
| ff_cold | 9 | iip3 | withheld by the slope check |

### Extracted netlist

The extracted netlist has one device for each finger, so the kit's mismatch draws a different set of values there for the same seed. A rerun at the seed of a worst schematic sample is therefore another sample of the same distribution, not the same one. The reruns took the deck that signoff wrote for the schematic sample, with its corner, models and seed, and included the extracted cell in place of the schematic one.

| Corner | Seed | Deck | Gain | Supply current | IIP3 |
|---|---|---|---|---|---|
| ss_hot | 3 | conversion with 0.2 us of settling | 15.67 dB | 2.54 mA | not run |
| ss_hot | 5 | committed conversion and twotone decks | 15.53 dB | 2.42 mA | withheld, slopes 2.22 and 3.10, intercepts -4.15 to -1.04 dBm |
| ff_cold | 4 | conversion with 0.2 us of settling, committed twotone deck | 20.14 dB | 2.91 mA | withheld, slopes 2.39 and 2.97, intercepts -9.78 to -8.00 dBm |

Seed 5 is the worst IIP3 sample of ss_hot at -36 and -30 dBm and seed 3 the worst at -40 and -34 dBm. Seed 4 is the worst of ff_cold at both levels. The gain row holds on both ss_hot seeds after extraction, with 0.53 and 0.67 dB of margin against 1.58 dB on the worst schematic sample. At ss_hot seed 5 the 1 MHz product rose at 2.22 dB per dB, so IIP3 was withheld. Its worst intercept, -4.15 dBm at the lower level, is 0.15 dB short of the iip3 row, and the other three lie between -1.83 and -1.04 dBm. The twotone bench read a gain of 15.52 dB on the same run. So seed 5 misses the iip3 row after extraction by its worst intercept, while the extracted netlist without mismatch reads -2.50 dBm at ss_hot. At ff_cold seed 4 the 1 MHz product rose at 2.39 dB per dB and IIP3 was withheld. Its intercepts lie 2.5 to 4.3 dB below the -5.49 dBm of the extracted netlist without mismatch, so this sample misses the iip3 row after extraction as it does on the schematic.

The rerun of one sample takes the deck that the schematic run wrote for it and the extracted cell that `signoff run` wrote beside each bench. From the project's root, for seed 5 at ss_hot, the steps are these (the first line writes the schematic samples to a folder of their own):

```
signoff sim signoff/folded_mixer.toml twotone --corner ss_hot --schematic --samples 10 -j 3 --out build/study/sch
mkdir -p build/study/ss5
sed 's#^\.include cells.spice#.include ../../signoff/folded_mixer/spec/twotone/ss_hot/cells.spice#' \
    build/study/sch/spec/twotone/ss_hot_sample_5/run.sp > build/study/ss5/run.sp
printf "osdi '%s'\n" $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi > build/study/ss5/.spiceinit
(cd build/study/ss5 && ngspice -b run.sp > run.log)
SIGNOFF_DIR=build/study/ss5 SIGNOFF_CORNER=ss_hot_sample_5 SIGNOFF_F_RF=2.45e9 SIGNOFF_F_LO=2.448e9 \
    python3 benches/twotone_post.py
```

The ss_hot seed 5 twotone rerun ran this way on one core in 1434 s, on the extracted cell of the commits a487af3 to f10d659, whose layouts are the same. The earlier reruns in the table ran the same steps on the same extracted cell, from the decks of the schematic commands at the top of this page.
