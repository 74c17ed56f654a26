# Buffer

`buf_ab` is a single-stage rail-to-rail follower for 10 pF, with class-AB slewing and its own
bias reference. The 10 pF load is its compensation. Its sizes come from specs/buf_ab.sizing
(see [Sizing](#sizing)), and the compiler draws and netlists it from that file.

## Circuit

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

## Figures

`signoff run signoff/dac8.toml -v` on the extracted buf_ab (2026-12-20), every row met but C_in, whose
row has since been retired (see [Input capacitance](#input-capacitance)):

| figure | slow | tt | fast | row |
|---|---|---|---|---|
| loop gain at 1 Hz, least of 7 inputs over the range | 66.2 dB | 66.5 dB | 65.1 dB | ≥ 60 dB |
| unity-gain frequency, least of the 7 | 0.565 MHz | 0.598 MHz | 0.665 MHz | ≥ 0.5 MHz at slow |
| phase margin, least of the 7 | 76.3° | 73.6° | 70.5° | ≥ 60° |
| slew rate, rising and falling | 2.26, 1.72 V/µs | 2.39, 2.62 V/µs | 2.90, 2.89 V/µs | ≥ 1.5 V/µs |
| C_in at INP, mid-range | 17.9 fF | 17.1 fF | 10.2 fF | none (buffer_cin retired) |
| quiescent current, VDD, largest over the range | 2.63 µA | 3.63 µA | 5.36 µA | ≤ 3.7 µA at tt |
| reference current, VDDR | 0.206 µA | 0.283 µA | 0.413 µA | ≤ 0.4 µA at tt |
| transfer INL, end-point, nominal | −0.012 / +0.004 LSB | −0.015 / +0.007 LSB | −0.022 / +0.023 LSB | |
| transfer INL, 40 mismatch samples at tt | | −0.545 / +0.599 LSB (both in sample 32) | | ±0.7 LSB |

The rows judge the currents and the transfer at tt only, so the slow and fast columns of those
three lines come from `signoff sim signoff/dac8.toml buffer_dc --corner slow --samples 0` and
`--corner fast` on the same build. Against the plan's budget (buffer 2.7, 3.7 and 5.3 µA,
reference 0.3, 0.4 and 0.58 µA at slow, tt and fast) the buffer is 1.2 % over at fast, and
everything else is inside. The buffer_dc of two runs (see [DC transfer in two
runs](#dc-transfer-in-two-runs)) reads the same currents at tt and slow and 0.27 % more at fast
(5.377 µA and 0.4144 µA).

Hand checks of the figures that sign-off takes as printed are in [Hand checks on buf_ab](#hand-checks-on-buf_ab). At slow the
load current halfway up the rising step is 24.7 µA, which is 2.47 V/µs on 10 pF, against the
2.26 V/µs averaged from 20 % to 80 %.

## Attempts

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

C_in stayed out of reach of the 4.0 fF row. The INP wiring alone is 4.04 fF, and inputs sized
for the INL row add about 6 fF of gate, most of it the N pair's gate-to-substrate capacitance,
which the follower does not bootstrap. The row `buffer_cin` has been retired (Design review of
the plan, B1). With the compensation capacitor on each capacitor half, the raw input
capacitance no longer sets the memory at `bufin`, and the memory bench judges the memory
itself. buffer_ac still prints C_in, now over the whole range, because its profile sizes the
compensation (see [Input capacitance](#input-capacitance)).

## Fault 3

The quarter-width fault sets both input pairs to a quarter of their width (tests/faults/
quarter_pair.patch). It gives 2.30 and 1.73 V/µs at slow against 2.26 and 1.72 V/µs for the
design, so neither slew row fails, and both slew entries stand in signoff/pending as misses.

The slewing tail is I_B/(1 − A) until MLIM holds it, which does not depend on the input
devices' width. A quarter-width input device still carries that current at the overdrive a
large step gives it. The plan expected adaptive biasing to make the slewing current scale with
the width (design review R8), and for this loop that does not hold.

A quarter-width pair doubles the spread of the pairs' offsets, so the fault has a third entry,
`quarter_pair_inl`, on the row `buffer_inl`, which catches it. On a copy of the project with the
patch applied and `make all`, `signoff sim signoff/dac8.toml buffer_dc --corner tt --samples 40
-j 2` with the buffer_dc of two runs gave 1.298 LSB worst (sample 26, −0.981 to +1.298 LSB over
the 40 samples) and 8 of the 80 values outside ±0.7 LSB (2026-12-20), as the buffer_dc of 512
points did before. The 41 runs took 3.4 to 5.9 s of ngspice CPU each, 196 s in all.

## Sizing

The buffer `buf_ab` is a class-AB rail-to-rail follower for 10 pF with a β-multiplier reference
on VDDR. Its topology is fixed, and the compiler draws and netlists it from the size file
specs/buf_ab.sizing. `gmid/size_buf.py` writes that file from the needs in specs/buf_ab.needs
and the [gm/ID tables](gmid.md):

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

## Benches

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
| buffer_dc | command, benches/buffer_dc.py | follower, INP stepped over a grid of 512 steps of the range in two runs: every eighth step over the range, then every step across the pairs' hand-over (see [DC transfer in two runs](#dc-transfer-in-two-runs)), KLU with reltol=1e-6, vntol=1e-9 and 1 TΩ from every node to ground | follower_gain_db, inl_lsb (least and greatest), range_err_mv (low end and top), iq_ua, iref_ua |
| buffer_ac | command, benches/buffer_ac.py | follower swept from the low end of the range, then the loop broken at INM (1 GH from OUT, 1 F from the AC source) at seven inputs spread evenly over the range with both ends, 1 Hz to 1 GHz, and closed again in the same run (1 nH, 1e-30 F) with INP driven, 100 Hz to 10 kHz; the follower driven at INP at the six inputs halfway between those, 100 Hz to 10 kHz | gain_db, ugb_mhz and pm_deg (least of the seven), cin_ff (at 1 kHz, mid-range), loop_gain_db (at 1 Hz, each input), cin_ff_00 to cin_ff_12 (at 1 kHz, every twelfth of the range from the low end), cin_step_ff (average over the full-scale step) |
| buffer_slew | deck, benches/buffer_slew.sp | follower, INP from 0.5 V to 2.5 V and back with 10 ns edges, 15 µs at each level, KLU | slew_up_vus, slew_down_vus (20 % to 80 % of the 2 V step), islew_ua and iload_ua (VDD and load current halfway up) |

gain_db is the open-loop gain, read as the loop gain at 1 Hz with the loop broken at INM, and
it is the least of the seven inputs. ugb_mhz and pm_deg are the least over the same inputs.
Each C_in figure comes from the imaginary part of the AC current into INP of the follower at
1 kHz. cin_ff is the one at mid-range (VDD/2), which is also cin_ff_06. cin_step_ff is the
integral of C_in from the level of code 0 to that of code 255, VDD/2·(1 ∓ 255/361), divided by
that step, with C_in taken as linear between the thirteen inputs. inl_lsb is the end-point INL
of the transfer in LSB of 9.04 mV, and iq_ua and iref_ua are the largest VDD and VDDR currents
over the points of the sweep.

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
| buffer_inl | buffer_dc.inl_lsb | ±0.7 LSB | 40 mismatch samples at tt |

The need states the slew rates at the slow corner only, but the rows hold them at every corner.
No row judges C_in (see [Input capacitance](#input-capacitance)).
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

buffer_dc starts its first run at the top end, where gmin stepping converges at every corner,
and its second run from the first run's node voltages at the window's lower end. It puts
1 TΩ from every node to ground (ngspice's `rshunt`), and with that no point of either run needs
the transient op. The slew deck keeps the transient op, and buffer_dc still counts such points
on stderr.

A script exits non-zero and prints no figure when ngspice fails, when a table or the raw file is
missing, short or garbled, when an input of the loop runs or the profile is not a point of the
sweep, when an operating point is not the follower's, when a row of buffer_dc is not at the level
that its deck set, when the sweep misses the range or leaves a gap wider than the coarse step,
when the coarse sweep is short, uneven or not a number, when buffer_dc's two runs differ by more
than 1 µV at the window's ends, when the follower's slope is zero or negative, when a C_in is
not positive, when the profile does not hold the full-scale step, and when a loop gain does not
fall through unity exactly once. A slope of 1 or more leaves the follower's gain there
unresolved, and such points are counted and left out.

### DC transfer in two runs

buffer_dc judges the transfer on a grid of 512 steps of the input range, as it always has, but
it simulates only the steps that its figures need. The offset v(OUT) − v(INP) is smooth away from
the pairs' hand-over, and across it steps by a fraction of a mV to several mV within a few
hundred mV. Where the hand-over lies moves with the corner (about 0.85 to 1.15 V at slow, 1.35 to
1.75 V at tt and 1.85 to 2.35 V at fast) and with mismatch, so the bench finds it in each run:

1. The first run steps the input down the range from the top end, every eighth step of the grid
   and the step next to each end (67 points), and writes every node voltage to a raw file. The
   step next to each end keeps the one-sided slope at the ends over the same 4.6 mV as before.
2. On the coarse grid of every eighth step, the second difference of the offset stays within
   1 to 4 µV away from the hand-over and reaches 40 to 60 µV at it without mismatch (hundreds of
   µV with it). The window grows outward from the greatest second difference over the points
   that reach a tenth of it, bridging one point below that where the second difference changes
   sign, and takes one coarse step more at each side. Any point from 72 µV up joins it wherever
   it lies, because a second difference d can hide d/8 of INL between two coarse points, and
   72 µV would hide 0.001 LSB. When no second difference reaches 1 µV there is nothing to
   refine, and the first run stands alone.
3. The second run steps across the window at every step of the grid, from the first run's node
   voltages at the window's lower end (81 to 113 points at the three corners). Both runs must
   give the same output within 1 µV at the window's ends, and the figures come from the coarse
   points outside the window and the fine points across it (146 to 178 points in all).

Each run's deck steps an index source, and the input follows it through a `pwl` table of the
run's levels, so that every row lies exactly on the grid and is checked against it. Every node
has 1 TΩ to ground (ngspice's `rshunt`). Without it, each of the 41 runs at tt needed the
transient op at its first or second point, which cost most of the run and left that point a few
µV off its neighbours. In 25 of the 41 runs at tt the 512-point bench's iref_ua was that one
point, up to 3.1 % above every other point of its sweep, and in samples 9 and 12 its
follower_gain_db came from it too (62.4 and 58.6 dB, against 65.7 and 66.4 dB now).
At tt and slow the shunts leave follower_gain_db, iq_ua and iref_ua within 1e-6 of their value.
range_err_mv at the low end moves by 6 µV at tt and 2.5 µV at slow, where the 512-point bench's
first point came from the transient op or gmin stepping, and the INL with it by up to 0.0004 LSB.
At fast the shunts raise iq_ua and iref_ua by 0.27 % (5.363 to 5.377 µA, 0.4132 to 0.4144 µA)
and lower follower_gain_db from 50.39 to 50.37 dB. There the currents follow the shunts' few pA
through the reference (10 TΩ gives 0.03 % and 100 GΩ 2.7 %), so the figure without shunts is
just as loose. Row buffer_iq judges tt only.

Both benches ran on the same corner and seed (`signoff sim signoff/dac8.toml buffer_dc --corner
tt --samples 40 -j 2`, then each run's bench again alone with its run's header and netlist,
2026-12-20), the 512-point bench from commit c9edfb0:

| run | INL, 512 points | INL, two runs | difference | ngspice and Python, 512 points | two runs |
|---|---|---|---|---|---|
| tt | −0.01549 / +0.00726 LSB | −0.01584 / +0.00684 LSB | 0.00042 LSB | 11.6 s | 4.7 s |
| slow | −0.01196 / +0.00392 LSB | −0.01177 / +0.00397 LSB | 0.00020 LSB | 11.2 s | 3.7 s |
| fast | −0.02159 / +0.02348 LSB | −0.02170 / +0.02338 LSB | 0.00011 LSB | 5.7 s | 4.5 s |
| tt, sample 32 (worst of the 40) | −0.54462 / +0.59874 LSB | −0.54490 / +0.59853 LSB | 0.00028 LSB | 11.2 s | 3.6 s |
| tt, sample 19 | −0.45882 / +0.40120 LSB | −0.45933 / +0.40053 LSB | 0.00067 LSB | 9.3 s | 3.8 s |

The times are CPU seconds of one core, the least of three runs of each bench taken in turn on a
machine that other runs loaded. Over all 41 runs at tt the INL of the two runs lies within
0.00085 LSB of the 512-point bench's (sample 1), and the worst is 0.5985 LSB against 0.5989 LSB,
both in sample 32. The 512-point bench itself moved by up to 0.0003 LSB between two runs of
sample 32, because its first points come from the transient op.

The saving is smaller than the points suggest. A run of two is two parses of the netlist (about
1 s each), the first operating point (about 700 Newton iterations, 1.1 s) and about 0.8 s for
its points. The 512-point bench spent most of its time in the transient op, which at fast it
did not need, so fast gains least.

### Hand checks on buf_ab

The figures are in [Figures](#figures). Each kind of figure that sign-off takes as printed
was compared once with a hand calculation:

| figure | bench | hand |
|---|---|---|
| unity-gain frequency at slow, low end (0.423 V), schematic | 0.591 MHz (`signoff sim signoff/dac8.toml buffer_ac --corner slow --schematic`) | Gm = ½ (gm(M2P)·(gm(MUP)/gm(DPA))·(gm(MNBC)/gm(DNB)) + gm(M1P)·gm(MDN)/gm(DNA)) = 37.9 µS from the .op, so Gm/(2π·10 pF) = 0.602 MHz |
| rising slew at slow, extracted | 2.26 V/µs from 20 % to 80 % | 24.7 µA into the load halfway up, so 2.47 V/µs |
| loop gain against the follower's slope | see above | (A + A_cm)/(1 − A_cm) |
| C_in | see [Input capacitance](#input-capacitance) | sum of the extracted and device capacitances |
| C_in averaged over the full-scale step | cin_step_ff, see [Profile of C_in](#profile-of-c_in) | the same average over 65 inputs, within 0.02 fF |

### Cost of the benches

Each bench's cost on one core, before and after the two-run buffer_dc and the C_in profile, from
the runs of 2026-12-20 named here on a machine that other runs loaded:

| bench | before | after | run |
|---|---|---|---|
| buffer_dc, one run at tt | 11.6 s | 4.7 s | least of three, see [DC transfer in two runs](#dc-transfer-in-two-runs) |
| buffer_dc, tt and 40 samples | 696 s (17 s a run) | 210 s (4.0 to 6.0 s of ngspice a run, 4.9 s median) | `signoff sim signoff/dac8.toml buffer_dc --corner tt --samples 40`, user time |
| buffer_ac, one corner | 36.4 s at tt | 48.6 s at tt | `signoff sim signoff/dac8.toml buffer_ac --corner tt -j 1` |
| buffer_ac, three corners | | 171 s | `signoff sim signoff/dac8.toml buffer_ac --corner tt,slow,fast -j 2`, user time |
| buffer_slew, three corners | 101 s | unchanged | `signoff sim signoff/dac8.toml buffer_slew --corner tt,slow,fast -j 2`, user time |

buffer_dc now prints its own cost on stderr (`bench took 4.7 s at tt, 154 points, ngspice 4.5 s
of CPU`), which `make signoff` lists after the run. buffer_ac costs 12 s more per corner for
the profile: six runs of the follower at 2.6 s each, and the closed-loop AC at the end of each
loop run in place of the old run at mid-range.

### Input capacitance

cin_ff was checked once against the capacitance on INP at fast and mid-range (1.8 V), on the
first drawn buffer (attempt 1 in [Attempts](#attempts), with 4 µm² inputs). Its extracted netlist of `signoff extract signoff/dac8.toml buf_ab` holds 16.29 fF from the INP net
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
wiring alone was more than twice the 4.0 fF limit of the row that has since been retired.

### Profile of C_in

The compensation capacitor of each half is sized to the charge that C_in takes over a step, so
buffer_ac prints C_in at thirteen inputs, every twelfth of the range from the low end
(cin_ff_00 to cin_ff_12), and its average over the full-scale step (cin_step_ff). The step runs
from the level of code 0 to that of code 255, VDD/2·(1 ∓ 255/361), and the average is the
integral of C_in over it, with C_in linear between the inputs, divided by the step. Every other
input is a loop run's, whose deck closes the loop again after the loop gain (LB to 1 nH, CB to
1e-30 F, the AC drive moved to INP), and the other six have a follower run each. At mid-range
the closed loop run gives 17.1173 fF like the plain follower.

`signoff sim signoff/dac8.toml buffer_ac --corner tt,slow,fast -j 2` on the extracted buf_ab
(2026-12-20) gave:

| input | slow (3.0 V) | tt (3.3 V) | fast (3.6 V) |
|---|---|---|---|
| 00 | 11.03 fF at 0.423 V | 11.15 fF at 0.467 V | 10.84 fF at 0.511 V |
| 01 | 10.73 fF at 0.602 V | 10.80 fF at 0.664 V | 10.38 fF at 0.726 V |
| 02 | 11.06 fF at 0.782 V | 10.53 fF at 0.861 V | 10.03 fF at 0.941 V |
| 03 | 12.16 fF at 0.961 V | 10.03 fF at 1.059 V | 9.76 fF at 1.156 V |
| 04 | 17.53 fF at 1.141 V | 10.65 fF at 1.256 V | 9.55 fF at 1.370 V |
| 05 | 17.72 fF at 1.320 V | 11.23 fF at 1.453 V | 9.55 fF at 1.585 V |
| 06 (cin_ff) | 17.88 fF at 1.500 V | 17.12 fF at 1.650 V | 10.23 fF at 1.800 V |
| 07 | 18.10 fF at 1.680 V | 17.81 fF at 1.847 V | 10.85 fF at 2.015 V |
| 08 | 18.42 fF at 1.859 V | 18.09 fF at 2.044 V | 16.34 fF at 2.230 V |
| 09 | 18.92 fF at 2.039 V | 18.49 fF at 2.241 V | 18.19 fF at 2.444 V |
| 10 | 19.61 fF at 2.218 V | 19.11 fF at 2.439 V | 18.74 fF at 2.659 V |
| 11 | 20.60 fF at 2.398 V | 20.00 fF at 2.636 V | 19.54 fF at 2.874 V |
| 12 | 22.06 fF at 2.577 V | 21.33 fF at 2.833 V | 20.76 fF at 3.089 V |
| full-scale step | 0.440 V to 2.560 V | 0.484 V to 2.816 V | 0.529 V to 3.071 V |
| average over it (cin_step_ff) | 16.61 fF | 14.99 fF | 13.21 fF |

C_in rises by 6 to 7 fF across the pairs' hand-over, where the P pair is cut off and M1P's gate
sees cp, which no longer follows INP (Design review of the plan, B1), and then by another 3 to
4 fF towards the top end. The hand-over moves up with the corner,
so the step's average falls from slow to fast. To check the average, C_in was run once at 65
inputs (every 64th of the range) at each corner with the same follower deck, and the same
integral gave 16.624, 14.999 and 13.192 fF at slow, tt and fast, within 0.02 fF of cin_step_ff.
In the plan's residual 255·(C_fix − C_comp)/(C_top + C_fix), 1 fF of C_fix is about 0.05 LSB with
a top plate of 5.2 pF.

## Layout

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

Each dummy carries the label MDUMMY over its channel, and the schematic lists the two as one
element MDUMMY of m = 2 with every terminal on cp, whenever the pair shares a row. Sign-off's
LVS matched 89 devices of buf_ab with it (`signoff run signoff/dac8.toml --only lvs`,
2026-12-20), and the GDS check counts the labelled fingers against it (see
[Checks](checks.md), invariant 5).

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
