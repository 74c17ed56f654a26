Design review findings
======================

The plan of dac8 (Tremmet architecture) was read against the block's specification three
times, once for failures in ordinary operation, once for failures at limits, on errors and at
mode changes, and once for budgets that do not close. Each finding was then checked by
arithmetic, with the kit's models or against the sign-off command's manual, and the plan was
changed to fix it. The full reasoning is in Design review of the plan, and the plan cites the
findings by their ids (R1 to R11).

The table gives the case in which the design would fail, the severity, the fix that the plan
now carries and what covers the finding in the project today. A finding that breaks a binding
row of the specification is high, and one that only hides an error or slows CI is medium. The
project is at step 2, Tiler and cdac_half, of the plan's section Order of work, so most covers
name the later step that builds them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The levels follow out(code) = VDD·(code + 53)/361, which is 0.484 V to 2.816 V at tt
       and 0.529 V to 3.071 V at fast. A buffer built for VDD/2 ± 1.1 V clips codes 0 to 7
       and 248 to 255 at tt and gives a DNL of about −1 LSB there, while the span, settling
       and carry rows still pass.
     - high
     - The buffer's range covers VDD/2 ± (0.353·VDD + 2 LSB) at every corner (0.42 to 2.58 V
       at 3.0 V, 0.47 to 2.83 V at 3.3 V, 0.51 to 3.09 V at 3.6 V), with an open-loop gain of
       at least 60 dB over it. The transistor-level carry bench also judges 0→1, 1→2, 253→254
       and 254→255. The retiming switch is a transmission gate, because an NMOS alone cannot
       pass 3.07 V at 3.6 V (Vth about 1.0 V with body effect).
     - Not built yet. It comes with step 4, Buffer (the buf_ab range bench at three corners),
       and step 5, Top (the dynamic bench at three corners with the carry codes 0→1, 1→2,
       253→254 and 254→255). Open in ``signoff/pending`` as ``dac8:spec:dnl_carry`` and the
       buf_ab cells.
   * - R2
     - The dnl, inl and sndr rows see only the capacitor weights. The step where the buffer
       hands over between its N and P input pairs lies near codes 24 and 220, away from the
       carry codes, and no binding linearity row sees it.
     - medium
     - The linearity bench measures the extracted buffer's DC transfer in the same sample or
       corner and passes every level through it. At tt the transfer is compared with a
       transistor-level sweep of every code within 0.1 LSB.
     - Not built yet. It comes with step 3, Linearity (levels passed through the extracted
       buffer's transfer), and step 6, Views and reach (``make transfer``, every code at
       transistor level at tt, within 0.1 LSB). Open as ``dac8:spec:dnl`` and the other
       linearity rows.
   * - R3
     - A tiler patch that drops one bit-7 unit leaves 127 units in both the GDS and the SPICE,
       and LVS matches. A patch to the SPICE writer leaves the circuit database at 64 and 32
       units, and a test on the database passes.
     - medium
     - The circuit database takes its unit counts from the spec alone, and the tiler feeds
       only the layout. A Rust test reads the written SPICE back and counts the units on each
       bottom-plate net.
     - Built. The circuit database takes its unit counts from the spec alone, and
       ``circuit_needs_no_placement`` in crates/tremmet/tests/invariants.rs builds cdac_half
       without the tiler and still finds 2^k units per bit. ``spice_units_per_bit`` reads the
       written SPICE back and counts the units on each bottom-plate net. In ``signoff run``
       the fault ``bit7_dropped`` (a tiler patch) fails ``lvs:cdac_half``, and the fault
       ``unit_moved`` (a netlister patch) fails ``lvs:cdac_half`` and ``spice_units_per_bit``,
       which names bit 6. The DNL entry of the tiler fault comes with step 3, Linearity.
   * - R4
     - ``make`` rewrites a stale committed LEF before the sign-off compares it, and the stale view
       is never reported. ``build/gds/dac8.gds`` is both a one-cell file and the target of
       the merge.
     - medium
     - Every view is built under build/ only. One-cell GDS files go to build/gds/cells/, and
       make merges each sign-off cell with its subcells into build/gds/full/CELL.gds.
       ``make views`` copies build/cells into cells/ for commit, and CI never runs it.
     - Built. ``tremmet build`` writes under build/ only, with the small views in
       build/cells/CELL/. In ``signoff run`` the ``[[rebuilt]]`` entries of signoff/dac8.toml
       compare every committed SPICE and LEF view with the one just built. The Rust test
       ``build_writes_every_view_with_its_header`` checks the first line of each view.
   * - R5
     - After a step, update 1 comes from half A and update 8 from half B. With 5 fF more wire
       on one half the bench reports 0.30 LSB of settling error that is not there, and with
       the opposite sign it hides a real memory error.
     - high
     - The final value is taken from the same half (update 1 against update 9, on both
       edges). The difference between the halves is printed as a figure of its own.
     - Not built yet. It comes with step 5, Top (the dynamic bench). Open as
       ``dac8:spec:settling``.
   * - R6
     - A β-multiplier with rppd runs at ×1.42 to ×1.46 of its tt current at fast and ×0.72
       to ×0.76 at slow (×2.4 to ×2.6 and ×0.5 with rhigh). On the old budget the total at
       fast is 8.0 to 8.4 µA against the 8.0 µA limit, and settling at slow takes 5.2 µs
       against 5.0 µs.
     - high
     - The reference uses rppd, never rhigh, or a PTAT+CTAT mix shown to stay within ×1.2.
       At tt the buffer draws at most 3.7 µA and the reference at most 0.4 µA. Class-AB
       (adaptive) input biasing gives the slew at slow, the gm/ID sizing is done at slow with
       the current checked at fast, and the budget has a slow column.
     - Not built yet. It comes with step 4, Buffer (rppd β-multiplier, buffer and reference
       currents at three corners). Open as ``dac8:spec:supply_current`` and
       ``dac8:spec:settling``.
   * - R7
     - A top-plate wire 40 fF heavier on half B is a gain step of 0.79 %. Its image at
       fs/2 − fin is −48.1 dBc, which alone breaks the SNDR row, yet a model with one set of
       nine weights reads 49.8 dB. A bit error in half B alone is never judged.
     - medium
     - The model takes both halves' weights, parasitics and offsets and alternates the halves.
       DNL and INL are printed for every code of each half, and SNDR and spurs come from the
       interleaved sine. A planted 1 % gain step between the halves must give −46.0 dBc.
     - Not built yet. It comes with step 3, Linearity (the two-half Verilog-A model with nine
       weights per half, where the planted 1 % gain step must give −46.0 dBc). Open as
       ``dac8:spec:sndr`` and a brief row for the Verilog-A model.
   * - R8
     - In a weak-inversion pair at 0.225 µA, a quarter-width input pair lowers gm by only 8
       to 17 %. Settling moves from 2.7 µs to 3.0 µs, well inside 5.0 µs, and fault 3 can
       never fail.
     - medium
     - The slewing current flows through the input devices (class-AB or adaptive input
       biasing) and scales with their width. Fault 3 is simulated at three corners before
       the buffer is frozen, and the design is never slowed to catch it.
     - Not built yet. It comes with step 4, Buffer (fault 3 at three corners before the
       buffer is frozen). Open as a brief row for fault 3.
   * - R9
     - The plan allowed 120 minutes with "c" parasitics, where the specification asks for 60
       minutes and R and C. Magic's rc extraction of every faulted copy, 40 samples run again
       for the DNL fault on one core and a full transfer sweep together take longer than 60
       minutes.
     - medium
     - CI must end within 60 minutes, and the block and its transistor cells are extracted
       with ``parasitics = "rc"``. The DNL fault fails ``spec:dnl_corners`` (three runs), the
       weights come from short states, and the every-code sweep runs from ``make transfer``
       outside CI. .ci/run logs the time of each stage.
     - Built for step 1. .ci/run runs ``make test`` under ``timeout 3600`` and prints the
       time of each stage. signoff/dac8.toml extracts with ``parasitics = "rc"``, except
       cap_unit, which is extracted with "c" because it has no MOS and Magic's resistance
       extraction writes no resistor for it (the reason is written in the configuration). The
       stage times of the later benches come with steps 3 to 5.
   * - R10
     - An input capacitance of 10 fF at ``bufin`` meets "0.2 % of C_top" yet leaves 0.50 LSB
       at tt and 0.56 LSB at fast for the whole first update, with no room left for linear
       settling.
     - high
     - C_in is held to 0.25 LSB/255 of C_top at bcs (4.47 fF for 4.56 pF) and designed to
       4.0 fF. Linear settling goes to 0.25 LSB (6.9 τ), which needs τ ≤ 0.45 µs at slow. The
       buffer's input devices are small (W = 2 µm, L = 0.45 µm has C_gb ≈ 0.6 fF), and the
       load-compensated single stage is dropped.
     - Not built yet. It comes with step 5, Top (the dynamic bench prints ``cin_ff`` from the
       extracted netlist). Open as ``dac8:spec:settling``.
   * - R11
     - A half of 441 units in one cell is a GDS of about 100 KB, twice the 50 KB limit. The
       sign-off refuses a layout that places cells its file does not hold.
     - medium
     - The array is split into row cells, and via stacks are cells of their own. A make check
       fails on any view over 50 KB and is tested one byte past the limit and with a missing
       file. The LEF obstructions are one rectangle per layer.
     - Built for the capacitor half. ``make size-check`` runs checks/view_size.py over every
       view and one-cell GDS and fails on any file of 51 200 bytes or more. Its pytest tests in
       checks/test_view_size.py try 51 199 bytes (passes), 51 200 bytes (fails) and a missing
       file (fails). The array is split into 21 row cells, the bottom-plate via and the bank
       ring are cells of their own, and every guard ring places its contacts as GDS arrays of
       one contact cell. The largest one-cell GDS is cdac_half at 28 KB (``tremmet build
       specs/dac8.spec``), and ``every_one_cell_gds_is_under_its_budget`` holds each one under
       40 960 bytes. The LEF writer draws one obstruction rectangle per metal layer, which
       ``lef_reads_back_equal_to_the_database`` checks.

