# Noise method

ngspice has no periodic noise analysis, so the mixer's noise is simulated in a transient with the LO running. Every schematic device carries one noise current source between its drain and source (or its two ends), whose density follows the LO phase. The densities come from operating points with the LO frozen at 16 phases over one period. This page describes the noise tables, the sources, the writer that places them into a netlist of the block, their checks against `.noise`, and their cost. The noise bench that turns them into nf_dsb is not built yet (`folded_mixer:spec:nf_dsb` in signoff/pending).

## Noise tables

`python3 -m germix noise-table` solves the operating point of the whole schematic at 16 LO phases, 0 to 337.5 degrees, at each locked corner, and writes design/noise/CORNER.txt. The table is generated and says so in its first lines. Each row names a device role, a quantity and the two nets that the source connects, then one density per phase in A^2/Hz:

| Quantity | Devices | Source of the value |
|---|---|---|
| `sid` | every MOS role | PSP's drain thermal noise density, summed over the role's units |
| `sfl` | every MOS role | PSP's drain flicker density at 1 Hz, summed over the role's units |
| `thermal` | every resistor role | 4 k T / R at the corner's temperature, with R the sum of the segments' `r_ac` |

The MIM capacitors get no row. The LO phase is the angle of the LO sine, so 0 degrees is the balanced point and 90 degrees steers M5 and M7 on. The kit's flicker exponent is 1. The `.noise` drain current density of an sg13_lv_nmos of 2 um by 0.2 um at VGS = VDS = 0.6 V at tt falls by exactly 10 dB a decade from 1 Hz to 1 kHz, and its value at 1 Hz equals its `sfl`.

A table with a device missing, a negative density, a garbled line, fewer than 16 phases or a device on other nets than the design's is refused with the line and the device named (tests/test_noise.py). `test_committed_tables_are_current` solves the tables again and fails when the committed ones are stale.

## Sources

Each table row becomes a B source between the role's nets, `I = envelope(t) * V(nz)`, where `nz` carries a unit noise waveform.

The envelope is the square root of the tabled density as a Fourier series through the 16 values, in harmonics of f_lo, so it repeats every LO period and has no corners. Terms below 1e-4 of the largest are left out, which removes them from every device whose density does not move with the LO.

The unit noise waveform has a one-sided density of 1 V^2/Hz (thermal rows) or 1/f V^2/Hz (flicker rows). Two kinds can be written, chosen by name:

| Kind | Unit noise | Seed |
|---|---|---|
| `tones` | one SIN current source into a noiseless 1 ohm resistor for each bin of the record's grid (m / T) in the bands that fold into the IF band, with amplitude sqrt(2 / T) (over sqrt(f) for flicker) | random phases drawn by numpy from the seed and the source's name |
| `held` | a `trrandom` Gaussian source held for the bench's maximum step, 1 / (20 f_lo), with a variance of 1 / (2 x hold) | `.option seed` |

The bands are baseband and f_lo, 2 f_lo and 3 f_lo plus and minus the IF band's width. A flicker row gets only the bins where its density is at least 1 percent of the device's thermal density, which in practice leaves baseband. A held source is white, so the flicker rows stay tones in both kinds. Single SIN sources cost about a third of the same tones written as one B-source expression (2000 tones over 20,000 steps of a small RC network took 3.9 s against 12.0 s in single runs), because ngspice evaluates a SIN source in compiled code.

The source resistance gets its own noise. Each half of the RF source is a noiseless resistor in series with a voltage of 4 k T0 R at T0 = 290 K.

## Writing sources into a netlist

`noise.device_sources()` reads each role's nets from the rendered schematic and writes the sources at the top level of a deck. A port net becomes the instance's node, and an inner net becomes `xdut.NET`, which ngspice joins to the subcircuit's node of that name. This works for the schematic and for the extracted netlist alike, because the extraction keeps each labelled net's name on one of its nodes. A net that the included cell does not hold is refused, so a source never hangs on a new floating node.

`python3 -m germix noise-deck --kind tones|held|none --netlist NETLIST --output DECK` writes the conversion deck at tt for 0.1 us with every source (`--stop-us`, `--record-us` and `--band-mhz` set the run, the record and the band). It is the deck that the cost below was measured on.

## Checks against .noise

Each check compares the transient's one-sided density, read from a rectangular window on the bin grid, with `.noise` at the same bins, and gives the mean of the bins' ratios in dB. It must hold within 0.6 dB, and the check refuses to decide when 4 sigma of the mean (4.34 / sqrt(bins) dB a sigma) is more than that. Each case has at least 2000 bins, so a density off by a factor of 2 fails (design review R7). `python3 -m germix noise-check white|flicker|static [--kind held]` prints every case, and tests/test_noise.py runs them. The figures below are from commit 6416d53 at tt with seed 1.

