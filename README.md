# Tremmet

Tremmet compiles small, very low-power trim and bias DACs for IHP SG13G2 on the 3.3 V rail.
You describe a block in a short plain-text spec, and Tremmet writes its views: a SPICE
subcircuit from its own netlister, GDS through gds21, LEF through lef21 and a Verilog-A model
for OpenVAF. xschem symbols and a datasheet will follow. The first block is `dac8`, an 8-bit DAC of two
time-interleaved capacitor halves, a retiming switch and a unity-gain buffer, for 100 kS/s into
10 pF on a budget of a few µA.

Today the compiler draws the capacitor half of `dac8` and its cells, and the matched pair and
current mirror that the buffer will be built from. Each is clean in DRC, LVS, extraction and LEF
in sign-off:

| cell | contents | size |
|---|---|---|
| cap_unit | one cap_cmim, MIM 3.0 µm × 3.0 µm, bottom plate on Metal5, top plate on TopMetal1 through Vmim | 4.20 µm × 4.20 µm |
| hv_inv | driver of sg13_hv_nmos (W = 0.6 µm) and sg13_hv_pmos (W = 1.2 µm), L = 0.45 µm, with body ties and a closed p+ guard ring | 3.51 µm × 5.70 µm |
| hv_inv_x2, hv_inv_x4 | the same driver at two and four times the width | 3.51 µm × 7.50 µm, 3.51 µm × 11.10 µm |
| hv_inv_long | delay inverter, L = 5 µm | 8.06 µm × 5.70 µm |
| hv_nand2 | two-input NAND of the same devices, series NMOS and parallel PMOS | 4.34 µm × 5.70 µm |
| hv_switch | top-plate reset switch, sg13_hv_nmos W = 0.6 µm, L = 0.45 µm, in its own ring | 2.87 µm × 2.48 µm |
| pair_n, pair_p | matched pair, common-centroid, see [Matched primitives](#matched-primitives) | 16.00 µm × 5.96 µm, 17.62 µm × 5.96 µm |
| mirror_n, mirror_p | current mirror 1:4, common-centroid | 31.14 µm × 5.36 µm, 32.79 µm × 5.36 µm |
| cdac_half | 21 × 21 places of cap_unit (19 × 19 active, a ring of dummies), driver bank and reset switch | 123.42 µm × 129.09 µm |
| dac8.va | behavioural model of the two interleaved halves (not a cell) | |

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
| ground | 47 | VSS |
| free | 5 | none; one holds the top plate's via stack, the others a VSS shield |
| dummy | 80 | VSS, top plate VSS |

The ground group is N_off − 1 − round(C_par/C_u) units, and the free places number
round(C_par/C_u), so the top plate carries the capacitance of the full active square. C_par is
the top plate's capacitance beyond the units and their own fringe: a fixed 16.4 fF (the reset
switch, the via stack and its feed) and 0.160 fF per active place at a 5 µm y pitch (the top
plate's plates and straps over the shields), which grows with the y pitch. These were fitted to
the extraction of this array at sides 9, 13 and 19, and with the 3.0 µm unit they give five
units at 8 bits. The fit predicts 3.97, 9.02 and 14.91 units where the extraction gave 3.89
for a 3.6 µm unit at a 5.6 µm pitch, 8.65 at 9 bits and 15.1 at 10 bits (each on its smallest
unit and pitch). The
weights bench shows the range centred: at tt the offset is 53.36 LSB and the rest of the top
plate 53.27 LSB, so mid-scale sits 0.05 LSB below VDD/2.

The bench benches/cdac_reset.sp checks the order on the extracted half at each corner, with
KLU as the solver. One
half takes code 255 with every D[k] rising on the same edge as RST, and another takes it 2 µs
later. The difference of their settled top plates is the code-dependent reset charge, a goal of
±0.1 LSB (the stretch row `reset_charge`). `signoff run signoff/dac8.toml` gave, with KLU:

| corner | reset charge difference | LSB | out(0) | out(255) |
|---|---|---|---|---|
| tt | −0.0001 LSB | 9.13 mV | 0.487 V | 2.814 V |
| slow | +0.000004 LSB | 8.31 mV | 0.443 V | 2.561 V |
| fast | −0.0034 LSB | 9.94 mV | 0.531 V | 3.065 V |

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

The tiler places bit 0, the termination unit and bits 1 to 3 in the centre column, and packs
bits 7 to 4, largest first, into whole pairs of columns (x, −x) from the outside in, so bit 7
fills eight columns, bit 6 four, and bits 5 and 4 two each. Each pair of places is point
symmetric about the centre, so every group's centroid lies at the centre. The offset and ground
groups and the free places fill the outer ring of active places and whatever the bits leave.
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

`signoff sim signoff/dac8.toml weights` gave at the three corners:

| corner | LSB | w7 | DNL of a half | INL of a half | offset | parasitic | LSB against the formula |
|---|---|---|---|---|---|---|---|
| tt | 9.126 mV | 127.996 | −0.024 (code 96) to +0.004 LSB | ±0.015 LSB | 53.36 LSB | 53.27 LSB | −0.006 % |
| slow | 8.307 mV | 127.997 | −0.021 to +0.003 LSB | ±0.014 LSB | 53.33 LSB | 52.82 LSB | −0.005 % |
| fast | 9.939 mV | 127.996 | −0.026 to +0.004 LSB | ±0.017 LSB | 53.39 LSB | 53.81 LSB | −0.006 % |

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

## gm/ID tables

The buffer `buf_ab` is sized in weak and moderate inversion from gm/ID tables of the kit's
sg13_hv_nmos and sg13_hv_pmos. `gmid/sweep.py` sweeps one device of W = 10 µm and ng = 1 at
each length (0.45, 0.6, 1, 2, 3 and 5 µm) and corner, with VGS from 0 to VDD in 10 mV steps,
|VDS| = VDD/2 and VSB = 0, and normalises to the width. The PMOS is swept below a grounded
source, and its tables hold magnitudes.

| corner | kit section (cornerMOShv.lib) | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 3.3 V | 27 °C |
| slow | mos_ss | 3.0 V | −40 °C |
| fast | mos_ff | 3.6 V | 125 °C |

Each device, corner and length has its own table, gmid/tables/DEVICE_CORNER_lL.txt (for
example sg13_hv_nmos_tt_l1.txt), of about 23 KB. One file per device and corner would hold
about 140 KB at these steps, so the tables are split by length to stay under the view-size
margin, and `make size-check` reads them too. The columns come from PSP's operating-point
values of the inner device:

| column | unit | value |
|---|---|---|
| vgs | V | gate-source voltage |
| id_w | A/µm | channel current (PSP ids, without junction leakage) over W |
| gm_id | 1/V | gm/ID |
| gm_gds | V/V | intrinsic gain |
| ft | Hz | gm/(2π Cgg) |
| cgg_w | fF/µm | Cgg over W, with the overlaps |
| cgs_w, cgd_w | fF/µm | Cgs and Cgd over W, each with its own overlap |

Note that PSP's cgg, cgs and cgd are intrinsic. The tables add the overlaps cgsol and cgdol,
as PSP's own fug does, and also the gate-bulk overlap lp_cgbov (0.27 fF on the NMOS at
L = 1 µm, growing with L, and none on the PMOS), so Cgg equals the gate admittance of a
small-signal run.

