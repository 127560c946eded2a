=======================
LISFA design review
=======================

1 Scope
=======

The plan of the quantizer was reviewed before design work started. Each
finding below names the failing case, the change made to the plan, and
the test or run of this project that covers it. Where that test comes
with a later part of the work, the row names the part, and the part is
listed in ``signoff/pending`` until it exists.

The parts are numbered as in the work plan: (1) primitives and ring
check, (2) SKY130 comparator, (2a) the comparator against real loads and
the flash schematic, (3) SKY130 ladder and flash, (4) SG13G2, (5)
modulator model, (6) hand-over views.

2 Findings of the first review
==============================

The table below holds the fourteen findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - At 40 µA a comparator, fifteen comparators alone reach 1.19 mW at
       ff and 1.98 V, over the 1.0 mW row (SG13G2 0.63 mW against 0.6 mW).
     - Static current at most 25 µA (SKY130) and 22 µA (SG13G2). Power is
       summed at ff, high supply and the low resistor corner, with the
       ladder, bias, clock and latch terms.
     - Part 2: the static current and power checks of ``make sizing``,
       at every corner (23.8 µA and 0.875 mW at ff_hot). Part 3:
       ``power_mw`` of the fft bench at ff_hot and ff_cold.
   * - R2
     - high
     - A 1 mV settling residue toward the previous full-scale input cancels
       the 1 mV overdrive at the top references, and a threshold bisected
       after the same history hides it.
     - Preamplifier settles to 0.1 mV input-referred within 18 ns. The
       decision bench bisects with a neutral history, then applies ±1 mV
       after an opposite full-scale decision.
     - Part 2: the settling check of ``make sizing`` at comparators 1, 8
       and 15 at every corner, now clocked and with 100 fF on each output
       (C2), and the decision bench at every corner in ``signoff run`` on
       the extracted comparator and with 100 fF in ``make loaded``.
   * - R3
     - high
     - At ss, 1.62 V and -40 °C a gate-driven PMOS load needs its gate
       near 0.38 V, which an NMOS-input error amplifier cannot reach.
     - Loads mirrored from a PMOS diode; the common-mode loop steers NMOS
       sinks; output common mode 1.20 V (SKY130) and 0.85 V (SG13G2).
     - Part 2: the saturation and output common-mode checks of
       ``make sizing`` at comparators 1, 8 and 15 at every corner, each
       device saturated by at least 50 mV.
   * - R4
     - high
     - Taking the largest tap deviation at any time counts the charge of a
       full-scale input step through the input pairs, about 28 mV on a
       2 kΩ tap, whatever the latch does.
     - Input ramps over 5 ns from the falling edge. ``tap_mv`` is judged
       from 1 ns before to 15 ns after each rising edge; ``input_mv`` is
       printed apart.
     - Part 2a: the kickback bench (``benches/kickback.sp``) on the
       schematic flash in ``signoff run`` and ``make loaded``;
       ``tests/test_kickback.py`` compares its measure with Q/C and the
       time constant of an RC ladder, inside a window and 2 ns before one.
   * - R5
     - high
     - Extracted flash benches at five corners, two kits and the faults
       do not fit the CI time on 2 cores.
     - 100 core-minutes split per bench; one ngspice run per bench and
       corner with loops inside; one latch-fault entry.
     - Every part: ``signoff run`` prints the time of each check in CI,
       and ``make bench-times`` the time of each bench run by corner.
       Part 2a: the schematic flash and a flash of the extracted
       comparator, bias and clock were timed at the flash benches'
       steps; the figures and what the extracted flash will cost
       against the split are in ``doc/flash_sky130.rst`` Section 7. Part
       3: each flash bench run once at tt on the first extracted flash
       (commit 222f60e) and the whole ``.ci/run`` on two cores
       (``doc/flash_sky130.rst`` Sections 7.6 and 7.7).
   * - R6
     - medium
     - With σ = 5.5 mV the mean ± 3σ of 40 samples exceeds 20 mV in about
       7% of seeds, about a quarter over four offset rows.
     - σ at most 4.8 mV with at most 1 mV systematic.
     - Part 2: the offset rows at tt, ss_hot and ff_hot in ``signoff
       run``, on the extracted comparator since its layout (the
       run named in ``doc/comparator_sky130.rst`` Section 9: sigma 3.1
       to 4.0 mV, mean -0.25 to -1.43 mV); the
       offset sigma check of ``make sizing``; ``make offset-mc`` for more
       schematic samples.
   * - R7
     - medium
     - Offset judged at tt only misses ss_cold, where the low pair starves
       at the top references and the latch offset reaches the input
       through only 10 dB of gain.
     - Offset rows sample mismatch at tt, ss_hot and ff_hot, where the
       schematic's spread was widest. The sizing code refers the latch
       offset through the lowest gain over corners.
     - Part 2: the offset rows at tt, ss_hot and ff_hot in every
       sign-off run, on the extracted comparator (the corners of the
       locked rows changed from tt and ss_cold to these three), and the
       offset sigma check of ``make sizing``, which refers the latch
       through the lowest gain over corners.
   * - R8
     - medium
     - On SG13G2 an output common mode of 0.80 V leaves 0.13 V across
       the input device of comparator 1 at ss and 125 °C.
     - Output common mode 0.85 V on SG13G2, checked with body effect at
       comparators 1 and 15 at every corner.
     - Part 4: the operating-point check of R3 on SG13G2.
   * - R9
     - medium
     - With comparator rows in index order, taps k and 16-k can't both
       sit beside comparator k.
     - Rows interleaved 1, 15, 2, 14 up to 7, 9, 8 beside a ladder folded
       at tap 8; outputs reordered in a channel.
     - Part 3: LVS of the flash in ``signoff run`` (floorplan in
       ``doc/flash_sky130.rst`` Section 8); the faults
       ``tap_short_lvs``, ``tap_short_dnl`` and ``tap_short_neighbour``
       in the same run; on patched copies at tt (``signoff sim``
       thresholds, extracted): DNL 1.0001 and INL 4.0235 LSB with taps 4
       and 12 shorted, DNL 0.4667 and INL 0.2902 LSB with taps 4 and 5
       shorted (Section 12, K3).
   * - R10
     - low
     - A ±1 LSB bisection bracket clamps a threshold that lies further out
       without a flag.
     - The bracket is checked first and widened to full scale where it
       does not hold.
     - Part 2a: ``benches/thresholds.sp`` tries every bracket edge
       that never moved and widens a failing one to ±8 LSB.
       ``tests/test_thresholds.py`` runs it on a behavioural flash with
       comparators 4 and 12 four LSB from their places, as under the
       planted 4-to-12 short, and one 1.2 LSB off: all three are said to
       be widened and found within 0.68 mV; a comparator stuck high or
       low voids the run. Part 3: under the drawn 4-to-12 short on the
       extracted flash the seeds, taken from the taps, moved with the
       short, so every bracket held and none was widened (Section 12,
       K4); the widening stays covered by the behavioural case only.
   * - R11
     - low
     - Deleting a whole ring side is also caught by a metal-only check,
       while a one-pitch gap in the tap diffusion under intact metal would
       pass it.
     - The ring check traces tap diffusion, licon, li1, mcon and metal 1
       each on its own and counts closed rings per cell. One fault cuts
       one contact pitch of tap diffusion under intact metal; a second
       removes a whole ring.
     - Part 1: ``tests/test_rings.py`` (one-pitch gap under intact metal,
       1 dbu gaps, missing corner and side contacts, missing ring, a pitch
       just past the limit, bad input). Part 2: the ``ring_segment`` and
       ``ring_missing`` faults of ``signoff/lisfa_sky130.toml`` on the
       comparator's five rings (lowest p+ ring cut, top n+ ring removed),
       caught in the faults check of every ``signoff run``. Part 4: the
       same faults on SG13G2.
   * - R12
     - low
     - A stuck flash gives zero signal and noise power, so ENOB prints nan.
     - The spectrum code voids the measure when either power is zero or not
       finite.
     - Part 2a: ``tests/test_spectrum.py`` runs the spectrum code on a
       constant code record and ``benches/fft.sp`` on a behavioural
       flash stuck at code 8: both void ENOB, with no figure printed.
   * - R13
     - low
     - Eight bisection steps end at 0.68 mV on SKY130, so "1 mV beyond the
       threshold" can be anywhere from 0.66 to 1.34 mV.
     - Twelve steps, about 43 µV, in the decision bench; a final step
       under 0.1 mV in the offset bench, which is ample for its ±20 mV
       rows.
     - Part 2: the decision bench bisects in twelve steps and reads
       behavioural comparators of 0.4 and 0.8 ns delay within 2%. The
       offset bench bisects ±25 mV in nine steps (0.098 mV), the top pair
       ±0.75 mV about the mid-scale result in four, widens to ±1 LSB
       where a bracket edge never moved, and reads a 7.00 mV source
       within its final step (``tests/test_benches.py``).
   * - R14
     - low
     - The specification asks for KLayout LVS on SG13G2, while ``signoff``
       runs Magic and Netgen on both kits.
     - No second LVS runner is written. The README and the datasheet say
       which LVS ran.
     - Part 1: README Section 2. Part 6: the datasheets.

