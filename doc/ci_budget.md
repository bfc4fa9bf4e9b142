# CI budget

CI must finish within 60 minutes on two cores, and signoff runs two simulations at a time there. The two-core figures below come from `.ci/run` on a clean clone, pinned to two cores with `taskset -c 6,7`, with an empty HOME. The whole run took 15 min 42 s.

## Conversion bench

The conversion deck simulates 0.2 us of settling and a 0.5 us window with a maximum step of 1/(40 f_lo), about 68,500 time steps. ngspice runs it with the KLU solver, because the default sparse solver took 26 ms a step on the extracted netlist against 5.3 ms with KLU (a 20 ns run of the same deck, 82.5 s against 16.5 s).

| Netlist | Run at tt | Time per step | Command |
|---|---|---|---|
| schematic | 78 s | 1.1 ms | `signoff sim signoff/folded_mixer.toml conversion --corner tt --schematic` |
| extracted (rc) | 381 s | 5.6 ms | `signoff sim signoff/folded_mixer.toml conversion --corner tt` |

The extracted netlist is about five times slower than the schematic. Magic extracts every finger as its own device, and the wiring adds about 2,100 resistors and 1.25 pF.

## Steps on two cores

| Step | Time |
|---|---|
| package install and pytest (`make test`) | about 1 min, of which pytest 45 s |
| netlist, benches and layout | about 10 s |
| drc | 12 s |
| lvs | 1 s |
| pex | 11 s |
| spec: conversion and cmloop at three corners | 869 s |
| faults: three layout faults, each a rebuild, DRC and LVS | 19 s |

The conversion bench takes about 14 minutes against the plan's starting split of 4 minutes, so its step count is the figure to cut when the twotone and noise benches are added.
