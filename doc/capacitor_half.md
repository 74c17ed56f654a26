# Capacitor half

cdac_half holds one sub-DAC on a common top plate (TOP). Bit k owns exactly 2^k units, and
its bottom plates sit at VDD when D[k] and the internal enable are both high. The termination
unit and the ground group keep their bottom plates at VSS, and the offset group follows the
enable from VSS to VDD. A compensation capacitor C_comp joins TOP to the port COMP, which dac8
ties to OUT (see Compensation capacitor).

The enable rises only when RST is low and a copy of RST delayed by three long-channel inverters
(L = 5 µm) is low too, so it falls at once when RST rises and rises well after the reset switch
has turned off. Neither the offset group nor the code bits can therefore move while the switch
still conducts, even when D changes on the same edge as RST. Each bit has a NAND of D[k] and the
enable, followed by an inverter sized for its group (one unit-width inverter for up to 32
units, hv_inv_x2 for bit 6 and the offset group, hv_inv_x4 for bit 7).

| port | direction | function |
|---|---|---|
| TOP | output | common top plate, Metal4 |
| COMP | input | bottom plate of C_comp, Metal4 at the top edge, tied to OUT in dac8; only with the spec key `compensation` |
| D[7:0] | input | code, 3.3 V CMOS, held at 0 while RST is high |
| RST | input | top-plate reset, active high |
| VDD, VSS | supply | 3.3 V rail and ground |

| group | units | bottom plate |
|---|---|---|
| bit k | 2^k | VDD when D[k] is high |
| termination | 1 | VSS |
| offset | 53 | VDD after reset |
| ground | 46 | VSS |
| compensation | 1 | COMP, a MIM of its own size (3.6 µm × 3.0 µm in dac8) |
| free | 5 | none; one holds the top plate's via stack, the others a VSS shield |
| dummy | 80 | VSS, top plate VSS |

