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
     - The Y pair ``ypair`` has 16 fingers a device and its offset row ``ypair_offset`` is measured by the ``pairmc`` bench. ``kuma::mirror -series`` builds the series-stacked copy (``smir4``), which passes drc, lvs and pex in ``signoff run signoff/kuma.toml``. That run ends SIGNOFF OPEN (the tap strip's lvs stays open), so no cell of it is signed off. The conveyor's own 40-sample row ``fdccii_offset`` of ``signoff/apf_inv.toml`` reads 9.45 mV, 9.08 mV and 9.95 mV at 3 sigma at tt, ss_hot and ff_cold on the schematic; the filters' 40-sample ``dc`` runs read 9.76 mV at 3 sigma at ff_cold, their worst corner, on the schematics (All-pass filters apf_inv and apf_ninv, section 5).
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
     - The Y pairs of ``fdccii`` are strings of three fingers (``kuma::pair -series``), and ``make corners-ypairs4_steer`` shows the four-high ``ypairs4`` keeping 0.913 to 0.955 of its gm at +/-100 mV at the 11 corners (``doc/pair_offset.md``, section 7). The ``fdccii_ygm`` bench prints the ratio of the conveyor's own pairs at every corner as the stretch row ``ygm``. THD with a linear resistor was run (``doc/fdccii.md``, section 8) and misses its target; see F2 below.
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
     - ``kuma::caparray -toponly`` with the ``toponly_*`` cases of ``tests/test_caparray_plan.tcl`` and ``tests/test_caparray_magic.sh`` (the middle net of a divider on the top plate of every unit it touches, read from the netlist Magic extracts), ``kuma::spine_span`` with the ``spine_*`` cases of ``tests/test_mirror_stack_plan.tcl``. The extracted ``rmres`` now gives k = 1.118 at ff_cold (1.117 to 1.118 at ff_cold, fs_cold, ss_hot and tt) with C(RG, VSS) of 35.5 fF against 58.8 fF, on the ideal conveyor (MIM capacitor arrays, section 5). Open: k printed by the ``thd`` bench on the extracted filter.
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
     - The ``fdccii_port`` bench prints R and L of each port and L net of a four-unit lead at every corner (stretch rows ``rx_sum`` and ``lx_net`` of ``signoff/apf_inv.toml``). The lead of four cmim units is part of the plan (``doc/fdccii.md``, section 6). The gain rows on the filter are open with the filter schematics.
   * - Q3
     - 880 tuned offset samples at 22 steps of 0.63 s take 3.4 core-hours.
     - high
     - Offset samples start from a committed table of tuned VC, and the servo must not rectify so that ``thd`` keeps its short window.
     - CI prints the wall time of each ``signoff run``. The core-minutes of the filter runs are open until the filters exist.
   * - Q4
     - A unit PMOS load at 40 uA adds 2.8 mV to 3.6 mV sigma at the input of a series pair, and the offset total reaches 12 mV at 3 sigma.
     - medium
     - Loads built to keep their share under 1 mV, and listed in the budget.
     - The XP load ``lpm`` is built of strings of three fingers, and the 40-sample ``fdccii_offset`` row of ``signoff/apf_inv.toml`` measures the conveyor's output offset at tt, ss_hot and ff_cold (``doc/fdccii.md``, section 7).
   * - Q5
     - A 7 by 6 row at ff_cold keeps 5 dB of THD margin only from k = 1.09 to 1.185.
     - medium
     - k on the extracted block must be 1.14 +/- 0.04.
     - open: the k study rerun at the chosen size, and k on the extracted filter

4. Review of the conveyor plan
==============================

The circuit plan of ``doc/fdccii.md`` and its netlist were given, with the
requirements and the architecture, to a reader who had no part in them. The
cases below are the findings, each shown by a simulation of the conveyor in
filter I (40 cmim units, a four-unit lead across R_M, 0.5 pF on XN, 10 uA
bias). The plan was changed where the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The XP loop keeps 11 deg to 29 deg of phase margin at 4995 ohm and none at higher R_M (-18 deg to -27 deg at 20 kohm, -36 deg to -40 deg at 1 Mohm, all 11 corners), and the filter oscillates with R_M a little above its tuned value at ff_cold. A 10 mV step with R_M at 100 kohm or 1 Mohm makes XP oscillate at 2.3 Vpp to 2.6 Vpp at tt and ss_hot. Every tuning probe at low VC and a power-up before VC is set put the filter in this state.
     - high
     - A Miller capacitor on XP is copied into ZP, matched capacitors on XP and ZP made the distortion worse, and a larger quiescent current lowered the margin. The XP port is now a flipped voltage follower with one dominant pole at GP, which keeps 52.4 deg to 57.1 deg of margin with R_M open (section 6).
     - The ``fdccii_ring`` bench (stretch row ``ring``, 0 mV at tt, ss_hot and ff_cold), ``make corners-fdccii_loop`` (FDCCII conveyor datasheet, section 6), and the ``rest`` bench with VC 15 mV and 60 mV below its tuned value (200 mV for filter I), at rest at tt, ss_hot and ff_cold (All-pass filter benches, section 5.6).
   * - F2
     - Filter I with the transistor conveyor and a linear tuned resistor gives -32.6 dB (ss_hot) to -36.2 dB (ff_cold), against -50 dB for the conveyor's share and -40 dB for the filter row. The second harmonic dominates and grows with amplitude.
     - high
     - The error came from the XP follower's loop gain of about eight at f0. The flipped voltage follower (section 6) raises the filter with a linear resistor to the figures of the FDCCII conveyor datasheet, section 8, still short of -50 dB.
     - The THD runs of ``doc/fdccii.md``, section 8, at 11 corners. Open: ``release:fdccii:thd`` and the ``thd`` rows of the filters.
   * - F3
     - With an ideal resistor |H| at 20 MHz reaches 1.05 dB (filter I) and 1.11 dB (filter II) at ss_hot, and filter II passes 1 dB at fs_hot, tt_hot and sf_hot. The port inductance grows from cold to hot, and one fixed lead cannot cover both ends.
     - high
     - The lead grows to five units (0.63 pF) in the filter schematics, sized against the tuned R_M of 7 by 6 units. Filter I on the schematic then keeps |H| below 0.86 dB at every hot corner but ss_hot, where it reaches 1.005 dB; four units gave up to 1.26 dB. Six units meet the row at every corner but drop the THD at ff_cold from -33.1 dB to -24.6 dB (All-pass filters apf_inv and apf_ninv, section 3.3).
     - The ``gain_high`` rows of both filters, judged on the schematic at 11 corners in CI. Open: ``apf_inv:spec:gain_high/schematic`` and the same row of filter II while they miss.
   * - F4
     - The tuned R is 4527 ohm to 4720 ohm against 4995 ohm, so f0 lies 5.5 % to 9.4 % below 1/(2 pi R C), which implies 280 ohm to 470 ohm of port resistance against the plan's 150 ohm.
     - medium
     - The f0_rc row (+/-10 %) holds in the preview. R_M of the filters is sized from the tuned R, not from 1/(2 pi f0 C), which raises VC at f0 and is counted in the VC headroom of the resized R_M.
     - The ``fdccii_port`` bench (stretch row ``rx_sum``) and the ``ac`` preview (-5.0 % to -8.8 %). The resized R_M is open with the filter schematics.
   * - F5
     - The fault ``bias_mirror_tripled`` (``bpb`` at three times W) gives a conveyor supply of 938 uA (ss_cold) to 1060 uA (ff_hot). The currents grow by 2.4 to 2.8 times, not 3, because the tripled output and the class AB cell leave saturation, so the 1 mA row is broken only at the hot corners and at tt.
     - medium
     - The filter adds its bootstrap and servo, which the fault triples as well. The fault entry names the run that catches it, or the fault stays in as a listed miss with the figure it reached; the design is not weakened for it.
     - open: the ``bias_mirror_tripled`` fault entry with the filter layouts (``release:fault:bias_mirror_tripled``).
   * - F6
     - 40 mismatch samples give 3 sigma of 9.0 mV (tt), 8.4 mV (ss_hot) and 9.75 mV (ff_cold), and 10.24 mV with the mean at ff_cold, against the 10 mV target. The copy term is about 2.2 mV sigma, not the 1.2 mV of the hand budget.
     - medium
     - The budget of ``doc/fdccii.md``, section 5, now quotes the measured terms. More fingers in ``zpp`` and ``zpn`` would lower the copy term but load GP and GN, which F1 forbids for now.
     - The stretch row ``fdccii_offset`` of ``signoff/apf_inv.toml`` (40 samples at tt, ss_hot and ff_cold).
   * - F7
     - With ``ypb`` device B at half width the mean offset moves to 68 mV to 75 mV while sigma stays 4.3 mV, so three times the sample sigma alone (13 mV) would pass the 15 mV row.
     - medium
     - None needed. signoff judges the ``3sigma`` statistic about the mean, so the printed figure is the mean plus or minus three sigma (``ypair_offset`` of ``signoff/kuma.toml`` prints -4.68 mV).
     - open: the ``ypair_half_width`` fault entry with the filter layouts.
   * - F8
     - The architecture's command table reads ``-nf N`` as N units of S fingers, so ``-nf 24 -series 3`` would be 72 fingers; ``-cascode`` rows and ``kuma::resistor`` are not in the architecture's command table; the plan counted 420 fingers where the netlist has 440.
     - low
     - ``kuma::pair -nf`` counts the fingers of a device at any ``-series`` (the same-gate-area reading of section 5.1 of the architecture), which the README states. ``-cascode`` rows and ``kuma::resistor`` are package commands with their own cases. The count in ``doc/fdccii.md`` is corrected to 440.
     - The series cases of ``tests/test_kuma_plan.tcl`` and ``tests/test_fdccii_schematic.sh``, which compares the netlist with the device table.
   * - F9
     - The XN load output ``lqo`` keeps 46 mV of saturation margin at ss_hot with VIN 100 mV above REF, and 14 mV (ss_hot), 50 mV (sf_hot) and 67 mV (ss_cold) at the peaks of a 200 mVpp input at f0.
     - low
     - No fix yet. A follower of 16 fingers with a load of 8 fingers a side gave 0.18 V at ss_hot but raised the hot-corner gain peak of a fixed-R filter from 0.79 dB to 1.11 dB.
     - ``make corners-fdccii_headroom``. Open: ``release:fdccii:lqo_headroom``.
   * - F10
     - The tuning search brackets VC from 0 V to 5 V while the VC pin is rated 0 V to 3.3 V.
     - low
     - None. The 5 V probe exists only in the bench so that a VC above 3.3 V is printed with its value, and any tuned VC above 3.3 V fails ``f0_reach``.
     - The ``double_c`` case of ``tests/test_filter_benches.sh`` (vc_f0 printed above 3.3 V).

5. Review of the resistor's resize and gate servo
=================================================

The resize of R_M (7 by 6 units), the linear gate servo and the filter
schematics were given as a plan, with the requirements and the
architecture, to a reader who had no part in them. The reader ran the
plan's own netlist (divider 4 over 2, servo with 16:1 output mirrors) alone
and in filter I on the transistor conveyor. The cases below are the
findings, and the last column names what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - With the divider of 4 over 2, k driven from ZP with the filter's common mode on the row is 1.086 (ff_cold) to 1.091 (ss_hot) at cap_typ and 1.075 to 1.080 at cap_bcs, and 1.056 to 1.071 with the 33 fF of wiring that the plan counts, against the window of 1.10 to 1.18. The servo's own capacitance costs 0.032, and the sizing's formula is a further 0.04 high.
     - high
     - The divider is 8 over 4, fixed in the sizing call (``kuma::size -divider {8 4}``), because the formula leaves out the servo's load at RG.
     - k_gate of the ``thd`` bench at every corner (All-pass filters apf_inv and apf_ninv, section 5) and the k study (Resistor linearity study, section 9).
   * - G2
     - A fresh operating point at VC = 0 V fails at fs_cold, ss_cold, sf_cold and tt_cold (gmin and source stepping and the transient start all fail), so the full search's first probe stops the bench there. Node sets did not help.
     - high
     - Every filter bench deck carries ``.option klu rshunt=1e12``. With it the operating point at VC = 0 V converges at fs_cold (679 iterations), and tuned operating points start from the stored node values of ``benches/apf_start.lib``. The table's window keeps every probe of a sign-off run within 20 mV of the tuned VC, and the table generator searches a 0.4 V window around 2.9 V.
     - The ``ac``, ``thd`` and ``dc`` runs of both filters at 11 corners in CI. The fallback to the full search stays untested on the transistor filter.
   * - G3
     - Measured costs (an operating point and an AC step 5.3 s, a sample 5.25 s, the ``thd`` transient 46 s to 50 s) put the filters' sign-off at about 245 core-minutes against the 100 of the whole CI.
     - high
     - Start values and the shunt let Newton converge in about 45 iterations (0.1 s) in place of about 1000 in gmin stepping. Offset samples run one operating point at the table's VC, and the ``rmres_shift`` row runs at three corners.
     - The core-minutes of each ``signoff run`` (All-pass filters apf_inv and apf_ninv, section 4): 88.9 and 66.3, and the whole CI 150. Open: ``release:apf:ci_budget``.
   * - G4
     - 40 mismatch samples give RG - VC of -15.7 mV +/- 7.5 mV (ss_hot) and -15.5 mV +/- 8.1 mV (ff_cold), 22.5 mV to 24.2 mV at 3 sigma against the 12 mV of the architecture's budget. Four samples at ff_cold moved the offset by up to 0.09 mV between the table's VC and their own tuned VC, which scales to about 0.24 mV at 3 sigma.
     - medium
     - VC still holds its range (about 3.00 V at ss_hot with cap_wcs, extraction and the 3 sigma offset). The offset study (All-pass filters apf_inv and apf_ninv, section 6) compared the two VCs with 40 samples at tt, ss_hot and ff_cold: single samples move by up to 0.36 mV, the 3 sigma figure by at most 0.034 mV.
     - Open: ``release:apf:offset_tuning`` and ``release:rmres:servo_offset``.
   * - G5
     - With VDD ramped from 0 V to 3.3 V in 1 us at ss_cold the filter transient stops at 0.5 us to 0.8 us at the conveyor bench's step (timestep too small). With a 0.2 ns step it runs, XP oscillates at 2.1 Vpp to 2.8 Vpp while RG climbs (R_M open, case F1), and the output settles by 8 us within 0.57 mV.
     - medium
     - The XP loop now keeps its margin with R_M open (case F1), which was the cause of the oscillation. The ramp of this case has not been run again, and a start-up bench of the filters is not written yet.
     - open: ``release:apf:startup`` in ``signoff/pending``.
   * - G6
     - f0_rc_error_pct is -10.03 % at ss_hot with cap_wcs (-9.06 % with cap_typ). The divider's load at ZP measures 228 fF to 249 fF against its series value of 167 fF, so the bench's C is about 1.2 % low.
     - medium
     - None in the bench, whose C rule is that of the architecture (review case S2). The capacitor corners are crossings, run outside CI.
     - open: ``release:crossings:apf_inv`` and ``release:crossings:apf_ninv``.
   * - G7
     - The mean of RG under a full signal moves by -1.51 mV at VC = 3.15 V and -9.49 mV at 3.25 V (ss_hot), because the PMOS output on RG leaves saturation on the positive peaks.
     - low
     - None needed while VC stays near 3.0 V. The tuned VC is 2.95 V at ss_hot with cap_typ (``benches/apf_vc.tsv``).
     - The stretch row ``rg_shift`` of ``signoff/apf_inv.toml`` at the table's VC.
   * - G8
     - The ss_hot peak is 1.40 dB with cap_wcs; the servo's time constant is about 1.1 us at ss_hot; the tail copies 5.9 uA to 6.7 uA of the 5 uA at IB, so the servo draws about 12 uA.
     - low
     - The peak is case F3. The ``rmres_shift`` bench settles for 30 us, ten time constants of the stronger servo (2.1 us to 3.0 us).
     - ``gain_high`` rows; ``rg_drift_mv`` of the ``rmres_shift`` bench.

The reader checked and found sound the servo loop (first order, no peaking,
-3 dB at 148 kHz to 204 kHz), the rectification at the tuned VC (-0.50 mV to
-0.82 mV at six corners, settled over 40 us at ff_cold), the headroom of
every servo node at VC = 3.3 V at ss_hot, the tuning range with cap_wcs,
the DC path against the divider, and the IBS branch. Extraction, filter II,
start-up at other corners, the fault runs and area were not checked.

6. Review of the repair of the oscillating filters
==================================================

Both filters rang at 45 MHz to 55 MHz at their tuned VC after large inputs
below f0, because R_M followed the input's level and the XP loop then lost
its margin. The repair plan (a flipped voltage follower at XP, a lead
chosen with the new loop, and a gate servo whose DC follows the resistor's
level) was given, with the requirements and the architecture, to a reader
who had no part in it. The cases below are the findings, and the last
column names what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The plan gave no saturation margin for the devices between GP and the rails. With the follower's gate near VDD, the XP load and the follower can leave saturation at the slow hot corners with XP 100 mV above REF.
     - high
     - A margin of at least 100 mV for the XP load at every corner with XP 100 mV above REF. The load's diode side is held at the level of GP by the level loop (``lca``, ``lcb``), so the load keeps 0.129 V or more at ss_hot. The follower ``mf`` keeps 0.092 V and the XN load output ``lqo`` 0.048 V there.
     - ``make corners-fdccii_headroom`` (FDCCII conveyor datasheet, section 4). Open: ``release:fdccii:lqo_headroom`` for ``lqo``.
   * - T2
     - The offset budget counted the shunt and copy but not their sinks, which the plan fed from separate diodes, and the systematic offset of the load was not bounded.
     - medium
     - Both sinks ``nsx`` and ``nsz`` take their gate from one diode ``nsd``, and the systematic offset is held under 1 mV. It measures 0.15 mV to 0.44 mV at the 11 corners. The 40-sample figure is 11.70 mV to 13.38 mV at 3 sigma, against the 10 mV target.
     - The stretch row ``fdccii_offset`` and the nominal ``offset_mv`` of ``fdccii_dc``. Open: ``release:fdccii:offset``.
   * - T3
     - The copy's output resistance was not checked against the R_Zp target of 500 kohm, and strings of two in the copy give less.
     - medium
     - None. The copy's strings stay short for the alpha pole. R_Zp is 404 kohm (ff_cold) to 481 kohm (ss_hot).
     - The stretch row ``rzp``. Open: ``release:fdccii:rzp``.
   * - T4
     - The plan named no phase margin for the XP loop, and the lead of five units was sized for the old port, whose inductance the new follower removes.
     - high
     - The XP loop is opened at the gate of ``mf`` in filter I, and its margin is printed with R_M tuned and with R_M open. With the lead chosen again for the new loop (five units, All-pass filters apf_inv and apf_ninv, section 3.3) it keeps 50.8 deg to 54.6 deg tuned and 52.4 deg to 57.1 deg open.
     - ``make corners-fdccii_loop`` (FDCCII conveyor datasheet, section 6), the ``ring`` row of ``fdccii_ring`` (0 mV at tt, ss_hot and ff_cold) and the ``gain_high`` and ``gain_low`` rows.
   * - T5
     - A level pair that compares ZP with REF must give 0.58 of pair 1's gm over the full 200 mV swing of ZP. With one long string a device and tails at 0.6 V and 1.8 V, gm2/gm1 read 0.51 to 0.53 and fell further at +/-200 mV, and R_M still rose 23.9 % at ff_cold with the input held 100 mV high.
     - high
     - The level pair compares A (XN, the resistor's own level at DC) with REF, so it sees half the swing at a gm ratio of about 1.17. Both tails come from one mirror in strings of two, and the strings of the sink ``rmres_nm`` grow from four to eight fingers, which lowers the servo's systematic offset that had bent the DC follow on the positive side. With the tails of case L1 (section 7) the pairs are strings of 16 (VC pair) and 5 (level pair).
     - The ``rmres_level`` bench (stretch row ``rm_level``): the largest change of R_M over +/-100 mV is +1.36 % to +3.27 % at the 11 corners of the sign-off run on the schematic. ``rmres_level`` of ``tests/test_linearity_study.sh`` checks the cards.
   * - T6
     - The second pair adds current in the 16:1 copies and its own mismatch at RG, so the servo's offset budget of 12 mV at 3 sigma is broken further.
     - medium
     - None. The offset moves R_M, which the tuning takes up, and VC keeps its range (section 3.1 of the filter datasheet). 40 samples of RG - VC give a mean of -17.9 mV to -20.9 mV and a sigma of 9.2 mV to 9.9 mV at tt, ss_hot and ff_cold.
     - Open: ``release:rmres:servo_offset``.
   * - T7
     - A square-wave window that starts right after an edge judges the filter's own settling as ringing.
     - medium
     - The windows of the square wave start 300 ns after each edge, past the 250 ns that a tuned filter needs.
     - The cases ``window_inside_square`` and ``window_outside_square`` of ``tests/test_rest_bench.sh`` (ripple from 20 ns to 220 ns after an edge is left out, ripple later in the half period is read).
   * - T8
     - Filter I bursts on the positive half of the 100 kHz sine and filter II on the negative half, so a window shorter than one period can miss one filter's fault.
     - high
     - The sine window spans 1 us to 10 us, a whole period.
     - The case ``window_late_half_sine`` of ``tests/test_rest_bench.sh`` (ripple from 6.5 us to 9.5 us, in the second half period, is read).
   * - T9
     - Four rest runs at 11 corners for each filter cost about 190 core-minutes, more than the rest of CI.
     - medium
     - The runs take the table's VC without a search, and CI runs the held inputs and the square wave at tt, ss_hot and ff_cold and the sine at ff_cold (All-pass filter benches, section 5). The other corners were run outside CI, and both filters come to rest at every corner (All-pass filter benches, section 5.5).
     - The wall time of each ``signoff run`` printed by CI. Open: ``release:apf:ci_budget``.
   * - T10
     - A level pair wired with its inputs swapped doubles R_M's motion with the level and nothing in the plan would show it.
     - medium
     - The level bench prints R_M's change and the gate's DC follow (rg_slope about 1.17).
     - The stretch row ``rm_level`` and ``rmres_level`` of ``tests/test_linearity_study.sh``, which checks the level pair's card.

7. Review of the level servo
============================

The gate servo with its level pair, as first built (level pair of two
strings of six a device, equal tails of 2.5 uA, sink strings of twelve),
was given with the filter schematics, the requirements and the
architecture to a second reader who had no part in it. The reader ran the
cell alone and in filter I, with the old servo beside it as a control. The
cases below are the findings, and the last column names what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - With A more than about 200 mV below REF the level pair, fully steered, asks for more than the VC pair's equal tail can return. In 8 of 40 samples at tt and 5 of 18 at ff_cold RG then has no balance and runs to VSS, which turns R_M off. A power-up of filter I at tt (one mismatch sample) left VOUT 132 mV below REF until 75 us, and the filter's operating point at that sample did not converge.
     - high
     - The tails come from ``rmres_st`` {8 5 4}: 3.125 uA for the VC pair and 2.5 uA for the level pair, so that no tail mismatch can invert them. The VC pair grows to strings of 16 and the level pair falls to strings of 5, which keeps the DC follow (case T5).
     - The operating point of ``rmres`` with the level pair's input at 0.3 V in 40 mismatch samples at tt and 40 at ff_cold: RG stays 162 mV to 274 mV below VC in every sample. In filter I the pair on A then closed a loop through ZP that kept 15 of 440 offset samples at the cold corners from converging, so the pair senses B (XP), and all 880 samples of both filters converge in the sign-off runs. Open: ``release:apf:startup`` (no start-up bench of the filters).
   * - L2
     - The level pair adds its own offset at RG. 40 samples give a sigma of RG - VC of 9.4 mV to 9.8 mV against 6.6 mV for the old servo, and mean - 3 sigma reaches -45.5 mV against the 12 mV budget.
     - medium
     - None. The offset moves R_M, which the tuning takes up. With the tails of L1 the mean is -17.9 mV to -20.9 mV and the sigma 9.2 mV to 9.9 mV at tt, ss_hot and ff_cold.
     - Open: ``release:rmres:servo_offset``.
   * - L3
     - The ``thd`` bench prints k as 2 abs(v(RG)/v(ZP)) at f0. The level pair feeds a little of v(A) into RG at f0, so that reading falls from 1.108 to 1.099 at ff_cold on the schematic, below the window of 1.14 +/- 0.04, while k against the resistor's common mode (v(XP) + v(XN))/2 is 1.141.
     - medium
     - None yet. The window and the bench's reading must be brought to one definition of k.
     - Open: ``release:rmres:k_extracted``.

On the servo as first built, the reader found sound the level pair's
polarity (dRG/dV(A) = 1.170 to 1.189), R_M over +/-100 mV (-0.8 % to +3.9 %
at 11 corners, against -46 % to +214 % for the old servo), the headroom of
both tails and of DA and DB, the rectification under 200 mVpp at f0 (-0.47
mV at ff_cold), the magnitude of H at ff_cold (-0.19 dB to +0.14 dB), the
phase of k from 10 kHz to 15 MHz (within 2.5 deg, against 44 deg at 80 kHz
for the old servo), the 1 MHz square wave and the held inputs at ff_cold (no
ringing), and a nominal power-up at tt (VOUT within 1 mV of REF at 25 us).
Corners other than tt and ff_cold in transient, filter II, the 100 kHz sine,
extracted netlists, the servo loop's small-signal margin and the share of
mismatch samples that start slowly were not checked.

8. Datasheet conditions
=======================

The filter datasheet was compared with runs on the laid-out arrays and
with a resistive REF. The case below came from that comparison.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Laid-out rmres and cap5p give f0_rc of -11.02 % (ss_hot). REF from two 10 kohm resistors gives gain_low of -1.87 dB (filter I, ff_cold).
     - medium
     - The datasheet states both.
     - All-pass filters apf_inv and apf_ninv, sections 5.2 and 5.3.
