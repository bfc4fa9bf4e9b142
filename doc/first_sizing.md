# First sizing of folded_mixer

The first sizing in design/folded_mixer.yaml is hand-calculated. Its bias scheme, described below, was later replaced by the one that the bias study chose (doc/bias_study.md), and the figures of this page are those of the first sizing. Operating-point values were read from ngspice runs of the schematic, and the arithmetic below was done on them without the sizing tool, which does not exist yet. The sizing search replaces this file's choices later.

## Bias scheme

The pair M1, M2 is pseudo-differential with its sources at VSS. Its gates are biased through RB1 and RB2 from the diode MREF, which carries IBIAS = 90 uA, so the pair current is N = 16 times IBIAS in name. The RF enters through the 1.95 pF MIM capacitors CC1 and CC2.

The common-mode loop senses the IF common mode through RS1 and RS2 (four rhigh segments each, about 216 kohm) on the MIM capacitor CS. It compares it with REF, which lies below VDD by the drop of MR's current (half of IBIAS) across RREF. RREF is five segments of the load's rppd unit (2 um by 16.8 um). The amplifier is an NMOS pair, MA and MB, on the tail MT, with the diode-connected PMOS MPB as its load. MPB is the mirror master of the folding sources M3 and M4, so a rising IF common mode lowers the folding current and raises the switch current.

The loads therefore carry the current at which their drop equals that of RREF. The switch fraction is

    alpha = I_sw / I_M1 = 5 R_unit I_MR / (R_unit I_M1) = 5 I_MR / I_M1

so it depends on a resistor ratio and a current ratio, and neither on the sheet resistance nor on VDD. The load drop is 5 R_unit I_MR, about 0.49 V, and it does not follow VDD, which covers case S1 of doc/design_review.rst.

## Current at tt

| Item | Hand value | Operating point |
|---|---|---|
| I_M1 = I_M2 | 16 x 90 uA = 1.44 mA | 1.165 mA |
| I_MR | 45 uA | 43.9 uA |
| I_MT | 45 uA | 36.4 uA |
| IBIAS | 90 uA | 90 uA |
| Total from VDD | 3.06 mA | 2.50 mA |
| alpha | 5 x 43.9 uA / 1.165 mA = 0.188 | 0.197 |

The pair mirror reads 19 percent low because M1 sits at VDS = 0.23 V while MREF sits at VGS = 0.55 V, and L = 0.2 um gives a strong drain-induced barrier lowering. The loop keeps alpha in place regardless. With the LO running the mean pair current rises, because the LO peaks lift XP, and the conversion bench reads 2.75 mA.

The operating-point column is printed by `python3 -m germix op --corner tt --lo-phase 0 --roles mref,m1,m3,m5,mr,mt,ma,mb,mpa,mpb` (values of one unit, times the unit count). The switch fractions of every corner are printed by `python3 -m pytest -s tests/test_bias.py -k switch_fraction`, and they are 0.197 at tt, 0.217 at ss_hot and 0.193 at ff_cold.

## Headroom

The LO common mode of 0.76 V sets XP at the balanced LO phase. Exploratory transient runs of earlier variants gave 16.1 dB at ss_hot with 0.84 V, 16.7 dB with 0.78 V and 16.0 dB with 0.66 V, because a high LO common mode drives the switch that is on into the triode region at the LO peaks. The table gives VDS against VDSAT of one unit at the balanced LO phase, from the same `germix op` command at each corner.

| Device | ss_hot (1.14 V, 85 C) | ff_cold (1.26 V, -40 C) |
|---|---|---|
| M1 | 0.207 / 0.212 V | 0.246 / 0.174 V |
| M3 | 0.933 / 0.361 V | 1.014 / 0.295 V |
| M5 | 0.450 / 0.155 V | 0.454 / 0.132 V |
| MT | 0.309 / 0.209 V | 0.372 / 0.173 V |
| MA | 0.084 / 0.140 V | 0.239 / 0.096 V |
| MB | 0.030 / 0.156 V | 0.180 / 0.100 V |
| MPB | 0.802 / 0.361 V | 0.709 / 0.300 V |