The ground group is N_off − 1 − round((C_par + C_comp)/C_u) units, and the free places number
round((C_par + C_comp)/C_u) less the compensation capacitor's own place, so the held top plate
carries the capacitance of the full active square. Without the key, C_comp is zero and the half
has no COMP port. C_par is the top plate's capacitance beyond the units and their own fringe: a
fixed 16.4 fF (the reset switch, the via stack and its feed) and 0.160 fF per active place at a
5 µm y pitch (the top plate's plates and straps over the shields), which grows with the y pitch.
These were fitted to the extraction of this array at sides 9, 13 and 19, and with the 3.0 µm unit
they give five units at 8 bits. The fit predicts 3.97, 9.02 and 14.91 units where the extraction
gave 3.89 for a 3.6 µm unit at a 5.6 µm pitch, 8.65 at 9 bits and 15.1 at 10 bits (each on its
smallest unit and pitch).

Before the compensation capacitor was added, the weights bench showed the range centred: at tt
the offset was 53.36 LSB and the rest of the top plate 53.27 LSB, so mid-scale sat 0.05 LSB below
VDD/2. With it, the bench of a half alone gives 53.36 LSB and 52.27 LSB, because C_comp follows
TOP there and is invisible. In dac8, OUT acts like ground on C_comp while a code is held, and
C_comp (16.73 fF and its extracted 0.38 fF, about 1.19 LSB at tt) brings the rest to about
53.46 LSB, so mid-scale sits within 0.05 LSB of VDD/2 by this sum. The memory bench, with the
buffer's transfer, put mid-scale 0.05 LSB below VDD/2 at tt, 0.18 LSB above at slow and 0.30 LSB
below at fast ([Memory at bufin](memory.md), run of 2026-12-20).

## Reset charge

The bench benches/cdac_reset.sp checks the order on the extracted half at each corner, with
KLU as the solver. One
half takes code 255 with every D[k] rising on the same edge as RST, and another takes it 2 µs
later. The difference of their settled top plates is the code-dependent reset charge, a goal of
±0.1 LSB (the stretch row `reset_charge`). A follower of gain 1 drives each half's COMP from its
own top plate, as OUT does in dac8. `signoff sim signoff/dac8.toml reset --corner X` gave on
2026-12-20, with KLU, before and after C_comp was added:

| corner | C_comp | reset charge difference | LSB | out(0) | out(255) |
|---|---|---|---|---|---|
| tt | none | −0.00010 LSB | 9.126 mV | 0.4869 V | 2.8139 V |
| tt | 3.2 µm × 3.0 µm | −0.00010 LSB | 9.151 mV | 0.4883 V | 2.8217 V |
| slow | none | +0.000004 LSB | 8.307 mV | 0.4430 V | 2.5613 V |
| slow | 3.2 µm × 3.0 µm | −0.000002 LSB | 8.330 mV | 0.4442 V | 2.5684 V |
| fast | none | −0.0034 LSB | 9.939 mV | 0.5306 V | 3.0651 V |
| fast | 3.2 µm × 3.0 µm | −0.0034 LSB | 9.967 mV | 0.5321 V | 3.0736 V |

The LSB grows by 0.28 % because the half alone has one ground unit less and C_comp is
invisible there.

On the first drawn array, `signoff sim signoff/dac8.toml reset --corner tt` gave these figures
for each solver and tolerance, one thread each:

| solver | tolerances | reset charge difference | offset | analysis time |
|---|---|---|---|---|
| Sparse | reltol=1e-4 trtol=1 | −0.000174 LSB | 1.08619 LSB | 236 s |
| KLU | reltol=1e-4 trtol=1 | −0.000286 LSB | 1.08621 LSB | 31 s |
| Sparse | defaults | −0.000158 LSB | 1.08614 LSB | 125 s |
| KLU | defaults | −0.000292 LSB | 1.08616 LSB | 22 s |

Every figure agrees within 0.0002 LSB, so the bench runs KLU at the default tolerances. The
Sparse run at the tight tolerances shared the machine with a CI run, so its time is long.

## Placement

The tiler places bit 0, the termination unit and bits 1 to 3 in the centre column, and packs
bits 7 to 4, largest first, into whole pairs of columns (x, −x) from the outside in, so bit 7
fills eight columns, bit 6 four, and bits 5 and 4 two each. Each pair of places is point
symmetric about the centre, so every group's centroid lies at the centre. The offset and ground
groups and the free places fill the outer ring of active places and whatever the bits leave,
and the compensation capacitor takes the top of the centre column in that ring.
Each bottom plate drops through one Via4 onto its net's Metal4 lane under its column, and every
lane of a net runs the whole height of the array down to that net's Metal3 bus, so all branches
of a bit have the same length. A bit therefore has as many lanes as it has columns, which grow
with its units. Arrays of 7 bits and fewer are too small for whole columns and keep a radial
placement with the via stack at the centre.

The top plates are joined by TopMetal1 straps along every row, and the rows are joined only in
the two ring columns, so no strap of TOP crosses a gap between rows above a bit lane. A Metal5
strip at VSS lies in every gap between rows, ending on the dummy plates, and each free place
holds a VSS patch under its TopMetal1 plate. The top plate's via stack sits at the foot of the
centre column in the ring, so its Metal4 feed leaves the array at once. The dummies are joined
by a mesh of their own that is tied to VSS outside the corner.

## Compensation capacitor

The compensation capacitor C_comp cancels the memory at `bufin` (Tremmet architecture, section
Retiming switch). Its charge is fixed when the reset switch opens, while OUT still holds the
other half's level. When the half connects and OUT moves to the new level, C_comp gives the top
plate back C_comp·(V_old − V_new), the charge that the fixed capacitance at `bufin` takes, with
the opposite sign. While a code is held, OUT acts like ground on the top plate, so C_comp changes
the gain by C_comp/C_top (about 0.3 %), and the ground group gives up its share so that the range
stays centred. Every other capacitance from TOP to COMP adds to C_comp.

The spec sizes its MIM in µm, width then length, and dac8 takes 3.6 µm × 3.0 µm (16.73 fF at
typical), sized by the memory bench ([Memory at bufin](memory.md), section Sizing). The ground
count, the schematic, the layout and the counts file follow the line, so you change C_comp by
changing it alone:

```
compensation 3.6 3.0                # MIM of C_comp from TOP to COMP (um)
```

C_comp takes the top of the centre column in the outer ring of active places, so its lane to the
top edge is short. Its cell, cdac_comp, has the unit's footprint. The MIM is centred on the
unit's plate, with its Vmim cuts and TopMetal1 plate drawn as the unit draws them, so the
TopMetal1 straps of its row meet its top plate. Its Metal5 bottom plate encloses the MIM by MIM.c
and is never smaller than the unit's, so the Metal4 lanes of the centre column (VSS, B0 to B3
and BOFF) still run under it and see no TopMetal1 of TOP. Its Via4 lands on a Metal4 lane of its
own, at the lane position of the highest bit, which never sits in the centre column, and the lane
runs up through the dummy row to the COMP pin at the top edge. The layout refuses to draw it
where that position is taken. Its place gets no Metal5 shield. Where the offset group, the ground
group and the free places besides the via stack are all odd (at the MIM minimum, for example),
the centre takes the offset group, and the ground group and a free place share the pair next to
the centre, which moves the ground group's centroid by about a fiftieth of a place.

