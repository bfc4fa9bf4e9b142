# Mismatch study at ss_hot and ff_cold

The common-mode loop holds only the sum of the two switch pairs' currents, so mismatch can split them and cost IIP3 while commutation hides the split from the offset row (case S2 of doc/design_review.rst). This study runs the conversion and twotone benches on ten fixed-seed mismatch samples at ss_hot and at ff_cold on the schematic, and the worst sample of each corner again on the extracted netlist, against the limits of the specification. It runs outside CI.

## Schematic

The ten samples of each corner came from one command, which uses the kit's mismatch sections with seeds 1 to 10:

```
signoff sim signoff/folded_mixer.toml conversion twotone --corner ss_hot,ff_cold --schematic --samples 10 -j 3
```

That run used the twotone deck of an earlier revision, with tones at -40 and -34 dBm, and a PWL source stepped the tone amplitude over 10 ns at the start of the 0.1 us settling before the upper window. The committed deck runs at -36 and -30 dBm, so the IIP3 figures below are those of the lower levels.

| Sample | ss_hot gain | ss_hot IIP3 | ss_hot slopes | ff_cold gain | ff_cold IIP3 | ff_cold slopes |
|---|---|---|---|---|---|---|
| none | 16.80 dB | -2.79 dBm | 2.95, 2.92 | 21.28 dB | -5.31 dBm | 2.95, 2.99 |
| 1 | 16.81 dB | -2.28 dBm | 2.93, 3.04 | 21.27 dB | -4.18 dBm | 2.83, 3.04 |
| 2 | 16.58 dB | -2.66 dBm | 3.09, 2.95 | 20.90 dB | -6.82 dBm | 3.10, 3.04 |
| 3 | 16.94 dB | -3.22 dBm | 2.92, 2.99 | 21.44 dB | -7.49 dBm | 2.97, 3.04 |
| 4 | 16.91 dB | withheld | 2.74, 2.82 | 21.29 dB | -10.00 dBm | 2.81, 2.88 |
| 5 | 16.75 dB | withheld | 2.61, 2.70 | 21.12 dB | withheld | 2.67, 2.78 |
| 6 | 16.87 dB | withheld | 2.73, 2.83 | 21.41 dB | -6.92 dBm | 2.80, 2.87 |
| 7 | 16.70 dB | -2.82 dBm | 3.05, 2.87 | 21.07 dB | -5.76 dBm | 2.97, 2.91 |
| 8 | 16.87 dB | withheld | 1.80, 2.80 | 21.38 dB | withheld | 2.13, 2.98 |
| 9 | 16.70 dB | withheld | 3.17, 3.41 | 21.06 dB | withheld | 2.93, 3.35 |
| 10 | 16.80 dB | -1.55 dBm | 3.17, 3.20 | 21.24 dB | -3.76 dBm | 2.99, 3.11 |

The slopes are those of the 1 MHz and the 4 MHz product. The supply current spans 2.52 to 2.82 mA at ss_hot and 2.66 to 3.07 mA at ff_cold, within the 3.5 mA row. The gain spans 16.58 to 16.94 dB at ss_hot (sigma 0.11 dB) and 20.90 to 21.44 dB at ff_cold (sigma 0.18 dB), so the gain row holds on every sample with at least 1.58 dB of margin.

IIP3 spreads far more than the gain. Among the printed figures it spans -3.22 to -1.55 dBm at ss_hot and -10.00 to -3.76 dBm at ff_cold, against -4 dBm without mismatch at ss_hot and a missed -5.31 dBm at ff_cold. Eight of the twenty samples are withheld, because a product rises outside 3 plus or minus 0.25 dB per dB. The tones of the specification place the RF second-order product f2 - f1 on the 1 MHz bin and the second harmonic of the 2 MHz IF tone on the 4 MHz bin. Without mismatch both cancel in the differential output, but mismatch lets them through. The 5 MHz bin, which only a second-order product (2 MHz plus 3 MHz) reaches, reads 0.08 uV without mismatch at ss_hot and 10.5 uV on sample 8, where it rises by 12 dB for the 6 dB step. So the withheld samples carry second-order products on the read bins, and the printed figures of the other samples carry some of them too. Sample 4 at ff_cold reads IM3 products three times those of the sample without mismatch at both levels, with a second-order part of about 11 uV at 5 MHz against 33 uV at 1 MHz, so most of its loss is third order, which is the split that case S2 describes.

The samples that miss a row are listed below. At ss_hot the samples 1, 2, 3, 7 and 10 meet every row that the two benches measure. At ff_cold only sample 10 meets the iip3 row, which the design without mismatch misses there too.

| Corner | Samples | Row | Figure |
|---|---|---|---|
| ss_hot | 4, 5, 6, 8, 9 | iip3 | withheld by the slope check |
| ff_cold | 1, 2, 3, 4, 6, 7 | iip3 | -4.18, -6.82, -7.49, -10.00, -6.92 and -5.76 dBm |
| ff_cold | 5, 8, 9 | iip3 | withheld by the slope check |

## Extracted netlist

The extracted netlist has one device for each finger, so the kit's mismatch draws a different set of values there for the same seed. A rerun at the seed of the worst schematic sample is therefore another sample of the same distribution, not the same one. The worst samples were sample 3 at ss_hot, whose IIP3 of -3.22 dBm has the least margin of the printed figures, and sample 4 at ff_cold at -10.00 dBm. They were rerun at their seeds on the extracted netlist by taking the deck that signoff wrote for the schematic sample and including the extracted cell in place of the schematic one.

| Corner | Seed | Gain | Supply current |
|---|---|---|---|
| ss_hot | 3 | 15.67 dB | 2.54 mA |
| ff_cold | 4 | 20.14 dB | 2.91 mA |

Sample 3 at ss_hot keeps 0.67 dB of margin on the gain row after extraction, against 1.94 dB on the schematic. The twotone reruns of these two seeds on the extracted netlist were started with the deck at -40 and -34 dBm and stopped when the bench moved to -36 and -30 dBm, so no extracted IIP3 under mismatch is recorded here.

