# Tremmet

Tremmet compiles small, very low-power trim and bias DACs for IHP SG13G2 on the 3.3 V rail.
You describe a block in a short plain-text spec, and Tremmet writes its views: a SPICE
subcircuit from its own netlister, GDS through gds21 and LEF through lef21. xschem symbols, a
Verilog-A model and a datasheet will follow. The first block is `dac8`, an 8-bit DAC of two
time-interleaved capacitor halves, a retiming switch and a unity-gain buffer, for 100 kS/s into
10 pF on a budget of a few µA.

Today the compiler draws the capacitor half of `dac8` and its cells, and each is clean in
DRC, LVS, extraction and LEF in sign-off:

| cell | contents | size |
|---|---|---|
| cap_unit | one cap_cmim, MIM 3.0 µm × 3.0 µm, bottom plate on Metal5, top plate on TopMetal1 through Vmim | 4.20 µm × 4.20 µm |
| hv_inv | driver of sg13_hv_nmos (W = 0.6 µm) and sg13_hv_pmos (W = 1.2 µm), L = 0.45 µm, with body ties and a closed p+ guard ring | 3.51 µm × 5.70 µm |
| hv_inv_x2, hv_inv_x4 | the same driver at two and four times the width | 3.51 µm × 7.50 µm, 3.51 µm × 11.10 µm |
| hv_inv_long | delay inverter, L = 5 µm | 8.06 µm × 5.70 µm |
| hv_nand2 | two-input NAND of the same devices, series NMOS and parallel PMOS | 4.34 µm × 5.70 µm |
| hv_switch | top-plate reset switch, sg13_hv_nmos W = 0.6 µm, L = 0.45 µm, in its own ring | 2.87 µm × 2.48 µm |
| cdac_half | 21 × 21 places of cap_unit (19 × 19 active, a ring of dummies), driver bank and reset switch | 123.42 µm × 129.09 µm |

The sizes are the LEF sizes that `signoff run signoff/dac8.toml` reports in its lef check.
Everything not built yet is listed in `signoff/pending`, which `make test` prints.

## Capacitor half

cdac_half holds one sub-DAC on a common top plate (TOP). Bit k owns exactly 2^k units, and
its bottom plates sit at VDD when D[k] and the internal enable are both high. The termination
unit and the ground group keep their bottom plates at VSS, and the offset group follows the
enable from VSS to VDD.

The enable rises only when RST is low and a copy of RST delayed by three long-channel inverters
(L = 5 µm) is low too, so it falls at once when RST rises and rises well after the reset switch
has turned off. Neither the offset group nor the code bits can therefore move while the switch
still conducts, even when D changes on the same edge as RST. Each bit has a NAND of D[k] and the
enable, followed by an inverter sized for its group (one unit-width inverter for up to 32
units, hv_inv_x2 for bit 6 and the offset group, hv_inv_x4 for bit 7).

| port | direction | function |
|---|---|---|
| TOP | output | common top plate, Metal4 |
| D[7:0] | input | code, 3.3 V CMOS, held at 0 while RST is high |
| RST | input | top-plate reset, active high |
| VDD, VSS | supply | 3.3 V rail and ground |

| group | units | bottom plate |
|---|---|---|
| bit k | 2^k | VDD when D[k] is high |
| termination | 1 | VSS |
| offset | 53 | VDD after reset |
| ground | 51 | VSS |
| free | 1 | none; the centre place holds the top plate's via stack |
| dummy | 80 | VSS, top plate VSS |

The ground group is N_off − 1 − round(C_par/C_u) units. round(C_par/C_u) = 1 comes from a hand
estimate of 7 fF (the reset switch's drain and the top plate's via stack and Metal4 track). The
extraction of this layout by `signoff run` gives about 86 fF from TOP to VSS, of which about
31 fF is the fringe of the 52 units whose bottom plates are at VSS, so C_par is nearer 55 fF
(four units). The linearity benches re-balance N_gnd from the extracted C_par.

The bench benches/cdac_reset.sp checks the order on the extracted half at each corner, with
KLU as the solver. One
half takes code 255 with every D[k] rising on the same edge as RST, and another takes it 2 µs
later. The difference of their settled top plates is the code-dependent reset charge, a goal of
±0.1 LSB (the stretch row `reset_charge`). `signoff run signoff/dac8.toml` gave, with KLU:

| corner | reset charge difference | LSB | out(0) | out(255) |
|---|---|---|---|---|
| tt | −0.0003 LSB | 9.04 mV | 0.489 V | 2.794 V |
| slow | −0.0002 LSB | 8.23 mV | 0.444 V | 2.542 V |
| fast | −0.0035 LSB | 9.85 mV | 0.534 V | 3.045 V |