You read the tables through `gmid/tables.py`, with gmid on the Python path:

```
import tables
tables.lookup("sg13_hv_nmos", "tt", 1, "id_w", gm_id=20)    # A/um at gm/ID = 20 /V
tables.lookup("sg13_hv_pmos", "slow", 2, "vgs", id_w=50e-9)  # |VGS| at 50 nA/um
```

One of vgs, id_w and gm_id is given. gm/ID is searched from its weak-inversion maximum upwards
in VGS, because it rises slightly towards that maximum at low VGS. A length between two table
lengths is interpolated on a log scale of L. The reader refuses a missing table, a missing
column, a garbled number, a length outside 0.45 to 5 µm and a gm/ID above the table's maximum
or below its minimum, with the file, the line and the key. The same look-up runs from the
shell, for example `build/venv/bin/python gmid/tables.py sg13_hv_nmos tt 1 id_w --gm-id 20`.

`make gmid` runs the 36 sweeps, one ngspice thread each, in their own folders under
build/gmid, rewrites the tables and then runs the theory check. It takes about a second on 8
cores. Neither `make` nor `make test` runs it, so commit the tables after you run it.

### Theory check

`gmid/check_theory.py` compares each table's gm/ID maximum with 1/(n kT/q), where n follows
from the subthreshold slope of the same sweep (S = n (kT/q) ln 10). The slope is fitted to
log10(ID) over two decades of current that end two decades below the current at which gm/ID
has fallen to half its maximum. Every table must agree within 5 %. The pytest of gmid runs
the check on the committed tables. `make gmid` on 2026-12-20 gave, over the six lengths:

| device | corner | gm/ID maximum (1/V) | S (mV/dec) | n | error |
|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 28.13 to 29.14 | 79.3 to 82.2 | 1.331 to 1.379 | +0.27 to +0.36 % |
| sg13_hv_nmos | slow | 36.39 to 38.15 | 60.4 to 63.4 | 1.307 to 1.370 | +0.14 to +0.16 % |
| sg13_hv_nmos | fast | 20.14 to 20.89 | 111.7 to 117.0 | 1.414 to 1.480 | +0.98 to +2.30 % |
| sg13_hv_pmos | tt | 25.08 to 25.82 | 89.4 to 92.1 | 1.502 to 1.547 | +0.28 to +0.36 % |
| sg13_hv_pmos | slow | 32.83 to 33.79 | 68.3 to 70.3 | 1.476 to 1.519 | +0.18 to +0.21 % |
| sg13_hv_pmos | fast | 18.11 to 18.67 | 124.5 to 128.7 | 1.576 to 1.629 | +0.95 to +1.24 % |

Note that at the fast corner (125 °C) neither device reaches gm/ID = 25 /V, and the PMOS does
not reach 20 /V, so the reader refuses those look-ups there.

`gmid/test_ft.py` (pytest marker `ngspice`) checks the tables' fT at tt and L = 1 µm against a
small-signal run of each device at the row nearest gm/ID = 15 /V, within 10 %. It measures the
frequency at which |id/ig| = 1, and gm and Cgg from the drain and gate admittances at 1 MHz:

| device | vgs | table fT | \|id/ig\| = 1 | gm/(2π Cgg) from the admittances |
|---|---|---|---|---|
| sg13_hv_nmos | 0.68 V | 380.7 MHz | 403.7 MHz (+6.06 %) | 380.7 MHz (−0.001 %) |
| sg13_hv_pmos | 0.69 V | 109.6 MHz | 113.6 MHz (+3.59 %) | 109.6 MHz (+0.003 %) |

The unity current gain lies above gm/(2π Cgg) because the drain's capacitive current adds to
gm at that frequency.

## Matched primitives

The pair and the mirror are each one row of thick-oxide fingers on a single Activ, with a dummy
finger at each end, inside a closed p+ guard ring. The fingers come in units of two about a
shared drain, so neighbouring units share their source diffusion and every unit carries current
in both directions. The two gates of a unit are joined in poly above its drain and rise on
Metal1 to their own Metal2 bus above the row. Every diffusion drops on Metal1 to its net's
Metal2 bus below the row. The source bus runs between the bus of the first drain and those of
the others, which keeps the coupling between DA and DB of pair_n to 0.05 fF in extraction. A
dummy's gate and both of its diffusions are on the source, so it is off. The mirror's IN bus below is joined to its gate bus above by a
Metal2 link past the right end of the row.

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
and the two dummies as one more with every terminal on S, which sign-off drops as shorted. The
tests in crates/tremmet/tests/primitives.rs trace every primitive and check that each
transistor lies in a closed ring, that the centroids of A and B, and of the reference and the
output, agree within one grid step (5 nm), that the mirror's ratio counted from the layout is
the schematic's, and that the fingers of each device in the layout equal its ng in the SPICE.

