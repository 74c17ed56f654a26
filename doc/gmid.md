# gm/ID tables

The [buffer](buffer.md) `buf_ab` is sized in weak and moderate inversion from gm/ID tables of the kit's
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

## Theory check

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
