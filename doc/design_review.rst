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
     - The Y pair ``ypair`` has 16 fingers a device and its offset row ``ypair_offset`` is measured by the ``pairmc`` bench. ``kuma::mirror -series`` builds the series-stacked copy (``smir4``, signed off in ``signoff/kuma.toml``). The conveyor offset cases are open.
   * - R5
     - Alpha and beta built to the old magnitude targets give +1.4 dB to +1.6 dB of peaking past f0.
     - high
     - Pole targets (alpha 500 MHz, Xp 250 MHz, Xn 150 MHz with 60 deg margin) and a 0.5 pF rated load.
     - open: the fdccii bench
   * - R6
     - A plain L = 0.72 um mirror gives R_Zp of 81 kohm at ff_cold and -1.1 dB at 100 kHz.
     - high
     - Cascoded or series-stacked Zp output of at least 500 kohm at ff_cold.
     - ``kuma::mirror -series`` (``smir4``) and ``kuma::mirror -cascode`` (``cmir``, the common-gate row of a cascode) are built and signed off; the operating-point bench printing R_Zp at ff_cold is open.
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
     - ``rules/guard_ring.py`` with the cases of ``tests/cases/ring`` (run by ``tests/test_guard_ring.sh``), and the fault ``guard_ring_deleted`` in ``signoff/kuma.toml``.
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
fraction of its value at zero (0.33 on both sides). Case S2 is arithmetic on
the plan, because the ``ac`` bench is not written yet.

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
     - ``benches/apf_ac.tcl`` finds the fingers and units by their nets; the ``renamed_*`` cases of ``tests/test_filter_benches.sh`` give the same R and C with renamed instances and flattened nets. The ``signoff sim`` run on the first extracted filter layout is open.; listed under the ``f0_rc`` rows of ``signoff/pending``
