# Layout

The layout compiler (`python3 -m germix.layout`, or `make layout`) tiles `folded_mixer` from design/folded_mixer.yaml in rows stacked along one vertical axis, which is the block's axis of symmetry. From the bottom up the rows are the common-mode loop's tail mirror, its amplifier MA and MB, its PMOS loads, the common-mode sense resistors around the sense capacitor, the IF loads with the reference resistor between them, the PMOS folding sources, the switch quad, the two rows of the transconductor pair, the gate bias resistors and the RF coupling capacitors. A ptap bar runs in every gap between two rows, and a ptap guard ring surrounds the core.

## Wiring

Each unit cell keeps its wiring on Metal1. Every wired port drops a Metal2 stub to a horizontal Metal3 track above or below its row, and the tracks run out to vertical Metal2 trunks beside the rows. The two nets of a signal pair (XP and XN, G1 and G2, IFP and IFN) have one trunk each at mirrored positions, and VSS and VDD have a trunk on each side. Tracks of the pair's gate nets, the folding node and the IF nets keep a wider space to their neighbours.

## Supply feed

The IF output is a resistor to VDD, so any difference of VDD between the tops of the two loads appears at the output one for one. Both loads therefore take VDD from one Metal3 track that runs under the load row from the top of RLP to the top of RLN and is fed at its middle, on the axis, where the VDD pin is. The reference resistor, which sets the IF common mode, joins the same node on a track of its own. The folding sources and the bias take VDD from the side trunks, which a Metal4 bar feeds from the same node, so their current never flows in the loads' track. In the extracted netlist at tt both load tops sit 17.4 ohm from the VDD pin and read within 0.001 mV of each other (doc/mismatch_study.md).

## LO distribution

LOP and LON each run on one wide Metal3 track under the switch row, fed at its middle on the axis, where the pin is. The switch units of each pair are in common-centroid order, so the units on LOP and on LON of one pair sit at the same mean distance from the axis, and so at the same mean wiring resistance from their pin. In the extracted netlist every switch gate sits 21.2 to 23.2 ohm from its LO pin (`python3 -m germix.study lo`).

## VSS

The guard ring and the tap bars are continuous Activ and Metal1 with contacts at minimum pitch. The VSS trunks cross the ring and every bar and are tied to them with Via1 arrays. The pair's sources, the dummies and the other VSS ports reach the trunks on Metal3 tracks. The extraction of commit b38a831 holds VSS as a dense mesh of 1430 resistors among 288 nodes, and 118 of those nodes are bulk nodes of the 154 NMOS devices, which the extraction keeps apart and joins through the substrate (doc/ci_budget.md).

## Pins

| Port | Layer | Place |
|---|---|---|
| VDD | Metal3 | on the axis, at the middle of the loads' supply track |
| LOP, LON | Metal3 | on the axis, at the middle of each LO track |
| VSS | Metal2 | on the left VSS trunk, where the pair's sources join it |
| RFP, RFN | TopMetal1 | on the top plates of the coupling capacitors |
| IFP, IFN, IBIAS | Metal2 | on their trunks |

## Studies on the extracted netlist

`python3 -m germix.study` reads an extracted netlist that `signoff sim` or `signoff run` wrote (cells.spice in a run folder).

| Command | Prints or writes |
|---|---|
| `lo NETLIST` | the wiring resistance from LOP and LON to every switch gate, with the least and greatest |
| `tops NETLIST` | the nodes at the VDD ends of the two IF loads, for a deck to probe |
| `collapse NETLIST OUT NET [NET ...] [--drop-cap]` | a copy with the wiring resistors of the named nets removed, and their wiring capacitance too with `--drop-cap` |

A copy made by `collapse` shows how much of a figure one net's wiring costs: run the bench deck that signoff wrote with the copy in place of its cells.spice.
