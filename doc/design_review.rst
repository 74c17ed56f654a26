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
project has built steps 2 to 4, Tiler and cdac_half, Linearity and Buffer, of the plan's section Order
of work, so most covers name the later step that builds them.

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
     - Built for the buffer. ``buffer_gain`` holds the loop gain at 1 Hz to 60 dB at seven
       inputs over VDD/2 ± (0.353·VDD + 2 LSB), ends included, at every corner. The sign-off
       run of 2026-12-20 gave 66.2, 66.5 and 65.1 dB at slow, tt and fast, least at the top of
       the range. The retiming switch retime_sw is a transmission gate of sg13_hv_nmos and
       sg13_hv_pmos and passes drc, lvs, pex and lef (Retiming switch). The carry bench with
       0→1, 1→2, 253→254 and 254→255 comes with step 5 and stays open as
       ``dac8:spec:dnl_carry``.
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
     - Built for the buffer. The reference is a β-multiplier with rppd (RREF, 40 segments) on its
       own supply VDDR. Rows ``buffer_iq`` (≤ 3.7 µA) and ``buffer_iref`` (≤ 0.4 µA) at tt gave
       3.63 and 0.283 µA. At slow and fast the buffer draws 2.63 and 5.36 µA and the reference
       0.206 and 0.413 µA (``signoff sim`` of buffer_dc), against the plan's 2.7, 5.3, 0.3 and
       0.58 µA, so the buffer is 1.2 % over its fast budget. The slew at slow is 2.26 and 1.72
       V/µs. Supply current and settling at the block stay open as ``dac8:spec:supply_current``
       and ``dac8:spec:settling``.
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
     - Not met. The buffer slews by adaptive tails: a rectifier adds the difference of the up and
       down currents to the tail until MLIM holds it. That current does not depend on the
       input devices' width, and a quarter-width input device still carries it at the overdrive
       of a large step. Fault 3 (tests/faults/quarter_pair.patch) gives 2.30 and 1.73 V/µs at
       slow against 2.26 and 1.72 V/µs for the design, so its entries against
       ``buffer_slew_up`` and ``buffer_slew_down`` stand in signoff/pending as misses. The
       design was not slowed to catch it. Its entry on ``buffer_inl`` catches it, because the
       quarter-width pairs double the offset spread (1.298 LSB worst over 40 samples against
       ±0.7 LSB). Its settling entry comes with step 5.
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
       extraction writes no resistor for it (the reason is written in the configuration).
       benches/cdac_reset.sp runs with KLU. In a clean-clone CI run on 2 cores the spec check
       of ``signoff run`` went from 447 s to 52 s and the whole run from 688 s to 337 s. With
       the weights bench of step 3 (0.4 µs states, KLU) and its DNL fault, the whole run took
       639 s on 2 cores: 137 s of pytest, 165 s of spec checks and 215 s of faults. With the
       buffer of step 4, its three benches and the two entries of fault 3, a clean-clone CI run
       under ``taskset -c 0,1`` took 1643 s: 76 s of cargo test, 123 s of pytest, 939 s of spec
       checks and 466 s of faults. buffer_dc took 19 to 78 s for each of its 41 runs (tt and 40
       samples), buffer_ac 53 s and buffer_slew 60 to 76 s at each corner, and the weights bench
       51 to 53 s.
   * - R10
     - An input capacitance of 10 fF at ``bufin`` meets "0.2 % of C_top" yet leaves 0.50 LSB
       at tt and 0.56 LSB at fast for the whole first update, with no room left for linear
       settling.
     - high
     - C_in is held to 0.25 LSB/255 of C_top at bcs (4.47 fF for 4.56 pF) and designed to
       4.0 fF. Linear settling goes to 0.25 LSB (6.9 τ), which needs τ ≤ 0.45 µs at slow. The
       buffer's input devices are small (W = 2 µm, L = 0.45 µm has C_gb ≈ 0.6 fF), and the
       load-compensated single stage is dropped.
     - Not met for the buffer alone, and no longer a row. Row ``buffer_cin`` (≤ 4.0 fF at fast)
       gave 10.2 fF on the extracted buf_ab: 4.04 fF of input wiring and about 6 fF of the gates
       of inputs sized for the INL row (F1), most of it the N pair's gate to substrate. Three
       recorded attempts (Buffer, section Attempts) gave 14.7, 10.2 and 6.24 fF, the last with
       the INL row failing. The row is retired (Design review of the plan, B1), because the
       compensation capacitor on each half cancels the memory that C_in causes, and the memory
       bench judges it as ``bufin_memory``. buffer_ac prints C_in at thirteen inputs over the
       range and its average over the full-scale step, which size the compensation.
   * - R11
     - A half of 441 units in one cell is a GDS of about 100 KB, twice the 50 KB limit. The
       sign-off refuses a layout that places cells its file does not hold.
     - medium
     - The array is split into row cells, and via stacks are cells of their own. A make check
       fails on any view over 50 KB and is tested one byte past the limit and with a missing
       file. The LEF obstructions are one rectangle per layer.
     - Built for the capacitor half. ``make size-check`` runs checks/view_size.py over every
       view and one-cell GDS, prints the largest, and fails on any file of 40 960 bytes (80 %
       of the limit, M3) or more. Its tests in checks/test_view_size.py try one byte under and
       at 40 960 and 51 200 bytes, a missing file and no file. The array is split into row
       cells, and the bottom-plate via and the bank ring are cells of their own. The LEF writer
       draws one obstruction rectangle per metal layer, which
       ``lef_reads_back_equal_to_the_database`` checks.