3 Cases of the second review
============================

A second reading of the plan gave the two cases below. Both held for the
plan as written. The decision bench is built with the rule of S2 and the
kickback bench with the rule of S1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - S1
     - high
     - Tap k is REFP of comparator k and REFN of comparator 16-k. When both
       decide alike, the differential parts of their latch kicks cancel on
       the tap. A bench that steps only between the full-scale ends sees
       only that case; at +0.5 LSB, comparators 1 to 8 and 9 to 15 decide
       oppositely and the kicks add.
     - The kickback bench also settles the input at +0.5 and -0.5 LSB
       before rising edges, keeps the full-scale cycles, and reports the
       worst tap over all of them.
     - Part 2a: ``benches/kickback.sp`` settles the input at +0.5, -0.5
       and both full-scale ends before its sixteen rising edges, with
       every step between these levels; ``tests/test_kickback.py`` reads
       the sequence back from the deck's own transient.
   * - S2
     - medium
     - Near balance both StrongARM outputs fall together, so the NAND
       latch drives OUT and OUTB high for a moment. A wrong low decision
       then shows a rising OUT crossing, which the measure takes as a
       correct decision.
     - The decision bench times the last VDD/2 crossing of OUT after the
       CLK edge, and voids the run unless OUT and OUTB are correct and
       complementary before the next rising edge.
     - Part 2: the decision bench times the last crossing and checks both
       outputs at the end of the period; ``tests/test_benches.py`` runs
       it on a behavioural comparator with such a pulse, correct and
       wrong. In ``signoff run`` it judges the extracted comparator at
       every corner (``doc/comparator_sky130.rst`` Section 9), where the
       decisions below the threshold come out wrong.

4 Cases of the comparator review
================================

A review of the first SKY130 comparator, with simulations at the five
locked corners, gave the three cases below. Each is a run of the project
now, and ``doc/comparator_sky130.rst`` Section 8 gives their figures on
the first comparator and on the present one.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - C1
     - high
     - The StrongARM pulls both preamplifier outputs down at the rising
       edge and up at reset, and the input devices couple this onto the
       taps; all fifteen comparators kick the same way. The kickback
       bench on the first comparator gave 17.5 to 31.5 mV with no added
       load and 7.6 to 13.4 mV with 50 fF per output.
     - Low-threshold PMOS switches cut the StrongARM gates off the
       preamplifier from the rising edge until after the reset, so its
       kick stays on the held gates.
     - ``benches/kickback.sp`` in ``signoff run`` (kickback/schematic)
       and in ``make loaded`` with no load and with 100 fF, against 5 mV
       at every corner: 2.25 mV at worst (``doc/comparator_sky130.rst``
       Section 6).
   * - C2
     - high
     - With 50 fF on each preamplifier output the first comparator
       settled with about 65 kΩ times its load, and the residue of a
       full-scale history exceeded the 1 mV overdrive: the decision bench
       gave wrong decisions at every corner, the settling residue was 3.4
       to 10.6 mV.
     - The outputs are shorted from the falling edge until the input
       ramp has ended, so every decision starts from the same state; the
       sizing's settling check runs clocked with 50 fF.
     - The settling check of ``make sizing`` with 100 fF (0.003 mV at
       worst) and the decision bench with 100 fF in ``make loaded``
       against 5 ns (1.53 ns at worst); on the extracted comparator the
       decision row is missed (L3).
   * - C3
     - medium
     - At a full-scale input the clamps (threshold 0.84 V with body
       effect) did not hold the swing: the output common mode fell to
       1.016 V at ss_cold, both sinks turned off, a load and two input
       devices went into triode.
     - Low-threshold NMOS diodes of four 4/0.5 µm units across the
       outputs and wider load units; the sizing checks the full-scale
       operating point.
     - The full-scale check of ``make sizing`` at comparators 1 and 15.
       The common mode stays in its window at every corner, but an input
       device is in triode by 35 mV at ss_hot: listed miss, item (1)
       of ``lisfa:cell:comparator_sky130``.

