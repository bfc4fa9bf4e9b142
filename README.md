# germix

germix is a low-voltage folded switching down-conversion mixer, `folded_mixer`, on the open IHP SG13G2 process. An NMOS pair converts the 2.45 GHz RF voltage to current. PMOS current sources at the pair's drains carry most of the pair's DC current, so the switch quad and its rppd loads carry only the fraction alpha of it, and the loads can be large at 1.2 V. An IF common-mode loop drives the PMOS gates and holds the IF common mode at a drop below VDD that a reference current sets across a resistor matched to the loads, so alpha is a ratio of resistors and currents. The LO at 2.448 GHz is DC coupled at the LO common mode of the sizing, and the IF is at 2 MHz.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.14 V to 1.26 V |
| VSS | supply | ground and substrate |
| RFP, RFN | input | RF, AC coupled inside the block |
| LOP, LON | input | LO, 0.3 V peak on each pin, DC coupled at `bias.lo_cm_v` |
| IFP, IFN | output | IF, differential |
| IBIAS | input | reference current sunk by the block, `bias.ibias_ua` |

The sizing lives in design/folded_mixer.yaml. The netlister writes the schematic build/netlist/folded_mixer.spice from the templates in germix/templates, and the layout compiler in germix/layout writes build/gds/folded_mixer.gds. The specification is the locked file signoff/folded_mixer.limits.toml. Open items stand in signoff/pending.

## Set-up

You need the machine's `signoff` command, ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). The Python packages are listed in requirements.txt. PyPI serves all of them, so none needs a stand-in, and both commands below install them.

```
make        # sizing file to netlist, benches, layout and signoff run
make test   # pytest
```

## Predictions

`python3 -m germix predict` solves the operating point of every device with ngspice at 16 frozen LO phases, at each locked corner and at ff_cold on the lowest locked supply. It fills the folded mixer's equations with those values and prints the predicted gain, DSB noise figure and IIP3 beside the values that fed them. The gain is the first harmonic of the steered pair current over the LO period, so it carries the sine-LO loss. The NF and IIP3 are taken with the LO frozen at 90 degrees. With `--against build/signoff/folded_mixer/spec/values.csv` it compares the predicted gain with the extracted gain of a signoff run, and exits with 1 where a corner misses by more than 2 dB (`--limit-db`). CI runs that comparison after `signoff run`.

## Sign-off

`signoff run signoff/folded_mixer.toml` judges the extracted layout at every corner of the specification. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