Found on the drawn half
-----------------------

These came from measuring the first drawn half (Design review of the plan, section Found on the
drawn half).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The route coupling from TOP to each bit beyond its units did not scale with the units.
       The extraction gave 0.920 fF per unit on bit 0 and 0.571 fF on bit 7, because every
       lane of a bit ran the whole array height for as few as one unit, lanes passed under the
       TopMetal1 straps of TOP in the gaps between rows, and TOP's feed ran beside two lanes.
       Bit 7 weighed 127.76 LSB, and the DNL at code 128 was −0.487 LSB at tt and −0.537 LSB
       at fast before any mismatch, so about a quarter of 40 samples would break ±0.5 LSB.
     - high
     - The tiler packs bits 7 to 4 into whole pairs of columns (8, 4, 2 and 2 columns) and
       bits 0 to 3 into the centre column, so a bit's lanes grow with its units. TOP joins its
       rows only in the two ring columns, a Metal5 strip at VSS lies in every gap between
       rows, and the free places hold VSS patches. The offset and ground groups take the ring,
       and the via stack sits at the foot of the centre column, so TOP's feed leaves the array
       at once. N_gnd follows the extracted C_par (five free places at 8 bits).
     - The rows ``half_dnl_corners`` (±0.15 LSB) and ``half_inl_corners`` (±0.3 LSB) on the
       weights bench in ``signoff run``: −0.024, −0.021 and −0.026 LSB worst DNL at tt, slow and
       fast. The bench prints each bit's coupling per unit, 0.470 fF on bit 0 to 0.418 fF on
       bit 7 at tt. The fault ``bit7_dropped_dnl`` must fail ``spec:half_dnl_corners``, and
       ``eight_bits_take_whole_columns`` holds the column counts.
   * - M2
     - A spec that the reader accepts hangs the compiler. With ``bits 1`` or ``bits 3`` the
       ground-group count wraps in u32 and the netlister loops over about 4·10⁹ units. With
       ``bits 9`` or ``bits 10`` the build stops with a message that names no file, line or
       key.
     - medium
     - The array side grows until the offset group holds the split ground unit and the free
       place (5 × 5 active places at 3 bits), and the tiler gives an even offset group (1 bit)
       whole pairs. The spec reader refuses a unit too narrow for the Metal4 lanes of its bits
       and an x pitch too small for the TOP lane, naming the line and the smallest width or
       pitch. Loop bounds come from the counts of the spec.
     - ``bits_1_to_10_build_or_name_the_line`` in crates/tremmet/tests/builds.rs builds bits 1
       to 10 at interleave 1, 2 and 4 on the dac8 unit and pitch. Bits 1 to 8 build, and 9 and
       10 are refused on the unit line. ``refused_bits_build_on_the_unit_the_message_names``
       builds 9 and 10 bits on the width and pitch that the message names, and
       ``layout_invariants_hold_at_every_size`` checks the four invariants at every size. The
       spec cases ``lanes_narrow``, ``lanes_at_min``, ``top_lane_pitch`` and
       ``bits_9_dac8_unit`` sit one grid step either side of each limit.
   * - M3
     - The driver bank's ring cell was 49 534 bytes of the 51 200-byte limit at 8 bits, because
       each contact was a boundary of its own. Any wider bank failed.
     - medium
     - Every guard ring places its contacts as GDS arrays of one contact cell, and every view
       stays below 80 % of the limit.
     - The bank ring is 1 158 bytes, and the largest one-cell GDS is cdac_half at 28 082
       bytes (``tremmet build specs/dac8.spec``). ``every_one_cell_gds_is_under_its_budget`` and
       ``make size-check`` fail at 40 960 bytes. At 10 bits the largest is cdac_tracks at
       35 706 bytes.

