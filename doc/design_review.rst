=============
Design review
=============

1. Findings
===========

Before design work the plan was worked through concrete failing cases by
readers who had no part in it. Each finding below came with its failing case,
and the plan was changed for each. The last column names the test or run that covers the finding, or
says "open" with the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Filter I at tt: a phase bisection from 0 V to 5 V wraps past -180 deg and ends near 0 V, so the reach row passes falsely.
     - high
     - Bisect on the sign of Re(H) at 6.366 MHz with a bracket check, treat a railed Zp as too low, print 9.9 V without a bracket, take phase swing from cph().
     - The tuning search of ``benches/apf_ngspice.tcl`` with the cases of ``tests/test_filter_benches.sh`` on the ideal-conveyor stand-in: ``tune_*`` (tuned VC within 1 % of a fine sweep at tt, ss_hot and ff_cold), ``double_c``, ``unreached``, ``rail_*`` and ``wrap_swing``.
   * - R2
     - Devices are renumbered after extraction, so an @-probe of the resistor or cap voids every ac run.
     - high
     - ``ac`` is a command bench that finds the resistor fingers and cap units by their nets in the extracted netlist.
     - ``benches/apf_ac.tcl`` finds the fingers and units by their nets; the ``renamed_*`` cases of ``tests/test_filter_benches.sh`` give the same R and C with renamed instances and flattened nets. The ``signoff sim`` run on the first extracted filter layout is open.
   * - R3
     - ABAB and a 1:1:1 interdigitated mirror put two drains on one shared column, and dummies on VSS short the tail.
     - high
     - The placement unit is two mirrored fingers sharing their drain, neighbours share only source columns, and a dummy sits on the net of the column it shares.
     - ``ypair4`` (ABBA, one dummy a side) and ``npair_abab`` (ABAB, two dummies a side) extracted alone and matched against their structural netlists in ``signoff run signoff/kuma.toml``; the mirrors ``zmir`` ({1 1 1}, interdigitated) and ``nmir12`` ({1 2}, interdigitated) matched the same way; the generator refuses a row whose column touches two nets (``kuma::row_columns``, cases in ``tests/test_kuma_plan.tcl`` and ``tests/test_mirror_stack_plan.tcl``).
   * - R4
     - Unit devices at 120 uA give 43 mV of output offset at 3 sigma against the 15 mV row.
     - high
     - Class AB Xp output and Zp copy at 30 uA from series-stacked units, Y pairs of 16 fingers or more, VC tuned in every sample.
     - The Y pair ``ypair`` has 16 fingers a device and its offset row ``ypair_offset`` is measured by the ``pairmc`` bench. ``kuma::mirror -series`` builds the series-stacked copy (``smir4``), which passes drc, lvs and pex in ``signoff run signoff/kuma.toml``. That run ends SIGNOFF OPEN (the tap strip's lvs stays open), so no cell of it is signed off. The conveyor offset cases are open.
   * - R5
     - Alpha and beta built to the old magnitude targets give +1.4 dB to +1.6 dB of peaking past f0.
     - high
     - Pole targets (alpha 500 MHz, Xp 250 MHz, Xn 150 MHz with 60 deg margin) and a 0.5 pF rated load.
     - open: the fdccii bench
   * - R6
     - A plain L = 0.72 um mirror gives R_Zp of 81 kohm at ff_cold and -1.1 dB at 100 kHz.
     - high
     - Cascoded or series-stacked Zp output of at least 500 kohm at ff_cold.
     - ``kuma::mirror -series`` (``smir4``) and ``kuma::mirror -cascode`` (``cmir``, the common-gate row of a cascode) are built and pass drc, lvs and pex in ``signoff run signoff/kuma.toml``, which ends SIGNOFF OPEN. The operating-point bench printing R_Zp at ff_cold is open.
   * - R7
     - A step back from REF + 20 mV to REF - 100 mV gives the fall 100 mV of overdrive, so a slow fall passes.
     - high
     - Two steps, REF - 100 mV to REF + 20 mV and REF + 100 mV to REF - 20 mV.
     - open: the comparator ``delay`` bench
   * - R8
     - A plain NMOS resistor gives -18 dB THD at ff_cold, and an ideal bootstrap meets -40 dB only for k from 1.04 to 1.28.
     - medium
     - Corrected figures, R_M sized for VC near 3.2 V at ss_hot, a divider of cmim units large against the gate, the study first at three corners.
     - ``kuma::size`` (``doc/sizing.md``) and the study in ``doc/linearity_study.md`` on the ideal-conveyor stand-in at ff_cold, fs_cold, ss_hot and tt: plain -19.4 dB to -24.8 dB, k and k +/- 10 % with the ideal DC path, the unit-finger DC path, and the chosen ``rmres`` (divider 6 over 4, gate servo) at -55.3 dB to -61.1 dB over all 11 corners. The transistor-level conveyor and extraction are open.
   * - R9
     - A tripled bias output that feeds only the Y tails raises the supply to 870 uA, still under the row.
     - medium
     - The fault triples the master bias mirror output that every stage mirrors from.
     - open: the fault ``bias_mirror_tripled``
   * - R10
     - A pair ring deleted inside a ring around the whole block still leaves the pair inside a closed ring.
     - medium
     - Rings are bound to the structure list, the hole holds its structure alone, the ring reaches VSS, and a missing or empty list fails.
     - ``rules/guard_ring.py`` with the cases of ``tests/cases/ring``, run by ``tests/test_guard_ring.py``. The synthetic cases of ``make_cases.py`` cover a deleted pair ring inside an outer ring, a device outside its ring (``device_outside_ring``), a narrow side (``side_width_past_limit``), a side without contacts (``side_no_contact``), a side cut off from VSS (``top_cut_off``) and nested rings in both orders (``nested_*``, ``innermost_*``). The mutations of built GDS in ``mutate_built.py`` cover ``cmir_unit_moved``, ``smir4_top_cut_both_ends``, ``ypair_left_narrow`` and the legal ``zmir_single_cut``, widened, extra-Via1 and shifted rings. Every ring side must have a contact under Metal1 tied to VSS (``left_metal_*``, ``ypair4_*_metal1_removed``), and a MIM, a poly resistor body or GatPoly of another cell in a ring hole fails (``mim_*``, ``poly_resistor_*``, ``gatpoly_*``, ``tblock_*``) while metal routing of other nets over the hole passes. The fault ``guard_ring_deleted`` of ``signoff/kuma.toml`` is caught in every ``signoff run``.
   * - R11
     - About 2,700 simulations a landing; 880 comparator offset ramps alone take 13 to 59 core-minutes.
     - medium
     - Comparator trip point by DC sweep, single-frequency AC for tuning, measured run times recorded.
     - CI prints the wall time of each ``signoff run``. The block budgets are open until the blocks exist.

2. Second review
================

A second reading of the plan gave the cases below. Both hold for the plan.
Case S1 was shown by ``make study-ypair_steer`` (``benches/study/ypair_steer.sp``),
which sweeps the differential input of the ``ypair`` schematic at tt and
-25 C with a 40 uA tail and prints the transconductance at +/-100 mV as a
fraction of its value at zero (0.33 on both sides). Case S2 was first
worked as arithmetic on the plan and is now held by a case of the ``ac``
bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Y1 and Y2 are gates, so each Y pair sees the full +/-100 mV of a 200 mVpp input. A pair sized for offset (16 fingers, 40 uA) keeps only a third of its gm at the peaks at -25 C, so an Xn path that just meets 150 MHz has a lag that varies threefold in each cycle and the conveyor alone can miss the THD row.
     - high
     - A conveyor target for the Y pair gm at +/-100 mV, a ``-series`` option for ``kuma::pair``, and THD on the transistor-level conveyor with a linear resistor before the resistor study.
     - open: the fdccii THD bench with a linear resistor; listed under the ``thd`` rows of ``signoff/pending``
   * - S2
     - The ``ac`` bench takes C from every cap_cmim unit on Zp, but the upper divider capacitor C1 loads Zp only through its series value (0.425 C1 at a ratio of 0.575). With C1 = 1 pF and 4.575 pF grounded, the true C is 5.0 pF and the bench uses 5.575 pF, so a filter 15% low reads -5% and a perfect one reads +11.5%.
     - high
     - C is taken as the grounded units on Zp plus the series value of the divider from its drawn units, checked once against a hand calculation.
     - The ``divider_series`` case of ``tests/test_filter_benches.sh``: the ``ac`` bench reads 4.71890 pF for 36 grounded units and a divider of 4 over 3 units, the hand value 125.1224 fF x (36 + 4 x 3 / 7). The run on the extracted filter layout is open and listed under the ``f0_rc`` rows of ``signoff/pending``.

3. Review after the first landing
=================================

The structures, the resistor study and the sizing were measured with the
filter's own waveforms after the first landing, and the revised plan was
read once more by a reader who had no part in it. The cases below came from
that round. Each names the test or run that covers it, or says "open" with
the part of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Extracted ``rmres`` at ff_cold under a 200 mVpp input at f0: the mean of RG falls 27.4 mV below VC, so R_M is about 10 % high at full amplitude, and the ``thd`` window lies inside the servo's settling.
     - high
     - A servo that senses RG in its linear range with a high-impedance current output, IB kept away from RG.
     - open: the servo bench of ten time constants at full amplitude at every corner, with the filter schematics
   * - P2
     - VC at f0 is 3.180 V at ss_hot, and cap_wcs, extraction, R_X and the servo's compliance leave no bracket.
     - high
     - R_M sized for VC of at most 3.0 V at ss_hot with cap_typ.
     - open: the ``ac`` bench at ss_hot with cap_wcs, with the filter schematics
   * - P3
     - Extracted ``rmres`` at ff_cold has k = 1.097 against 1.153 on the schematic, because RG is a bottom plate and runs the full spine.
     - high
     - RG only ever a top plate, routed locally, spine tracks ending at their last strap.
     - open: k printed by the ``thd`` bench on the extracted filter
   * - P4
     - ``tblock`` spends 3,280 um2 on two small rows holding 357 um2 of devices.
     - medium
     - Columns in ``kuma::stack``.
     - open: the filter area figure against 30,000 um2, with the filter layouts
   * - P5
     - Extracted ``ypair`` has DA to GB 6.10 fF against DB to GA 0.43 fF; ``zmir`` has one output beside its diode.
     - medium
     - Strap order mirrored about the shared net, diode units at the centre of a mirror row, the halves of a series-stacked branch interleaved.
     - ``tests/test_coupling.sh`` extracts every pair and ``zmir`` and fails where C(DA,GB) and C(DB,GA), C(GA,S) and C(GB,S), or C(D1,G) and C(D2,G) differ by more than 10 % (``ypair`` now 6.145 fF against 6.409 fF). The plan cases of ``tests/test_kuma_plan.tcl`` and ``tests/test_mirror_stack_plan.tcl`` hold the mirrored strap order, the diode at the centre and equal branch centroids of the split series-stacked mirror ``smir4``. The cascode row ``cmir`` has its straps mirrored about G (S0, D0, G, D1, S1), and every twin coupling but C(S0,VSS) against C(S1,VSS) (1.329 fF against 1.498 fF, the listed miss ``extracted_cmir_ring``) lies within 10 %.
   * - Q1
     - The f0 check counts the bootstrap divider in full.
     - high
     - C counts the divider by its series value.
     - The ``divider_series`` case of ``tests/test_filter_benches.sh`` (as S2).
   * - Q2
     - A stand-in Xp stage into 5 kohm is 68 + j430 ohm at 6.366 MHz, and |H| peaks 1.0 dB to 1.5 dB.
     - high
     - A lead capacitor across R_M of about (L_Xp + L_Xn)/R_M^2, and a port inductance target.
     - open: the conveyor bench printing R and L of each port at every corner
   * - Q3
     - 880 tuned offset samples at 22 steps of 0.63 s take 3.4 core-hours.
     - high
     - Offset samples start from a committed table of tuned VC, and the servo must not rectify so that ``thd`` keeps its short window.
     - CI prints the wall time of each ``signoff run``. The core-minutes of the filter runs are open until the filters exist.
   * - Q4
     - A unit PMOS load at 40 uA adds 2.8 mV to 3.6 mV sigma at the input of a series pair, and the offset total reaches 12 mV at 3 sigma.
     - medium
     - Loads built to keep their share under 1 mV, and listed in the budget.
     - open: the conveyor offset run of 40 samples
   * - Q5
     - A 7 by 6 row at ff_cold keeps 5 dB of THD margin only from k = 1.09 to 1.185.
     - medium
     - k on the extracted block must be 1.14 +/- 0.04.
     - open: the k study rerun at the chosen size, and k on the extracted filter

4. Parts without a review
=========================

The gate servo of ``rmres`` was added to the design after the plan's review
and has had no review of its own. The transistor-level conveyor has not been
planned yet. Both stay open under ``release:design_review`` in
``signoff/pending`` until each has been given, with the requirements, to a
reader who had no part in it.