## Buffer

`buf_ab` is a single-stage rail-to-rail follower for 10 pF, with class-AB slewing and its own
bias reference. The 10 pF load is its compensation. Its sizes come from specs/buf_ab.sizing
(see Buffer sizing), and the compiler draws and netlists it from that file.

### Circuit

Two input pairs cover the range. The P pair (M1P, M2P, wells on their common source cp) takes
the tail at the low end, and the N pair (M1N, M2N) at the top. The tail MTP feeds cp, and the
switch MSW, gated at vref, hands it to the N pair through the mirror MSWD and MTN once the
input rises above about vref. So one pair at a time carries the whole tail, and the
transconductance stays nearly flat over the range.

Each pair's drains go to diodes. The up diode DPA collects the N pair's M1N current and, through
the cross mirror DNB to MNBC, the P pair's M2P current. The down diode DNA collects M1P and,
through DPB to MPBC, M2N. DPA drives the output PMOS MUP and DNA the output NMOS MDN, each 6
times the diode. The NMOS side has wide-swing cascodes at vcn (DNAC, DNBC, MNBCC, MDNC) and a
second output cascode MDNC2 at vref. At the top of the range the HV NMOS's impact ionisation
sets the output conductance once a drain sees more than about 2 V, and MDNC2 splits that
voltage.

The slewing current comes from the tail. A full-wave rectifier compares copies of the up and
down currents (MRX1, MRX2, MRY1, MRY2 with DRX, DRY and, through MRXY, DRZ), and MBST1 and
MBST2 add 16/8 · 1/2 = 1.0 times the difference to the tail. In a large step the tail grows
until MLIM, a PMOS on the reference's gate, holds it, and the pair steers all of it to one
side. Near balance the rectifier sits in its dead zone and adds nothing, so the quiescent
current and the small-signal loop are those of the plain amplifier.

The reference on VDDR is a β-multiplier of MR1 and MR2 (1 : 8 fingers) with RREF, 40 rppd
segments of 0.5 µm by 49 µm in series. MR3 and MR4 mirror it, and its PMOS gate pref biases
MTP and MLIM. MS1, MS3 and MS2 start it: MS1, a PMOS with its gate on its source, leaks s1
high only while the reference is off, and MS2 then pulls pref down. MC1 and MC2 make vcn, and
two PMOS diodes MV1 and MV2 below VDDR with the sink MV3 make vref.

### Figures

`signoff run signoff/dac8.toml -v` on the extracted buf_ab (2026-12-20), every row met but C_in:

| figure | slow | tt | fast | row |
|---|---|---|---|---|
| loop gain at 1 Hz, least of 7 inputs over the range | 66.2 dB | 66.5 dB | 65.1 dB | ≥ 60 dB |
| unity-gain frequency, least of the 7 | 0.565 MHz | 0.598 MHz | 0.665 MHz | ≥ 0.5 MHz at slow |
| phase margin, least of the 7 | 76.3° | 73.6° | 70.5° | ≥ 60° |
| slew rate, rising and falling | 2.26, 1.72 V/µs | 2.39, 2.62 V/µs | 2.90, 2.89 V/µs | ≥ 1.5 V/µs |
| C_in at INP, mid-range | 17.9 fF | 17.1 fF | 10.2 fF | ≤ 4.0 fF at fast, unmet |
| quiescent current, VDD, largest over the range | 2.63 µA | 3.63 µA | 5.36 µA | ≤ 3.7 µA at tt |
| reference current, VDDR | 0.206 µA | 0.283 µA | 0.413 µA | ≤ 0.4 µA at tt |
| transfer INL, end-point, nominal | −0.012 / +0.004 LSB | −0.015 / +0.007 LSB | −0.022 / +0.023 LSB | |
| transfer INL, 40 mismatch samples at tt | | −0.545 / +0.599 LSB (both in sample 32) | | ±0.7 LSB |

The rows judge the currents and the transfer at tt only, so the slow and fast columns of those
three lines come from `signoff sim signoff/dac8.toml buffer_dc --corner slow --samples 0` and
`--corner fast` on the same build. Against the plan's budget (buffer 2.7, 3.7 and 5.3 µA,
reference 0.3, 0.4 and 0.58 µA at slow, tt and fast) the buffer is 1.2 % over at fast, and
everything else is inside.

Hand checks of the figures that sign-off takes as printed are in Buffer benches. At slow the
load current halfway up the rising step is 24.7 µA, which is 2.47 V/µs on 10 pF, against the
2.26 V/µs averaged from 20 % to 80 %.

### Attempts

Each row below was an attempt at the rows of the buffer, in the order they were made, with its
figures from sign-off or `signoff sim` on the extracted cell.

| attempt | change | result |
|---|---|---|
| 1 | first drawn buffer: inputs of 4 µm², boost 9/5 · 1/2, one NMOS output cascode, INP wired across the cell (16.3 fF) | slew at slow 1.49 and 1.27 V/µs, loop gain 57.8 dB at fast at the top of the range, C_in 14.7 fF at fast, INL −0.91 / +0.81 LSB over 40 samples |
| 2 | second NMOS output cascode MDNC2, MDNC of 24 fingers, inputs of 6 µm², cross mirrors of 2 × 4 µm in two fingers, the input wired next to its pin (4.04 fF), boost 16/8 · 1/2 | every buffer row met but C_in, 10.2 fF at fast |
| 3 | inputs of 3 µm² on the layout of attempt 2 | C_in 6.24 fF at fast, INL −0.77 / +0.92 LSB over 40 samples, so the INL row fails |