| limit | bound | dac8 (3.0 µm unit, 5.0 µm pitch) |
|---|---|---|
| each side | MIM.a | at least 1.14 µm |
| width | bottom plate M5.e (240 nm) from the plates beside it, as no shield lies between columns: W ≤ 2·pitch_x − unit width − 4·MIM.c − 2·M5.e | at most 4.12 µm |
| width | top plate TM1.b (1.64 µm) from the top plates beside it, MIM MIM.e (600 nm) from them | not binding; on a 3.7 µm unit at a 5.8 µm pitch it holds the width to 4.915 µm against 5.02 µm from M5.e |
| length | the unit's length, as the Metal5 shield strips between rows lie M5.e from the unit's plate edges | at most 3.0 µm |

The spec reader refuses a garbled or missing value, a side below MIM.a, a size beyond these
limits and a resolution whose placement is radial (7 bits and fewer with the dac8 unit), naming
the file, line and key:

```
tremmet: tests/cases/specs/comp_wide.spec:8: compensation: width 4.125 um does not fit its place at a pitch x of 5.000 um, which keeps M5.e to the plates beside it and TM1.b to their top plates; the largest is 4.120 x 3.000 um
tremmet: tests/cases/specs/comp_radial.spec:8: compensation: the placement of 7 bits on 13 x 13 places is radial and has no place for a compensation capacitor, which needs the column placement; leave the key out
```

The kit's DRC deck (`signoff run signoff/dac8.toml --only drc` on a copy of the project with the
reader's limit check switched off, 2026-12-20) gave:

| unit, pitch | C_comp | cdac_half |
|---|---|---|
| 3.0 µm, 5.0 µm | 4.12 µm × 3.0 µm | no violation |
| 3.0 µm, 5.0 µm | 4.125 µm × 3.0 µm | no violation, see below |
| 3.0 µm, 5.0 µm | 3.2 µm × 3.005 µm | M5.e to the shield strip |
| 3.7 µm, 5.8 µm | 4.915 µm × 3.7 µm | no violation |
| 3.7 µm, 5.8 µm | 4.92 µm × 3.7 µm | TM1.b at 4 places |

Note that the deck checks M5.e as Metal5 against its own wide part, which reports no pair of two
wide plates, so the 235 nm that a 4.125 µm MIM leaves beside the next plate passes it. A KLayout
space check of Metal5 at 240 nm with the rule's 1 µm parallel run finds that gap, and the reader
holds the rule as the kit states it.

