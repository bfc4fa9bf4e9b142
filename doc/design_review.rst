Design review findings
======================

The findings R1 to R8 come from the design review of the plan, held before design work started, and each of them changed the plan. The cases S1 to S5 come from a second reading of the plan, T1 to T5 from a third one that looked at the bias over corners and the cost of the benches, and U1 to U4 from a fourth one that looked at the supply feed, the two-tone plan, the running-LO offset and the IIP3 prediction. U5 is the gain that the first layouts lost, measured on their extracted netlists. V1 to V9 come from the review of the pair bias and IF common-mode reference that track the corners, and N1 from the finding "Held random noise sources cut the time step at every hold" of the plan's design review. W1, W2 and X3 come from a review of the crossings with the tracking bias, the CI budget, the noise checks and the RF tone's resampling, and from a reading of the plan that it revised. Its other cases are taken up with the work that they concern. The last column names the test or run that covers each finding. Where that test belongs to a later step, it names the row of signoff/pending that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the LO AC coupled inside the block, an operating point keeps the switch gates at their bias, so every frozen LO phase gives the balanced point and the noise table is flat.
     - The LO is DC coupled. Its common mode is ``bias.lo_cm_v`` in design/folded_mixer.yaml, the same at every corner, and the testbench supplies it.
     - ``tests/test_bias.py::test_frozen_lo_steers_switches``: at 90 degrees one switch of each pair carries more than 95 percent of its pair's current.
   * - R2
     - high
     - The switch current is the small difference of an open-loop tail mirror and open-loop PMOS sources, so a few percent of mirror error is tens of percent of the switch current, and a doubled tail ratio can pass the current row.
     - An IF common-mode loop drives the PMOS gates. It holds the IF common mode at REF, which a reference current sets across RREF, built from the load's rppd unit. The DC of the whole netlist is solved by ngspice.
     - ``tests/test_bias.py``: each load's current within 25 percent of the value that the bias scheme intends at every corner and at ff, -40 C, 1.14 V; phase margin of at least 60 degrees at every corner; start from supply ramps of 1 us and 100 us within 1 percent. The double_tail_ratio fault is open in ``folded_mixer:faults:double_tail_ratio`` and the crossings in ``germix:study:crossings``.
   * - R3
     - high
     - Equation (3) covers only the pair. The folding node adds a third-order term that sets the folded IIP3, so a search on equations (4) and (5) alone picks the smallest alpha and misses IIP3 by about 5 dB.
     - The sizing models the folding node's third-order term beside equation (3), and the twotone bench prints no IIP3 when its slope check fails.
     - ``tests/test_prediction.py::test_iip3_against_whole_path_sweep``: the predicted IIP3 with the LO frozen at 90 degrees within 1 dB of a DC sweep of the whole path at tt. ``tests/test_prediction.py::test_twotone_against_phase_averaged_sweep``: the output intercept of the twotone bench at tt within 2 dB of 16 frozen-LO sweeps averaged over the LO period. ``tests/test_twotone_post.py`` withholds IIP3 outside the slope window. The predicted IIP3 against the twotone bench at every corner belongs to the sizing search and is not built.
   * - R4
     - high
     - Equation (4) with gms + gmbs reads 1.3 to 2.4 dB high, and a gmbs test built on it would pass the fault and fail the clean copy.
     - The folded gain uses Ro = 1 / (gds1 + gds3 + j omega C_X), the loaded switch admittance (gm + gmb + gds) / (1 + gds RL) and the sine-LO loss.
     - ``tests/test_split.py``: the split within 0.2 dB of a frozen-LO .ac at every corner on tests/cases/gmbs_split.yaml, where dropping gmbs moves it by at least 0.5 dB. The drop_gmbs fault of ``signoff run`` applies that patch to a copy. ``tests/test_prediction.py`` holds the predicted gain within 2 dB of the conversion bench on the schematic, and .ci/run holds it to the extracted figures of the signoff run.
   * - R5
     - medium
     - A max-margin design can absorb a halved pair or a doubled tail ratio.
     - The patched design's figure is predicted before a fault entry is added, and a fault predicted to pass is listed as a miss.
     - The halve_gm_fingers and double_tail_ratio faults of ``signoff run``. ``germix predict --design`` on the patched copies reads 9.7, 8.6 and 9.1 dB of gain at tt, ss_hot and ff_cold with half the pair, and 3.21, 3.21 and 3.00 mA of supply current with N doubled, because the pair falls into the triode region. In the signoff run of commit c1eaac5 the first fault read 6.87, 6.11 and 6.20 dB and was caught, and the second drew 2.97, 2.99 and 2.77 mA and was not, so it stays open in ``folded_mixer:faults:double_tail_ratio``.
   * - R6
     - high
     - A noise record with 0.5 dB spread on the extracted netlist takes one to two hours a corner.
     - One noise source for each schematic device, a record sized from the measured run rate for at most 1 dB spread, and a margin of twice the spread.
     - Open in ``folded_mixer:spec:nf_dsb``.
   * - R7
     - medium
     - Noise-method tests at 1 sigma fail about a third of the time.
     - Linear decks with at least 2000 bins and a limit of at least 4 sigma and at most 0.6 dB.
     - ``tests/test_noise.py``: each kind of source through a linear network at 2 MHz, f_lo and 3 f_lo, the flicker tones at 1, 10 and 100 MHz, and the static case of the whole block at 0 and 90 degrees, each against ``.noise`` (doc/noise_method.md). The comparison refuses fewer than 2000 bins and a limit below 4 sigma, and fails 0.61 dB and a factor of 2.
   * - R8
     - medium
     - A static offset budget charges pair mismatch that commutation removes.
     - The offset budget counts the loads, the switch duty error and the LO bias.
     - The offset bench of ``signoff run`` on 40 samples at each corner, which averages the differential IF output over 32 frozen LO phases. The predicted breakdown beside it is not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Case
     - Status
     - Covered by
   * - S1
     - IIP3 falls at ff, -40 C and 1.14 V when the IF common mode is a fixed voltage or a fixed share of VDD, because the load drop and so the switch current shrink.
     - Revised by the bias study (doc/bias_study.md). The first sizing held the drop fixed as VDD moved, and the switches then took the whole supply change, which cost IIP3 at the crossing (T2). The chosen design refers REF to VSS, so the drop shrinks at low supply while the switches keep their VDS. Its switch fraction at ff, -40 C, 1.14 V, res wcs is 0.883 times that of ff_cold, and the test of the first sizing's 2 percent bound stays as the listed miss ``germix:miss:crossing_switch_fraction``.
     - ``tests/test_bias.py::test_crossing_keeps_switch_fraction`` (strict expected failure) and ``test_switch_current`` at that crossing. The IIP3 figure there is the row iip3_crossing.
   * - S2
     - The loop holds only the sum of the switch currents, so mismatch can split the two switch pairs and cost IIP3 while commutation hides it from the offset row.
     - Not built yet. Conversion and twotone on mismatch samples at ss_hot and ff_cold, with tones placed so that no second-order product lands on a read IM3 bin, run outside CI.
     - ``folded_mixer:spec:iip3``, whose reason names this study.
   * - S3
     - No bench measured the loop's phase margin or its start from a supply ramp, and a transient starts from a solved operating point.
     - Fixed. The loop gain is measured by double injection, and the supply ramp starts from 0 V.
     - ``tests/test_bias.py`` on the schematic at every corner, and the cmloop bench with the rows cm_phase_margin and cm_start in signoff/folded_mixer.toml on the extracted netlist.
   * - S4
     - One white source per device cannot carry flicker noise, which is real at the switches' 2 MHz but not at the pair's 2.45 GHz.
     - Sources built, bench not built. Each MOS device gets a flicker source of seeded tones with a 1/f slope scaled from sfl beside its source for sid, and the flicker tones match ``.noise`` of one device at 1, 10 and 100 MHz within 0.03 dB (doc/noise_method.md). Referring the band average to 2 MHz belongs to the bench.
     - ``tests/test_noise.py::test_flicker_tones_match_noise``; the bench in ``folded_mixer:spec:nf_dsb``.
   * - S5
     - The noise row compares only with 15 dB, so a fixed seed that reads one sigma low passes every run.
     - Not built yet. The noise bench withholds nf_dsb_db when the estimate plus twice its spread is above 15 dB, as twotone withholds iip3_dbm.
     - ``folded_mixer:spec:nf_dsb``.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Case
     - Status
     - Covered by
   * - T1
     - At 7.3 ms a step on the extracted netlist and 40 points per LO period, the benches as first planned need about 93 minutes on two cores.
     - Met on CI, with 17 minutes to spare. The conversion and twotone decks step at 20 points per LO period, and the conversion bench settles for 0.1 us. The project's CI passed in 2598 s (43 min 18 s) for the landing that ended with commit f10d659. On the development machine, pinned to two cores, the runs of commits c1eaac5 and edec42b took 68 min 32 s and 55 min 46 s, and the runs of 8df59f9 and 123e41b, with the offset samples at three corners and the two own rows, 36 min 16 s and 43 min 19 s. The comparisons with 40 points, the cost of each bench and the cut left for later benches are in doc/ci_budget.md.
     - The project's CI time, and doc/ci_budget.md from timed two-core ``.ci/run`` runs on a clean clone.
   * - T2
     - IIP3 is lowest at ff, -40 C and 1.14 V, because the load drop is fixed as VDD moves and the switches lose the supply's 120 mV.
     - Measured, not mended. The twotone bench on the schematic reads -10.31 dBm there with IM3 slopes of 2.89 and 2.88, against -5.59 dBm at ff_cold (doc/benches.md).
     - The own row iip3_crossing (IIP3 at ff_cold with vdd = 1.14 on the extracted netlist) holds the crossing in ``signoff run`` and is open in ``folded_mixer:spec:iip3_crossing``; ``germix:study:crossings`` for the other crossing runs. The study of an IF common-mode reference that keeps the switch VDS as VDD moves is not run, and the locked list of open items has no row for it.
   * - T3
     - A slope window of 3 plus or minus 0.5 dB per dB lets the two levels' intercepts differ by 1.5 dB, so a partial cancellation at one level can read high.
     - Fixed. The window is 3 plus or minus 0.25 dB per dB, and the twotone bench prints the worst of the four intercepts. The levels are -36 and -30 dBm, where the slopes hold at ff_cold, at the crossing and on the extracted netlist at ff_cold (doc/benches.md).
     - ``tests/test_twotone_post.py``: slopes of 2.74 and 3.26 withheld, 2.76 and 3.24 printed, a slope of 2 withheld, the worse level and the worse product printed in both orders.
   * - T4
     - A ``trrandom`` source that holds each value for 200 ps reads 3.7 dB low at the LO, where the pair's and the source's noise is converted from.
     - Fixed. The held kind holds for the bench's maximum step, 1 / (20 f_lo), and reads 0.12 dB low over the band around f_lo and 0.35 dB low around 3 f_lo. A hold of twice that step reads 1.37 dB low around 3 f_lo. The sinusoid kind, which the noise bench is to use, reads 0.04 dB low there, from the step's own error.
     - ``tests/test_noise.py::test_white_source_matches_noise`` for both kinds and ``test_held_source_of_twice_the_step_fails_at_three_times_f_lo``.
   * - T5
     - A pair bias that tracks the corners moves the switch fraction by 1.5 times while the loop holds the switch current fixed.
     - Fixed. The pair's reference tracks the corners (doc/bias_study.md), the loop's reference does not, and each load's current is compared with the value that the scheme intends at each corner (V3).
     - ``tests/test_bias.py::test_switch_current`` at every corner and the crossing.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Case
     - Status
     - Covered by
   * - U1
     - The offset bench freezes the LO and reads the running-LO mean low by about 4 mV on the extracted netlist, so a row on the running-LO offset, or a margin on the quasi-static one alone, overstates what the layout gives. Part of the running-LO offset is not the supply's DC drop and would stay after a supply repair.
     - Fixed by the symmetric supply feed and LO tree (commit b38a831). The conversion bench prints ``offset_mv``, the mean differential IF over its coherent window, with no row. The own row offset_nominal holds the offset bench without mismatch within +/-1.5 mV at every corner, and read -0.047, -0.052 and -0.048 mV at tt, ss_hot and ff_cold in the signoff run of commit b38a831, against 6.09, 5.70 and 6.35 mV on the first layout. ``offset_mv`` read 0.147, 0.116 and 0.167 mV, so the running-LO excess fell from 3.2 to 4.7 mV to 0.17 to 0.21 mV, and doc/mismatch_study.md still adds it to the mean of each corner's interval.
     - ``tests/test_conversion_post.py``: a known DC under one IF period within 1 percent in both signs, and a record that does not cover the window refused. The rows offset_nominal and offset_3sigma and the ``offset_mv`` figures of ``signoff run`` at every corner.
   * - U2
     - Mirror-image load trunks tapped at mirror points of a VDD rail fed from one side still see the rail's drop between the taps, 6.6 mV at the first layout's 3 ohm and 2.2 mA.
     - Fixed (commit b38a831). Both loads take VDD from one Metal3 track that is fed at its middle, on the block's axis, where the VDD pin is. The reference drop joins the same node on a track of its own, and the folding sources and the bias take VDD from the side trunks, which a Metal4 bar feeds from that node. At tt without mismatch the load tops read 1.196034 and 1.196035 V, against 1.19478 and 1.18815 V on the first layout (doc/mismatch_study.md).
     - ``tests/test_layout_check.py::test_supply_and_lo_are_fed_on_the_axis``, and the own row offset_nominal in ``signoff run``.
   * - U3
     - On two cores the spec step took 37.4 min and the faults step 11.9 min, so the noise bench does not fit in 60 minutes.
     - Not met. The offset row runs its 40 samples at all three corners, and offset_nominal and iip3_crossing add three offset runs and one twotone run. The VSS straps of the symmetric supply feed and LO tree (commit b38a831) did not cut the step cost: a 0.1 us conversion run at tt took 1.06 times as long as on the first layout, because most of the cost is the separate bulk node that the extraction gives each NMOS device, which no drawing of the taps removed. The twotone bench's 2 MHz plan (W2) took the two-core run of commit 409d546 from 4033 s to 3134 s, back to back on the same cores, and the noise bench still does not fit. The rest is open in the reason of the ``nf_dsb`` row of signoff/pending, since the noise bench is the bench that needs it, and the lever left is fewer and wider fingers with the sizing (doc/ci_budget.md).
     - doc/ci_budget.md, from the timed two-core ``.ci/run`` of each landing that changes a bench, and the step costs measured back to back before and after the VSS straps.
   * - U4
     - The phase-average IIP3 prediction is compared with the twotone bench only at tt, where a partial cancellation between LO phases may hide a miss at ss_hot, ff_cold and ff, -40 C, 1.14 V.
     - Not built. The sizing search ranks on the phase average only after it lands within 2 dB of the twotone bench at those three points, and on the twotone bench otherwise.
     - ``tests/test_prediction.py::test_twotone_against_phase_averaged_sweep`` at tt. The three other points are open in ``germix:sizing:prediction_iip3``.
   * - U5
     - The first layout lost 1.10 to 1.12 dB of gain against the schematic at every corner, and the layout of commit b38a831 0.98 to 1.09 dB, while the gain at ss_hot is the row with the least margin. Copies of the extracted cell traced the loss to the wiring capacitance of the folding node (47.6 fF on XP, 24 fF of it to VSS) and to the resistance of the gate feed (G1 on a 0.3 um trunk, 60 ohm from the capacitor to the gates).
     - Fixed (commit 5c38578). The pair stands in cross-coupled halves with its sources on the tap bars, the switches take the folding node on their inner strips, the gates sit on the capacitors' top plates and are fed on 0.7 um tracks and 1.4 um trunks, and the joints and gate pads take more cuts (doc/layout.md). XP carries 36.9 fF and G1 30.7 fF of wiring, and the gain reads 18.65, 16.20 and 20.87 dB against 19.10, 16.80 and 21.29 dB on the schematic, 0.45, 0.60 and 0.41 dB apart. IIP3 fell by about as much as the gain rose.
     - ``signoff run`` of commit 5c38578 for the extracted gain and ``signoff sim signoff/folded_mixer.toml conversion --schematic`` for the schematic one. ``make wiring`` prints the wiring capacitance of XP, XN, G1 and G2 in every CI run, and ``tests/test_study.py`` holds the figure to hand sums and an ngspice AC run, with a missing net, a net without capacitors and garbled values refused.