M1 is at the edge of saturation at ss_hot, and MA and MB are in the triode region there (MB also at tt, 0.077 / 0.125 V). MB's drain is the folding-source gate, which must fall to about 0.34 V at ss_hot, while the tail sits at 0.31 V. The loop still closes. Its low-frequency gain falls to 2.8 at ss_hot, against 8.2 at tt and 14.5 at ff_cold, and alpha stays within 25 percent of its sized value of 0.20. This shortfall is listed as `germix:miss:headroom_saturation`, from the test `tests/test_bias.py::test_every_device_saturated`, which runs at every locked corner and holds tt and ss_hot as strict expected failures.

## Gain from equation (4)

Equation (4) of "Mixer Topology Selection for a Multi-Standard High Image-Reject Front-End", section III, is filled with the loaded switch admittance, Ro = 1 / (gds1 + gds3 + j omega C_X), the coupling divider and the sine-LO loss of 0.36 dB. The values are those of `python3 -m germix op --corner tt` (LO frozen at 90 degrees, so M5 is on and M6 is off).

| Quantity | Value |
|---|---|
| gm1 (16 units) | 12.77 mS |
| gds1 + gds3 | 0.781 + 0.087 = 0.868 mS |
| C_X: M1 drains, M3 drains, M5 and M6 sources | 45.9 + 44.0 + 22.0 + 17.1 = 129 fF |
| omega C_X at 2.45 GHz | 1.99 mS |
| gm + gmb + gds of M5 (5 units) | 2.92 + 0.30 + 0.32 = 3.54 mS |
| loaded switch admittance, drain on RL and the 1 pF load at 2.45 GHz (65 ohm) | 3.54 / 1.02 = 3.47 mS |
| split 1 / abs(1 + 1 / (Ro Y_sw)) | 1 / abs(1.251 + j 0.573) = 0.727 |
| R: RL (2.21 kohm) with RS and the 1 pF load at 2 MHz | 2.19 kohm |
| (2 / pi) gm1 R | 17.80 |
| coupling divider, 1.95 pF against 214 fF at the gate | 0.901 |
| sine-LO loss | 0.959 |
| product | 11.19, so 21.0 dB |

The gate capacitance counts Cgg and the source overlap of M1 and the drain overlap with its Miller factor 1 + gm1 / abs(Y_sw + 1 / Ro) = 3.68.

The conversion bench on the schematic at tt gives 19.04 dB (`signoff sim signoff/folded_mixer.toml conversion --corner tt --schematic`, after `python3 -m germix netlist`). The hand value therefore reads 1.9 dB high. A frozen phase of 90 degrees keeps the full switch current in one device, while the running LO spends part of each period near the balanced point, where both switches share the current and XP moves. The prediction below takes that into account by averaging 16 frozen phases.

## Figures of the first sizing

| Corner | Gain | Supply current | Run |
|---|---|---|---|
| tt | 19.04 dB | 2.75 mA | conversion bench, schematic, `signoff sim ... --schematic` |
| ss_hot | 16.76 dB | 2.64 mA | exploratory transient with the same sources, not committed |
| ff_cold | 21.24 dB | 2.83 mA | exploratory transient with the same sources, not committed |

The gains at ss_hot and ff_cold were read again on 2026-12-25 by `tests/test_prediction.py`, which runs the conversion deck on the schematic at each corner, and it printed 16.76 dB and 21.24 dB (19.05 dB at tt).

After extraction (parasitics rc), the whole `signoff run signoff/folded_mixer.toml` of 2026-12-24 on the layout of commit 2bf4274 printed the figures below (build/signoff/folded_mixer/spec/values.csv of that run). The layout costs 1.1 to 1.2 dB of gain at each corner, and the gain at ss_hot clears the 15 dB row by 0.6 dB.

| Corner | Gain | Supply current | Loop phase margin | Start error |
|---|---|---|---|---|
| tt | 17.91 dB | 2.63 mA | 79.8 deg | 0 % |
| ss_hot | 15.62 dB | 2.54 mA | 103.6 deg | 0 % |
| ff_cold | 20.07 dB | 2.69 mA | 70.9 deg | 0 % |

The start error is 0 % because the IF pins after the ramp agree with the operating point in all seven printed digits.

## Predicted figures

