# CI budget

CI must finish within 60 minutes on two cores, and signoff runs two simulations at a time there. The two-core figures below come from `.ci/run` on a clean clone of commit 3d275a8 (2026-12-25), pinned to two cores with `taskset -c 6,7`, with an empty HOME. The whole run took 26 min 51 s and ended in SIGNOFF OPEN, with exit 0 from `.ci/run`. An earlier run of commit 8edf9ce, whose code is the same, took 28 min 42 s with 1309 s in the spec step. The run of commit 795c93b on 2026-12-24 took 16 min 24 s with 914 s in the spec step, on the same netlist and deck. The extracted conversion runs took 549 to 567 s each in the 3d275a8 run, two at a time. The spec step has varied by about 40 percent between runs on this machine.

## Conversion bench

The conversion deck simulates 0.2 us of settling and a 0.5 us window with a maximum step of 1/(40 f_lo), so at least 68,500 time steps; the run at tt wrote 48,965 rows for the window alone, as 0.5 us over that step predicts. ngspice runs it with the KLU solver, because the default sparse solver took 26 ms a step on an earlier extracted netlist against 5.3 ms with KLU (a 20 ns run of the same deck, 82.5 s against 16.5 s).

| Netlist | Run at tt | Time per step | Command |
|---|---|---|---|
| schematic | 97 s | 1.4 ms | `taskset -c 2 signoff sim signoff/folded_mixer.toml conversion --corner tt --schematic -j 1` |
| extracted (rc) | 499 s | 7.3 ms | `taskset -c 2 signoff sim signoff/folded_mixer.toml conversion --corner tt -j 1` |

Both runs were made on one core while the two-core CI run above used two other cores, so they include some sharing of the machine. The time per step is the run's time over 68,500 steps, with the post script and signoff's own work left in. The extracted netlist is about five times slower than the schematic, because Magic extracts every finger as its own device and the wiring adds resistors and capacitors on every net.

## Steps on two cores

| Step | Time |
|---|---|
| package install and pytest (`make test`) | about 7 min, of which pytest 397 s |
| netlist, benches and layout | about 10 s |
| drc | 25 s |
| lvs | 2 s |
| pex | 28 s |
| spec: conversion and cmloop at three corners | 1143 s |
| faults: three layout faults, each a rebuild, DRC and LVS, and drop_gmbs, the split test on a patched copy | 33 s |
| `germix predict --against` at three corners | about 20 s |

Of the pytest time, `tests/test_prediction.py::test_gain_against_conversion_bench` took 307 s in a run of its own. It runs the conversion deck on the schematic at tt, ss_hot and ff_cold, two at a time, beside the 16-phase operating points of the prediction (`taskset -c 2,3 python3 -m pytest -q -s tests/test_prediction.py -k "gain_against or iip3"`, 2026-12-25).

The spec step takes about 19 minutes in this run, nearly all of it the conversion bench, against the plan's starting split of 4 minutes, so its step count is the figure to cut when the twotone and noise benches are added.