5 Review of the redesign
========================

The redesign for C1 to C3 was reviewed by a reviewer who had no part in
it and got only the requirements and the change, with simulations of the
schematic at tt, ss_cold and ff_hot on a bench of its own. The rows below
give its findings, what was changed, and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - V1
     - high
     - When LATCH rises the held StrongARM gates fall from 1.15 to 1.51 V
       to 0.61 to 0.72 V and keep 15 to 36% of the sampled difference; a
       1 mV decision at ss_cold took 5.06 ns.
     - 2/1 µm gate capacitors on GP and GN.
     - The decision bench with 100 fF in ``make loaded``: 1.53 ns at
       ss_cold.
   * - V2
     - high
     - The equalising clears the difference but not the common mode: at
       the edge of a 1 mV decision after a full-scale cycle the output
       common mode was 1.331 V (comparator 1) and 0.949 V (comparator 15)
       at ss_cold against VCMO 1.115 V, and 0.984 V during full scale.
     - The common mode at the decision edge is not reset. A second
       equalising switch shorts GP to GN, which held a difference through
       the isolation switches after the first one had cleared the
       outputs; in a scratch run the threshold shift after a full-scale
       input fell from 0.27 to 0.04 mV at ff_hot with it.
     - ``benches/history.sp`` in ``make loaded`` with 100 fF at every
       corner bisects the threshold after a full-scale input of either
       sign and after a neutral one, against 0.1 mV, a tenth of the
       decision's overdrive: 0.004 to 0.011 mV. The full-scale check of
       ``make sizing`` covers the held state (listed miss). No check reads
       the common mode at the decision edge itself, which the extracted
       comparator's decision miss (L3) points at.
   * - V3
     - high
     - No mismatch run had been made since the change; extra capacitance
       on XN moved the threshold by several millivolts.
     - None needed if the rows hold.
     - The offset rows at tt, ss_hot and ff_hot in ``signoff run`` on
       the extracted comparator: 3σ bounds within -13.34 and 10.42 mV,
       sigma 3.1 to 4.0 mV (``doc/comparator_sky130.rst`` Section 9).
   * - V4
     - medium
     - EQUALIZEB stayed low 10.8 ns at ss_cold, leaving 9.2 ns of
       tracking.
     - The delay resistor was cut from 40 to 32 µm: 6.4 to 9.4 ns.
     - ``tests/test_clock.py`` at every corner: equalising ends between
       5.5 and 10 ns after the falling edge.
   * - V5
     - medium
     - ISOLATE led LATCH by 117 ps at ff_hot and trailed it by 76 ps on
       the falling edge, before any wiring; the first inverter drove
       about 19 µm of gate.
     - Two more stages before LATCH, ISOLATE released from the eleventh
       stage, a first inverter three times larger: at least 183 ps and
       124 ps.
     - ``tests/test_clock.py`` at every corner, 100 ps each way. The
       extracted clock lines wait for the flash layout.
   * - V6
     - low
     - The isolation switch is 164 kΩ at 0.8 V at ss_cold; only low
       full-scale outputs lag.
     - None.
     - The decision bench at every corner.
   * - V7
     - low
     - The reviewer's flash power was 0.877 mW at ff_hot against 1.0 mW.
     - None yet.
     - The power check of ``make sizing`` (0.891 mW); the fft bench's
       ``power_mw`` when it exists.

6 Layout of the comparator
==========================

The layout of ``lisfa_comparator``, ``lisfa_bias`` and ``lisfa_clock``
(``doc/comparator_sky130.rst`` Sections 7 to 9) gave the cases below, L1
to L3 from the work itself and L4 from the latch fault. Each row names
the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - L1
     - high
     - The first placement of the metal-3 trunks put ISOLATE beside GN
       alone, 5.6 fF more into GN than into GP; the extracted comparator
       had a mean offset near 30 mV in three samples at tt.
     - Pairs side by side with clock-like nets a place apart, supply
       shields beside P1/P2 and XN/XP, and the channels of the
       StrongARM, switch, equaliser, reset and hold rows given in
       mirrored order.
     - The offset rows on the extracted comparator in ``signoff run``;
       ``tests/test_blocks.py`` checks the pairs and shields in the
       drawn cell.
   * - L2
     - high
     - With resistance, the extraction gave the comparator 15,309
       resistors, most from the guard rings and the substrate, and one
       bisection step took 7 to 30 s; KLU needed up to 16 Newton
       iterations a time point at some ring pitches.
     - The quantizer cells are extracted with capacitance only; the test
       cells keep ``rc``.
     - ``signoff/lisfa_sky130.toml``; open in ``signoff/pending``
       (``lisfa:cell:comparator_sky130``) since the issue asked for
       ``rc``.
   * - L3
     - high
     - After an opposite full-scale input the decision 1 mV below the
       threshold is wrong on the extracted comparator, while the
       schematic decides it correctly: the output common mode is still
       recovering at the decision edge, and the StrongARM's offset at
       that common mode differs from the settled one.
     - The decision bench takes its threshold from clocked trials, as
       the plan defines it (review H1), and the StrongARM's channels are
       arranged so that the asymmetries of its pairs cancel (review H3).
     - The decision row in ``signoff run`` and ``make
       history-extracted``, both at every corner (review H1 and H3).
   * - L4
     - medium
     - ``tests/faults/latch_half_width.patch`` halves latch_input_p. On
       the extracted comparator it moves the mean offset by +9.92 mV at
       tt, +6.72 mV at ss_hot and +22.82 mV at ff_hot; the first
       schematic moved it by about +9.4 mV at ss_hot, the schematic of
       commit 9a4a9fa by -6.0 mV (``signoff sim --schematic``).
     - None needed; the fault is an entry of ``signoff/lisfa_sky130.toml``
       and is caught at tt (3σ bound 20.18 mV) and ff_hot (34.90 mV),
       and on the layout of commit 940fd17 at ff_hot (36.40 mV).
     - The faults check of ``signoff run`` on ``offset_mid``; the shift
       at each corner is in ``doc/comparator_sky130.rst`` Section 9.

