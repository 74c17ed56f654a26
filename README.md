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

The bench benches/cdac_reset.sp checks the order on the extracted half at each corner. One
half takes code 255 with every D[k] rising on the same edge as RST, and another takes it 2 µs
later. The difference of their settled top plates is the code-dependent reset charge, a goal of
±0.1 LSB (the stretch row `reset_charge`). `signoff sim signoff/dac8.toml reset` gave:

| corner | reset charge difference | LSB | out(0) | out(255) |
|---|---|---|---|---|
| tt | −0.0002 LSB | 9.04 mV | 0.489 V | 2.794 V |
| slow | −0.0003 LSB | 8.23 mV | 0.444 V | 2.542 V |
| fast | −0.0031 LSB | 9.85 mV | 0.534 V | 3.045 V |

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
make test     # cargo test, pytest, the view-size check and signoff run, then the open items
```

`make views` copies the small views from build/cells into cells/ for commit. CI never runs it, so
a committed view that no longer matches its sources fails the `rebuilt` check of sign-off.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout decks, LVS and extraction with Magic and netgen, LEF, the specification's rows, rebuilt views and the lock |
| Rust and cargo | the compiler; gds21 3.0.0-pre.2 and lef21 3.0.0-pre.2, the newest versions served |
| Python 3 with pytest | the tests of the checks in checks/ |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | layers, rules and device models |
| Magic, netgen, KLayout, ngspice | called by `signoff` |

Only the last line of `signoff run` decides. SIGNOFF PASS is signed off, and nothing else is.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so the block is
not signed off yet. `.ci/run` installs the packages the tests use and runs `make test`.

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
and the room of one more Metal5 track, which is 4.82 µm for a 3.0 µm unit. A bad spec stops the build
with an error that names the file, the line and the key, and no file is written:

```
tremmet: tests/cases/specs/bits_11.spec:3: bits: 11 is outside the allowed 1 to 10
```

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
made it. Every view must stay under 50 KB, which `make size-check` enforces.

## Checks

The four layout invariants are checked twice. The Rust tests in
crates/tremmet/tests/invariants.rs trace both databases and the written SPICE:

1. Bit k owns exactly 2^k units, counted from bit k's bottom-plate net.
2. Each bit's centroid lies within one pitch of the array centre, and a full ring of dummy
   units surrounds the active units.
3. Every transistor lies inside a closed guard ring.
4. The Metal4 branches of a bit have equal length, within one grid step (5 nm).

`checks/gds_invariants.py` checks them again on the merged GDS, reading only geometry and
labels. The bottom-plate buses carry net labels (B0 to B7, BOFF, VSS) on the TEXT layer (63/0). Only
texts on a metal layer become ports in sign-off, so LVS still matches the 12 ports of cdac_half.

The planted faults under tests/faults are patches that `signoff run` applies to a copy of the
project, and each must fail the check that guards it:

| fault | patch on | must fail |
|---|---|---|
| one bit-7 unit dropped | tiler | lvs of cdac_half |
| one unit moved from bit 6 to bit 5 | netlister | lvs of cdac_half, and `spice_units_per_bit` |

## Layout notes

Note that the kit's main DRC deck checks rules MIM.d and TV1 on TopVia1 only, and the unit
capacitor's cuts are on Vmim, as the kit's own cmim draws them. The Rust test
`vmim_cuts_keep_the_via_rules` checks the cut size, spacing and enclosures instead.

Magic's resistance extraction writes no resistor for cap_unit, which holds no MOS, so sign-off
extracts it with capacitance only (`parasitics = "c"` in `signoff/dac8.toml`). Every other cell
is extracted with R and C.