The pairs' hand-over step came mostly from the cross mirrors DNB to MNBC and DPB to MPBC, not
from the input pairs: in weak inversion a mirror of two 2 µm² devices has a current mismatch
of several percent, which moves the offset of one region and not the other. At 16 µm² per
device the worst schematic INL over 40 samples went from 0.70 to 0.61 LSB.

C_in stays out of reach. The INP wiring alone is 4.04 fF, and inputs sized for the INL row add
about 6 fF of gate, most of it the N pair's gate-to-substrate capacitance, which the follower
does not bootstrap. It stands in signoff/pending with its best figure. The plan's other lever,
a unit of 3.6 µm, raises the bound to about 5.8 fF, which is still below attempt 3.

### Fault 3

The quarter-width fault sets both input pairs to a quarter of their width (tests/faults/
quarter_pair.patch). It gives 2.30 and 1.73 V/µs at slow against 2.26 and 1.72 V/µs for the
design, so neither slew row fails, and both fault entries stand in signoff/pending as misses.
The slewing tail is I_B/(1 − A) until MLIM holds it, which does not depend on the input
devices' width. A quarter-width input device still carries that current at the overdrive a
large step gives it. The plan expected adaptive biasing to make the slewing current scale with
the width (design review R8), and for this loop that does not hold.

## Buffer sizing

The buffer `buf_ab` is a class-AB rail-to-rail follower for 10 pF with a β-multiplier reference
on VDDR. Its topology is fixed, and the compiler draws and netlists it from the size file
specs/buf_ab.sizing. `gmid/size_buf.py` writes that file from the needs in specs/buf_ab.needs
and the gm/ID tables:

```
make sizing    # gmid/size_buf.py specs/buf_ab.needs --tables gmid/tables --out specs/buf_ab.sizing
make           # views of the new sizes
```

The script chooses three counts and keeps every other device as drawn: B, the output mirror
ratio (MUP and MDN have 2B fingers of the W = 1 µm, L = 2 µm unit against 2 in each diode, and
the two NMOS cascodes MDNC and MDNC2 have 4B), mtail, the fingers of the tail MTP (W = 1 µm,
L = 4 µm, so I_B = mtail/2 · I_ref), and the segments of RREF. The input pairs are fixed. M1N
and M2N are 6 µm wide at L = 1 µm, and M1P and M2P have two fingers of 6 µm at L = 0.5 µm,
which the P tables give by interpolation between 0.45 and 0.6 µm. The script tries B from 4
to 10 and, for each B, mtail from 6 to 30, and takes the first choice that meets every need. It
then prints each estimate against its need and writes the size file, whose first line names the
command.

| need | unit | value | estimate |
|---|---|---|---|
| load | pF | 10 | capacitance on OUT |
| iref | µA | 0.09 | I_ref at tt, which sets the segments of RREF |
| ugb | MHz | 0.5 | B · gm1 / (2π C_L) at slow, with 20 % margin, gm1 from gm/ID of the weaker pair at I_B/2 over its total width |
| slew | V/µs | 1.5 | B · I_B / (1 − A) / C_L at slow, A = 0.7 |
| quiescent | µA | 3.7 | VDD current at tt, I_B · (3 + B/2) |
| reference | µA | 0.4 | VDDR current at tt, 3.5 I_ref |
| gain | dB | 60 | (gm/ID)_in / (1/V_A,n + 1/V_A,p) at fast |
| cin | fF | 4.47 | Cgg of M1N (6 µm) and M1P (12 µm) at fast |

I_ref is the weak-inversion current n·V_T·ln 8 / R of MR1 and MR2, with n from the
subthreshold slope of the NMOS tables at L = 3 and 5 µm, interpolated to 4 µm, and R from the
rppd sheet resistance (260, 286 and 234 Ω/sq at tt, slow and fast) plus 35 Ω·µm/w for each
contact head. The quiescent current counts, in the N region, the tail twice, the cross branch
I_B/2, the output B·I_B/2 and the rectifier's two copies of I_B/4. The VDDR current counts MR3
and MR4 at I_ref and MC1, MV5 and MV1 at I_ref/2 each. Both currents are scaled to the hand
design measured at tt (3.58 µA on VDD and 0.284 µA on VDDR for mtail = 14, B = 6 and 40
segments), because MR1 sits in moderate inversion (gm/ID about 16 /V) and the weak-inversion
I_ref runs about 11 % low. V_A is ID/gds at the output fingers' current (I_B/4 per µm,
L = 2 µm), and the NMOS side is multiplied by gm/gds of each of its two cascodes, whose fingers
carry I_B/8. Note that the tables hold no impact ionisation, which sets the output conductance
of the HV NMOS at the top of the range, so the gain estimate runs high. For the committed sizes it
gives 73.9 dB against a loop gain of 64.5 dB at fast at the top of the range. The slew estimate
takes an effective boost gain of 0.7 against the drawn 16/8 · 1/2 = 1.0 (MBST1 and MBST2 have
16 fingers, DRY and DRZ 8), because a held slew at slow measured 0.84 to 0.85 when the drawn
gain was 0.9. The current at fast is printed but not judged.

When no choice meets the needs, the script writes nothing and exits with 1. It names each need
that no choice meets, then each need that is out of reach of the choices that meet the others,
with its best estimate and the choice that gives it, and the needs that then trade against it.
A bad needs file or table stops it with the file, the line and the key.

The run of 2026-12-20 at commit eb6ec38, `gmid/size_buf.py specs/buf_ab.needs --tables
gmid/tables --out specs/buf_ab.sizing` (the command of `make sizing`) on the committed tables,
refuses the project's needs, so specs/buf_ab.sizing still holds the sizes chosen from ngspice runs. It printed:

| need | reason | best estimate | at |
|---|---|---|---|
| cin | out of reach of every choice | 26.76 fF against at most 4.47 fF | B = 4, mtail = 6 |
| slew | out of reach of the choices that meet the others | 0.842 V/µs against at least 1.5 V/µs | B = 9, mtail = 9 |
| quiescent | out of reach of the choices that meet the others | 6.39 µA against at most 3.7 µA | B = 10, mtail = 15 |