7 Review of the layout
======================

A review of the layout was made without any part in it and with only
the requirements and the built views. It measured on copies of the
extracted netlists, with the benches' decks, at commit ba90577. The rows
below give its findings, the change made, and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - W1
     - high
     - The decision row fails on the extracted comparator at tt, ss_cold
       and ss_hot: 1 mV below the -5.92 mV threshold after a +0.7 V
       history it ends with OUT high. With the paired couplings made
       equal it passed at tt (2.31 and 2.47 ns); the wiring doubles the
       delay against 1.26 and 1.39 ns without it.
     - The channel orders of W2 and W4; the decision still fails (L3).
     - The decision row in ``signoff run``.
   * - W2
     - high
     - GP-ISOLATE 1.290 fF against GN-ISOLATE 0.511 fF, from the switch
       block's channel order ISOLATE, GP, GN; equalising these two alone
       moved the threshold at tt from -5.91 to -1.32 mV.
     - The switch and equaliser rows put the clock between the outputs
       and the supply between GP and GN.
     - The offset rows on the extracted comparator; the threshold of the
       decision bench at tt moved from -5.9 to -0.8 mV.
   * - W3
     - medium
     - A systematic offset of about -6 mV left little margin: tt bounds
       -16.33 to 6.10 mV.
     - As W2 and W4.
     - The offset rows at tt, ss_hot and ff_hot.
   * - W4
     - medium
     - XN-CLK 1.97 against XP-CLK 0.28 fF, XP-SN 3.66 against XN-SP
       0.15 fF, XN-T and P2-T imbalanced, from the StrongARM row's
       channels CLK, XN, T, P2 over XP, VSS, P1.
     - The StrongARM rows ordered so that the gate nets mirror, and their
       channels given as P1, XN, XP, P2 over CLK, VSS, T and SN, XN, XP,
       SP over OUTB, BN, BP, OUT.
     - ``tests/test_blocks.py`` (channels given in their order, refused
       when incomplete); the offset rows.
   * - W5
     - high
     - 4,271 µm² against the 1,700 µm² aimed at.
     - None yet.
     - ``signoff`` prints ``lisfa_comparator.area_um2``; listed in
       ``signoff/pending``.
   * - W6
     - medium
     - REFP and REFN end about 11 µm in from the left edge, behind
       fourteen trunks, and no rule places them at the side.
     - REFP and REFN are pinned on metal 4 at the left edge, the side
       that faces the ladder (commit dbd61c6).
     - ``lisfa/checks/pins.py`` in ``make check-pins`` and
       ``tests/test_pins.py`` on the built GDS; the flash's LVS will
       cover the tap wires.
   * - W7
     - medium
     - ISOLATE runs between VBN and VBP for the full height, 9.2 fF to
       each per comparator.
     - The column table keeps a supply trunk on either side of ISOLATE
       and of VBN and VBP (commit dbd61c6): 0.18 and 0.07 fF. Each
       ISOLATE edge had kicked VBP by 37 mV (review H2).
     - ``tests/test_pins.py`` fails a bias net or an input beside a
       clock; the history bench in ``make history-extracted``.
   * - W8
     - medium
     - The through nets of the bias and clock cells do not line up with
       the comparator's, and the built clock view was older than the
       engine.
     - The clock view is rebuilt with every build. The comparator, bias
       and clock cells take the places of one table,
       ``lisfa/quantizer/column.py``, and carry a bare pinned trunk for a
       column net they do not use (commit dbd61c6).
     - ``lisfa/checks/pins.py`` and ``tests/test_pins.py``: the same
       extent in all three cells in the table's order.
   * - W9
     - medium
     - VINN-EQUALIZEB 1.88 fF against VINP 0.21 fF, REFP 0.71 against
       REFN 0.20 fF.
     - None yet.
     - The kickback bench on an extracted flash.
   * - W10
     - low
     - OUTP 68.2 fF against OUTN 73.4 fF of wiring, OUTN-VDD 17.3 fF
       against 4.5 fF; the clamp row without end dummies gives OUTN more
       junction.
     - None; equalising the output wiring moved the threshold by 0.0 mV.
     - ``make check-wiring`` against 100 fF.
   * - W11
     - low
     - Loads in the order P N N P P N and sinks in separate rows are not
       common-centroid; the internal OUTN trunk reached the bottom edge,
       which would short two comparators abutted mirrored.
     - Trunks of nets that do not run through stop 0.5 µm short of the
       edges.
     - ``tests/test_blocks.py`` (only through nets reach the edges).

8 Flash benches and faults
==========================

The thresholds and fft benches, the linearity and spectrum code and the
two one-comparator faults came with part 2a. The rows below give what
their runs showed, with the failing case or the weakness, and the run
that covers each. The one-comparator faults land past the 0.5 LSB inl
limit by the amounts in the second table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F1
     - high
     - The flash benches and the two faults on inl cost about ten times
       their shares of plan Section 9 on the schematic, and more on an
       extracted flash: a flash of the extracted comparator, bias and
       clock took 44 minutes for the thresholds deck at tt.
     - The thresholds and fft benches take a 2 ns largest step and the
       thresholds bench KLU, which gave the same thresholds and codes as
       finer steps; the bracket is tried only where an edge never moved.
     - ``make bench-times`` in every CI run;
       ``doc/flash_sky130.rst`` Section 7; the bench rows of
       ``signoff/pending``.
   * - F2
     - medium
     - At ff_cold the schematic flash takes about 12 Newton iterations
       a time point against 4 at tt, whatever the solver, integration
       method or tolerances tried; the thresholds run at ff_cold outlasted
       the 30-minute time-out beside seven other runs.
     - The thresholds and fft benches may run 60 minutes.
     - About one time step in seventeen fails to converge at ff_cold,
       in the clock and the comparator's EQUALIZEB path, and runs to
       100 iterations before it is cut; the fast devices at -40 °C set
       it, and no setting tried removed it (``doc/flash_sky130.rst``
       Section 7.3). KLU halved the fft run at ff_cold.
   * - F3
     - medium
     - The fft record's phase of π/64 keeps every sample 5.8 mV or more
       from a threshold, so threshold errors under 5.8 mV leave the
       record and ENOB unchanged.
     - None; the thresholds bench judges threshold errors to 1.37 mV.
     - ``tests/test_spectrum.py`` (the deck's phase gives the ideal
       4.062 bit).
   * - F4
     - medium
     - In the extracted-cell flash at tt, comparators 2 to 15 decided
       4.8 to 7.5 mV low, after a low decision in the cycle before;
       comparator 1, from the operating point, 0.7 mV.
     - None yet; the shift is under a tenth of an LSB, and the same
       dependence on the previous decision fails the decision row.
     - The thresholds bench on the extracted flash (part 3).
   * - F5
     - low
     - The plan asks for the ±1 LSB bracket to be checked first, which
       costs two transients a corner.
     - The bracket is checked where it can fail: an edge that never
       moved in seven halvings is tried once, and widened to full scale
       if it fails. Both edges having moved bracket the threshold.
     - ``tests/test_thresholds.py`` at commit 39bd7ec. The one-LSB
       search has since given way to the seeded search of B2
       (Section 9), which tries an edge only where it never moved.

