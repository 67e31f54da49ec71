# Guard-ring check

## 1. Purpose

Every pair, mirror and resistor row of a KUMA block sits in its own closed
ptap ring tied to VSS. Extraction sees the ring only as part of the VSS net,
so a missing or broken ring leaves every simulation unchanged. The check
`rules/guard_ring.py` reads the GDS and the structure list that
`kuma::write` puts beside it, and judges each listed pair, mirror and
resistor on its own. `make ringcheck` runs it on the last build.

## 2. Rules

A structure passes when all the rules below hold. The listed box of a
structure only chooses its ring, and the devices are taken from the
structure's own cell in the GDS (the top cell, or the placed part
`P_NAME` of a stack).

| rule | limit |
|---|---|
| ring | the ptap (Activ and pSD outside NWell) of the smallest hole that holds the listed box, closed without corner-only joins |
| devices | every Activ of the structure's transistor leaves lies inside the hole |
| hole | holds no Activ, GatPoly, MIM or poly resistor body of another cell; a MIM or a resistor body fails even in the structure's own cell |
| side width | at least 0.60 um of ptap everywhere, the width of the tap strip leaf |
| side contacts | at least one contact on each of the four sides |
| side tie | on each side, at least one contact under Metal1 that reaches a VSS label of the top cell through metal and vias |
| cut-off metal | no Metal1 piece on ring contacts that fails to reach VSS through metal |

Metal and vias of other nets may cross the hole, because the spine and the
supply rails of a stack run over the rings. A single cut in the Metal1 loop
leaves a legal ring, since every contact still reaches VSS the long way
round. A tap leaf's own VSS label does not count, because every ring is
built from it.

## 3. Results

The check prints a PASS or FAIL line for each structure and a closing count.
Its exit codes are listed below.

| exit | meaning |
|---|---|
| 0 | every checked structure passed |
| 1 | at least one structure failed a rule |
| 2 | a missing or garbled list or GDS, a list with no pair, mirror or resistor, or a crash |

## 4. Cases

`tests/test_guard_ring.py` runs the synthetic cases of
`tests/cases/ring/make_cases.py` and the mutations of built GDS in
`tests/cases/ring/mutate_built.py`, each against its expected result.
The kit's DRC deck has no ring rule, so no comparison with it was made.