Review of the changed plan
--------------------------

F3 belongs to step 3 and F1 to step 4 of the order of work, the buffer. F2 belongs to the top
level, where retime_sw already ties both PMOS wells to VDD (Retiming switch), and the reset
bench's comparison of solvers covers F4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The buffer's N-to-P offset step has no INL budget. Input devices of 0.9 µm² give a step
       of σ ≈ 12.4 mV (1.37 LSB), about 0.4 of which shows after the end-point fit, so 40
       samples fail ±1 LSB with about 95 % probability while the half rows pass.
     - high
     - The buffer's own transfer INL within ±0.7 LSB over 40 samples, a systematic step below
       1 mV, PMOS wells on their own source, inputs of 4 to 7 µm².
     - Built. Row ``buffer_inl`` (±0.7 LSB, 40 samples at tt) gave −0.545 / +0.599 LSB on the
       extracted buf_ab with inputs of 6 µm², and the nominal transfer is within ±0.023 LSB at
       every corner. Most of the step came from the cross mirrors, not the input pairs (P12).
       The top-level rows inl and dnl come with step 5.
   * - F3
     - Half rows at the specification's limits do not hold the M1 target. An array at
       −0.33 LSB at code 128 passes rows at ±0.5 LSB and then fails 300 samples about one time
       in three. Two copies of one extracted half differ only by mismatch, so a half-level spur
       row cannot fail for a layout reason.
     - high
     - The project's rows hold each half to ±0.15 LSB DNL and ±0.3 LSB INL at three corners.
       No half-level spur or SNDR row is written, though the loop prints both. The top-level
       bench will print each bit's coupling per unit and the gain difference of the halves.
     - ``half_dnl_corners`` and ``half_inl_corners`` in signoff/dac8.toml. The top-level prints
       come with step 5 and stay open as ``dac8:spec:dnl`` and its neighbours.

Found on the drawn buffer and in the review of the compensation
----------------------------------------------------------------