The Cgg of the 6 µm N device and the 12 µm P device, overlaps included, is about six times the
cin need at any choice. Slew and quiescent current trade directly. Within 3.7 µA the slew
stops at 0.842 V/µs, and 1.5 V/µs takes 6.39 µA. The UGB need is met within 3.7 µA, because
the 12 µm P pair at L = 0.5 µm gives 0.633 MHz at B = 9, mtail = 9, above the 0.6 MHz that the
need asks for with its margin.

With 0.09 µA the reference takes 32 segments (0.820 MΩ at tt), and I_ref is 0.693 times its
tt value at slow and 1.553 times at fast. The same estimates for the committed sizes (mtail = 14, B = 6,
40 segments) give 0.516 MHz, 0.699 V/µs, 3.58 µA, 0.284 µA, 73.9 dB and 28.2 fF.

## Buffer benches

The unity-gain buffer buf_ab drives the block's output into 10 pF. Three benches of
`signoff/dac8.toml` measure it alone, each with the 10 pF load at OUT and both supplies at the
corner's VDD. Its ports are fixed:

| port | use |
|---|---|
| INP | non-inverting input (`bufin` in the block) |
| INM | inverting input, tied to OUT in the block |
| OUT | output, 10 pF load |
| VDD | supply of the amplifier |
| VDDR | supply of the bias reference only, tied to VDD in the block, so that a bench can measure its current apart |
| VSS | ground |

The input range is VDD/2 ± (0.353·VDD + 2 LSB) with an LSB of 9.04 mV, which is 0.467 V to
2.833 V at 3.3 V.

| bench | kind | circuit and analysis | figures |
|---|---|---|---|
| buffer_dc | command, benches/buffer_dc.py | follower, INP swept over the range in 512 steps, KLU with reltol=1e-6 and vntol=1e-9 | follower_gain_db, inl_lsb (least and greatest), range_err_mv (low end and top), iq_ua, iref_ua |
| buffer_ac | command, benches/buffer_ac.py | follower swept from the low end of the range, then the loop broken at INM (1 GH from OUT, 1 F from the AC source) at seven inputs spread evenly over the range with both ends, and the follower driven at INP at mid-range, 1 Hz to 1 GHz | gain_db, ugb_mhz and pm_deg (least of the seven), cin_ff (at 1 kHz), loop_gain_db (at 1 Hz, each input) |
| buffer_slew | deck, benches/buffer_slew.sp | follower, INP from 0.5 V to 2.5 V and back with 10 ns edges, 15 µs at each level, KLU | slew_up_vus, slew_down_vus (20 % to 80 % of the 2 V step), islew_ua and iload_ua (VDD and load current halfway up) |

gain_db is the open-loop gain, read as the loop gain at 1 Hz with the loop broken at INM, and
it is the least of the seven inputs. ugb_mhz and pm_deg are the least over the same inputs.
cin_ff comes from the imaginary part of the AC current into INP of the follower. inl_lsb is the
end-point INL of the transfer in LSB of 9.04 mV, and iq_ua and iref_ua are the largest VDD and
VDDR currents over the sweep.

follower_gain_db is printed for comparison and judged by no row. It is the least A = s/(1 − s)
over the range, from the follower's slope s in central differences. The slope also carries any
change of the offset with the input, so with a common-mode gain A_cm it gives
(A + A_cm)/(1 − A_cm). It equals the loop gain only where the offset stays flat. Over the
handover between the input pairs the offset steps by a fraction of a mV over some tens of mV, and
the slope reads far lower than the loop gain. The INL row already judges that error.

| row | figure | limit | corners |
|---|---|---|---|
| buffer_gain | buffer_ac.gain_db | ≥ 60 dB | every corner |
| buffer_ugb | buffer_ac.ugb_mhz | ≥ 0.5 MHz | slow |
| buffer_pm | buffer_ac.pm_deg | ≥ 60° | every corner |
| buffer_slew_up, buffer_slew_down | buffer_slew.slew_up_vus, slew_down_vus | ≥ 1.5 V/µs | every corner |
| buffer_iq | buffer_dc.iq_ua | ≤ 3.7 µA | tt |
| buffer_iref | buffer_dc.iref_ua | ≤ 0.4 µA | tt |
| buffer_cin | buffer_ac.cin_ff | ≤ 4.0 fF | fast |
| buffer_inl | buffer_dc.inl_lsb | ±0.7 LSB | 40 mismatch samples at tt |

The need states the slew rates at the slow corner only, but the rows hold them at every corner.
Run a bench on the extracted netlist, or add `--schematic` for the schematic:

```
signoff sim signoff/dac8.toml buffer_ac --corner slow
```

Each run leaves its decks, logs and tables in
build/signoff/dac8.sim.BENCH/spec/BENCH/CORNER/, and command.log holds what the script printed.

### Operating points

ngspice finds no operating point for the buffer at mid-range when it starts from scratch. At
slow, gmin and source stepping fail there, and the transient op that ngspice tries next ran for
more than ten minutes on the broken loop.
buffer_ac therefore finds every operating point in two passes. The first run sweeps the follower
from the low end of the range, where the operating point converges from scratch, to the top in
192 steps, and writes every vector to an ASCII raw file. Each AC run then gives the node voltages
at its own input as `.nodeset` and converges in a few Newton iterations. The node names come from
the raw file, so the extracted netlist's nets are covered as they are. Inner nodes of the compact
models (names with `#`) are left out.

The transient op is off in every run of buffer_ac (`optran` with a step of 0), so a run that does
not converge ends after the Newton iterations (itl1 = 100, itl2 = 50), dynamic gmin stepping and
source stepping, and the bench fails. Each AC run also writes its operating point, and OUT must
lie within 50 mV of INP. The AC runs keep the default sparse solver, because KLU cannot add the
diagonal element that `.nodeset` needs on some nodes of the schematic and aborts the op.

