# Layout

The layout compiler (`python3 -m germix.layout`, or `make layout`) tiles `folded_mixer` from design/folded_mixer.yaml in rows stacked along one vertical axis, which is the block's axis of symmetry. From the bottom up the rows are the constant-gm cell's resistor RGM, the cell's NMOS devices with its start-up (MN1 amid the four units of MN2), the PMOS row of the cell's mirror and the bias feeds (MP3 around MP1 and MP2, then MBP, MBO, MCP, MCG and MSP), the tail mirror with the diodes MIB and MREF, its amplifier MA and MB, its PMOS loads, the common-mode sense resistors around the sense capacitor, the IF loads with the reference resistor between them, the PMOS folding sources, the switch quad, the two rows of the transconductor pair, the gate bias resistors and the RF coupling capacitors. A ptap bar runs in every gap between two rows, and a ptap guard ring surrounds the core.

## Wiring

Each unit cell keeps its wiring on Metal1. Every wired port drops a Metal2 stub to a horizontal Metal3 track above or below its row, and the tracks run out to vertical Metal2 trunks beside the rows. The two nets of a signal pair (XP and XN, G1 and G2, IFP and IFN) have one trunk each at mirrored positions, and VSS and VDD have a trunk on each side. Tracks of the pair's gate nets, the folding node and the IF nets keep a wider space to their neighbours, and the levels of XP and XN, or of G1 and G2, are 2 um apart, because a capacitance between the two sides of a pair counts twice for the differential signal. A gate pad takes two Via1 cuts, the second one below the poly bar, since the extraction gives each cut 20 ohm.

## Folding node

The folding node joins the pair's drains, the folding sources' drains and the switches' sources. Its wiring capacitance divides the RF current against the switches, so each piece of it costs gain (doc/design_review.rst, U5). The layout keeps it short as follows.

- The pair stands in two rows in cross-coupled halves. The first row holds M1 on the left and M2 on the right, and the second row the other way round, so both devices share one centroid while XP and XN each have one half of a row to themselves. Their tracks share the level next to the row, and no stub of one crosses the track of the other.
- The second pair row has its units across the axis from their trunks. Its drain and gate tracks cover their own half only, and a bridge on a level further out runs from the innermost port to the trunk. A 1.4 um wide strap joins each track to its bridge, set outwards from the axis, because the row's whole current crosses there.
- The pair's sources run straight down their Metal1 strips to the tap bar beside the row, and the folding sources' sources to their ntap ring, so no supply stub lies beside a drain stub of XP or XN.
- The switches take XP and XN on the inner strip of each unit, the smaller diffusion, and drop to their stubs through a column of three Via1 cuts.
- The joints of XP, XN, G1 and G2 with their trunks are 2.1 um tall, for 15 Via2 cuts instead of 6.

## Gate feed

The coupling capacitors stand with their top plates on the gate nets. Each bottom plate is the RF pin, so the bottom plate's capacitance to the substrate loads the 50 ohm source and not the gate. A TopMetal1 strap 6 um wide brings the top plate out below the middle of the capacitor, through TopVia1, Via4 and Via3 arrays, to a Metal3 pad. G1 and G2 run on 0.7 um tracks and 1.4 um trunks.

## Supply feed

The IF output is a resistor to VDD, so any difference of VDD between the tops of the two loads appears at the output one for one. Both loads therefore take VDD from one Metal3 track that runs under the load row from the top of RLP to the top of RLN and is fed at its middle, on the axis, where the VDD pin is. Where the IF common-mode reference hangs from VDD (`cm_reference: vdd`), the reference resistor joins the same node on a track of its own. Where it stands on VSS (`cm_reference: ground`, the chosen scheme), the reference resistor keeps its place between the loads and takes no supply current. The Metal3 crossings where the bar meets the side trunks keep to the height of the loads' track, because other nets' tracks on the levels beside it pass under the trunks. The folding sources and the bias take VDD from the side trunks, which a Metal4 bar feeds from the same node, so their current never flows in the loads' track. In the extracted netlist of commit b38a831 at tt both load tops sit 17.4 ohm from the VDD pin and read within 0.001 mV of each other (doc/mismatch_study.md).

