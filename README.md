# Tremmet

Tremmet compiles small, very low-power trim and bias DACs for IHP SG13G2 on the 3.3 V rail.
You describe a block in a short plain-text spec, and Tremmet writes its views: a SPICE
subcircuit from its own netlister, GDS through gds21, LEF through lef21 and a Verilog-A model
for OpenVAF. xschem symbols and a datasheet will follow. The first block is `dac8`, an 8-bit DAC of two
time-interleaved capacitor halves, a retiming switch and a unity-gain buffer, for 100 kS/s into
10 pF on a budget of a few µA.

## Commands

Two commands cover normal use. `make` writes every view of specs/dac8.spec under build/ and
compiles the model. `make test` runs cargo test, pytest, the view-size check, the GDS check and
`signoff run signoff/dac8.toml`, and then prints the open items of signoff/pending.

```
make          # every view of specs/dac8.spec under build/, and the compiled model
make test     # cargo test, pytest, the view-size check, the GDS check and signoff run, then the open items
make gmid     # gm/ID tables of the HV devices into gmid/tables, with their theory check
make sizing   # sizes of buf_ab from specs/buf_ab.needs into specs/buf_ab.sizing
```

`make test` installs the Python packages of the checks (checks/requirements.txt) into a virtual
environment under build/venv the first time it runs, so `make` and `make test` are all the set-up
that a machine with the tools below needs.

