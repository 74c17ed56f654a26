# Checks

The layout invariants are checked twice. The Rust tests in crates/tremmet/tests/invariants.rs
trace both databases and the written SPICE, and `checks/gds_invariants.py` traces the merged GDS
of each signed cell, reading only geometry and labels, with the layer numbers from the kit's own
layer file (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`).

## Invariants

The first four are the capacitor half's, and the GDS check runs them when it is given the half's
unit counts (`--counts`, as `tremmet counts` writes them):

1. Bit k owns exactly 2^k active units, the offset group (BOFF) its count, VSS the ground
   group and the termination unit, and COMP the compensation capacitor where the spec has one,
   all counted from the bottom-plate nets against the counts of the spec.
2. Each bit's centroid lies within one pitch of the array centre along each axis, and a full
   ring of dummy units surrounds the active units.
3. Every transistor lies inside a closed guard ring, and every cell that draws gates closes its
   own ring around them.
4. The Metal4 branches of a bit have equal length, within one grid step (5 nm).

The fifth holds for every cell with matched rows, and the GDS check runs it, with the third,
when it is given the cell's schematic (`--schematic`):

5. Every row that holds a dummy finger holds one at each end, and the layout holds as many dummy
   fingers as the schematic names.

A dummy finger carries the label MDUMMY on the TEXT layer (63/0) over its channel, and its
element in the schematic has the same name, with ng times m fingers. The matched primitives
(pair_n, pair_p, mirror_n, mirror_p) and the shared row of buf_ab's P input pair draw and list
their dummies this way. A label that lies on no channel, a dummy that is not at an end of its
row, a row with a dummy at one end only and a count that differs from the schematic each fail.
Given the schematic, invariant 3 also fails when the schematic holds transistors and the layout
none, or the other way round.

## GDS check

`make gds-invariants` runs the check on every cell of build/signed.txt with its schematic, and
on cdac_half with its unit counts too:

```
build/venv/bin/python checks/gds_invariants.py build/gds/full/buf_ab.gds --schematic build/cells/buf_ab/buf_ab.spice
build/venv/bin/python checks/gds_invariants.py build/gds/full/cdac_half.gds --counts build/counts/cdac_half.txt --schematic build/cells/cdac_half/cdac_half.spice
```

It prints one line for each invariant and exits 0 on a pass, 1 on a failed invariant and 2 on
input that it cannot read (a missing or garbled GDS, counts file or schematic, a schematic
without the layout's top cell, or neither `--counts` nor `--schematic`). A cell without
transistors, such as cap_unit, passes invariants 3 and 5 with nothing to judge, provided that
its schematic holds no transistor either.

It finds every p+ ring around a transistor and fails on a gap in it, even where an outer ring
still encloses the transistor. The bottom-plate buses carry net labels (B0 to B7, BOFF, VSS) on
the TEXT layer (63/0). Only texts on a metal layer become ports in sign-off, so LVS still
matches the 12 ports of cdac_half. A net label on the TEXT layer names whatever metal lies
under it, and a port's label names its own metal only, as in sign-off. The MDUMMY label names a
device, not a net.

Note that sign-off's LVS does not catch a deleted dummy finger in buf_ab, even with the dummies
in the schematic. With the GatPoly of the left dummy of the P input row deleted from the merged
GDS, `signoff run signoff/dac8.toml --only lvs` on a copy of the project on 2026-12-20 gave
"89 devices and 6 ports match" for buf_ab, the same as the intact cell. Invariant 5 is the check
that catches it.

## Planted faults

The planted faults under tests/faults are patches that `signoff run` applies to a copy of the
project, and each must fail the check that guards it:

| fault | patch on | must fail |
|---|---|---|
| one bit-7 unit dropped | tiler | lvs of cdac_half, and `spec:half_dnl_corners` (−1.008 LSB at fast) |
| one unit moved from bit 6 to bit 5 | netlister | lvs of cdac_half, and `spice_units_per_bit` |
| reset switch without its ring | hv_switch layout | `checks/gds_invariants.py` |
| a 1 µm gap in the ring of hv_inv_x2 | hv_inv layout | `checks/gds_invariants.py`, and `layout_invariants_hold_on_cdac_half` |
| one offset unit given to the ground group | tiler | `checks/gds_invariants.py` |
| both input pairs of buf_ab at a quarter of their width | size file | `spec:buffer_inl` (1.298 LSB worst over 40 samples), and the slew rows at slow (listed misses in signoff/pending) |

`signoff run signoff/dac8.toml --only faults -v` on 2026-12-20, with the compensation capacitor
in dac8, caught every fault but the two slew entries of the quarter-width pairs, which stand in
signoff/pending as misses.

The test checks/test_faults.py holds every patch to a first line that says it is a deliberate
test bug, and to context that `git apply --check` accepts as it is, so that no patch applies
with fuzz.

The pytest of the GDS check also plants faults in a copy of the merged GDS of buf_ab, as
checks/gds_faults.py draws them. They are the layout faults that a random draw of 30 on buf_ab
left uncaught while the check ran on cdac_half only, and each must now fail the check:

| planted in buf_ab | must fail |
|---|---|
| a 1 µm gap across the top side of the ring's Activ in band 7, 5, 3 or 0, pSD, contacts and Metal1 kept | invariant 3 |
| the same gap across the left side of band 7's ring | invariant 3 |
| the GatPoly of the dummy finger at the left or right end of the P input row deleted | invariant 5 |

A ring with such a gap stays one net over its Metal1, so LVS matches. The tests also move a
dummy's label one finger inward in pair_n, and give pair_n a schematic with one dummy finger
fewer and one more than its layout.

## Tests of the bench scripts

The scripts of the benches have their own tests in benches/, which `make test` runs with those
of checks/. They check the FFT against an ideal 8-bit quantiser (49.96 dB), a bit 7 of 127 and of
129 units against a DNL of −1.0 and +0.992 LSB at code 128, a 1 % gain step between the halves
against an image at −46.0 dBc, the loop through dac8.va against DNL and INL worked out directly
from the weights (within 1e-5 LSB), the netlist reader and the LSB formula against hand-written
netlists, and missing, short or garbled inputs, each of which must fail with its file, line and
key.
The buffer benches are tested under ngspice on a behavioural buf_ab of gain 1000 with poles at
1 kHz and 1.5 MHz, 3 fF at INP and a slew limit of 2 V/µs, against 60 dB, the exact unity-gain
frequency and phase margin of its two poles, 3 fF and 2 V/µs. Two variants of it check the
two-run buffer_dc and the C_in profile: an offset step of 5 mV about 1.6 V, whose INL the bench
must give within 0.001 LSB of the INL worked out at every step of the 512-step grid, and an input
capacitance of 3 fF + 2 fF/V, against its value at each input and its average over the
full-scale step.
The retiming switch's capacitance bench is tested on tables built for known capacitances, with
the balance of its currents just inside and just past 1 %, on bad corners and netlists, and under
ngspice on the committed schematic of retime_sw with the kit's models.
