# Tremmet

Tremmet compiles small, very low-power trim and bias DACs for IHP SG13G2 on the 3.3 V rail.
You describe a block in a short plain-text spec, and Tremmet writes its views: a SPICE
subcircuit from its own netlister, GDS through gds21 and LEF through lef21. xschem symbols, a
Verilog-A model and a datasheet will follow. The first block is `dac8`, an 8-bit DAC of two
time-interleaved capacitor halves, a retiming switch and a unity-gain buffer, for 100 kS/s into
10 pF on a budget of a few µA.

Today the compiler draws the first two cells of `dac8`, and both are clean in sign-off:

| cell | contents | size |
|---|---|---|
| cap_unit | one cap_cmim, MIM 3.0 µm × 3.0 µm, bottom plate on Metal5, top plate on TopMetal1 through Vmim | 4.20 µm × 4.20 µm |
| hv_inv | driver of sg13_hv_nmos (W = 0.6 µm) and sg13_hv_pmos (W = 1.2 µm), L = 0.45 µm, with body ties and a closed p+ guard ring | 3.51 µm × 5.70 µm |

The sizes are the LEF sizes that `signoff run signoff/dac8.toml` reports in its lef check.
Everything not built yet is listed in `signoff/pending`, which `make test` prints.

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
and one Metal5 routing track, which is 4.82 µm for a 3.0 µm unit. A bad spec stops the build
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

## Layout notes

Note that the kit's main DRC deck checks rules MIM.d and TV1 on TopVia1 only, and the unit
capacitor's cuts are on Vmim, as the kit's own cmim draws them. The Rust test
`vmim_cuts_keep_the_via_rules` checks the cut size, spacing and enclosures instead.

Magic's resistance extraction writes no resistor for cap_unit, which holds no MOS, so sign-off
extracts it with capacitance only (`parasitics = "c"` in `signoff/dac8.toml`). hv_inv is
extracted with R and C.