The one-comparator faults move comparator 5 up and comparator 11 down by
an ideal 48.125 mV source (0.55 LSB) in series with its VINP input, in
the flash schematic only. The table below gives the INL the thresholds
bench found with each, by corner, from the faults check of the
working-tree ``signoff run`` named in ``doc/flash_sky130.rst`` Section 5.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - fault
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``one_comparator_high``
     - 0.5 LSB
     - 0.539
     - 0.539
     - 0.539
     - not recorded
     - not recorded
   * - ``one_comparator_low``
     - 0.5 LSB
     - 0.570
     - 0.570
     - not recorded
     - 0.570
     - not recorded

The INL is that of comparator 5 or 11, computed by
``lisfa.checks.linearity`` from the thresholds the faulted runs printed
(-215.332 mV and 212.598 mV at each corner that ran). Every other
comparator kept its clean threshold within one bisection step. The
corners marked not recorded had not finished when this table was
written; the faults check of every ``signoff run`` judges all five.

9 Review of the rebuilt bench budget
====================================

Plan Sections 7 and 9 were rebuilt from measured costs after the CI run
of commit 39bd7ec took 103 minutes on eight cores, and a reviewer who
had no part in the change found the cases B1 to B5 by arithmetic. The
table below gives each case and the test or run of this project that
now covers it. The figures come from the working-tree ``signoff run``
of this part and from the runs named in ``doc/flash_sky130.rst``
Section 7.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - B1
     - high
     - The first budget of 60 core-minutes a kit was exactly 60 minutes
       on two cores before install and build, and one kit at the first
       step of 150 core-minutes took 75 minutes on two cores.
     - The budget counts install and build as serial rows and leaves
       10 minutes to spare on two cores: 150 core-minutes a kit at the
       first step, 45 at the goal.
     - ``make bench-times`` prints each bench's runs, cycles or
       transients and core-minutes against its share and goal, the
       bench runs of every fault and the total; ``.ci/run`` prints its
       wall time and its user and system core-minutes at the end.
       ``tests/test_benchtime.py`` holds the sums to a hand-made run.
   * - B2
     - high
     - Narrow brackets about the ideal thresholds fail under a 4-to-12
       tap short (fourteen of fifteen) or a 1% ladder gain error, and
       the widened search then costs 93 to 225 cycles a corner.
     - The thresholds bench seeds each bracket at TAP k minus TAP 16-k
       from the operating point, so gain error and tap shorts move the
       seeds; failed brackets are re-seeded from one full-scale
       staircase in ½ LSB steps, with cycles only for the unresolved
       comparators.
     - ``tests/test_thresholds.py`` on the behavioural flash: seeds
       that hold (46.5 cycles), a 1% gain error and the 4-to-12 short
       (46.5 cycles, no re-seed), a comparator 3 LSB from its seed
       (re-seeded and found), one at full scale and a stuck one (run
       voided). The schematic flash takes 46.5 cycles a corner at every
       corner of the ``signoff run``.
   * - B3
     - high
     - A fixed ±12.8 mV offset bracket clamps the latch fault's shift,
       so the fault passes in most seeds.
     - A bracket that does not hold is widened up to one LSB, never
       clamped; beyond one LSB the sample prints no figure and voids
       the row.
     - ``tests/test_benches.py``: series sources of +15 mV and -40 mV
       past the first reach are read, behavioural thresholds of ±87 mV
       are found and ±88 mV void. The latch fault is caught at ff_hot
       in the faults check.
   * - B4
     - medium
     - A one-comparator miss planted 0.9 mV past the inl limit is caught
       or not depending on the bisection grid and the comparator's own
       offset, and a fault caught at "one corner" lets the corner be
       picked after the result.
     - Each fault that re-runs a row names its corner in its entry
       before it runs: the corner of the row's least margin in the run
       before. The one-comparator faults are planted 0.55 LSB, 4.4 mV
       past the limit.
     - The ``latch_half_width`` entry runs offset at ff_hot (offset_mid
       -13.27 mV, the least margin); the one-comparator entries run
       thresholds at ff_hot, the cheapest of the three corners where
       inl ties at 0.0079 LSB. ``tests/test_linearity.py`` keeps the
       cases at ±0.51 and ±0.49 LSB.
   * - B5
     - medium
     - Proving a simulator setting at flash level under both settings
       costs 34 to 158 core-minutes a kit and goes stale at the next
       layout change.
     - The settings are one file, ``benches/settings/chosen.spice``,
       against ``reference.spice``. CI proves them on the offset and
       decision benches at tt and ff_cold; the flash-level proof is a
       make target whose result the flash datasheet records.
     - ``make settings-proof`` in every ``make test``, with
       ``lisfa/checks/settings.py`` and ``tests/test_settings.py``;
       ``make flash-proof`` and ``doc/flash_sky130.rst`` Section 7.

10 Decision and history after extraction
========================================

