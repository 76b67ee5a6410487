Design review findings
======================

The design was read against the specification twice before any circuit was built. The first
reading is the document "Design review of the architecture" (findings R1 to R9). The second is a
list of cases found by reading the plan, filed as the issue "Cases from a second review of the
plan" (cases S1 to S6 below). Each finding is listed with the case that fails, its severity, the fix
or the reason for none, and the test or run that covers it. A finding whose part is not built yet
stays open, and its item stands in ``signoff/pending`` with the rule it sets for that part.

The bit cell is the only block built so far. Findings R5, R6, R7 and R9 concern it.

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
     - ``z8t_column16`` will contain its row drivers and timer, and its bench will drive only CLK,
       ROW, READ, WRITE, SEL and DIN.
     - Open, the column is not built. The pytest that fails when a bench drives an RWL, WWL, SAE
       or RS net comes with the column.
   * - R2
     - NR0 halved cannot fail read_access, and at the smallest bin half of NR0 has no model.
     - high
     - NR is 0.84 um in one finger (see the sizing report), so half of it is 0.42 um and still has
       a model. The read_access and sense_margin fault entries come with the column.
     - Open for the faults (``z8t:faults:*``). The NR width is held by the fault-width test
       (``tests/test_faults.py``) once the NR0 patch exists.
   * - R3
     - A load on one SA node alone gives 65 to 97 mV of systematic offset.
     - high
     - Every load on IN will have its twin on INB, and the extracted C of IN and INB will be
       compared, failing above 0.2 fF.
     - Open, the sense amplifier is not built.
   * - R4
     - The offset sigma cannot see a 20 % narrow SA device.
     - medium
     - The narrow-device fault will aim at sa_offset_systematic only.
     - Open, the sense amplifier is not built.
   * - R5
     - CI runs past 60 min on 2 cores once faults are scheduled as signoff schedules them.
     - high
     - The sign-off run is timed on two cores for every slice, and the table in the cell
       description (section Run time) is kept current.
     - The timed runs recorded in the cell description. The array items that dominate the budget
       are not built yet.
   * - R6
     - With PD at 0.42 um the threefold pull-up fault is not caught, and half-selected cells flip
       when WWL opens on an undriven pair.
     - high
     - PD is sized for the half-select hold (row halfselect_hold). The threefold pull-up fault is
       judged at all 15 points of write_trip.
     - halfselect_hold and write_trip in ``signoff run``, the ``pullup_3x`` fault entry, and the
       sizing test of the faulted trip at fs, 1.2 V, 125 C (``tests/test_size.py``). The
       writeback_close row comes with the column.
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
     - The access target will be searched only after the RWL edge and must settle at the expected
       data. Every bench of the cell starts from an ``.ic`` on the storage nodes.
     - Open for the column reads, which are not built.
   * - R9
     - A deck that names a mismatch section, or never uses ``{vdd}``, is refused by signoff.
     - medium
     - Every deck carries only the plain process section and is fed from ``{vdd}``; the project's
       runner swaps in the ``_mm`` section and the seed for its own Monte Carlo runs. The
       retention bisection takes ``{vdd}`` as its upper bound.
     - The deck tests in ``tests/test_benches.py`` and the runner tests in
       ``tests/test_runner.py``; ``signoff sim signoff/z8t.toml retention --schematic`` prints a
       figure at every corner. The sa_offset deck comes with the sense amplifier.

Second review
-------------

All six cases concern blocks that are not built yet. Each held for the plan as written, so each
rule is recorded with the pending item of the part it guards.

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
     - ``z8t:spec:sense_margin``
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
     - ``z8t:spec:read_access``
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
     - ``z8t:spec:pattern_flips``
   * - S6
     - DOUT returns to a fixed level once precharge restarts, so a user sampling at the next
       clock edge reads wrong data while read_errors, sampled early, stays at 0.
     - Each DOUT bit gets an output latch that closes before precharge and holds until the next
       read. read_errors is sampled just before the next starting clock edge.
     - ``z8t:spec:pattern_read_errors``