At tt, `signoff sim signoff/dac8.toml reset --corner tt` gave these figures for each solver and
tolerance, one thread each:

| solver | tolerances | reset charge difference | offset | analysis time |
|---|---|---|---|---|
| Sparse | reltol=1e-4 trtol=1 | −0.000174 LSB | 1.08619 LSB | 236 s |
| KLU | reltol=1e-4 trtol=1 | −0.000286 LSB | 1.08621 LSB | 31 s |
| Sparse | defaults | −0.000158 LSB | 1.08614 LSB | 125 s |
| KLU | defaults | −0.000292 LSB | 1.08616 LSB | 22 s |

Every figure agrees within 0.0002 LSB, so the bench runs KLU at the default tolerances. The
Sparse run at the tight tolerances shared the machine with a CI run, so its time is long.

At tt the LSB agrees within 0.4 % with VDD·C_u/(360·C_u + C_par) = 9.07 mV, for the 360 units
on the top plate, C_u = 14.58 fF (13.98 fF of the unit and about 0.6 fF of extracted fringe) and
C_par = 55 fF.

The tiler places every group common-centroid. Places are paired by point symmetry about the
centre, and each even group takes whole pairs, so its centroid lies exactly at the centre. Bit 0
and the termination unit sit on either side of the centre, and the offset and ground groups
above and below it. Each bottom plate drops through one Via4 onto its net's Metal4 lane under
its column, and every lane of a net runs the whole height of the array down to that net's Metal3
bus, so all branches of a bit have the same length. The top plates are joined by a TopMetal1
mesh, and the dummies by a mesh of their own that is tied to VSS outside the corner.

## Commands

```
make          # every view of specs/dac8.spec under build/
make test     # cargo test, pytest, the view-size check, the GDS check and signoff run, then the open items
```

`make test` installs the Python packages of the checks (checks/requirements.txt) into a virtual
environment under build/venv the first time it runs, so `make` and `make test` are all the set-up
that a machine with the tools below needs.

