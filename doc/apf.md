# All-pass filters apf_inv and apf_ninv

## 1. Design

`apf_inv` (filter I) and `apf_ninv` (filter II) are first-order all-pass
filters built from the `fdccii` conveyor, the bootstrapped resistor R_M
(`rmres`) and a grounded capacitor of 5 pF (`cap5p`). R_M floats between XP
and XN, and C is grounded at ZP, which also drives Y4. The output is the XN
port itself, which the cell names VOUT. With R = 5 kohm and C = 5 pF the
all-pass frequency f0 = 1/(2 pi R C) is 6.366 MHz, and VC tunes R_M to it.

The schematics `xschem/apf_inv.sch` and `xschem/apf_ninv.sch` are typed out
by `xschem/make_apf.tcl` from one part list, and their symbols by
`xschem/make_symbols.tcl` from the schematic pins. The two filters differ
only in the conveyor inputs Y1 and Y2, as listed below.

| filter | Y1 | Y2 | Y3 | Y4 | XP | XN | ZP | H(s) |
|---|---|---|---|---|---|---|---|---|
| apf_inv (I) | VIN | REF | REF | ZP | XP | VOUT | ZP | -(sRC - 1)/(sRC + 1) |
| apf_ninv (II) | REF | VIN | REF | ZP | XP | VOUT | ZP | (sRC - 1)/(sRC + 1) |

The parts of both filters are listed below, each with the nets on its pins.

| instance | part | structure | pins and nets |
|---|---|---|---|
| Xcc | `fdccii` | conveyor of 444 unit fingers and 2 cmim units | Y1 to Y4 as above, XP on XP, XN on VOUT, ZP on ZP, IBIAS on IBIAS, IBS on IBRM, VDD, VSS |
| Xrm | `rmres` | stack of the triode row of R_M, the gate divider and the gate servo | A on VOUT, B on XP, ZP on ZP, RG on RG, VC on VC, IB on IBRM, VDD, VSS |
| Xc | `cap5p` | caparray of 40 cmim units in a common centroid, 30 dummies | TOP on ZP, VSS on VSS |
| XClead1 to XClead6 | kit `cap_cmim`, W = L = 9.08 um | one unit an instance | c0 on XP, c1 on VOUT |

The gate servo of `rmres` takes its 5 uA bias at IB from the conveyor's IBS
output (net IBRM), so the whole filter runs from the 10 uA at IBIAS. The A
side of R_M, where the dummy fingers of its row sit, is on XN, because every
current that XP draws, parasitic ones included, is copied into ZP. The lead
of six cmim units (0.75 pF) across R_M cancels most of the port inductance
of the conveyor, which grows from the cold to the hot corners (FDCCII
conveyor datasheet, section 6). Four units left the hot corners peaking at
up to 1.26 dB and five units at 1.005 dB (ss_hot), while six units keep the
largest |H| at 0.74 dB and the smallest at -0.99 dB (ff_cold), section 3.3.
Its bottom plates (c1) are on VOUT for the same reason.

The cells hold no ideal element. The nets ZP, XP and RG keep their names in
the netlist, because the `ac` bench finds the fingers of R_M by the gate net
RG and their channel path from XP to the output, and C as the cmim units on
ZP (all-pass filter benches, section 3).

## 2. Pins

The pins are listed below in the order of the cell's subcircuit.

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground |
| REF | input | mid-rail reference |
| IBIAS | input | 10 uA bias current into the block |
| VIN | input | filter input, biased at REF |
| VC | input | resistor control voltage, 0 V to 3.3 V |
| VOUT | output | filter output (XN), rated for 0.5 pF |
