# Retiming switch

`retime_sw` connects a capacitor half's top plate to the buffer's input `bufin` while its SEL
input is high. It is a transmission gate of one sg13_hv_nmos and one sg13_hv_pmos, because an
NMOS alone cannot pass 3.07 V at the fast corner, where its threshold with body effect is about
1.0 V (Design review of the plan, row R1). An inverter inside the cell makes the PMOS gate's
SELN from SEL, so the block drives each half's switch from a single SEL input. The gates are
kept at minimum size, because every femtofarad that stays on `bufin` when a half connects is
memory (Tremmet architecture, section Retiming switch).

Both PMOS wells are tied to VDD. A well driven from OUT would be forward-biased by the top plate
on every rising step, because OUT still holds the other half's level (Design review of the
plan, row F2).

| port | direction | function |
|---|---|---|
| TOP | inout | top plate of the capacitor half |
| BUFIN | inout | buffer input `bufin`, shared by the halves |
| SEL | input | closes the gate while high |
| VDD | supply | 3.3 V rail and every PMOS well |
| VSS | supply | ground and the guard ring |

| device | model | W | L | drain, gate, source, bulk |
|---|---|---|---|---|
| MN | sg13_hv_nmos | 0.6 µm | 0.45 µm | TOP, SEL, BUFIN, VSS |
| MP | sg13_hv_pmos | 1.2 µm | 0.45 µm | TOP, SELN, BUFIN, VDD |
| MINVN | sg13_hv_nmos | 0.6 µm | 0.45 µm | SELN, SEL, VSS, VSS |
| MINVP | sg13_hv_pmos | 1.2 µm | 0.45 µm | SELN, SEL, VDD, VDD |

The inverter has the unit driver size of hv_inv (`InvSize::default()`). The registry lists the
cell as signed, after cdac_half and before buf_ab, with the sizes of `RetimeSize::default()` in
crates/tremmet/src/prim/retime_sw.rs.

## Layout

The cell is 5.29 µm × 5.70 µm. The inverter stands on the left and the gate on the right, both
NMOS on one line at the bottom and both PMOS above them in one NWell, whose n+ tie along the
top is VDD. One closed p+ guard ring on VSS surrounds all four transistors.

The inverter turns its output column away from the gate, so its VSS and VDD straps face TOP.
SEL runs in poly under the NMOS row from the inverter's gate to MN's gate. SELN leaves the
inverter's output on Metal1 over the inverter's gate to a poly contact, and runs in poly under
the PMOS row to MP's gate. That poly wire passes under TOP's strap, which is the only place
where a select net crosses TOP or BUFIN. TOP and BUFIN are each a single Metal1 strap straight
across from the NMOS diffusion to the PMOS diffusion, TOP next to the inverter and BUFIN next to
the ring. Neither uses any other metal, and both keep 0.6 µm (`APART`) from the Metal1 of SEL
and SELN. Every port is a Metal1 pin labelled in the top cell, SEL's on the contact of the
inverter's gate between its NMOS and PMOS.

The unit tests in retime_sw.rs check the schematic's nodes and sizes, trace the layout's four
transistors against the schematic, check that every transistor lies in the closed ring and that
each PMOS well holds a tie on VDD, and hold TOP and BUFIN to Metal1 at `APART` from SEL and SELN.

## Sign-off

`make all` and `signoff run signoff/dac8.toml --only drc,lvs,pex,lef -v` (2026-12-20) passed
every item of retime_sw:

| check | result |
|---|---|
| drc | no violation |
| lvs | 4 devices and 5 ports match |
| pex | 2.417 fF and 17 resistors of wiring |
| lef | 5 pins, size 5.29 µm × 5.70 µm, no metal outside a pin or an obstruction |

`make gds-invariants` found its 4 transistors in 1 closed guard ring and 0 dummy fingers, as the
schematic names none.

## Extracted capacitance

You get the extracted netlist and the wiring capacitance of each net with:

```
signoff extract signoff/dac8.toml retime_sw
build/venv/bin/python checks/net_caps.py build/extracted/retime_sw.spice BUFIN TOP --largest 10
```

The extraction of 2026-12-20 holds these capacitors from BUFIN and TOP to every other net:

| net | VSS | VDD | SEL | SELN | TOP | BUFIN | total |
|---|---|---|---|---|---|---|---|
| BUFIN | 0.135 fF | 0.038 fF | 0.011 fF | 0.029 fF | 0.134 fF | | 0.348 fF |
| TOP | 0.047 fF | 0.079 fF | 0.028 fF | 0.077 fF | | 0.134 fF | 0.365 fF |

## Fixed capacitance at BUFIN

The memory at `bufin` comes from the capacitance there that does not follow the input, C_fix
(Tremmet architecture, section Retiming switch). `benches/retime_cfix.py` measures the switch's
share of it on a netlist of the cell. It drives BUFIN at 1 MHz with 1 V at five levels over the
buffer's input range, VDD/2 ± (0.353·VDD + 2 LSB), with the corner's models, supply and
temperature from signoff/dac8.limits.toml. With SEL low it holds TOP, and it splits what BUFIN
draws into the part to TOP and the part to SEL, SELN and the rails. With SEL high it drives TOP
with BUFIN, as the closed gate and its top plate move together, and gives what each side draws.
A run whose currents do not balance within 1 %, or that gives a negative capacitance, fails.

```
build/venv/bin/python benches/retime_cfix.py build/extracted/retime_sw.spice --corner tt
```

The same command at tt, slow and fast on the extraction of 2026-12-20 gave these ranges over the
five levels:

| corner | SEL low, BUFIN to SEL, SELN and rails | SEL low, BUFIN to TOP | SEL high, at BUFIN | SEL high, at TOP |
|---|---|---|---|---|
| tt (3.3 V, 27 °C) | 0.858 to 0.908 fF | 0.134 fF | 1.436 to 2.440 fF | 1.454 to 2.458 fF |
| slow (3.0 V, −40 °C) | 0.895 to 0.944 fF | 0.134 fF | 1.450 to 2.383 fF | 1.468 to 2.401 fF |
| fast (3.6 V, 125 °C) | 0.825 to 0.879 fF | 0.134 fF | 1.455 to 2.484 fF | 1.472 to 2.502 fF |

At every hand-over both switches are open, so `bufin` holds the SEL-low figure of each, 1.65 to
1.89 fF for the two. This agrees with the 1.8 fF that the review gave the gates (Design review
of the plan, row G3). Of each switch's SEL-low figure, 0.214 fF is wiring and the rest, 0.61 to
0.73 fF over the corners, is the gates' junctions and overlaps. The coupling to TOP is wiring
alone and leaves the memory unchanged, because it merges the top plate with `bufin`. With SEL
high the channels' gate capacitance joins, most of all at mid-range where both devices conduct,
and the closed gate holds 1.4 to 2.5 fF at BUFIN and as much again at TOP. That part is charged
by the half's own top plate during its update.
