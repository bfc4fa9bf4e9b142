# CI budget

CI must finish within 60 minutes on two cores, and signoff runs two simulations at a time there. The times below were measured on this project's 8-core development machine, so the two-core figures are estimates that scale the simulation time by the number of rounds that two parallel runs need.

## Conversion bench

The conversion deck simulates 0.2 us of settling and a 0.5 us window with a maximum step of 1/(40 f_lo), about 68,500 time steps. ngspice runs it with the KLU solver, because the default sparse solver took 26 ms a step on the extracted netlist against 5.3 ms with KLU (a 20 ns run of the same deck, 82.5 s against 16.5 s).

| Netlist | Run at tt | Time per step | Command |
|---|---|---|---|
| schematic | 78 s | 1.1 ms | `signoff sim signoff/folded_mixer.toml conversion --corner tt --schematic` |
| extracted (rc) | 381 s | 5.6 ms | `signoff sim signoff/folded_mixer.toml conversion --corner tt` |

The extracted netlist is about five times slower than the schematic. Magic extracts every finger as its own device, and the wiring adds 2,113 resistors and 1.25 pF.

## Sign-off checks

These times come from `signoff run signoff/folded_mixer.toml` on the 8-core machine, where the three conversion corners ran at once (build/signoff/folded_mixer/report.json).

| Check | Time | Estimate on two cores |
|---|---|---|
| drc | 7 s | 7 s |
| lvs | 1 s | 1 s |
| pex | 8 s | 8 s |
| spec (conversion at three corners, cmloop at three corners) | 429 s | 14 min |
| faults (three layout faults, each a rebuild, DRC and LVS) | 13 s | 30 s |

## Other steps

| Step | Time | Command |
|---|---|---|
| pytest | 45 s | `make test` |
| netlist, benches and layout | 10 s | `make netlist benches layout` |

The whole CI run is estimated at 20 minutes on two cores, against the plan's starting split of 4 minutes for the conversion bench. The conversion bench is over that split by a factor of three, and its step count is the figure to cut when the twotone and noise benches are added.
