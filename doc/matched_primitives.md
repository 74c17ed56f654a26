# Matched primitives

The matched pair (pair_n, pair_p) and the current mirror (mirror_n, mirror_p) are each one row
of thick-oxide fingers on a single Activ, with a dummy finger at each end, inside a closed p+
guard ring. The fingers come in units of two about a shared drain, so neighbouring units share
their source diffusion and every unit carries current in both directions. The two gates of a
unit are joined in poly above its drain and rise on Metal1 to their own Metal2 bus above the
row. Every diffusion drops on Metal1 to its net's Metal2 bus below the row. The source bus runs
between the bus of the first drain and those of the others, which keeps the coupling between DA
and DB of pair_n to 0.05 fF in extraction. A dummy's gate and both of its diffusions are on the
source, so it is off. The mirror's IN bus below is joined to its gate bus above by a Metal2 link
past the right end of the row.

An NMOS row sits on the substrate, which the ring ties to VSS. A PMOS row has its own NWell,
tied by an n+ strip at each end of the row to the source bus, so the well of an input pair
follows its tail and the gates see less capacitance. The substrate ring around the well is VSS.
Every part of a PMOS row must lie within 20 µm of a tie (LU.a), and the compiler refuses a
longer row.

| cell | devices | fingers, left to right | ports |
|---|---|---|---|
| pair_n | MA and MB, sg13_hv_nmos, 4 fingers each of W = 1.0 µm, L = 1.0 µm | d A A B B B B A A d | GA GB DA DB S VSS |
| pair_p | the same in sg13_hv_pmos | d A A B B B B A A d | GA GB DA DB S VSS |
| mirror_n | MREF of 2 fingers and MOUT of 8, sg13_hv_nmos, W = 1.0 µm, L = 2.0 µm | d O O O O R R O O O O d | IN OUT S VSS |
| mirror_p | the same in sg13_hv_pmos | d O O O O R R O O O O d | IN OUT S VSS |

In the finger column, d is a dummy, R a finger of the reference and O one of the output.

| port | function |
|---|---|
| GA, GB | gates of A and B |
| DA, DB | drains of A and B |
| IN | drain and gate of the reference, and every gate of the mirror |
| OUT | drain of the output (OUT1, OUT2 and so on for a mirror of several outputs) |
| S | common source, and the well of a PMOS row |
| VSS | substrate ring |

A mirror's ratio is counted in units, so the 1:4 mirrors hold 2 and 8 fingers. A common-centroid
row is a palindrome of units and takes at most one device with an odd count, in its centre.
An interdigitated row takes the units in turn instead. A generator gives its own sizes to
`prim::pair::PairSize` or `prim::mirror::MirrorSize`, and the example cells take theirs from
`pair_size` and `mirror_size` in the registry.

Each device is written as one element with w summed over its fingers and ng set to their count,
and the two dummies as one more with every terminal on S, which sign-off drops as shorted. Each
dummy carries the label MDUMMY over its channel in the layout, so that the GDS check can count
them against that element (see [Checks](checks.md), invariant 5). The
tests in crates/tremmet/tests/primitives.rs trace every primitive and check that each
transistor lies in a closed ring, that the centroids of A and B, and of the reference and the
output, agree within one grid step (5 nm), that the mirror's ratio counted from the layout is
the schematic's, and that the fingers of each device in the layout equal its ng in the SPICE.