buffer_dc sweeps from the low end and needs no node set. At reltol=1e-6 its first point converges
only by the transient op at slow, even when it starts from a node set, so buffer_dc and the slew
deck keep it, and buffer_dc counts such points on stderr.

A script exits non-zero and prints no figure when ngspice fails, when a table or the raw file is
missing, short or garbled, when an input of the loop runs is not a point of the sweep, when an
operating point is not the follower's, when the sweep misses the range or holds fewer than 256
points, when the follower's slope is zero or negative, and when a loop gain does not fall through
unity exactly once. A slope of 1 or more leaves the follower's gain there unresolved, and such
points are counted and left out.

### Hand checks on buf_ab

The figures are in Buffer, section Figures. Each kind of figure that sign-off takes as printed
was compared once with a hand calculation:

| figure | bench | hand |
|---|---|---|
| unity-gain frequency at slow, low end (0.423 V), schematic | 0.591 MHz (`signoff sim signoff/dac8.toml buffer_ac --corner slow --schematic`) | Gm = ½ (gm(M2P)·(gm(MUP)/gm(DPA))·(gm(MNBC)/gm(DNB)) + gm(M1P)·gm(MDN)/gm(DNA)) = 37.9 µS from the .op, so Gm/(2π·10 pF) = 0.602 MHz |
| rising slew at slow, extracted | 2.26 V/µs from 20 % to 80 % | 24.7 µA into the load halfway up, so 2.47 V/µs |
| loop gain against the follower's slope | see above | (A + A_cm)/(1 − A_cm) |
| C_in | see Input capacitance | sum of the extracted and device capacitances |

On 8 cores loaded by other runs, buffer_ac took 52 to 57 s per corner, buffer_slew 61 s, and
buffer_dc 21 to 35 s per run, so its 40 mismatch samples at tt take about 17 minutes of one
core (`signoff run signoff/dac8.toml -v`, 2026-12-20).

### Input capacitance

cin_ff was checked once against the capacitance on INP at fast and mid-range (1.8 V), on the
first drawn buffer (attempt 1 in Buffer, section Attempts, with 4 µm² inputs). Its extracted netlist of `signoff extract signoff/dac8.toml buf_ab` holds 16.29 fF from the INP net
to 22 other nets. The gm/ID tables give the input gates at their bias in the follower. The P pair
(W = 8 µm, L = 0.5 µm, VSG = 0.368 V) has C_gg = 10.06 fF, of which C_gd = 1.39 fF. The N pair
(W = 4 µm, L = 1 µm) is off at mid-range (0.42 nA), and at that current the table gives
C_gg = 7.97 fF, of which C_gs = 1.63 fF.

| part | plain sum | seen in the follower |
|---|---|---|
| wiring on INP, extracted | 16.29 fF | 9.55 fF |
| P pair gates, tables | 10.06 fF | 1.43 fF |
| N pair gates, tables | 7.97 fF | 7.57 fF |
| total | 34.31 fF | 18.55 fF |
| cin_ff, extracted | | 14.72 fF |
| cin_ff, schematic | | 7.29 fF |

The plain sum is an upper bound. In the follower a capacitance to a node that moves with INP
carries less current, by the fraction 1 − v/v(INP) taken from the AC node voltages at 1 kHz.
INM and OUT follow INP to within 0.1 %, the P pair's common source (cp, which is also its bulk)
follows at 0.995 and the N pair's tail (cn) at 0.244. The largest fixed couplings are 2.82 fF to
dnat, 2.78 fF to VSS and 1.57 fF to dpa. The tables overstate the gates by 3.8 fF, 2.84 fF of it
on the N pair, mostly because the tables hold VSB = 0 while the pair sits at VSB = 1.32 V. The
tables' devices also carry the schematic's pre-layout overlap capacitance, which the extracted
devices leave to the wiring. With the simulator's own device capacitances (C_gg of 2.90 fF for
the N pair) the gates give 5.19 fF and the total 14.74 fF, within 0.2 % of cin_ff. The layout's
wiring alone is more than twice the 4.0 fF limit.

## Buffer layout

The compiler draws buf_ab from specs/buf_ab.sizing, so a change of a count, a width or a
length needs no hand edit of the floorplan. The devices stand side by side in bands, which
`BANDS` in crates/tremmet/src/blocks/buf_ab_layout.rs lists from the top of the cell down,
each band in its own closed guard ring and each group of one body under its own thick oxide
and NWell. The bands are aligned at their right edges, where the pins lie, and the reference
resistor lies on its side in a band of its own at the bottom.

| band | devices |
|---|---|
| 0 | MLIM, MTP |
| 1 | DRZ, MBST2, MBST1, DRY, MRY2, MRX1 |
| 2 | MUP, MPBC, DPA, DPB |
| 3 | the N half of the rectifier, MSWD and MTN; MSW and the P pair on the well cp; the N pair |
| 4 | MNBC, DNB, DNBC, MNBCC, DNAC, DNA, MDN |
| 5, 6 | MDNC, MDNC2 |
| 7 | the reference's PMOS on VDDR, MC2 |
| 8 | MS2, MS3, MR1, MR2, MV3, MV4 |
| 9 | RREF |

A band much longer than the others is folded into rows, so that the cell is as wide as the
longest band drawn whole. The compiler first draws every band whole. Taken from the longest
down, a band is folded while it is more than 1.25 times as long as the next one, because each
fold adds a ring and a channel to the height. The input's band (3), the resistor and a band
of one device are never folded. The fold cuts the band between devices into the fewest rows
that fit in the longest band left whole, where a device longer than that gets a row of its
own, and of those cuts it takes the one whose longest row is shortest. The last row stays at
the bottom, and each row above runs back over the one below it with their left ends aligned,
as a strip folded over, so that the devices either side of a cut stand one above the other.
Every row is a band with its own ring and channel, named after its band with a letter.