The review also worked through the tone plan of the twotone bench. With tones at f_rf + 1 MHz and f_rf + 2 MHz, only the two IM3 products reach 2 and 5 MHz and only f2 - f1 reaches 1 MHz up to third order, and the nearest products on a read bin are of fourth order. The post script refuses any plan that puts another product of second or third order on a read bin (``tests/test_twotone_post.py``, the old plan at f_rf and f_rf + 1 MHz among the refused cases), and prints ``iip2_dbm`` from the f2 - f1 product. On the extracted netlist the new plan reads IIP3 0.09 to 0.13 dB below the old one at every corner (doc/benches.md).

Fifth review: bias that tracks the corners
------------------------------------------

One reviewer was given the requirements of the bias work and the plan, with the netlist template and three rendered candidates of the bias study's first round (blend with a VDD-referred or a ground-referred REF, and the constant-gm cell with a VDD-referred REF). The reviewer ran operating points, supply ramps, loop-gain runs and short running-LO transients of those candidates on the schematic, and worked the sensitivities of the switch current by hand. No two-tone run, extraction or mismatch run was part of the review. The figures in the Case column are the reviewer's, on the candidates of the first round. The Status column gives the figures of the chosen design.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - A REF fed from IBIAS into eight rppd units to VSS moves the load current by about 2.9 times the resistor spread. The candidate read 225, 285, 174 and 108 uA at tt, ss_hot, ff_cold and the crossing with the LO frozen, and at the crossing the loop left its range (IF common mode 114 mV above REF, no unity crossing).
     - MCG feeds part of REF from the constant-gm cell, whose current falls as the resistance rises, so the spread of the sheet resistance and the cell's tracking offset each other. The chosen design of commit 11ed0e1 reads 226.3, 254.3, 204.7 and 171.8 uA, and the IF common mode lies within 15 mV of REF at tt, ff_cold and the crossing.
     - ``tests/test_bias.py::test_switch_current`` against each corner's intended value within 25 percent, and ``test_loop_holds_reference`` within 20 mV, at the three corners and the crossing.
   * - V2
     - high
     - The loop runs out of range at ss_hot in every scheme, today's included. CMFB must fall to about 0.34 V, below MB's source, so MB is in the triode region and the IF common mode sits 103 to 169 mV below REF with the LO running.
     - Not fixed. The chosen design reads 30.7 mV below REF with the LO at its common mode. Twice as wide folding sources and MPB brought the error to 17 mV in the review but cut the phase margin to 54 to 57 degrees, so the fix (a PMOS-input amplifier, or wider sources with more compensation) is left to the sizing search.
     - ``tests/test_bias.py::test_loop_holds_reference`` at ss_hot, a strict expected failure listed as ``germix:miss:loop_range_ss_hot``, and ``test_every_device_saturated`` at ss_hot (``germix:miss:headroom_saturation``).
   * - V3
     - medium
     - The loop's reference stays on IBIAS, so with the pair current spanning 0.79 to 1.11 mA the switch current is not 0.2 times the pair current. Against that value it reads 28 and 31 percent high at ff_cold and the crossing with the LO frozen.
     - The intended load current of each corner is the scheme's own: (VDD - REF) / RL, with REF from the mirror ratios of IBIAS and of the cell's current into RREF. The loop's reference does not track the pair's, and the switch fraction alpha follows by design (0.246, 0.241, 0.257 and 0.227). The tests name their LO state, which is the common mode.
     - ``tests/test_bias.py::test_switch_current``, with the hand value in doc/bias_study.md.
   * - V4
     - medium
     - The pair carries 12 to 14 times MREF's current, not 16, because M1 sits at 0.19 to 0.29 V while MREF's drain is at 0.49 to 0.61 V. The cell's gm(MN1) RGM reads 0.88 to 1.10 against the ideal 1.
     - The pair's hand value is N times MREF's current times the mirror factor 0.81 read at tt, and MREF's current is built from the mirror ratios with each output's gds / I correction. The cell's law is checked on its own, within 15 percent.
     - ``tests/test_bias.py::test_pair_current`` within 10 percent and ``test_constant_gm_cell``.
   * - V5
     - medium
     - Without MSU the cell still left its zero-current state in simulation, because at small currents the loop gain is the width ratio of 4, so a start-up test from that state could not fail.
     - The test holds the cell's zero-current state with switches from PG to VDD and from NG to VSS until 2 us, after the supply ramp, and then releases it. A copy without MSU stays at NG = 3.6 mV at tt, against 0.434 V with it.
     - ``tests/test_bias.py::test_start_from_zero_current_state`` at every corner and the crossing, and ``test_zero_current_state_holds_without_start_up``.
   * - V6
     - medium
     - The template rendered MBN and MBP only when the sizing file held them, so a constant-gm cell with a ground-referred REF could render MCP with a floating gate (REF at 17 mV).
     - The template renders each device by the scheme, and the sizing file's reader asks for every device of the scheme.
     - ``tests/test_netlist.py::test_every_scheme_drives_its_gates`` on all six schemes.
   * - V7
     - medium
     - The loop's phase margin was 63 to 64 degrees for the blend candidates at ff_cold and the crossing, against a 60 degree floor.
     - Open as a margin. The chosen design reads 66.6, 84.3 and 63.3 degrees at tt, ss_hot and ff_cold on the schematic. A tail MT of 45 uA read 60.5 degrees at ff_cold, so MT stays at about 37 uA.
     - ``tests/test_bias.py::test_loop_phase_margin`` and the row cm_phase_margin of ``signoff run`` on the extracted netlist.
   * - V8
     - low
     - MBN (L = 0.2 um) carried 12 to 19 percent less than half of IBIAS, because it sits at a lower drain voltage than MIB.
     - MIB, MBN and MT are 1 um long and built from the same 5 um finger, with MIB two units and MBN one. MBN reads 46.4 uA at tt against 45 uA.
     - ``tests/test_bias.py::test_switch_current`` and ``test_pair_current``.
   * - V9
     - low
     - Headroom at ss_hot does not improve: M1 stays just below VDSAT, and the switch that is on at the LO peak loses 1 to 62 mV of margin depending on the scheme.
     - Not fixed. M1 and M2 read 0.201 V against 0.210 V at ss_hot, and MB 0.060 V against 0.144 V. Two MPA units lifted MA out of the triode region at every corner.
     - ``tests/test_bias.py::test_every_device_saturated``, listed as ``germix:miss:headroom_saturation``.