Findings of the project's own runs
----------------------------------

Building the capacitor half turned up three more cases. Each was found in a run of the
extracted half, and the table names that run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - With every D[k] rising on the same edge as RST, the code bits and the offset group
       moved while the reset switch still conducted. The offset inverters switched near
       mid-supply while the switch gate was RST itself. Charge left through the switch, and
       the top plate's reset charge differed by −1.5 LSB between codes 0 and 255 at tt
       (−1.0 at slow, −1.8 at fast).
     - high
     - The driver bank gates every bit and the offset group with an enable that falls at once
       when RST rises and rises only after a copy of RST, delayed by three long-channel
       inverters, has fallen too. A NAND of D[k] and the enable drives each bit's inverter.
     - The stretch row ``reset_charge`` of signoff/dac8.toml on the bench
       benches/cdac_reset.sp, run by ``signoff run`` at three corners on the extracted half:
       −0.0002, −0.0003 and −0.0031 LSB at tt, slow and fast.
   * - P2
     - The outer Metal4 lanes ran 150 nm inside a plate's edge under the top-plate straps.
       Bit 0 had a lane in all 19 columns for its one unit, and the first extraction put a
       capacitance of 2.3 fF between TOP and B0, 16 % of the unit.
     - medium
     - A net has a lane only in the columns that hold its units, and the lanes at the plate's
       edges carry VSS and the offset group, where the fringe only adds to C_par and the
       offset.
     - The extraction of ``signoff run`` (pex of cdac_half): TOP to B0 0.91 fF. Its effect on
       DNL is judged by the linearity benches of step 3.
   * - P3
     - round(C_par/C_u) = 1 came from a hand estimate of 7 fF, but the extracted half has
       about 55 fF of top-plate parasitic besides the units' fringe, about four units. The
       span stays centred (0.489 V and 2.794 V at tt), but the total capacitance is three
       units above the plan's 361.
     - low
     - Not fixed yet. The linearity step re-balances N_gnd from the extracted C_par, as the
       plan says.
     - The bench benches/cdac_reset.sp prints ``out0_v``, ``out255_v`` and ``lsb_mv`` at
       each corner. Open under the linearity rows of signoff/pending.

The tables are kept up to date as each step of the order of work lands.