These came from measuring the drawn buffer with two top plates and from the review that followed
(Design review of the plan, sections Found on the drawn buffer, Review of the plan after B1 to
B5 and Review of the compensation). B2, B4, B6 and G2 belong to step 5.2 of the order of work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The capacitance on ``bufin`` that does not follow the input, C_fix, still holds the
       other half's level when a half connects, so the first update after a full-scale step
       missed by −0.775 / +0.796 LSB at tt and by up to 0.839 LSB at slow, which breaks the
       settling row at every corner. The second update is right.
     - high
     - A compensation capacitor from each top plate to OUT, a MIM of its own in one free place
       of each half with its bottom plate on the port COMP (spec key ``compensation``, dac8
       3.6 µm × 3.0 µm, 16.73 fF), whose charge fixed at the reset gives back what C_fix takes.
       ``buffer_cin`` is retired, and the memory is judged directly.
     - Built. Row ``bufin_memory`` (±0.25 LSB at every corner) on the memory bench: worst
       −0.102 LSB at tt (128→0), full-scale steps within ±0.04 LSB and toggling within
       ±0.023 LSB at three corners (``signoff sim signoff/dac8.toml bufin_memory``,
       2026-12-20). The block's row ``first_update`` comes with step 5.3.
   * - B3
     - Fault 3 (both input pairs at a quarter of their width) cannot fail the slew rows,
       because the boost loop and MLIM set the slewing tail.
     - medium
     - Keep the design. Fault 3 gets an entry on the buffer's transfer INL over 40 samples,
       where the quarter-width pair doubles the offset spread, and its entry on settling comes
       with the top level. Entries that pass stand as listed misses.
     - Entry ``quarter_pair_inl`` on ``buffer_inl`` is caught: 1.298 LSB worst over 40
       samples (sample 26), 8 of 80 values outside ±0.7 LSB (``signoff sim`` on a patched copy,
       2026-12-20). The two slew entries stand as misses in signoff/pending, and the settling
       entry comes with step 5.3.
   * - G1
     - The faults' entries on simulated rows re-run their benches and the CI table had no line
       for them, so CI would reach 71 to 88 minutes on 2 cores.
     - medium
     - A stage table in core-minutes with a line for every fault entry, within 110
       core-minutes; buffer_dc about four times cheaper; benches made cheaper without dropping
       corners, samples, rows or entries.
     - Partly met. buffer_dc runs a coarse sweep and a fine one across the hand-over it finds:
       696 s of one core for tt and 40 samples against 210 s, about 3.3 times cheaper, with the
       INL of all 41 runs within 0.00085 LSB of the 512-point sweep (Buffer, 2026-12-20). The
       memory bench takes about 11 core-minutes for three corners against the 6 planned
       (Memory at bufin, section Cost). A clean clone on two cores ran the whole CI in 1394 s,
       with 1181 s of sign-off (2026-12-20).
   * - G3
     - Coupling from a top plate to OUT adds memory that the cells' row cannot see, and the
       switches take part of C_fix.
     - medium
     - Every capacitance from a top plate to OUT counts in C_comp, and C_fix includes the
       switches. The block's first-update error gets its own row within ±0.3 LSB.
     - Partly built. The weights bench prints ``ctop_comp_ff`` (0.384 fF beyond the MIM), and
       the memory bench takes the extracted halves' coupling to COMP and the extracted
       switches. The top level's own coupling and the row ``first_update`` come with step 5.3
       and stay open as ``dac8:spec:settling``.
   * - H1
     - A code that falls while its retiming switch still conducts drags ``bufin`` down, and
       the compensation then adds memory.
     - high
     - DA and DB change only while the half's reset is high or after it falls, never while its
       SEL is high (port table and Sequence in the plan; the benches' sources follow).
     - The memory bench keeps the case as printed figures with no row: half A's code falling
       5 ns before SELA put half B's next update −0.956, −0.950 and −0.975 LSB off at tt, slow
       and fast, against ±0.016 LSB for its ordinary updates (2026-12-20).
       ``test_codes_move_only_while_the_switch_is_open`` holds the bench's own sources to the
       rule.
   * - H2
     - Whole units cannot size the compensation, as each moves the residual by 0.71 LSB, and
       a larger unit over-compensates.
     - high
     - C_comp is a MIM of its own size, chosen by the sign of the residual, and the ground group
       counts it.
     - Built. With 3.2 µm × 3.0 µm the full-scale residual was negative on rising steps
       (−0.081 / +0.104 LSB at tt, −0.129 / +0.099 at slow) and the worst figure 0.141 LSB, so
       C_comp grew to 3.6 µm × 3.0 µm, where the worst is 0.102 LSB (Memory at bufin, section
       Sizing). The ground group holds 46 units.
   * - H3
     - A reset that ends while OUT still slews captures the wrong level, which breaks
       back-to-back full-scale toggling.
     - high
     - The reset ends 2 µs into the other half's update and the code follows at 2.4 µs.
     - The memory bench drives that sequence and judges toggling in ``bufin_memory``: within
       ±0.023 LSB at three corners with 3.6 µm × 3.0 µm. OUT moved by up to 0.42 LSB from
       2.5 µs to the end of a held update (the code's kick through C_comp) and by at most
       0.003 LSB from 5 µs.

Findings of the project's own runs
----------------------------------

Building the capacitor half and repairing the compiler turned up these cases. Each was found in a
run, and the table names that run.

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
       benches/cdac_reset.sp, run by ``signoff run`` at three corners on the extracted half
       with KLU: −0.0003, −0.0002 and −0.0035 LSB at tt, slow and fast.
   * - P2
     - The outer Metal4 lanes ran 150 nm inside a plate's edge under the top-plate straps.
       Bit 0 had a lane in all 19 columns for its one unit, and the first extraction put a
       capacitance of 2.3 fF between TOP and B0, 16 % of the unit.
     - medium
     - A net has a lane only in the columns that hold its units, and the lanes at the plate's
       edges carry VSS and the offset group, where the fringe only adds to C_par and the
       offset.
     - Superseded by the column placement of M1. The weights bench prints the coupling per
       unit (B0 0.470 fF at tt), and ``half_dnl_corners`` judges its effect.
   * - P3
     - round(C_par/C_u) = 1 came from a hand estimate of 7 fF, but the extracted half has
       about 55 fF of top-plate parasitic besides the units' fringe, about four units. The
       span stays centred (0.489 V and 2.794 V at tt), but the total capacitance is three
       units above the plan's 361.
     - low
     - round(C_par/C_u) comes from a fit to the extraction of this array at sides 9, 13 and
       19 (16.4 fF and 0.160 fF per place at a 5 µm y pitch), scaled by the unit's capacitance,
       and sets both the free places and N_gnd (five and 47 at 8 bits).
     - ``parasitic_follows_the_unit_and_the_side`` and ``every_resolution_fills_its_array``.
       The weights bench prints offset and parasitic, 53.36 and 53.27 LSB at tt, so mid-scale
       sits 0.05 LSB from VDD/2.

   * - P4
     - With 1 to 3 bits the TOP lane lies left of the free place's centre, and the Metal5
       bridge of its via stack was drawn from the centre to the right. At 1 bit the bridge
       missed both vias and TOP was cut off from the array, and at 2 and 3 bits TopVia1 stood
       half off the Metal5.
     - high
     - The bridge spans both the TopVia1 enclosure and the Via4 pad, on whichever side the
       lane lies.
     - ``layout_invariants_hold_at_every_size`` (found by it at 1 bit). A sign-off run of
       drc, lvs and lef on cdac_half built at each of 1 to 10 bits passed every check.
   * - P5
     - At 9 and 10 bits the TOP lane lies beyond the plate, and the Metal5 bridge came within
       115 nm of the next column's plate (M5.b is 210 nm) at the smallest pitch that the unit
       alone needs. DRC found it at 10 bits.
     - medium
     - The spec reader holds the x pitch to the TOP lane's via pad plus M5.e (5.31 µm at 9
       bits and 5.72 µm at 10, since the via stack moved onto the lane in step 3).
     - The spec case ``top_lane_pitch``, one grid step under 5.31 µm, and the sign-off run of
       drc at 9 and 10 bits on the smallest width and pitch.
   * - P6
     - The GDS check and the Rust check accepted a transistor that lay in the hole of any
       closed ring. A random draw of 18 layout faults planted into the merged GDS (seed
       20261219) left three survivors, each a 1 µm gap cut in the own ring of hv_inv_x2,
       hv_inv_x4 or hv_nand2 with the pSD pulled back, while the bank's ring still enclosed
       them.
     - medium
     - Every p+ polygon whose bounding box encloses a channel must hold it in a hole, so an open
       ring fails where an outer ring is closed. In the layout database every cell that draws
       gates must close its own ring around them.
     - The generated cases of checks/test_gds_invariants.py (a gap in each of the three
       cells, and a 5 nm gap), ``gapped_ring_inside_a_closed_ring_fails_in_its_own_cell``,
       and the faults ``ring_gap_x2`` and ``ring_gap_x2_database`` of ``signoff run``.
   * - P7
     - Invariant 1 counted only B0 to B7, so a unit moved between the offset and ground groups
       was caught by LVS alone.
     - low
     - Invariant 1 also counts the offset group on BOFF and the active units on VSS against
       the counts that ``tremmet counts`` derives from the spec.
     - ``unit_moved_between_offset_and_ground_fails_both_ways``, the counts cases of
       checks/test_gds_invariants.py, and the fault ``offset_to_ground``.
   * - P8
     - The shield strips between rows took the plate's width for its height. On the 3.25 µm ×
       3.0 µm unit of 9 bits they shrank to 70 nm and touched the plates, which the layout
       trace reported as VSS shorted to B0.
     - high
     - The frame keeps the plate's height apart from its width, and the strips, the free
       places' patches, the lanes' top and the plates' vias use the height.
     - ``layout_invariants_hold_at_every_size`` (found by it), and the sign-off run of drc, lvs
       and lef at 9 and 10 bits.
   * - P9
     - The weights bench with trapezoidal integration stopped on "Timestep too small" at an
       RST edge in mismatch sample 2, and left a superposition error of −0.004 to
       −0.0075 LSB that longer states did not show.
     - medium
     - The weights bench integrates with Gear, with KLU at the default tolerances. States of
       0.4 µs moved no weight by more than 0.0001 LSB against 0.8 µs.
     - The 40-sample run of the weights bench. The reset bench still uses trapezoidal
       integration at the corners.
   * - P10
     - The LSB checked against VDD·C_u/C_total with the kit's C_u alone was 3 to 5 % off,
       because every unit carries extracted fringe to TOP that moves with the code.
     - low
     - The check counts each code unit's own extracted coupling to TOP into C_u.
     - The row ``lsb_formula`` (±1 %): −0.006 % at every corner.

   * - P11
     - At the top of the range at fast the loop gain was 57.8 dB with one NMOS output cascode.
       With OUT held, 34.5 nS of the output conductance flowed from OUT through the cascode's
       drain to the substrate and not through its channel: the HV NMOS's impact ionisation at
       2.8 V across the cascode, which no cascode gain removes.
     - high
     - A second NMOS cascode MDNC2, gated at vref, splits the voltage so that each drain stays
       below about 2 V.
     - ``buffer_gain``: 65.1 dB at fast, 66.2 dB at slow and 66.5 dB at tt on the extracted
       buf_ab.
   * - P12
     - The pairs' hand-over step, which the INL row sees, came mostly from the cross mirrors
       (DNB to MNBC, DPB to MPBC). In weak inversion two 2 µm² devices mismatch in current by
       several percent, and the error moves the offset of one region only, while the output
       mirrors' errors cancel between the regions.
     - medium
     - The cross mirrors grew to two fingers of 2 µm × 4 µm.
     - ``buffer_inl`` over 40 samples: the worst schematic INL went from 0.70 to 0.61 LSB, and
       the extracted cell gave −0.545 / +0.599 LSB.
   * - P13
     - ngspice finds no operating point of the buffer at mid-range from scratch at slow, and
       its transient op then ran for more than ten minutes.
     - medium
     - buffer_ac sweeps the follower from the low end and gives every node's voltage as
       ``.nodeset`` to each AC run, with the transient op off and the Newton iterations
       bounded, so a run that does not converge fails at once.
     - benches/test_buffer_ac.py, with a cell that has no DC solution among its cases.
   * - P14
     - The boost loop of the drawn gain 9/5 · 1/2 gave a falling slew at slow of 1.46 V/µs on
       the extracted cell, because the NMOS wide-swing cascodes starve the diode and its copies
       at the slewing current.
     - medium
     - The drawn loop gain is 16/8 · 1/2 = 1.0, so a full slew runs at MLIM's current. Near
       balance the rectifier stays in its dead zone, and sweeps of the follower up and down
       over the whole supply at three corners gave the same largest current both ways.
     - ``buffer_slew_down``: 1.72 V/µs at slow on the extracted cell.
   * - P15
     - The GDS check ran on cdac_half only and stopped on buf_ab with "no unit capacitor". Of a
       random draw of 30 layout faults planted in the merged GDS of buf_ab, 7 survived sign-off's
       DRC and LVS: a 1 µm gap in the guard ring of bands 7, 5, 3 and 0, whose Metal1 keeps the
       ring one net, and the GatPoly of the dummy finger at either end of the P input row.
     - high
     - The check runs on every signed cell with its schematic: invariant 3 on its rings, and a
       fifth invariant that counts the MDUMMY-labelled fingers at the ends of their rows against
       the MDUMMY elements of the schematic. buf_ab's schematic now lists the shared row's two
       dummies, and the matched primitives label theirs. Sign-off's LVS still passed buf_ab
       with one dummy's GatPoly deleted (89 devices, run on a copy), so the GDS check is the
       one that catches it.
     - ``make gds-invariants`` over build/signed.txt, and
       ``test_planted_fault_in_buf_ab_fails`` with the four ring gaps, a gap in a vertical side
       of band 7's ring and both dummy ends. The draw named six places for its seven survivors,
       so the vertical-side gap stands in for the seventh.
   * - P16
     - ``tremmet build`` left the one-cell GDS of a renamed or removed cell in
       build/gds/cells, which the merge and ``make size-check`` glob, so a working tree could
       pass a check that a clean clone fails, or the other way round.
     - medium
     - The build removes the one-cell GDS files and cell views under its output folder that it
       did not write, after the new ones are in place, and prints how many.
     - ``rebuild_removes_the_views_of_a_renamed_cell`` and its two neighbours in
       crates/tremmet/tests/builds.rs.
   * - P17
     - The spec reader called into cdac_half for the smallest pitch and unit of the bits, and
       the size file reader returned the spec's error type, so the reader could not be tested
       or changed without the layout.
     - medium
     - The reader imports nothing from the blocks. ``blocks::read_spec`` reads a spec and then
       runs the blocks' own check of the lanes, with the file, line and key of the spec, and the
       size file reader has its own error type.
     - ``reader_and_size_file_stand_apart_from_the_blocks``,
       ``reader_accepts_what_the_blocks_refuse`` and every case of
       crates/tremmet/tests/spec_cases.rs with its message unchanged.
   * - P18
     - The quarter-pair patch applied with a fuzz of 2, because its context still held the old
       boost count of 9 fingers.
     - medium
     - The patch was made again from the size file of today, and its first lines say what it
       changes.
     - checks/test_faults.py: every patch under tests/faults applies through
       ``git apply --check``, which takes no fuzz, and says in its first line that it is a
       deliberate test bug.
   * - P19
     - The memory bench's halves, taken as their capacitances, had an ideal reset of 1 kΩ. As
       the bottom plates fell in 10 ns the top plate dipped to −1.2 V, opened the NMOS of its
       off retiming switch and pulled ``bufin`` down, which showed as +7.4 LSB of memory that
       the extracted halves do not have.
     - medium
     - The ideal reset is 50 Ω, which holds the plate within 0.1 V of VSS.
     - The run of the bench on the extracted halves at tt, printed beside the bench's in
       Memory at bufin, section Halves as their capacitances.
   * - P20
     - At ngspice's default reltol of 1e-3 the first-update errors, a few 1e-4 of the step,
       moved by up to 0.04 LSB with the step size, enough to hide a sixth of the row.
     - medium
     - The memory bench runs Gear at reltol 1e-4 with 40 ns steps, where Gear at 40 ns and
       trapezoidal at 20 ns agreed within 0.002 LSB.
     - The comparison in Memory at bufin, section Halves as their capacitances.
   * - P21
     - A wire from COMP to TOP in the benches of a half alone put COMP's coupling to the lanes
       under its plate on the top plate, which made bits 0 to 3 up to 0.026 LSB heavier and
       the half's DNL −0.077 LSB at tt against −0.023 LSB.
     - medium
     - A follower of gain 1 drives COMP from the top plate in those benches, as OUT does in
       the block.
     - ``signoff sim signoff/dac8.toml weights`` at three corners (Capacitor half, section
       Compensation capacitor).
   * - P22
     - The kit's KLayout deck passed a compensation MIM of 4.125 µm that leaves 235 nm of
       Metal5 beside the next plate, against M5.e of 240 nm, because it checks M5.e only
       against the wide part of the same shape.
     - medium
     - The spec reader holds the rule as the kit states it and refuses 4.125 µm.
     - ``comp_wide.spec`` in crates/tremmet/tests/spec_cases.rs, and the row
       ``kit:drc:m5e_wide_pair`` in signoff/pending.
   * - P23
     - With the top plates and ``bufin`` floating at the start, the memory bench's operating
       point fell back to source stepping, after which ngspice keeps 1 pS of gmin from every
       node to ground for the whole run. An extracted top plate of about 716 nodes then lost
       2 nA (0.39 mV/µs at code 255), which OUT showed as 0.21 LSB of drift after 5 µs, and
       figures at fast moved by up to 0.027 LSB.
     - medium
     - The bench starts with both plates in reset and one switch on, so its operating point
       converges by gmin stepping, and its post script refuses a log that mentions source
       stepping. The block's dynamic bench, fully extracted, needs the same start.
     - ``test_every_node_has_a_path_at_the_operating_point`` and
       ``test_source_stepping_fails_the_log`` in benches/test_bufin_memory.py, and the run on
       the extracted halves in Memory at bufin.

The tables are kept up to date as each step of the order of work lands.