Noise sources
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Case
     - Status
     - Covered by
   * - N1
     - A held random source breaks the step at every hold, so a noise transient with one for each schematic device costs several times a conversion run, more than CI can hold at three corners.
     - Fixed in the method. The sources are SIN tones with seeded phases on the record's bin grid, one SIN source for each tone, with the units of a device lumped. A 0.1 us conversion run at tt with every source costs 1.24 times the plain deck on the extracted netlist for a 0.5 us record and 1.45 times for a 1 us record, against 5.64 times with held sources (doc/ci_budget.md). The noise bench is not built, so its time per corner is not measured.
     - doc/ci_budget.md; the bench's own rate in ``folded_mixer:spec:nf_dsb``.

Crossings, CI budget and noise checks
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - The constant-gm current rises with temperature, so at ff and 85 C, MB leaves saturation and the IF common mode sinks below REF. IIP3 fails its row, and gain too at 1.14 V, res bcs.
     - Not mended.
     - ``germix:study:crossings``
   * - W2
     - high
     - CI no longer ended within 60 minutes on two cores. A clean-clone ``.ci/run`` of commit 409d546 on two pinned cores, with the machine's other cores busy, took 4252 s, most of it in the four twotone runs of 2.6 us each on the extracted netlist, before the noise bench and any crossing row.
     - The twotone bench runs its short form in CI: tones at f_rf + 4 MHz and f_rf + 6 MHz on the 2 MHz grid, windows of 0.5 us, 1.6 us in all. The 1 MHz plan stays as the long form (benches/twotone_long.sp) outside CI. The settling stays at 0.5 us, because 0.25 us read the lower level 0.4 to 0.6 dB low at ff_cold and at the crossing.
     - The two-core clean-clone runs of commit 409d546 and of commits 39fb6ef and 69b6127, back to back on the same cores, in doc/ci_budget.md: 4033 s for 409d546 and 3134 s for 69b6127 in the pair that ran at the same speed. The noise bench's own line stays open in ``folded_mixer:spec:nf_dsb``.
   * - X3
     - medium
     - A rule that kept whichever plan read the lower intercept would keep a short form that reads low at three corners and high at the crossing, so a design 0.2 dB short of the iip3_crossing row on the long form could pass on the short one.
     - The short form is taken only where its printed ``iip3_dbm`` lies within 0.2 dB of the long form's, above or below, at every corner and at the crossing. On the extracted netlist of commit 409d546 it read 0.00, +0.04, -0.11 and -0.10 dB from the long form at tt, ss_hot, ff_cold and the crossing, so it was taken.
     - The comparison table in doc/benches.md. The sizing search is to run it again on its design and on every crossing row that it adds.