### Linear cases

One source of 4 k T / R drives 500 ohm in parallel with 8 fF, and `.noise` of the same network with a noisy 500 ohm gives the reference. The band of each case runs from half to one and a half times its centre. At f_lo and 3 f_lo the transient steps at the bench's 1 / (20 f_lo). A held source is resampled at an eighth of its hold, so the record keeps the staircase between the simulator's points. Sampled at the hold rate, the staircase reads flat and hides its sinc^2 loss.

| Case | 2 MHz | f_lo | 3 f_lo |
|---|---|---|---|
| tones | +0.000 dB | -0.000 dB | -0.039 dB |
| held at the bench step | -0.124 dB | -0.117 dB | -0.346 dB |
| held at twice the bench step | -0.513 dB | -0.097 dB | -1.371 dB, fails |

The held source loses sinc^2(pi f T_hold), 0.36 dB on average over the 3 f_lo band at the bench step. A hold of twice the bench step fails there, which `test_held_source_of_twice_the_step_fails_at_three_times_f_lo` holds.

### Flicker

A pair unit (sg13_lv_nmos, 4 um by 0.2 um in two fingers) at VGS = 0.55 V and VDS = 0.45 V at tt carries a thermal and a flicker source from its own `sid` and `sfl`, against its `.noise` drain current. The current is sensed through a zero-volt source into a unit transresistance.

| Centre | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|
| tones against .noise | +0.023 dB | +0.028 dB | -0.018 dB |

### Static case

The whole schematic runs at tt with the LO frozen at the balanced phase (0 degrees) and at a steered phase (90 degrees), both on the table's grid, and the differential IF output density is compared with `.noise` at 2 MHz (`germix:noise:static_check`). In a bench every source carries a tone on every bin of the record, so a static run with all 38 devices (36 roles and the two source halves) on all 2000 bins of a 1 to 41 MHz band would cost over 76,000 tones a step. The check gives each device its own share of the bins instead, in proportion to its share of `.noise` at 2 MHz, with at least 4 bins each and each device's bins spread over the band. Each bin then carries one device's noise. Each device's mean ratio of transient to `.noise` over its bins scales its `.noise` density at 2 MHz, and the sum is the transient's density at 2 MHz. The spread comes from the scatter of each device's ratios.

`python3 -m germix noise-check static` on commit 6416d53 read:

| LO phase | .noise at 2 MHz | Transient at 2 MHz | Difference | Spread | Largest shares of .noise (transient over .noise) |
|---|---|---|---|---|---|
| 0 degrees | 25.4 nV/rtHz | 24.9 nV/rtHz | -0.183 dB | 0.058 dB | M5 to M8 23.8 percent each (0.94 to 0.98), RLP and RLN 2.3 percent each (1.01) |
| 90 degrees | 435.0 nV/rtHz | 429.0 nV/rtHz | -0.120 dB | 0.011 dB | RB1 and RB2 48.2 percent each (0.973), M1 and M2 1.2 percent each (0.98 and 1.01) |

The transient reads low by what the tables leave out. PSP's `.noise` adds the gate, junction and parasitic-resistance noise of each device to `sid` and `sfl`, and the kit's rhigh resistor reads 1.2 percent above 4 k T / r_ac in `.noise` (RB1 alone, 26 kohm at 27 C). The common-mode devices of the bias and the loop give under 1e-28 of the differential output in `.noise` and a numerical floor near 1e-12 of it in the transient.

ngspice 45 took a resistor's instance parameter `temp=16.85` as 317 K in `.noise` here, so the reference decks set the source halves to 290 K with `dtemp` instead.

## Further LO harmonics

The bands stop at 3 f_lo. `python3 -m germix noise-check harmonics --at N` runs the tt schematic with the LO running and the RF silent, once with every source on the bands of harmonics 0 to 3 and once on the band of harmonic N alone, and compares the mean IF density from 1 to 40 MHz over a 0.5 us record. With the code of commit 6416d53:

| Harmonic | 4 | 5 | 6 | 7 |
|---|---|---|---|---|
| Share of the IF density of harmonics 0 to 3 | 0.37 percent | 0.11 percent | 0.10 percent | 0.01 percent |

Each is under 1 percent, so no further band is written. The bench's step gives 5 f_lo only four points a period, so these shares are estimates. `.noise` with the LO frozen cannot show them, because a frozen LO converts nothing.

## Cost

A 0.1 us conversion run at tt with every source costs 1.24 times the plain deck on the extracted netlist with the tones of a 0.5 us record, 1.45 times with those of a 1 us record, and 5.64 times with held sources. doc/ci_budget.md gives the runs and the schematic's figures.