The fix of the decision row on the extracted comparator
(``doc/comparator_sky130.rst`` Sections 9.1 to 9.3) gave the cases
below. Each row names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - H1
     - high
     - The decision bench took its threshold from trials that each
       started at an operating point. On the extracted comparator that
       threshold lay 0.9 to 2.6 mV above the clocked one, and 1.5 to
       3.2 mV above the clocked one after a positive full-scale input,
       so the decision 1 mV below it came out high at every corner.
     - Trials of two clock cycles at the input under test, the plan's
       neutral history (commit 070f6b4).
     - ``tests/test_benches.py`` (a behavioural comparator that gains a
       1.7 mV offset after one cycle, which the earlier bench failed);
       the decision row at every corner in ``signoff run``.
   * - H2
     - high
     - In clocked operation the preamplifier's output common mode lay
       105 mV above VCMO at the decision edge at tt, because each
       ISOLATE edge kicked VBP by 37 mV through 9.2 fF, and another 60
       to 80 mV higher after a full-scale input, because the sink
       diode's node recovers over more than a cycle.
     - ISOLATE off VBN and VBP (review W7). The common-mode loop is
       unchanged: sink units of 0.42/4 µm, which halved the recovery in
       a copy of the netlist, leave cm_input_reference 44 mV short of
       saturation at ff_hot in ``make sizing``.
     - ``make check-pins``; ``make history-extracted`` at every corner.
   * - H3
     - high
     - The StrongARM decides with an offset that depends on that common
       mode, because its pairs' wiring differed (P2-VSS 1.18 fF and
       SP-VSS 2.75 fF more than their partners'). After a full-scale
       input the threshold moved by 0.62 to 1.14 mV, and by up to
       1.24 mV at tt with the column table.
     - Channels of the StrongARM arranged so that the asymmetries cancel
       between rows and bands (commit 940fd17); 0.069 mV at tt.
     - ``make history-extracted`` (``lisfa/checks/history.py``, 0.3 mV
       at every corner, ``tests/test_history_check.py``).
   * - H4
     - medium
     - The offset bench decides from an operating point, and the clocked
       threshold lies 1.1 to 2.9 mV below it at nominal; the cause was
       not isolated (the clocked switches' charge, which the wiring
       carries to the two sides unequally, is one candidate).
     - None yet; the offset rows keep the margin (Section 9 of the
       comparator datasheet).
     - Listed with the comparator in ``signoff/pending``.
   * - H5
     - high
     - The extracted comparator and clock block add an estimated 0.28 mW
       (simulated) to 0.36 mW (C·V²·f) at ff_hot to the flash
       schematic's 0.979 mW, over the 1.0 mW row before the column's own
       wiring.
     - None yet; the flash layout must take out about 0.3 mW.
     - ``make check-switching`` in every ``make test``
       (``tests/test_switching.py``); listed with the power row in
       ``signoff/pending``.
   * - H6
     - medium
     - The channel change of commit 940fd17 edited the line that the
       latch fault's patch rewrites, so the patch stopped applying and
       the faults check of the working-tree ``make test`` at commit
       9cae827 ended in an error for ``latch_half_width``.
     - The patch was written again against the new floorplan (commit
       f4778e6).
     - ``tests/test_faults.py`` dry-runs every patch of ``tests/faults``
       on the tree and fails one that does not apply; the faults check
       of ``signoff run``.

11 Review of the decision fix
=============================

