Design review findings
======================

The design was read against the specification twice before any circuit was built. The first
reading is the document "Design review of the architecture" (findings R1 to R9). The second is a
list of cases found by reading the plan, filed as the issue "Cases from a second review of the
plan" (cases S1 to S6 below). Each finding is listed with the case that fails, its severity, the fix
or the reason for none, and the test or run that covers it. A finding whose part is not built yet
stays open, and its item stands in ``signoff/pending`` with the rule it sets for that part.

The bit cell, the sense amplifier slice and the 16-row column (on its schematic) are built. The
array is not. The review's second round (findings R10 to R14) came after the cell was built, and its
third round (findings R15 to R20, the periphery and read-path plan) after the column was built on
its schematic. Finding R21 concerns the column description.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A column bench that drives RWL and WWL measures its own edges. Moving the bench's RWL
       edge by 25 ps moves dv_sae_mv from 60 to 15 mV at ss, 1.2 V, 125 C.
     - high
     - ``z8t_column16`` contains its 16 row drivers, the timer and the input latches, and its
       testbenches drive only CLK, RESET, ROW, READ, WRITE, SEL and DIN. RWL, WWL, SAE, RS_B and
       PRE_B are measured on inner nets.
     - ``test_bench_drives_no_inner_net`` in ``tests/test_column.py`` fails when a column
       testbench drives an RWL, WWL, SAE, RS or PRE_B net. The column rows hold on the schematic
       at every locked corner with CLK as the only timing input (column description).
   * - R2
     - NR0 halved cannot fail read_access, and at the smallest bin half of NR0 has no model.
     - high
     - NR is 0.84 um in one finger, so half of it is 0.42 um and still has a model. The timer is
       never slowed to make the fault visible.
     - NR0 halved in the read cell was run on the schematic at ss_hot and at fs_cold (the corner of
       least dv_sae): access moved by 0.8 ps and 2.8 ps and dv_sae by 35 and 31 mV, so neither row
       can catch it (column description, section NR0 halved). The two ``[[fault]]`` entries come
       with the column layout, and are expected to be listed misses.
   * - R3
     - A load on one SA node alone gives 65 to 97 mV of systematic offset.
     - high
     - Every load on IN has its twin on INB (dummy inverter and gate, mirror-image rows and
       crossovers), and ``flux_octet.capbalance`` compares the extracted C of IN and INB, failing
       above 0.2 fF.
     - sa_offset_systematic in ``signoff run`` on the extracted slice, and the capacitance check
       with its tests (``tests/test_capbalance.py``). See the sense amplifier description for the
       extracted figures.
   * - R4
     - The offset sigma cannot see a 20 % narrow SA device.
     - medium
     - The narrow-device fault aims at sa_offset_systematic only. Every SA finger is at least
       0.525 um wide, and the offset search covers plus and minus VDD/2 and fails when it does not
       bracket.
     - The ``sa_narrow_input`` fault entry, the Pelgrom test of the faulted sizes
       (``tests/test_hand_sa.py``) and the offset search tests just past the window
       (``tests/test_sa_benches.py``). On the schematic the fault gave -31.9 mV at tt against
       -0.085 mV at worst without it.
   * - R5
     - CI runs past 60 min on 2 cores once faults are scheduled as signoff schedules them.
     - high
     - The sign-off run is timed on two cores for every slice, and the budget table of the Run
       time document is kept current.
     - The timed runs recorded in the Run time document: the whole ``.ci/run`` took 15 min 37 s
       on two cores with the cell, the slice and the column schematic. The array items that
       dominate the budget are not built yet.
   * - R6
     - With PD at 0.42 um the threefold pull-up fault is not caught, and half-selected cells flip
       when WWL opens on an undriven pair.
     - high
     - PD is sized for the half-select hold (row halfselect_hold). The threefold pull-up fault is
       judged at all 15 points of write_trip.
     - halfselect_hold and write_trip in ``signoff run``, the ``pullup_3x`` fault entry, and the
       sizing test of the faulted trip at fs, 1.2 V, 125 C (``tests/test_size.py``). With the
       refined cell (PU 0.42/0.22 um, PD 0.92 um) the threefold pull-up leaves a worst trip of
       334.8 mV, so the fault is a listed miss (``z8t:faults:pullup_3x``) and its test an expected
       failure. writeback_close holds on the column's schematic.
   * - R7
     - The cell_area row is at risk (10 to 14 um2 against 12).
     - high
     - The sizing engine reads the layout generator's own area model, and the cell was drawn
       before the sizes were frozen.
     - cell_area in ``signoff run``, and the test of the area model against the bounding box
       that Magic writes (``tests/test_layout.py``).
   * - R8
     - The access measure can take a DOUT edge before RWL, and nothing defines the power-up state.
     - medium
     - The access target is searched only after the RWL edge and must settle at the expected data
       and hold it until the next clock edge, or no figure is printed; dv_sae is signed towards the
       expected data. Every state-holding block has a reset input, and every bench starts with
       RESET.
     - ``test_reads_need_the_data_and_recover_from_a_busy_start`` in ``tests/test_column.py``: a
       read with the expected data inverted gives no figure. RESET clears the output latch, so
       DOUT starts on the wrong side of the first read in every column_read run, and its access
       is measured from the RWL edge forward.
   * - R9
     - A deck that names a mismatch section, or never uses ``{vdd}``, is refused by signoff.
     - medium
     - Every deck carries only the plain process section and is fed from ``{vdd}``; the project's
       runner swaps in the ``_mm`` section and the seed for its own Monte Carlo runs. The
       retention bisection takes ``{vdd}`` as its upper bound.
     - The deck tests in ``tests/test_benches.py`` and the runner tests in
       ``tests/test_runner.py``; ``signoff sim signoff/z8t.toml retention --schematic`` prints a
       figure at every corner, and so does ``signoff sim signoff/z8t.toml sa_offset`` for the
       slice.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - The half-select hold was judged at ff only, but sf is weaker, and a longer pull-up makes it
       fail there.
     - high
     - halfselect_hold is judged at ff_cold and sf_hot. The refinement of ``make size`` keeps the
       half-select butterfly at least 4 sigma above zero at every process at 1.95 V and 125 C
       whenever it changes the pull-up length or the PD to PG ratio, and PD grew from 0.72 to
       0.92 um with the pull-up length of 0.22 um.
     - halfselect_hold at both corners in ``signoff run`` (0 of 40 seeds at each after
       extraction), the half-select figures of ``make mc`` (0 of 240 copies at sf and at ff, and
       the butterfly 4.04 sigma at sf on the extracted cell), and the Refinement section of the
       sizing report.
   * - R11
     - The array's worst-column timing figures take columns and cycles where they do not apply.
     - medium
     - dv_sae is taken over the selected columns in reads and the half-selected ones in writes,
       and wb_slack and wwl_close over the half-selected columns in writes.
     - Open, the array is not built (``z8t:spec:array_sense_margin`` and the two other array
       rows).
   * - R12
     - Mirrored columns do not match a slice drawn at the plain cell pitch.
     - medium
     - Columns are translated copies with a 0.14 um gap (pitch 7.49 um), so every column has the
       same bitline order. The slice is drawn at that pitch with its bitline x positions equal to
       the cell's.
     - ``tests/test_layout_sa.py``: the 2 by 2 tiling clean in the kit's DRC decks, bitlines of
       neighbouring columns apart, and the bitline x positions of cell and slice equal.
   * - R13
     - The power-up bench can fail a good column or pass a stuck one.
     - medium
     - After RESET the bench writes a known word, reads it, writes and reads its complement, so
       one read differs from the reset value and no read depends on data a busy start could have
       overwritten. The timer latches, and the READ and WRITE latches that the timer holds, are
       the only ``.ic`` besides the cells.
     - powerup_recovery on the schematic in ``signoff run`` (0 errors at every corner) and the run
       with RESET held inactive, which reports errors
       (``test_reads_need_the_data_and_recover_from_a_busy_start``).
   * - R14
     - A 3-sigma write-trip target leaves 29 % of 256-cell arrays with a cell below 300 mV.
     - medium
     - The refinement keeps the write trip's mean under mismatch at fs, 1.2 V, -40 C at least 4
       sigma above 300 mV. It runs before the slice is drawn, because it sets the column pitch.
     - The write-trip Monte Carlo of ``make mc`` (5.00 sigma over seeds 1 to 40 on the extracted
       cell) and the Refinement section of the sizing report (4.35 sigma by Pelgrom, 4.00 over
       the seeds, on the schematic).