`make views` copies the small views from build/cells into cells/ for commit. CI never runs it, so
a committed view that no longer matches its sources fails the `rebuilt` check of sign-off.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout decks, LVS and extraction with Magic and netgen, LEF, the specification's rows, rebuilt views and the lock; `make signoff` also calls `signoff extract` for the memory bench's model of the half |
| Rust and cargo | the compiler; gds21 3.0.0-pre.2 and lef21 3.0.0-pre.2, the newest versions served |
| Python 3 with venv (Debian's python3-venv) | the checks in checks/ and their tests, with gdstk, numpy and pytest installed by `make test` |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | layers, rules and device models |
| Magic, netgen, KLayout, ngspice | called by `signoff`; ngspice also runs the model loop |
| OpenVAF | compiles the Verilog-A model for ngspice |

Only the last line of `signoff run` decides. SIGNOFF PASS is signed off, and nothing else is.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so the block is
not signed off yet. `.ci/run` installs the system packages (make, rsync, python3-venv) and runs
`make test`.

## Spec file

A spec holds one `key value...` per line, and `#` starts a comment. Every key must be given
exactly once, but `buffer` and `compensation` may be left out.

```
block      dac8
bits       8
unit       cap_cmim 3.0 3.0        # MIM width and length (um)
interleave 2
pitch      5.0 5.0                  # unit placement pitch (um)
layers     Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1
compensation 3.6 3.0                # MIM of C_comp from TOP to COMP (um)
```

| key | values |
|---|---|
| block | name of the block (letters, digits and underscores) |
| bits | resolution, 1 to 10 |
| unit | cap_cmim, then its width and length in µm, each at least 1.14 µm (rule MIM.a) and on the 5 nm grid |
| interleave | number of capacitor halves, 1, 2 or 4 |
| pitch | unit placement pitch in x and y (µm) |
| layers | metals the block may use; Metal1 to Metal5 and TopMetal1 are needed |
| compensation | width and length in µm of the compensation capacitor's MIM, from each half's TOP to its port COMP; without it the half has neither |

Each pitch must hold the MIM, the Metal5 enclosure of MIM.c on both sides and a Metal5 shield
of M5.a width that keeps M5.e (240 nm) from both plates, which is 4.88 µm for a 3.0 µm unit. Each bottom plate
also carries one Metal4 lane for VSS, every bit and the offset group, 410 nm apart, so the unit
must be at least 3.25 µm wide at 9 bits and 3.66 µm at 10. The TOP lane lies one lane further,
and the Metal5 pad of the via stack on it must keep M5.e from the next plate, so the x pitch
must be at least 4.90 µm at 8 bits, 5.31 µm at 9 and 5.72 µm at 10. The dac8 unit and pitch
hold every lane up to 8 bits.

The compensation capacitor takes the place at the top of the centre column, which only the
column placement of 8 bits and more has. Each side must be at least 1.14 µm (MIM.a), the length
at most the unit's, and the width at most 2·pitch_x − unit width − 4·MIM.c − 2·M5.e, which
keeps M5.e between its bottom plate and the plates beside it, and less where TM1.b between the
top plates binds. That is 4.12 µm × 3.0 µm with the dac8 unit and pitch. Its capacitance joins
C_par in the ground group's count, see [Capacitor half](doc/capacitor_half.md).

A bad spec stops the build with an error that names the file, the line and the key, and tells
you what to change. No file is written:

```
tremmet: tests/cases/specs/bits_11.spec:3: bits: 11 is outside the allowed 1 to 10
tremmet: tests/cases/specs/bits_9_dac8_unit.spec:4: unit: width 3.000 um is too narrow for the 11 Metal4 lanes of 9 bits under each plate; use a width of at least 3.250 um with a pitch x of at least 5.310 um, or fewer bits
tremmet: tests/cases/specs/comp_wide.spec:8: compensation: width 4.125 um does not fit its place at a pitch x of 5.000 um, which keeps M5.e to the plates beside it and TM1.b to their top plates; the largest is 4.120 x 3.000 um
```

The array follows from the bits and the unit. Its active side is near √((2^bits − 1)·361/255),
so that the code range spans about 255/361 of the supply, and grows where the offset group
would leave no room for the ground group and the free places. With the dac8 unit and pitch:

| bits | active places | offset group | ground group | free places |
|---|---|---|---|---|
| 1 | 3 × 3 | 4 | 2 | 1 |
| 2 | 3 × 3 | 3 | 1 | 1 |
| 3 | 5 × 5 | 9 | 7 | 1 |
| 4 | 5 × 5 | 5 | 3 | 1 |
| 5 | 7 × 7 | 9 | 6 | 2 |
| 6 | 9 × 9 | 9 | 6 | 2 |
| 7 | 13 × 13 | 21 | 17 | 3 |
| 8 | 19 × 19 | 53 | 47 (46 with dac8's compensation capacitor) | 5 |
| 9 | 27 × 27 | 109 | 99 | 9 |
| 10 | 39 × 39 | 249 | 230 | 18 |

At 9 and 10 bits the wider unit that the lanes need holds more capacitance, so on their smallest
unit and pitch the free places number 9 and 15, and the ground groups 99 and 233.

`tremmet counts SPEC --out FILE` writes these counts for the GDS check. cdac_half built at each of
1 to 10 bits (9 bits on a 3.25 µm unit at a 5.31 µm pitch, 10 bits on a 3.66 µm unit at 5.72 µm)
passed DRC, LVS and LEF in a sign-off run of the drawn cells (`signoff run --only drc,lvs,lef`
on a copy of the project with the bits changed in its spec), and so did 8 bits on a 3.6 µm unit
at a 5.6 µm pitch. Only dac8 is signed off in CI.

## Views

| path | contents |
|---|---|
| build/gds/cells/CELL.gds | one cell per file |
| build/gds/full/CELL.gds | a signed-off cell merged with its subcells (`tremmet merge`), which sign-off reads |
| build/signed.txt | the signed cells, one a line, which `make` merges |
| build/cells/CELL/CELL.spice | schematic netlist from the circuit database |
| build/cells/CELL/CELL.lef | abstract: pins on their metal, one obstruction rectangle per metal |
| build/cells/dac8/dac8.va | Verilog-A model of the two halves |
| build/va/dac8.osdi | the model compiled by OpenVAF, which the benches load |
| cells/ | committed copies of build/cells |

The circuit database is made from the spec alone and never reads the layout, so LVS compares two
independent descriptions. `tremmet build` removes the one-cell GDS files and cell views under
its output folder that it did not write, so a renamed or removed cell leaves nothing behind for
the merge and the size check. Every generated file says so in its first line, with the command that
made it. Every view must stay under 50 KB. `make size-check` prints the largest view and fails at
80 % of that limit (40,960 bytes), which leaves room for a wider bank. Guard rings place their
contacts as GDS arrays of one contact cell, so the largest one-cell GDS of `make` is
cdac_half at 28,082 bytes, next to buf_ab_band3 at 19,552 bytes.

## Cells

Today the compiler draws the capacitor half of `dac8` and its cells, the retiming switch, the
buffer, and the matched pair and current mirror. Each is clean in DRC, LVS, extraction and LEF
in sign-off:

| cell | contents | size |
|---|---|---|
| cap_unit | one cap_cmim, MIM 3.0 µm × 3.0 µm, bottom plate on Metal5, top plate on TopMetal1 through Vmim | 4.20 µm × 4.20 µm |
| hv_inv | driver of sg13_hv_nmos (W = 0.6 µm) and sg13_hv_pmos (W = 1.2 µm), L = 0.45 µm, with body ties and a closed p+ guard ring | 3.51 µm × 5.70 µm |
| hv_inv_x2, hv_inv_x4 | the same driver at two and four times the width | 3.51 µm × 7.50 µm, 3.51 µm × 11.10 µm |
| hv_inv_long | delay inverter, L = 5 µm | 8.06 µm × 5.70 µm |
| hv_nand2 | two-input NAND of the same devices, series NMOS and parallel PMOS | 4.34 µm × 5.70 µm |
| hv_switch | top-plate reset switch, sg13_hv_nmos W = 0.6 µm, L = 0.45 µm, in its own ring | 2.87 µm × 2.48 µm |
| pair_n, pair_p | matched pair, common-centroid, see [Matched primitives](doc/matched_primitives.md) | 16.00 µm × 5.96 µm, 17.62 µm × 5.96 µm |
| mirror_n, mirror_p | current mirror 1:4, common-centroid | 31.14 µm × 5.36 µm, 32.79 µm × 5.36 µm |
| cdac_half | 21 × 21 places of cap_unit (19 × 19 active, one of them the compensation capacitor, a ring of dummies), driver bank and reset switch | 123.42 µm × 129.09 µm |
| retime_sw | retiming transmission gate of sg13_hv_nmos (W = 0.6 µm) and sg13_hv_pmos (W = 1.2 µm), L = 0.45 µm, with the inverter of its PMOS gate, in its own ring, see [Retiming switch](doc/retime_sw.md) | 5.29 µm × 5.70 µm |
| buf_ab | class-AB unity-gain buffer with its bias, sized by specs/buf_ab.sizing, see [Buffer](doc/buffer.md) | 83.49 µm × 147.715 µm |
| dac8.va | behavioural model of the two interleaved halves (not a cell) | |

The sizes are the LEF sizes that `signoff run signoff/dac8.toml` reports in its lef check.
Everything that is not built or not met yet is listed in `signoff/pending`, which `make test`
prints.

## Design of each part

The design of each part, with the figures of its runs, is on a page of its own:

| part | page | contents |
|---|---|---|
| cdac_half and dac8.va | [Capacitor half](doc/capacitor_half.md) | groups, reset charge, placement, compensation capacitor, linearity of the halves, behavioural model |
| retime_sw | [Retiming switch](doc/retime_sw.md) | devices, layout, extracted capacitance, fixed capacitance at BUFIN |
| two halves, two retime_sw and buf_ab | [Memory at bufin](doc/memory.md) | the memory bench, the halves as their capacitances, sizing of the compensation, figures at three corners, check against the formula |
| buf_ab | [Buffer](doc/buffer.md) | circuit, figures, attempts, fault 3, sizing, benches and their cost, operating points, the DC transfer in two runs, input capacitance and its profile, layout, extracted capacitance |
| gm/ID tables | [gm/ID tables](doc/gmid.md) | sweeps, columns, the reader, theory check |
| pair_n, pair_p, mirror_n, mirror_p | [Matched primitives](doc/matched_primitives.md) | finger order, wells, ports, tests |
| all cells | [Checks](doc/checks.md) | layout invariants, planted faults, tests of the bench scripts |

The findings of the design review and what covers each are in
[Design review findings](doc/design_review.rst).

## Source tree

| path | contents |
|---|---|
| crates/tremmet/src/blocks/registry.rs | the cell registry: each cell's name, how its layout and schematic are made, and whether it is signed |
| crates/tremmet/src/blocks/cdac_half.rs | the capacitor half and its driver bank |
| crates/tremmet/src/blocks/buf_ab.rs, buf_ab_layout.rs | the buffer's schematic and its layout from the size file |
| crates/tremmet/src/prim/ | primitives: unit capacitor, inverter, NAND, switch, retiming switch, guard ring, MOS rows, pair and mirror |
| crates/tremmet/src/tiler.rs | common-centroid placement of the capacitor groups |
| crates/tremmet/src/spec.rs, sizing.rs | spec and size file readers, which import nothing from the blocks |
| crates/tremmet/src/invariants.rs | layout invariants traced on the databases and the written SPICE |
| crates/tremmet/src/write/ | GDS, LEF, SPICE and Verilog-A writers, and the GDS merge |
| crates/tremmet/tests/ | tests of the compiler |
| checks/, benches/ | the GDS, view-size and net capacitance checks, the benches of the half, the buffer and the memory at `bufin`, the model loop and the retiming switch's fixed capacitance, with their tests |
| signoff/ | sign-off configuration and open items |
| tests/cases/, tests/faults/ | test inputs and planted faults |

A new cell is one more entry in the registry. The build then writes its views and lists it in
build/signed.txt, from which `make` merges its GDS, and the tests take their cells from the
registry. signoff/dac8.toml lists its cells itself, and the test
`signoff_lists_the_signed_cells_and_the_pending_ones` holds that list equal to the registry's
signed cells and the cells that signoff/pending still holds open under `dac8:drc`.

## Checks

The layout invariants are checked twice: by the Rust tests on both databases and the written
SPICE, and by `checks/gds_invariants.py` on the merged GDS, which reads only geometry and labels
with the layer numbers from the kit's own layer file. `make gds-invariants` runs the GDS check on
every cell of build/signed.txt against its schematic (its guard rings, and the end dummies of its
matched rows), and on cdac_half against its unit counts as well:

```
build/venv/bin/python checks/gds_invariants.py build/gds/full/buf_ab.gds --schematic build/cells/buf_ab/buf_ab.spice
build/venv/bin/python checks/gds_invariants.py build/gds/full/cdac_half.gds --counts build/counts/cdac_half.txt --schematic build/cells/cdac_half/cdac_half.spice
```

It exits 0 on a pass, 1 on a failed invariant and 2 on input that it cannot read. The
invariants, the planted faults that each check must catch and the tests of the bench scripts
are described in [Checks](doc/checks.md).

## Layout notes

Note that the kit's main DRC deck checks rules MIM.d and TV1 on TopVia1 only, and the unit
capacitor's cuts are on Vmim, as the kit's own cmim draws them. The Rust test
`vmim_cuts_keep_the_via_rules` checks the cut size, spacing and enclosures instead.

The kit's deck checks M5.e as Metal5 against its own wide part, which reports no pair of two wide
plates, so it passes a compensation capacitor one grid step wider than its place holds (235 nm
beside the next unit's plate). The spec reader holds M5.e as the rule states it, and the row
`kit:drc:m5e_wide_pair` in signoff/pending keeps the deck's gap listed.

Magic's resistance extraction writes no resistor for cap_unit, which holds no MOS, so sign-off
extracts it with capacitance only (`parasitics = "c"` in `signoff/dac8.toml`). Every other cell
is extracted with R and C.