`python3 -m germix predict` fills the equations with the operating points of 16 frozen LO phases at each corner. The gain is the first harmonic of gm1 times the steering over the LO period, times the coupling divider and the IF load, so the sine-LO loss of 0.41 to 0.61 dB comes from the phases and not from a fixed factor. The table compares it with the conversion bench on the schematic (`python3 -m pytest -s tests/test_prediction.py`) and after extraction (the signoff run of the clean-clone CI run of commit 8edf9ce, 2026-12-25, read by `germix predict --against`).

| Corner | Predicted | Schematic | Gap | Extracted | Gap |
|---|---|---|---|---|---|
| tt | 19.25 dB | 19.05 dB | +0.20 dB | 17.91 dB | +1.34 dB |
| ss_hot | 17.05 dB | 16.76 dB | +0.29 dB | 15.62 dB | +1.43 dB |
| ff_cold | 21.43 dB | 21.24 dB | +0.19 dB | 20.07 dB | +1.36 dB |

The prediction reads the schematic netlist, so its gap to the extracted figure is its gap to the schematic plus what the layout costs, 1.1 to 1.2 dB on the layout of that run and 0.41 to 0.60 dB on the compact folding node of commit 5c38578 (doc/layout.md). The predicted DSB noise figure from equation (5) at 90 degrees is 7.69, 8.37 and 7.07 dB, and waits for the noise bench (`germix:sizing:prediction_nf`). The predicted IIP3 with the LO frozen at 90 degrees is -9.24, -9.51 and -11.38 dBm, set by the folding node, against +5.15 dBm from equation (3) at tt. A DC sweep of the whole path at tt with the same frozen LO reads -9.61 dBm, 0.36 dB below the prediction. The frozen phase is not the running LO, and the comparison with the twotone bench belongs to `folded_mixer:spec:iip3`.

### Wiring capacitance of the folding node

The prediction takes C_X from the operating point only, that is the devices' own capacitance, 129 fF at tt. The layout of commit 5c38578 adds 36.9 fF of wiring capacitance on XP and 37.5 fF on XN (`make wiring`). Against the signoff run of that commit, `python3 -m germix predict --against build/signoff/folded_mixer/spec/values.csv` reads a gap of 0.60, 0.84 and 0.56 dB at tt, ss_hot and ff_cold. With every XP and XN wiring capacitor dropped from the extracted netlist of that layout (`signoff extract`, the capacitor lines removed by a one-off script outside the project), and the wiring resistors kept, the conversion deck reads 19.25, 16.85 and 21.46 dB, so the wiring capacitance costs 0.60, 0.65 and 0.59 dB, which is 100, 77 and 105 percent of the gap.

| Corner | Predicted | Extracted | Gap | Cost of the XP and XN wiring capacitance | Share of the gap |
|---|---|---|---|---|---|
| tt | 19.25 dB | 18.65 dB | 0.60 dB | 0.60 dB | 100 % |
| ss_hot | 17.05 dB | 16.20 dB | 0.84 dB | 0.65 dB | 77 % |
| ff_cold | 21.43 dB | 20.87 dB | 0.56 dB | 0.59 dB | 105 % |

The sizing search can therefore add 37 fF to C_X on each side before it compares a candidate with the extracted gain. Of those 37 fF, 18 fF is Metal1 inside the device cells and scales with the number of strips, so a candidate with fewer and wider fingers carries less of it. The rest of the gap at ss_hot, 0.19 dB, is the prediction's own gap to the schematic there (0.25 dB) less the 0.05 dB by which the extracted netlist without that capacitance reads above the schematic.

## Two-tone exploration

An exploratory two-tone transient at ff_cold, with tones at 2.450 and 2.451 GHz of 20 mV and 40 mV differential peak each, read an IIP3 of -6.3 and -6.2 dBm. Its IM3 rose by 16.5 dB for 6.0 dB of input, so the slope check of the planned twotone bench would fail it as well. This sizing therefore misses the IIP3 row by about 2 dB at ff_cold, which agrees with the plan's budget, where gain and IIP3 set the design together. The twotone bench of doc/benches.md now measures this row, at -36 and -30 dBm where the slope holds, and reads -5.59 dBm at ff_cold on the schematic and -5.49 dBm on the extracted netlist. The search over alpha, the load drop and C_X belongs to later work, and the row is held open in `folded_mixer:spec:iip3`.