At the present sizes only band 1 is folded, as it is 128.90 µm long against 81.02 µm for
band 7. Band 1a holds MBST2 and DRZ, and band 1b below it MBST1, DRY, MRY2 and MRX1, so MBST2
stands straight over MBST1 and DRZ over DRY, each pair on Activs of the same span and in the
same orientation. The cell is then as wide as band 7 and its pins.

Every gate bar, drain bus and source bus drops on Metal3 to a Metal2 track in the channel
below its band. Tracks whose spans do not overlap share a row, and a net on more than one
channel joins its tracks through a Metal4 spine. The spine stands where the net's tracks are
shortest in all, and of such places the one nearest the middle of its terminals. Each drop
lands as near as it can to its net's spine. The drain and source buses of a device keep an
empty bus position between them. The spines of the high-impedance nodes (dpa, dnat, dnbt,
dpb, ry, rz, rx, cp and cn) keep 1.35 µm from every other spine, and their drops keep the same
distance from other drops wherever the bar or bus is long enough for it.

The input is wired apart from all of this. M1P stands at the right end of the P pair and M1N
just right of it, at the right of band 3. Their gate bars rise on Metal2 to one line above
the band's devices, which runs straight out to the INP pin. INP has no track, spine or Metal3,
and no spine may cross it.

M2P and M1P share one Activ with a dummy finger at each end, in the order d B B A A d, so
each unit has its drain in the middle and the two devices share a source diffusion. A
common-centroid order needs two units (four fingers) per device, which the present sizes do
not give. M1N and M2N have one finger each, so they stand side by side as two rows of the same
orientation, source on the left, without dummies. A pair of other sizes is drawn as two
devices side by side.

### Extracted capacitance

`checks/net_caps.py` sums the capacitors of an extracted netlist between each named net and
every other net, and names the largest couplings:

```
signoff extract signoff/dac8.toml buf_ab
build/venv/bin/python checks/net_caps.py build/extracted/buf_ab.spice INP dpa dnat ry rz rx cp
```

A missing netlist, a capacitor line without a numeric value, a netlist without capacitors and
a net without a capacitor each stop it with exit 1. The total it prints equals the sign-off
figure buf_ab.wiring_fF.

The first drawn buffer (attempt 1) was 88.09 µm × 140.83 µm, with 1247.3 fF of wiring and
16.29 fF on INP. With the boost devices at 9 and 5 fingers the cell was 83.77 µm × 136.34 µm
with 751.3 fF of wiring. At 16 and 8 fingers band 1 in one row made it 131.37 µm wide, and the
fold brings it back to the width of band 7. Both columns below are of the present sizes, from
`make all && signoff run signoff/dac8.toml --only drc,lvs,pex,lef` (which passes drc, lvs, pex
and lef for buf_ab) and the commands above:

| figure | band 1 in one row | band 1 folded |
|---|---|---|
| cell | 131.37 µm × 138.355 µm | 83.49 µm × 147.715 µm |
| buf_ab.area_um2 | 18,176 µm² | 12,333 µm² |
| buf_ab.wiring_fF | 800.2 fF | 785.0 fF |
| INP | 4.03 fF | 4.03 fF |
| dpa | 35.97 fF | 34.95 fF |
| dnat | 33.02 fF | 29.02 fF |
| ry | 41.16 fF | 35.32 fF |
| rz | 36.04 fF | 34.97 fF |
| rx | 13.97 fF | 13.76 fF |
| cp | 46.73 fF | 40.80 fF |

The input's band and its wiring are the same in both. The fold shortens the tracks of the
boost band, most of all cp, whose track ran 53 µm along both boost devices in one row. With
the fold alone, on the earlier routing, rz rose to 40.44 fF and rx to 14.49 fF. The spine of
rz grew by the added row and stood 1.35 µm from that of ry, and rz coupled 4.16 fF to cp and
1.85 fF to rx. The spines now stand where the tracks are shortest, and the drops of the
high-impedance nodes keep the wider pitch, which brings every node below its figure in one
row.

`signoff sim signoff/dac8.toml buffer_slew --corner slow` and `signoff sim signoff/dac8.toml
buffer_ac --corner fast` gave these figures on the extracted cell of each layout:

| figure | band 1 in one row | band 1 folded | row |
|---|---|---|---|
| slew rate at slow, rising | 2.228 V/µs | 2.259 V/µs | ≥ 1.5 V/µs |
| slew rate at slow, falling | 1.589 V/µs | 1.718 V/µs | ≥ 1.5 V/µs |
| loop gain at fast, least of the 7 | 65.06 dB | 65.06 dB | ≥ 60 dB |
| unity-gain frequency at fast, least of the 7 | 0.648 MHz | 0.665 MHz | |
| phase margin at fast, least of the 7 | 70.50° | 70.54° | ≥ 60° |
| C_in at INP at fast | 10.22 fF | 10.23 fF | ≤ 4.0 fF, unmet |

Most of what remains on the gate nodes belongs to the gates themselves. In the extraction of
mirror_p, the gate net IN couples 10.0 fF to its well over ten fingers of W = 1 µm and
L = 2 µm, and dpa (16 such fingers) couples 14.5 fF to VDD, dnat (16) 19.4 fF to VSS. Of the
4.03 fF on INP, 1.26 fF is to cp, the well under M1P.

## Commands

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
| `signoff` | the project's sign-off: DRC with the kit's KLayout decks, LVS and extraction with Magic and netgen, LEF, the specification's rows, rebuilt views and the lock |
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

Each pitch must hold the MIM, the Metal5 enclosure of MIM.c on both sides and a Metal5 shield
of M5.a width that keeps M5.e (240 nm) from both plates, which is 4.88 µm for a 3.0 µm unit. Each bottom plate
also carries one Metal4 lane for VSS, every bit and the offset group, 410 nm apart, so the unit
must be at least 3.25 µm wide at 9 bits and 3.66 µm at 10. The TOP lane lies one lane further,
and the Metal5 pad of the via stack on it must keep M5.e from the next plate, so the x pitch
must be at least 4.90 µm at 8 bits, 5.31 µm at 9 and 5.72 µm at 10. The dac8 unit and pitch
hold every lane up to 8 bits.