## LO distribution

LOP and LON each run on one wide Metal3 track under the switch row, fed at its middle on the axis, where the pin is. The switch units of each pair are in common-centroid order, so the units on LOP and on LON of one pair sit at the same mean distance from the axis, and so at the same mean wiring resistance from their pin. In the extracted netlist every switch gate sits 16.7 to 18.6 ohm from its LO pin (`python3 -m germix.study lo` on the layout of commit 5c38578).

## VSS

The guard ring and the tap bars are continuous Activ and Metal1 with contacts at minimum pitch. The VSS trunks cross the ring and every bar and are tied to them with Via1 arrays. The pair's sources and dummies reach the tap bars on Metal1, and the other VSS ports reach the trunks on Metal3 tracks. The extraction of commit 5c38578 holds VSS as a mesh of 1298 resistors among 285 nodes, and 118 of those nodes are bulk nodes of the 154 NMOS devices, which the extraction keeps apart and joins through the substrate (doc/ci_budget.md).

## Pins

| Port | Layer | Place |
|---|---|---|
| VDD | Metal3 | on the axis, at the middle of the loads' supply track |
| LOP, LON | Metal3 | on the axis, at the middle of each LO track |
| VSS | Metal2 | on the left VSS trunk, where the pair's sources join it |
| RFP, RFN | Metal5 | on the bottom plates of the coupling capacitors |
| IFP, IFN, IBIAS | Metal2 | on their trunks |

Every build ends with the compiler's own check (`python3 -m germix.layout.check GDS`). It fails when the guard ring is open or missing, when a tiled row lacks a dummy at either end, when a port has no label, and when a label does not lie on a shape of its drawing metal.

## Studies on the extracted netlist

`python3 -m germix.study` reads an extracted netlist that `signoff sim` or `signoff run` wrote (cells.spice in a run folder). It refuses a file that does not hold exactly one `.subckt` closed by its `.ends`, because a netlist cut short at a line boundary would otherwise read low.

| Command | Prints or writes |
|---|---|
| `lo NETLIST` | the wiring resistance from LOP and LON to every switch gate, with the least and greatest |
| `tops NETLIST` | the nodes at the VDD ends of the two IF loads, for a deck to probe |
| `collapse NETLIST OUT NET [NET ...] [--drop-cap]` | a copy with the wiring resistors of the named nets removed, and their wiring capacitance too with `--drop-cap` |
| `caps NETLIST [NET ...]` | the wiring capacitance of each net (XP, XN, G1 and G2 by default), split by the net at the other end |

`make wiring` extracts the built layout with `signoff extract` and prints `caps` on it, and CI runs it on every build.

A copy made by `collapse` shows how much of a figure one net's wiring costs: run the bench deck that signoff wrote with the copy in place of its cells.spice.

## Layout loss

The conversion bench on the schematic reads 19.10, 16.80 and 21.29 dB at tt, ss_hot and ff_cold (`signoff sim signoff/folded_mixer.toml conversion --schematic`). The table sets the layout of commit b38a831, in its signoff run, beside the compact folding node and gate feed of commit 5c38578, in the `signoff run signoff/folded_mixer.toml` of that commit. The wiring capacitance is that of `make wiring` on each layout.

