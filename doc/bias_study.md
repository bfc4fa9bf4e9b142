# Bias study

The pair's reference current and the IF common-mode reference REF set how the mixer's gain and IIP3 move over the corners. The first sizing took the pair's reference straight from IBIAS and held REF at a fixed drop below VDD. Its gain then spans 4.5 dB from ss_hot to ff_cold, and IIP3 falls to about -10 dBm at ff, -40 C and 1.14 V, where the switches absorb the whole supply change. This page compares six bias schemes on the schematic and describes the one that design/folded_mixer.yaml now uses: a blend of a constant-gm cell and IBIAS for the pair, and a REF referred to VSS.

## Schemes

The sizing file names the scheme under `bias`, and the netlister and the layout compiler draw the devices that it needs.

| Key | Value | Circuit |
|---|---|---|
| `pair_reference` | `mirror` | MREF on the IBIAS pin, as in the first sizing |
| | `constant_gm` | a constant-gm cell (MN1, MN2 four times as wide over RGM, two rppd load units, PMOS mirror MP1 and MP2) feeds MREF on its own node PREF through MP3 |
| | `blend` | as `constant_gm`, and MBO adds a fixed share of IBIAS (MBN into the PMOS diode MBP) to PREF |
| `cm_reference` | `vdd` | MR draws half of IBIAS through RREF from VDD, so REF is a fixed drop below VDD |
| | `ground` | MCP (from MBP's gate) and, where the scheme has the cell, MCG (from the cell's PMOS gate) source current into RREF to VSS |

In every scheme the pair current is N = 16 times MREF's current, so the double_tail_ratio fault keeps its meaning. The loop's reference does not track the pair's. MR or the REF feed takes its current from IBIAS (and from the cell in the ground-referred schemes), so the switch fraction alpha follows the pair current by design, and the switch-current test compares each corner with the load current that the scheme itself intends there (below).

The constant-gm cell starts from a supply ramp through MSU. While NG is low, the weak PMOS MSP (1 um by 10 um) holds SU high, and MSU pulls PG towards NG. Once the cell runs, MSD pulls SU to 6 to 15 mV, and MSU sits at a VGS of -0.36 to -0.50 V (operating points of commit 9820199 at tt, ss_hot, ff_cold and the crossing). MSU and MSD carry no signal, so the saturation test leaves them out.

## Results