The changes of Section 10 (the decision bench's clocked threshold, the
column table and the StrongARM's channels, at commit 940fd17) were
reviewed by a reviewer who had no part in them and got the requirements
and the change. It ran the benches on the extracted cells, with
mismatch where it spliced the header of an offset sample (its seed and
mismatch switch) into the decision and history decks, in scratch copies.
The rows below give its findings and what was done. It checked and
found true the decision figures at the five corners (2.65 to 5.51 ns),
the nominal history shifts (0.069 to 0.123 mV), the ISOLATE couplings
(0.18 and 0.07 fF), the pin check, the output wiring (91.82 and
96.30 fF) and that the flash schematic changed only in the order of the
bias block's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - Y1
     - high
     - With mismatch (sample 1 of the offset bench's seeds at tt) the
       decision 1 mV above the threshold at the +7 LSB pair after
       -0.7 V comes out wrong. The locked decision row is judged without
       mismatch.
     - None yet. The output common mode at the decision edge must stop
       depending on the history (H2), for example through a faster
       common-mode loop within the saturation margins, or a reset of
       the output common mode at the equalising.
     - ``make mismatch-cases`` (decision and history with two samples
       at tt); listed with ``lisfa:cell:comparator_sky130``.
   * - Y2
     - high
     - With mismatch the history shift is 1.489, 1.040 and 0.703 mV at
       tt (samples 1 to 3), 3.104 mV at ss_hot and 1.567 mV at ff_hot
       (sample 1), against 0.3 mV. The channel orders of H3 cancel the
       wiring's asymmetry, not the devices'.
     - None yet; as Y1.
     - ``make mismatch-cases``; listed with ``lisfa:cell:comparator_sky130``
       with the attempts.
   * - Y3
     - high
     - The offset bench decides from an operating point. Over ten
       samples at tt the clocked threshold differs from its figure by
       -9.6 to +3.1 mV (σ 4.48 mV), and the clocked bounds are -14.92
       to 10.32 mV against -9.25 to 8.79 mV. Without mismatch the
       difference is -1.50 (tt), -2.08 (ss_cold), -2.91 (ss_hot), -1.12
       (ff_cold) and -1.42 mV (ff_hot).
     - None yet. Clocked trials cost 90 to 180 s a sample against about
       6 s, far over the offset rows' share; fixing Y1's cause would
       bring the two thresholds together.
     - Listed with the comparator in ``signoff/pending``.
   * - Y4
     - medium
     - Abutted in a column the cells are not DRC-clean: KLayout's nsdm.1
       where two comparators, or the bias block and a comparator, meet
       (the n+ implant stops 0.055 µm inside each edge, 0.11 µm apart
       against 0.38 µm, as before the column), and Magic's overlap rule
       where the clock and bias blocks, or a comparator and the bias
       block, meet.
     - The flash stands its cells 1.40 µm apart, which clears the
       n-wells and implants at their edges, and joins the trunks across
       each gap on met3 (Section 12).
     - The flash's DRC (KLayout deck and Magic's rules) in ``signoff
       run``, clean since commit 55ab55f.
   * - Y5
     - medium
     - ``make check-switching`` counted the bias feeds of the clock cell
       (15.5 fF), counts both sides of each StrongARM pair and counts
       anti-phase couplings at 2CV² where 4CV² is drawn, so it is an
       estimate within about 0.1 mW, not a bound, and it prints a
       figure without a verdict.
     - The feeds are left out (0.363 mW); the datasheet calls the
       figure an estimate; the power row's pending reason carries it.
     - ``tests/test_switching.py`` (a feed capacitor that does not
       count).
   * - Y6
     - low
     - Two cycles are not yet steady with mismatch: the neutral
       threshold with four cycles differs by 0.157 mV at tt (sample 1),
       by 0.03 mV without mismatch.
     - None; within the decision's 1 mV at the 0.05 mV resolution.
     - None.
   * - Y7
     - low
     - The clock block's own CLK input is a full-height metal-3 trunk at
       36.705 µm that the column table does not hold.
     - None yet; it meets nothing in the column's other cells.
     - None.

12 Flash layout
===============

The flash top cell (``lisfa/quantizer/floorplan.py``,
``doc/flash_sky130.rst`` Section 8) was drawn, extracted and run at tt
before its benches were run at every corner. The rows below give what
those runs found. The figures come from ``signoff sim`` on the
extracted flash of the commit named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - K1
     - medium
     - The last track of the tap channel, tap 8, ran 2 µm from the OUTP
       trunk inside each comparator's left edge and took 2.5 fF from
       every OUTP and none from OUTN. Its kick was 9.40 mV at tt, 9.72
       at ff_hot, 9.08 at ff_cold and 8.47 at ss_cold against 10 mV
       (commit 222f60e), where the schematic gave 1.39 to 2.26 mV.
     - A VSS track on the column side of the tap channel (commit
       7ce7268): 5.90 mV at tt and 6.70 mV at ff_hot, worst at taps 9
       and 10, which now couple mostly to their neighbouring taps.
     - The kickback row at every corner in ``signoff run``.
   * - K2
     - high
     - The extracted flash draws 1.020 mW at tt against 1.0 mW. A
       six-cycle run of the fft stimulus gave 1.030 mW clocked and
       0.706 mW with CLK held low, so the layout adds about 0.22 mW of
       switching to the schematic's 0.798 mW. The nets that swing every
       cycle carry 3.5 pF of wiring capacitance: the ISOLATE, LATCH and
       EQUALIZEB trunks 0.95 pF, the clock block 0.22 pF, and the
       StrongARM's inner nodes and buffers 2.34 pF over fifteen
       comparators.
     - None yet; the attempts are recorded with the power row in
       ``signoff/pending``.
     - The power row at every corner in ``signoff run``.
   * - K3
     - medium
     - With taps 4 and 5 shorted the extracted flash gives DNL 0.4667
       LSB and INL 0.2902 LSB at tt, under both limits, as plan Section
       10 expects (0.47 LSB in the ideal ladder): the short moves one
       half of a differential reference only.
     - LVS catches it.
     - The fault ``tap_short_neighbour`` (``fails = "lvs"``); the DNL
       from ``signoff sim`` thresholds at tt on a patched copy.
   * - K4
     - low
     - With taps 4 and 12 shorted, comparators 4 to 12 all decide at
       -2.05 mV and the brackets, seeded from the taps' voltages, hold
       without widening (46.5 cycles, none re-seeded). The drawn fault
       therefore does not exercise the widening of R10.
     - None needed for the fault, which the DNL row catches (1.0001
       LSB); the widening keeps its behavioural case.
     - ``tests/test_thresholds.py``; the fault ``tap_short_dnl``.
   * - K5
     - medium
     - The one-comparator faults put an ideal source in series with
       comparator 5's input. No layout draws it, and the extracted
       netlist of a patched copy would not hold it, so these faults
       cannot fail the extracted inl row.
     - They stay judged on the schematic and are listed.
     - ``one_comparator_high`` and ``one_comparator_low`` with
       ``--schematic``; listed in ``signoff/pending``.

13 Review of the flash layout
=============================

The flash top cell of Section 12 (``lisfa/quantizer/floorplan.py``, the
fault patches and entries, at commit 7ce7268) was reviewed by a reviewer
who had no part in it and got the requirements and the change. It
extracted the flash with ``signoff extract``, summed couplings from the
netlist with scratch scripts, ran the kickback bench at ff_cold (5.95 mV)
and built both fault patches; it ran no LVS, DRC, thresholds or fft
bench. The rows below give its findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - Z1
     - medium
     - D1 to D15 ran at 0.70 µm pitch for up to 1.4 mm: 2.52 pF of
       output wiring, D8 alone 297 fF, 258 fF of it to D7 and D9, about
       41 µW at tt at the fft tone, where the benches plan 20 fF an
       output.
     - The output tracks stand 1.40 µm apart (commit 6268638): the
       outputs' wiring fell from 1,481 to 1,085 fF and D8's from 297 to
       186 fF. The power did not move: six cycles of the fft stimulus at
       tt gave 1.0300 mW before and 1.0301 mW after, since neighbouring
       outputs of a thermometer code switch together and their coupling
       draws little charge.
     - The power row at every corner in ``signoff run``; the six-cycle
       runs were scratch copies of the fft deck.
   * - Z2
     - medium
     - The flash is extracted with capacitance only, so no bench sees
       the resistance of its 1.47 mm trunks: about 203 Ω a met3 trunk, a
       static drop estimated at 21 mV on VDD and 14 mV on VSS at the top
       comparator from pins at the bottom only, about 43 ps of LATCH
       skew from bottom to top, and 25 to 192 Ω in the tap tracks
       against about 2 kΩ of ladder at mid-tap (the reviewer's
       estimates, 47 mΩ a square).
     - VDD and VSS are pinned at the top of the column too (commit
       4a73c43). The capacitance-only extraction is listed with
       ``lisfa:cell:flash4_sky130`` with these estimates.
     - None measured; listed.
   * - Z3
     - medium
     - The shield and the ladder's ring hung on one met1 tie to the
       clock block's p+ ring, and tap 8 has 163 of its 312 fF to the
       shield; with the tie removed the shield floats and no test fails.
     - The shield meets the column's first VSS trunk in every gap
       between cells, and the ladder's ring is tied to the shield only
       (commit 6268638).
     - ``tests/test_floorplan.py`` (Z5).
   * - Z4
     - medium
     - ``tap_short_dnl`` has ``fails = "spec:dnl"``, which simulates the
       dnl row at every corner, where plan Section 9 runs a fault at one
       named corner: 74.1 core-minutes for five thresholds runs in the
       two-core ``.ci/run`` of commit aa55097, against 15 for all faults
       of a kit. It caught the short at every corner (DNL 1.0001 to
       1.0157 LSB).
     - None: the issue that asked for the fault names this form. The
       cost is listed with the faults' share, and ``make bench-times``
       now counts a fault's own run folders.
     - ``make bench-times`` in CI; ``tests/test_benchtime.py``.
   * - Z5
     - low
     - With the shield removed every floorplan test passed, and LVS
       cannot see it, since it is VSS.
     - A test of the shield's place and height.
     - ``tests/test_floorplan.py::test_shield_between_taps_and_column``,
       which fails with the shield's line deleted.
   * - Z6
     - low
     - The two taps of a pair have equal lengths (within 2.1 µm) but not
       equal surroundings: each left-column tap has about 7 fF more to
       VSS (tap 4 23.2 fF against tap 12 16.1 fF), and tap 4 to tap 13
       is 53.7 fF against tap 12 to tap 5 71.7 fF, so a common kick on a
       pair turns partly differential.
     - None yet; the met2 runs of the two ladder columns and the pairs'
       outer neighbours would have to match.
     - The kickback row (5.90 to 6.70 mV).
   * - Z7
     - low
     - The input trunks have unequal neighbours over the column: VINP to
       VDD 147.9 fF against VINN to VDD 9.9 fF, VINN to VSS 241.6 fF
       against VINP to VSS 103.1 fF. With a finite source impedance,
       supply bounce becomes a differential input; the benches drive
       the inputs ideally.
     - None yet; the column table would need the same supply on both
       sides of the input pair.
     - None.
   * - Z8
     - low
     - TAP0 and TAP16 carry the port names VREFN and VREFP; the clock
       trunks run inside the column; VINP and VINN are pinned at the
       top; the bottom pins ended 0.17 µm inside the cell's edge.
     - The bottom pins reach the edge (commit 6268638); the rest is
       described in ``doc/flash_sky130.rst`` Section 8.1.
     - None.
   * - Z9
     - low
     - The cell's box is about 145,200 µm² against the 30,000 µm²
       stretch row: about 28,000 µm² stands empty above the ladder and
       about 9,200 µm² beside the narrower cells.
     - None yet; a ladder stretched along the column would shorten the
       tap tracks too.
     - ``lisfa_flash4.area_um2`` in ``signoff run``.

14 Faults found after extraction
================================

The rows below record faults that the project's benches missed: E1
until the comparator was clocked by the laid-out clock, E2 until the
kickback bench judged the periods in which the input is held, and E3
because every bench drives the input from an ideal source.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - E1
     - high
     - Laid-out clock ended equalising 15.4 ns after the falling edge at
       ss_hot; clocked offset -33.6 to 23.9 mV.
     - DA precharged through K1, logic inverter, 56 µm resistor: 7.5 to
       12.1 ns.
     - Offset rows; ``make clock-phases``.
   * - E2
     - high
     - Held input: every tap fell 11.5 to 18.0 mV at the falling edge, as
       the equaliser dropped the outputs' common mode.
     - Two 40 µm² gate capacitors on each of REFP and REFN: 4.14 to
       5.87 mV.
     - Kickback row.
   * - E3
     - medium
     - 1 kΩ on each input: the 1 mV decision after an opposite
       full-scale input fails for comparators 1, 8 and 15 at ff_cold
       and ff_hot.
     - Low-impedance source required (flash datasheet Sections 2, 3).
     - None; every bench drives the input ideally.

15 Review of the reference capacitors
=====================================

The gate capacitors on REFP and REFN (``lisfa/quantizer/comparator.py``,
BYPASS) were reviewed by a reviewer who had no part in them and got the
requirements, the change and the attempts before it. It ran scratch
decks on the extracted flash before and after the change at ff_cold and
ss_cold, with the input held at +0.5 and +7.5 LSB, stepped to ±8 LSB
and driven through 1 kΩ, and the capacitors' C-V at ss_cold, tt and
ff_hot. It did not run ``benches/kickback.sp`` itself, the flash at tt,
ss_hot or ff_hot, or the offset, thresholds, fft, decision and history
benches. The rows below give its findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - T1
     - high
     - The capacitors spread the kick rather than remove it: the tap
       deviation integrated over 20 ns is 41.6 mV·ns against 42.1
       before (tap 5, ff_cold). The outputs' common-mode step, its kick
       at the end of equalising and the inputs' kick (10.7 mV on VINP,
       14.9 mV on VINN through 1 kΩ) remain.
     - None; the issue's mend at the cause is open (Section 14, E2).
     - None.
   * - T2
     - low
     - Through 1 kΩ input sources, as in the issue, ff_cold gives
       6.13 mV against 5.88 with ideal ones; both are over the 5 mV
       schematic target of ``make loaded``.
     - None; the row's margin is 3.9 mV.
     - Kickback row.
   * - T3
     - none
     - Four units give 589 fF on tap 1 (0.794 V) and 630 fF on tap 15
       at ss_cold; depletion does not weaken the bottom taps.
     - None needed.
     - None.
   * - T4
     - medium
     - The taps settle slower: at the next rising edge tap 5 is off by
       0.82 mV (0.25 before) at ff_cold and 1.28 mV (0.33) at ss_cold,
       and comparator 4's reference difference by 0.76 and 1.24 mV. The
       one-comparator offset and history benches do not see it.
     - None; 1.28 mV is 1.5% of an LSB, against the 0.5 LSB of the
       dnl and inl rows.
     - None; no bench reads the taps at the decision edge.
   * - T5
     - none
     - The input's own feedthrough moves the taps less: 8.07 mV against
       21.87 after a step to -8 LSB at ff_cold.
     - None needed.
     - None.
   * - T6
     - low
     - The documents widen ``lisfa_clock`` from 48.65 to 65.93 µm, which
       this change does not explain.
     - The width came with the EQUALIZEB delay fix (commits 41ab5df
       and 05a9c17); the area tables still gave the earlier width.
     - None.
   * - T7
     - medium
     - With two of the four units on each tap removed, ff_cold still
       gives 8.68 mV and passes; no test checked the capacitors.
     - ``tests/test_sizing.py`` checks both references carry two units.
     - ``test_both_references_carry_the_bypass``.