Second review
-------------

The six cases concern the column and the array. S1, S3, S5 and S6 are built into the column and
judged on its schematic; S2 and S4 wait for the array, and their rules stand with its pending
items.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - id
     - failing case
     - rule for the part
     - where it stands
   * - S1
     - The latch senses IN and INB behind the read switches, which lag RBL and RBLB. At 50 mV on
       the bitlines the latch may see only about 18 mV, so the sense_margin row can pass while a
       slice with a 2-sigma offset misreads.
     - dv_sae_mv is the smaller of the RBL/RBLB and IN/INB differentials when SAE crosses VDD/2,
       both signed towards the expected data. The 50 mV limit stays.
     - column_read prints it so. sense_margin holds on the schematic (372 mV at worst, fs_cold)
       and stays pending until the column is drawn.
   * - S2
     - The sense and write-back margins are judged only on the column, whose RWL sinks one cell
       current and whose WWL drives two gates. In the array the margins shrink and nothing judges
       them, because the pattern runs without mismatch.
     - The array gets its own binding rows, at every corner and for the worst column: differential
       at SAE at least 50 mV, write-back slack and WWL close at least 0 ns.
     - ``z8t:spec:pattern_flips``
   * - S3
     - An ``.ic`` can stand in for a reset, so a timer latch that powers up busy is never tested.
     - The column and the array get a reset input that forces the timer idle, WWL low, RWL high
       and PRE_B low. An ``.ic`` is allowed on storage cells only, and one bench starts with the
       timer latches in the wrong state.
     - The column's RESET and column_powerup (finding R13).
   * - S4
     - With a checkerboard and 4:1 interleaving every word is 0000 or 1111, so crossed data bits
       pass the pattern.
     - The four written words are preloaded with 1110, 1101, 1011 and 0111 and written and read
       back as 0001, 0010, 0100 and 1000. All other cells keep the checkerboard.
     - ``z8t:spec:pattern_read_errors``
   * - S5
     - Nothing says whether ROW, COL, DIN and WRITE are captured at the clock edge. An input that
       changes after the edge opens the wrong row's WWL.
     - ROW, COL, DIN, READ and WRITE are latched at the starting clock edge until the cycle ends,
       and the pattern bench changes them soon after each edge, at the stated hold time.
     - The column latches ROW, SEL, DIN, READ and WRITE, and its benches change them 0.5 ns after
       each edge (``test_inputs_change_a_hold_after_each_edge``). The array's pattern bench is
       open with ``z8t:spec:pattern_flips``.
   * - S6
     - DOUT returns to a fixed level once precharge restarts, so a user sampling at the next
       clock edge reads wrong data while read_errors, sampled early, stays at 0.
     - Each DOUT bit gets an output latch that closes before precharge and holds until the next
       read. read_errors is sampled just before the next starting clock edge.
     - The slice's output latch, and column_powerup samples read_errors just before the next
       edge. The array's pattern is open with ``z8t:spec:pattern_read_errors``.