The extracted half (`signoff run signoff/dac8.toml --only drc,lvs,pex,lef -v`, 2026-12-20, which
passed DRC, LVS with 501 devices and 13 ports, extraction and LEF with 13 pins) holds 0.384 fF
from TOP to COMP beyond the MIM, which adds to C_comp in dac8. COMP holds 5.38 fF to other nets,
mostly from the lanes under its plate: 2.54 fF to VSS, 2.07 fF to BOFF, 0.12 fF to each of B0 to
B2 and 0.40 fF to B3. In dac8 these load OUT. The weights bench prints the two as `ctop_comp_ff`
and `ccomp_other_ff`.

The benches of a half alone (benches/cdac_reset.sp and benches/weights.py) drive each COMP from
its own top plate through a follower of gain 1, as OUT does in dac8, so C_comp carries no charge
and the weights keep their meaning. A wire from COMP to TOP would put COMP's coupling to the
lanes under its plate on the top plate, which dac8 never sees. With a wire,
`signoff sim signoff/dac8.toml weights` gave on 2026-12-20 bits 0 to 3 heavier by 0.008, 0.008,
0.008 and 0.026 LSB at tt than with the follower, and a DNL of a half of −0.077, −0.070 and
−0.085 LSB at tt, slow and fast, against −0.023, −0.021 and −0.026 LSB with the
follower.

## Linearity of the halves

The weights bench (benches/weights.py, the `weights` bench of `signoff/dac8.toml`) places two
extracted halves, A and B, so that a mismatch run draws each half's mismatch on its own. Each
half is reset for 0.2 µs before every state and then settles for 0.2 µs at code 0, at each
one-hot code and at code 255. The transient runs with KLU at the default tolerances and Gear
integration, because trapezoidal integration stopped on a too-small timestep at an RST edge in
a mismatch sample. Doubling every state moved no weight by more than 0.0001 LSB. In a
clean-clone CI run on 2 cores the bench took 53.7, 52.1 and 55.5 s at tt, slow and fast, two
corners at a time, and `make signoff` prints these times after the run.

The bench writes each half's weights in LSB to weights.txt in its run folder: w_k is the step of
code 2^k over the half's LSB, (V(255) − V(0))/255, the offset is V(0)/LSB, and the parasitic
is the rest of VDD/LSB. It also prints each bit's extracted coupling to TOP beyond its units,
per unit, and checks the LSB against VDD·C_u/C_total, where C_u is the kit's unit at the corner
with its own extracted coupling to TOP. The row `lsb_formula` holds that within 1 %.

benches/model_loop.py then feeds the weights to the compiled model. Each half steps through
every code, with a reset before each, and the halves take turns on a coherent sine of 101
cycles in 1024 samples, on which an ideal 8-bit quantiser gives 49.96 dB. The loop prints the
end-point DNL and INL of each half and of the interleaved output with their worst codes, the
SNDR and the image at fs/2 − fin. The project's rows hold each half's DNL within ±0.15 LSB
(`half_dnl_corners`) and INL within ±0.3 LSB (`half_inl_corners`) at every corner, tighter
than the specification, so that mismatch and the buffer keep their room. The specification's
rows for DNL, INL and SNDR wait for the top level, whose bench passes the levels through the
buffer's transfer.

`signoff sim signoff/dac8.toml weights --corner X` gave on 2026-12-20, before C_comp was added
(none) and after (3.2 µm × 3.0 µm, COMP driven from TOP by a follower):