`make views` copies the small views from build/cells into cells/ for commit. CI never runs it, so
a committed view that no longer matches its sources fails the `rebuilt` check of sign-off.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout decks, LVS and extraction with Magic and netgen, LEF, the specification's rows, rebuilt views and the lock |
| Rust and cargo | the compiler; gds21 3.0.0-pre.2 and lef21 3.0.0-pre.2, the newest versions served |
| Python 3 with venv (Debian's python3-venv) | the checks in checks/ and their tests, with gdstk, numpy and pytest installed by `make test` |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | layers, rules and device models |
| Magic, netgen, KLayout, ngspice | called by `signoff` |

Only the last line of `signoff run` decides. SIGNOFF PASS is signed off, and nothing else is.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so the block is
not signed off yet. `.ci/run` installs the system packages (make, rsync, python3-venv) and runs
`make test`.

## Spec file

A spec holds one `key value...` per line, and `#` starts a comment. Every key must be given
exactly once.

```
block      dac8
bits       8
unit       cap_cmim 3.0 3.0        # MIM width and length (um)
interleave 2
pitch      5.0 5.0                  # unit placement pitch (um)
layers     Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1
```

| key | values |
|---|---|
| block | name of the block (letters, digits and underscores) |
| bits | resolution, 1 to 10 |
| unit | cap_cmim, then its width and length in µm, each at least 1.14 µm (rule MIM.a) and on the 5 nm grid |
| interleave | number of capacitor halves, 1, 2 or 4 |
| pitch | unit placement pitch in x and y (µm) |
| layers | metals the block may use; Metal1 to Metal5 and TopMetal1 are needed |

Each pitch must hold the MIM, the Metal5 enclosure of MIM.c on both sides, the Metal5 spacing
and the room of one more Metal5 track, which is 4.82 µm for a 3.0 µm unit. Each bottom plate
also carries one Metal4 lane for VSS, every bit and the offset group, 410 nm apart, so the unit
must be at least 3.25 µm wide at 9 bits and 3.66 µm at 10. The TOP lane lies one lane further,
and the via stack that reaches it must keep M5.b from the next plate, so the x pitch must be at
least 5.165 µm at 9 bits and 5.575 µm at 10. Up to 8 bits the dac8 unit and pitch hold every
lane.

A bad spec stops the build with an error that names the file, the line and the key, and tells
you what to change. No file is written:

```
tremmet: tests/cases/specs/bits_11.spec:3: bits: 11 is outside the allowed 1 to 10
tremmet: tests/cases/specs/bits_9_dac8_unit.spec:4: unit: width 3.000 um is too narrow for the 11 Metal4 lanes of 9 bits under each plate; use a width of at least 3.250 um with a pitch x of at least 5.165 um, or fewer bits
```

The array follows from the bits alone. Its active side is near √((2^bits − 1)·361/255), so that
the code range spans about 255/361 of the supply, and grows where the offset group would leave
no room for the ground group:

| bits | active places | offset group | ground group |
|---|---|---|---|
| 1 | 3 × 3 | 4 | 2 |
| 2 | 3 × 3 | 3 | 1 |
| 3 | 5 × 5 | 9 | 7 |
| 4 | 5 × 5 | 5 | 3 |
| 5 | 7 × 7 | 9 | 7 |
| 6 | 9 × 9 | 9 | 7 |
| 7 | 13 × 13 | 21 | 19 |
| 8 | 19 × 19 | 53 | 51 |
| 9 | 27 × 27 | 109 | 107 |
| 10 | 39 × 39 | 249 | 247 |

`tremmet counts SPEC --out FILE` writes these counts for the GDS check. cdac_half built at each of
1 to 10 bits (9 and 10 on their smallest unit and pitch) passed DRC, LVS and LEF in a sign-off run
of that cell alone. Only dac8 is signed off in CI.

## Views

| path | contents |
|---|---|
| build/gds/cells/CELL.gds | one cell per file |
| build/gds/full/CELL.gds | a signed-off cell merged with its subcells (`tremmet merge`), which sign-off reads |
| build/cells/CELL/CELL.spice | schematic netlist from the circuit database |
| build/cells/CELL/CELL.lef | abstract: pins on their metal, one obstruction rectangle per metal |
| cells/ | committed copies of build/cells |

The circuit database is made from the spec alone and never reads the layout, so LVS compares two
independent descriptions. Every generated file says so in its first line, with the command that
made it. Every view must stay under 50 KB. `make size-check` prints the largest view and fails at
80 % of that limit (40,960 bytes), which leaves room for a wider bank. Guard rings place their
contacts as GDS arrays of one contact cell, so the largest one-cell GDS at 8 bits is cdac_half
at 28,046 bytes.

## Checks

The four layout invariants are checked twice. The Rust tests in
crates/tremmet/tests/invariants.rs trace both databases and the written SPICE:

1. Bit k owns exactly 2^k active units, the offset group (BOFF) its count, and VSS the ground
   group and the termination unit, all counted from the bottom-plate nets against the counts
   of the spec.
2. Each bit's centroid lies within one pitch of the array centre along each axis, and a full
   ring of dummy units surrounds the active units.
3. Every transistor lies inside a closed guard ring, and every cell that draws gates closes its
   own ring around them.
4. The Metal4 branches of a bit have equal length, within one grid step (5 nm).

`checks/gds_invariants.py` checks them again on the merged GDS, reading only geometry and
labels, with the layer numbers from the kit's own layer file
(`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`):

```
build/venv/bin/python checks/gds_invariants.py build/gds/full/cdac_half.gds --counts build/counts/cdac_half.txt
```

It finds every p+ ring around a transistor and fails on a gap in it, even where an outer ring
still encloses the transistor. The bottom-plate buses carry net labels (B0 to B7, BOFF, VSS) on
the TEXT layer (63/0). Only texts on a metal layer become ports in sign-off, so LVS still
matches the 12 ports of cdac_half.

The planted faults under tests/faults are patches that `signoff run` applies to a copy of the
project, and each must fail the check that guards it:

| fault | patch on | must fail |
|---|---|---|
| one bit-7 unit dropped | tiler | lvs of cdac_half |
| one unit moved from bit 6 to bit 5 | netlister | lvs of cdac_half, and `spice_units_per_bit` |
| reset switch without its ring | hv_switch layout | `checks/gds_invariants.py` |
| a 1 µm gap in the ring of hv_inv_x2 | hv_inv layout | `checks/gds_invariants.py`, and `layout_invariants_hold_on_cdac_half` |
| one offset unit given to the ground group | tiler | `checks/gds_invariants.py` |

## Layout notes

Note that the kit's main DRC deck checks rules MIM.d and TV1 on TopVia1 only, and the unit
capacitor's cuts are on Vmim, as the kit's own cmim draws them. The Rust test
`vmim_cuts_keep_the_via_rules` checks the cut size, spacing and enclosures instead.

Magic's resistance extraction writes no resistor for cap_unit, which holds no MOS, so sign-off
extracts it with capacitance only (`parasitics = "c"` in `signoff/dac8.toml`). Every other cell
is extracted with R and C.