| Figure | Commit b38a831 | Commit 5c38578 |
|---|---|---|
| Wiring capacitance of XP, XN | 47.60, 48.26 fF | 36.93, 37.45 fF |
| Wiring capacitance of G1, G2 | 37.29, 37.10 fF | 30.69, 31.28 fF |
| Gain, tt, ss_hot, ff_cold | 18.11, 15.71, 20.31 dB | 18.65, 16.20, 20.87 dB |
| Loss against the schematic | 0.99, 1.09, 0.98 dB | 0.45, 0.60, 0.41 dB |
| IIP3, tt, ss_hot, ff_cold | -3.80, -3.20, -6.05 dBm | -4.34, -3.67, -6.55 dBm |
| IIP3 at ff_cold, vdd = 1.14 | -10.46 dBm | -10.84 dBm |
| Supply current, tt, ss_hot, ff_cold | 2.74, 2.63, 2.82 mA | 2.80, 2.68, 2.89 mA |
| offset_nominal, tt, ss_hot, ff_cold | -0.047, -0.052, -0.048 mV | -0.040, -0.045, -0.041 mV |
| offset_mv, tt, ss_hot, ff_cold | 0.147, 0.116, 0.167 mV | 0.115, 0.091, 0.130 mV |
| offset_3sigma interval, worst corner (ff_cold) | -16.84 to 17.97 mV | -16.07 to 16.96 mV |
| Area | 78.66 x 186.53 um, 14673 um2 | 78.66 x 185.79 um, 14614 um2 |

IIP3 fell by 0.38 to 0.54 dB while the gain rose by 0.49 to 0.56 dB. IIP3 plus the conversion gain, the output-referred intercept, moved by less than 0.07 dB at every corner (14.31 against 14.30 dBm at tt, 12.51 against 12.53 dBm at ss_hot and 14.26 against 14.32 dBm at ff_cold), so the layout now passes to the switches the signal it used to lose on the way, and the intercept at the output is where it was. The iip3 row now misses at tt as well as at ff_cold, and the sizing search is to trade the 0.5 dB of recovered gain for IIP3 (signoff/pending). The supply current rose by 2 percent because the pair's sources now meet the tap bars directly, while the replica MREF still reaches VSS through its own wiring.

The pieces of the repair were measured one at a time, on the extracted netlist of each intermediate state of the layout compiler (`signoff extract`) run in the conversion deck that signoff writes, first at tt and then at ss_hot, where the loss was largest. Those intermediate states are not all committed, so the table is a record of the work and not a command to repeat.

| Step | Corner | Gain change |
|---|---|---|
| switches take XP and XN on their inner strips | tt | +0.09 dB |
| coupling capacitors turned, gates on the top plates | tt | +0.04 dB |
| gate feed on 0.7 um tracks and 1.4 um trunks | tt | +0.09 dB |
| pair's sources on the tap bars | tt | +0.21 dB |
| XP and XN levels 2 um apart | tt | +0.01 dB |
| square joints, wide CMFB track, G1 and G2 levels 2 um apart | ss_hot | +0.02 dB |
| folding sources' sources on their ntap ring | ss_hot | +0.02 dB |
| pair rows in cross-coupled halves, with bridges | ss_hot | +0.03 dB |
| 1.4 um straps from the second row's tracks to its bridges | ss_hot | +0.02 dB |
| switch Via1 columns, 2.1 um joints, two cuts on each gate pad | ss_hot | +0.01 dB |

These were tried and dropped, each against the step before it: XP and XN on the two levels next to the pair rows with VSS outside them (-0.05 dB at tt), Via1 columns on every strip of XP and XN (-0.03 dB at tt and ss_hot), XP and XN tracks 1 um wide with a 2 um trunk (-0.05 dB at ss_hot), a VSS track between the levels of XP and XN (-0.01 dB), gate tracks off the devices (-0.01 dB and 760 um2 more), the folding sources' XP track off their ring (-0.04 dB) and Metal2 straps over the pair's tap bars (-0.01 dB).

What is left of the loss is the folding node's wiring capacitance. With every XP and XN wiring capacitor dropped from the extracted netlist of commit 5c38578 (`signoff extract`, the capacitor lines removed by a one-off script outside the project), and its resistors kept, the conversion deck reads 19.25, 16.85 and 21.46 dB, 0.05 to 0.17 dB above the schematic, because the switches' inner strips give XP less junction area than the schematic assumes. Of the 37 fF on XP, 18 fF is Metal1 inside the device cells (strip to strip and strip to gate), which only fewer and wider fingers can reduce.