| corner | C_comp | LSB | w7 | DNL of a half | INL of a half | offset | parasitic | LSB against the formula |
|---|---|---|---|---|---|---|---|---|
| tt | none | 9.126 mV | 127.996 | −0.024 (code 32) to +0.004 LSB | ±0.015 LSB | 53.36 LSB | 53.27 LSB | −0.006 % |
| tt | 3.2 × 3.0 | 9.151 mV | 127.996 | −0.023 (code 224) to +0.004 LSB | ±0.015 LSB | 53.36 LSB | 52.27 LSB | −0.006 % |
| slow | none | 8.307 mV | 127.997 | −0.021 to +0.003 LSB | ±0.014 LSB | 53.33 LSB | 52.81 LSB | −0.005 % |
| slow | 3.2 × 3.0 | 8.330 mV | 127.996 | −0.021 to +0.003 LSB | ±0.014 LSB | 53.33 LSB | 51.81 LSB | −0.005 % |
| fast | none | 9.939 mV | 127.996 | −0.026 to +0.004 LSB | ±0.017 LSB | 53.39 LSB | 53.81 LSB | −0.006 % |
| fast | 3.2 × 3.0 | 9.967 mV | 127.996 | −0.026 to +0.004 LSB | ±0.017 LSB | 53.39 LSB | 52.81 LSB | −0.006 % |

The parasitic falls by one LSB because the half alone has one ground unit less and does not see
C_comp, which dac8 counts in its place. Each bit's coupling to TOP per unit is unchanged (the
table below).

As a second calculation, the bits' extracted capacitances at tt (2^k·13.98 fF plus each bit's
coupling to TOP) give a DNL of −0.0061 LSB at code 128, against −0.0064 LSB from the measured
weights. The same sum on the first drawn array gives −0.487 LSB, the value that its bench
measured. The superposition error (the sum of the one-hot steps against code 255) is −0.0012 to
−0.0014 LSB, and the SNDR of the ideal-timing loop is 49.97 dB at every corner. The two halves are
copies of one extracted netlist, so they differ only under mismatch.

The extracted coupling from TOP to each bit beyond its units, per unit, before and after the
array was redrawn (tt):

| layout | B0 | B1 | B2 | B3 | B4 | B5 | B6 | B7 |
|---|---|---|---|---|---|---|---|---|
| lanes in every column of a bit's units, straps of TOP over every gap | 0.920 | 0.826 | 0.658 | 0.716 | 0.646 | 0.614 | 0.604 | 0.571 fF |
| bits in whole columns, spines in the ring, shields between rows | 0.470 | 0.451 | 0.430 | 0.421 | 0.421 | 0.415 | 0.418 | 0.418 fF |

The first layout gave w7 = 127.756 and a DNL of −0.487 LSB at code 128 at tt and −0.537 LSB at
fast. One run of the bench over 40 mismatch samples at tt
(`signoff sim signoff/dac8.toml weights --samples 40`, 6 minutes on 8 cores) gave these worst
figures over both halves of every sample:

| figure | worst of 40 samples |
|---|---|
| DNL of a half | −0.157 LSB (sample 26) and +0.123 LSB (sample 34) |
| INL of a half | ±0.092 LSB (sample 26) |
| DNL of the interleaved output | −0.139 and +0.144 LSB |
| INL of the interleaved output | −0.107 and +0.093 LSB |
| SNDR | 49.88 dB |
| image at fs/2 − fin | −70.9 dBc |
| gain difference between the halves | −0.030 % and +0.025 % |

These come from the halves alone, with ideal timing and no buffer. The half rows judge the
corners only, and the specification's 40-sample rows wait for the top level.

## Behavioural model

`make` writes build/cells/dac8/dac8.va, a Verilog-A model of the two halves, and compiles it
with OpenVAF into build/va/dac8.osdi. Each half takes its weights in LSB as instance parameters
(wa0 to wa7, offa and para for half A, the same with b for half B), and its top plate sits at
VSS + (VDD − VSS)·(Σ d_k·w_k + off)/(Σ w_k + off + par) once its reset is released. OUT follows
the selected half and holds its value on a capacitor while neither SELA nor SELB is high,
because OpenVAF keeps no variable from one time point to the next. Note that OpenVAF numbers the
nodes of DA and DB from bit 0, so an instance lists VDD VSS DA[0] .. DA[7] DB[0] .. DB[7] RSTA
RSTB SELA SELB OUT. Each weight carries `(* type="instance" *)`, without which ngspice refuses
it on the instance line. The buffer's transfer joins the model with the top level.