A bad spec stops the build with an error that names the file, the line and the key, and tells
you what to change. No file is written:

```
tremmet: tests/cases/specs/bits_11.spec:3: bits: 11 is outside the allowed 1 to 10
tremmet: tests/cases/specs/bits_9_dac8_unit.spec:4: unit: width 3.000 um is too narrow for the 11 Metal4 lanes of 9 bits under each plate; use a width of at least 3.250 um with a pitch x of at least 5.310 um, or fewer bits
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
| 8 | 19 × 19 | 53 | 47 | 5 |
| 9 | 27 × 27 | 109 | 99 | 9 |
| 10 | 39 × 39 | 249 | 230 | 18 |

At 9 and 10 bits the wider unit that the lanes need holds more capacitance, so on their smallest
unit and pitch the free places number 9 and 15, and the ground groups 99 and 233.

`tremmet counts SPEC --out FILE` writes these counts for the GDS check. cdac_half built at each of
1 to 10 bits (9 bits on a 3.25 µm unit at a 5.31 µm pitch, 10 bits on a 3.66 µm unit at 5.72 µm)
passed DRC, LVS and LEF in a sign-off run of the drawn cells (`signoff run --only drc,lvs,lef`
on a copy of the project with the bits changed in its spec), and so did 8 bits on a 3.6 µm unit
at a 5.6 µm pitch. Only dac8 is signed off in CI.

## Source tree

| path | contents |
|---|---|
| crates/tremmet/src/blocks/registry.rs | the cell registry: each cell's name, how its layout and schematic are made, and whether it is signed |
| crates/tremmet/src/blocks/cdac_half.rs | the capacitor half and its driver bank |
| crates/tremmet/src/blocks/buf_ab.rs, buf_ab_layout.rs | the buffer's schematic and its layout from the size file |
| crates/tremmet/src/prim/ | primitives: unit capacitor, inverter, NAND, switch, guard ring, MOS rows, pair and mirror |
| crates/tremmet/src/tiler.rs | common-centroid placement of the capacitor groups |
| crates/tremmet/src/spec.rs | spec reader |
| crates/tremmet/src/invariants.rs | layout invariants traced on the databases and the written SPICE |
| crates/tremmet/src/write/ | GDS, LEF, SPICE and Verilog-A writers, and the GDS merge |
| crates/tremmet/tests/ | tests of the compiler |
| checks/, benches/ | the GDS, view-size and net capacitance checks, the benches of the half and the model loop, with their tests |
| signoff/ | sign-off configuration and open items |
| tests/cases/, tests/faults/ | test inputs and planted faults |

A new cell is one more entry in the registry. The build then writes its views and lists it in
build/signed.txt, from which `make` merges its GDS, and the tests take their cells from the
registry. signoff/dac8.toml lists its cells itself, and the test
`signoff_lists_the_signed_cells_and_the_pending_ones` holds that list equal to the registry's
signed cells and the cells that signoff/pending still holds open under `dac8:drc`.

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
independent descriptions. Every generated file says so in its first line, with the command that
made it. Every view must stay under 50 KB. `make size-check` prints the largest view and fails at
80 % of that limit (40,960 bytes), which leaves room for a wider bank. Guard rings place their
contacts as GDS arrays of one contact cell, so the largest one-cell GDS of `make` is
cdac_half at 28,082 bytes, next to buf_ab_band3 at 19,552 bytes.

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
matches the 12 ports of cdac_half. A net label on the TEXT layer names whatever metal lies
under it, and a port's label names its own metal only, as in sign-off. The pytest of the check
also runs its ring check on the merged GDS of every cell in build/signed.txt.

The planted faults under tests/faults are patches that `signoff run` applies to a copy of the
project, and each must fail the check that guards it:

| fault | patch on | must fail |
|---|---|---|
| one bit-7 unit dropped | tiler | lvs of cdac_half, and `spec:half_dnl_corners` (−1.006 LSB at code 128) |
| one unit moved from bit 6 to bit 5 | netlister | lvs of cdac_half, and `spice_units_per_bit` |
| reset switch without its ring | hv_switch layout | `checks/gds_invariants.py` |
| a 1 µm gap in the ring of hv_inv_x2 | hv_inv layout | `checks/gds_invariants.py`, and `layout_invariants_hold_on_cdac_half` |
| one offset unit given to the ground group | tiler | `checks/gds_invariants.py` |

The scripts of the benches have their own tests in benches/, which `make test` runs with those
of checks/. They check the FFT against an ideal 8-bit quantiser (49.96 dB), a bit 7 of 127 and of
129 units against a DNL of −1.0 and +0.992 LSB at code 128, a 1 % gain step between the halves
against an image at −46.0 dBc, the loop through dac8.va against DNL and INL worked out directly
from the weights (within 1e-5 LSB), the netlist reader and the LSB formula against hand-written
netlists, and missing, short or garbled inputs, each of which must fail with its file, line and
key.
The buffer benches are tested under ngspice on a behavioural buf_ab of gain 1000 with poles at
1 kHz and 1.5 MHz, 3 fF at INP and a slew limit of 2 V/µs, against 60 dB, the exact unity-gain
frequency and phase margin of its two poles, 3 fF and 2 V/µs.

## Layout notes

Note that the kit's main DRC deck checks rules MIM.d and TV1 on TopVia1 only, and the unit
capacitor's cuts are on Vmim, as the kit's own cmim draws them. The Rust test
`vmim_cuts_keep_the_via_rules` checks the cut size, spacing and enclosures instead.

Magic's resistance extraction writes no resistor for cap_unit, which holds no MOS, so sign-off
extracts it with capacitance only (`parasitics = "c"` in `signoff/dac8.toml`). Every other cell
is extracted with R and C.