Periphery and read path
-----------------------

The third round read the plan for the drawn periphery and the redesigned read path. Most of its
findings concern parts that are not built yet. Each is marked open until the part that covers it
exists, and the part's items stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The replica cells are held through their WBL pairs, four storing 1 and twelve storing 0.
       Drawn as an abutted column, their joined WBL metal shorts VDD to VSS.
     - high
     - Replica WWL is tied to VDD, the row's WWL load stays the timer's lumped devices on
       ``wwlr``, and the WBL pair is cut between the two groups by a strap row drawn as its own
       cell, or every replica cell stores the same data and the sense margin is measured again.
     - Not yet covered. The timer's layout with its replica column comes with the column tile,
       with a generator test that compares the replica column's nets with the timer netlist, and
       LVS and powerup_recovery on the extracted tile (``z8t:spec:powerup_recovery``).
   * - R16
     - OLE closes a fixed six stages after SAE. With the extracted slice, XB flipped 1.47 ns after
       SAE while OLE closed 1.58 ns after it on the schematic, and at tt OLE fell only 66 ps
       before PRE_B.
     - high
     - The end of the read is timed from a decision-qualified OLE or from XB having settled,
       precharge restarts only after OLE has fallen, and OLE's driver is sized for 16 slices.
     - Not yet covered. The read path's redesign adds the own figures ``xb_to_ole_ns`` and
       ``ole_to_pre_ns``, at least 0 at every locked corner.
   * - R17
     - The built device tables give the array about 4,500 transistors, so one pattern run needs
       about 4 GB and the RS fault's five corners in series about 50 min.
     - high
     - The array issue starts with the array netlist and one pattern corner timed on two cores,
       schematic and extracted, with its peak memory, and the RS fault goes to the trimmed array
       if a corner takes over 4 min.
     - Not yet covered. The array is not built (``z8t:spec:pattern_flips``).
   * - R18
     - RWL is minimum-width metal2, about 107 ohm across 16 columns. At 4.1 mA the far column's
       RWL rises by about 0.2 V, and C-only extraction of the array would hide it.
     - high
     - A bench of one extracted row driver on a 16-column row with wire resistance measures the
       far column's RWL, and the wire is sized or strapped from it.
     - Not yet covered. The bench comes with the row driver's layout.
   * - R19
     - The half-select butterfly crosses five times at sf, 1.95 V, 125 C, and the figure did not
       say which eyes it takes.
     - medium
     - The figure takes the two outer eyes, found by counting crossings, and reports the inner
       ones beside them. A butterfly with one crossing gives no figure.
     - The post-processing tests in ``tests/test_halfselect_snm.py`` (five and three crossings,
       each with the smaller eye first and second, and one crossing, which must fail), and the
       comparison with a run of one cell instance in the cell description (section Second
       methods).
   * - R20
     - The real WBL carries 24.7 to 32.4 fF after extraction against 14.5 to 15.4 fF on the lumped
       replica that times WWL, so wb_slack stays positive only through gate delay.
     - high
     - When the timer is drawn, its replica write bitline carries the extracted WBL's capacitance
       within 10 % at tt.
     - Not yet covered. It comes with the timer's layout, with writeback_slack on the extracted
       tile (``z8t:spec:writeback_slack``).

Column description
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - A CLK edge soon after RESET falls may start no cycle; the documents gave no least time.
     - medium
     - The column description states the least time its runs cover, 2.075 ns.
     - Stated in the column description (section Power-up and RESET).