`python3 -m germix bias-study --jobs 6` on commit 70afc4a, on the first sizing with each scheme's devices and tuning (`TUNING` in germix/bias_study.py), printed the table below. The study builds each scheme on the first sizing, which design/first_sizing.yaml keeps, and an operating-point run (`--op-only`) of commit be42600 on that file printed the same pair current, switch current, alpha and margins in every digit. Gain is the conversion bench's and IIP3 the twotone bench's, both on the schematic. The twotone figures of this page were run with the 1 MHz plan, before commit 39fb6ef, and the study now runs the 2 MHz plan, which read within 0.11 dB of it on the extracted netlist of commit 409d546 (doc/benches.md). The supply current is the conversion bench's, IBIAS included. Pair current (M1), switch current (M5 plus M6, which equals each load's current when the circuit is balanced) and alpha come from an operating point with the LO at its common mode. The margins are VDS less VDSAT of one unit of M1 and of M5, the switch that is on, with the LO frozen at its peak. The crossing is ff_cold at 1.14 V.

| Scheme | Corner | Gain (dB) | IIP3 (dBm) | Supply (mA) | Pair (mA) | Switch (uA) | alpha | M1 margin (V) | M5 margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| mirror, vdd | tt | 19.10 | -3.52 | 2.75 | 1.165 | 229 | 0.197 | 0.239 | 0.047 |
| | ss_hot | 16.80 | -2.65 | 2.64 | 1.107 | 240 | 0.217 | 0.182 | 0.001 |
| | ff_cold | 21.29 | -5.57 | 2.83 | 1.207 | 233 | 0.193 | 0.282 | 0.058 |
| | crossing | 20.47 | -10.26 | 2.82 | 1.201 | 227 | 0.189 | 0.271 | -0.046 |
| mirror, ground | tt | 19.06 | -3.99 | 2.78 | 1.160 | 239 | 0.206 | 0.235 | 0.032 |
| | ss_hot | 16.34 | -4.68 | 2.64 | 1.080 | 285 | 0.264 | 0.164 | -0.055 |
| | ff_cold | 21.33 | -4.06 | 2.91 | 1.223 | 192 | 0.157 | 0.300 | 0.145 |
| | crossing | 21.01 | -6.06 | 2.90 | 1.223 | 175 | 0.143 | 0.296 | 0.049 |
| constant_gm, vdd | tt | 18.64 | -2.58 | 2.59 | 1.032 | 219 | 0.213 | 0.252 | 0.074 |
| | ss_hot | 16.86 | -4.99 | 3.19 | 1.269 | 268 | 0.211 | 0.152 | -0.062 |
| | ff_cold | 19.54 | -2.56 | 2.04 | 0.791 | 214 | 0.270 | 0.312 | 0.106 |
| | crossing | 18.87 | -5.89 | 1.92 | 0.742 | 205 | 0.276 | 0.310 | 0.010 |
| constant_gm, ground | tt | 18.62 | -2.81 | 2.62 | 1.029 | 227 | 0.220 | 0.249 | 0.060 |
| | ss_hot | 16.69 | -5.40 | 3.21 | 1.261 | 279 | 0.221 | 0.147 | -0.074 |
| | ff_cold | 19.55 | -2.32 | 2.09 | 0.797 | 193 | 0.243 | 0.322 | 0.151 |
| | crossing | 18.99 | -3.23 | 1.99 | 0.757 | 153 | 0.202 | 0.332 | 0.104 |
| blend, vdd | tt | 18.40 | -2.22 | 2.50 | 0.973 | 215 | 0.221 | 0.258 | 0.084 |
| | ss_hot | 16.81 | -2.71 | 2.85 | 1.112 | 241 | 0.217 | 0.181 | -0.001 |
| | ff_cold | 19.82 | -2.93 | 2.20 | 0.843 | 216 | 0.257 | 0.308 | 0.100 |
| | crossing | 19.13 | -6.44 | 2.07 | 0.791 | 207 | 0.262 | 0.305 | 0.005 |
| blend, ground | tt | 18.39 | -2.40 | 2.49 | 0.970 | 223 | 0.230 | 0.254 | 0.070 |
| | ss_hot | 16.70 | -3.35 | 2.83 | 1.102 | 258 | 0.234 | 0.176 | -0.019 |
| | ff_cold | 19.83 | -2.58 | 2.20 | 0.849 | 196 | 0.231 | 0.318 | 0.145 |
| | crossing | 19.28 | -3.54 | 2.10 | 0.805 | 160 | 0.199 | 0.327 | 0.096 |

The worst margin of each scheme over gain (15 dB) and IIP3 (-4 dBm), the crossing included:

| Scheme | Worst gain margin | Worst IIP3 margin | Worst of both |
|---|---|---|---|
| mirror, vdd | +1.80 dB (ss_hot) | -6.26 dB (crossing) | -6.26 dB |
| mirror, ground | +1.34 dB (ss_hot) | -2.06 dB (crossing) | -2.06 dB |
| constant_gm, vdd | +1.86 dB (ss_hot) | -1.89 dB (crossing) | -1.89 dB |
| constant_gm, ground | +1.69 dB (ss_hot) | -1.40 dB (ss_hot) | -1.40 dB |
| blend, vdd | +1.81 dB (ss_hot) | -2.44 dB (crossing) | -2.44 dB |
| blend, ground | +1.70 dB (ss_hot) | +0.46 dB (crossing) | +0.46 dB |

The blend with a ground-referred REF is the only scheme that meets both rows at every corner on the schematic, so design/folded_mixer.yaml uses it.

The pure constant-gm cell overshoots. It holds gm of MN1, which is saturated, against RGM, while M1 sits at the edge of the triode region, so the cell gives ss_hot 23 percent more pair current than tt and M1 and the switch lose their headroom there. The blend takes about 70 percent of the reference from the cell and the rest from IBIAS, which moves the pair current by +14 and -12 percent at ss_hot and ff_cold. The VDD-referred REF passes the whole supply change to the switches, which costs 3.3 to 4.7 dB of IIP3 at the crossing against ff_cold in each pair scheme. A REF fed only from IBIAS into RREF moves the load current by about three times the spread of the sheet resistance, and an earlier run of the blend with that feed (before commit 70afc4a, same benches) read 285 uA and -4.75 dBm at ss_hot and 108 uA at the crossing. MCG feeds part of REF from the cell, whose current falls as the resistance rises, and splitting the feed about 3 to 1 between MCP and MCG balanced ss_hot against the crossing. Two other splits, run on the same benches before commit 70afc4a with the start-up devices sized differently, read -4.72 dBm at the crossing (about 1.4 to 1) and -3.68 dBm at ss_hot (about 4.6 to 1).

## Chosen design

After the choice, the design review (doc/design_review.rst, V1 to V9) and the bias tests changed the chosen scheme's devices as follows, so the sized design differs from the study's blend, ground row.

- MIB, MBN and MT are 1 um long and built from one 5 um finger (MIB two units, MBN one), because MBN at 0.2 um carried 12 to 19 percent less than half of IBIAS and units of different finger width differed by 17 mV in threshold voltage. MT has 4 um fingers, which keeps its current near that of the first sizing (a 5 um MT cut the loop's phase margin at ff_cold to 60.5 degrees).
- MCP was narrowed to 2.55 um fingers and MBO to 1.7 um, which gave back the currents that the study's tuning had with the shorter MBN.
- MPA has two units, which lifts MA out of the triode region at every corner (0.216, 0.211 and 0.242 V against VDSAT of 0.120, 0.137 and 0.099 V at tt, ss_hot and ff_cold on commit 11ed0e1).
- MSP has one finger of 1 um, since a two-finger unit of 0.5 um fingers broke the Metal2 spacing rule.
- MP3 (4.45 um fingers) and MBO (1.6 um fingers) give the pair 5 percent less current than the study's tuning. The signoff run of commit 9820199, before this change, met IIP3 at ss_hot after extraction by 0.005 dB only (-3.995 dBm). On the schematic the change raised IIP3 by 0.62, 0.32 and 0.37 dB at ss_hot, the crossing and tt, for 0.10, 0.23 and 0.21 dB of gain.

`python3 -m germix bias-study --schemes sized --jobs 4` on the sizing file of commit 11ed0e1 printed:

| Corner | Gain (dB) | IIP3 (dBm) | Supply (mA) | Pair (mA) | Switch (uA) | alpha | M1 margin (V) | M5 margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 18.16 | -2.28 | 2.38 | 0.919 | 226 | 0.246 | 0.256 | 0.065 |
| ss_hot | 16.60 | -2.88 | 2.73 | 1.056 | 254 | 0.241 | 0.182 | -0.007 |
| ff_cold | 19.57 | -2.38 | 2.09 | 0.798 | 205 | 0.257 | 0.316 | 0.126 |
| crossing | 19.05 | -3.47 | 2.00 | 0.758 | 172 | 0.227 | 0.326 | 0.082 |

On the schematic the sized design meets gain with at least 1.60 dB and IIP3 with at least 0.53 dB at every corner and the crossing. Against the first sizing it gives up 0.94 dB of gain at tt, 0.20 dB at ss_hot, 1.72 dB at ff_cold and 1.42 dB at the crossing, and gains 1.24, -0.23, 3.19 and 6.79 dB of IIP3 there. The figures after extraction are under Extraction below.

## Extraction

`signoff run signoff/folded_mixer.toml` on commit 11ed0e1 (with the docs of commit 5b53946) printed the figures below after extraction, beside those of the first sizing in the clean-clone CI run of commit 99e663b. The crossing is the row iip3_crossing.

| Figure | Corner | First sizing (99e663b) | Chosen bias (11ed0e1) |
|---|---|---|---|
| Gain | tt | 18.65 dB | 17.64 dB |
| | ss_hot | 16.20 dB | 15.95 dB |
| | ff_cold | 20.87 dB | 19.11 dB |
| IIP3 | tt | -4.34 dBm | -2.43 dBm |
| | ss_hot | -3.67 dBm | -3.35 dBm |
| | ff_cold | -6.55 dBm | -2.27 dBm |
| | crossing | -10.84 dBm | -3.38 dBm |
| Supply current | tt | 2.80 mA | 2.35 mA |
| | ss_hot | 2.68 mA | 2.68 mA |
| | ff_cold | 2.89 mA | 2.07 mA |
| Loop phase margin | tt, ss_hot, ff_cold | | 68.9, 87.6, 65.8 deg |
| Area | | 14614 um2 | 18255 um2 |

The two-core clean-clone `.ci/run` of commit 34c416a read the same figures within 0.001 dB and 0.001 mA (doc/ci_budget.md). Gain and IIP3 are met at every corner and at the crossing, with 0.95 dB of gain at ss_hot and 0.62 dB of IIP3 at the crossing to spare. The layout costs 0.52, 0.65 and 0.46 dB of gain against the schematic's figures above at tt, ss_hot and ff_cold, so it is 0.05 dB over the 0.6 dB layout budget at ss_hot (`germix:layout:gain_loss`).

## Hand values

The tests compare the pair current and each load's current with hand values built from the mirror ratios, at tt, ss_hot, ff_cold and the crossing, with the LO at its common mode (`python3 -m pytest -s tests/test_bias.py -k "pair_current or switch_current or constant_gm_cell"`). Each mirror's ratio is its width ratio times 1 + (gds / I)(VDS,out - VDS,in), with gds / I of the output device from the operating point. At tt on commit 11ed0e1 the values are as follows.

| Quantity | Hand calculation | Hand value | Simulated |
|---|---|---|---|
| MBN | 90 uA x 0.5 x (1 + 0.371 x (0.474 - 0.395)) | 46.3 uA | 46.4 uA |
| Cell | MN1's current, from the operating point | 23.28 uA | 23.28 uA |
| MREF | 0.399 x MBN + 2.233 x 23.28 uA | 70.4 uA | 70.9 uA |
| M1 | 16 x 0.81 x 70.4 uA | 0.913 mA | 0.919 mA |
| REF feed | 0.623 x MBN + 0.396 x 23.28 uA | 38.1 uA | 39.6 uA |
| REF | 38.1 uA x 17.37 kohm (RREF) | 0.661 V | 0.699 V |
| Load current | (1.2 V - 0.661 V) / 2.171 kohm (RLP) | 248 uA | 226.3 uA |

The factor 0.81 is M1's share of 16 times MREF's current in the first sizing at tt (1.165 mA against 16 times 90 uA). M1 sits at about 0.23 V and MREF at 0.53 V, and L = 0.2 um gives a strong drain-induced barrier lowering. The cell's current is taken from the operating point, because its absolute value depends on the inversion level of MN1. The cell's own law, gm of MN1 times RGM equal to 2 (1 - 1/sqrt(K)) = 1, is checked on its own and reads 0.968, 0.869, 1.084 and 1.045 at tt, ss_hot, ff_cold and the crossing (limit 15 percent). The REF feed reads 4 percent above its hand value, because MCP and MCG have narrower fingers than MBP and MP2 and so a lower threshold voltage, and the load current reads 8.8 percent below. At ss_hot the loop leaves the IF common mode 30.7 mV below REF (doc/design_review.rst, V2), so there the load current reads close to its hand value by chance.

| Corner | M1 | Hand | Error | Load current | Intended | Error |
|---|---|---|---|---|---|---|
| tt | 0.919 mA | 0.913 mA | +0.6 % | 226.3 uA | 248.1 uA | -8.8 % |
| ss_hot | 1.056 mA | 1.106 mA | -4.5 % | 254.3 uA | 263.6 uA | -3.5 % |
| ff_cold | 0.798 mA | 0.755 mA | +5.7 % | 204.7 uA | 234.2 uA | -12.6 % |
| crossing | 0.758 mA | 0.714 mA | +6.2 % | 171.8 uA | 199.4 uA | -13.8 % |

The limits are 10 percent for the pair current and 25 percent for the load current (case T5 of doc/design_review.rst), and every corner passes. A 10 percent bound on the load current would not hold, because the load current is the small difference of VDD and REF, and a 4 percent error of the REF feed is 8 to 14 percent of it.

## Start-up

The tests ramp VDD from 0 V in 1 us and in 100 us at every corner and at the crossing, and compare the IF pins, XP, XN, CMFB, CM, G1, IBIAS, PREF, NG, PG and NS after five more ramp times with the operating point, within 1 percent. A third test holds the cell in its zero-current state, with switches from PG to VDD and from NG to VSS that open at 2 us, after a 1 us ramp, and asks the same of the nodes at 6 us. A copy without MSU, released the same way at tt, stays at NG = 3.6 mV against 0.434 V in the operating point, so the zero-current state is a second stable state there and the start-up is what leaves it. At ss_hot the copy without MSU starts by itself from leakage, so the test of the copy runs at tt only.
