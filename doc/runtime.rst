Run time
========

CI must finish within 60 minutes on two cores, so every block is timed with a whole
``signoff run`` pinned to two cores (``taskset -c 0,1``, ``-j 2``) as soon as it is signed off.
signoff runs the faults after every other check, two at a time, so on two cores each faulted row
runs its corners one after another.

Budget
------

The estimates are those of the flux-octet architecture (section Budgets, CI time and memory). The
measured column is the ``.ci/run`` of a clean clone at commit ae297d9, pinned by
``taskset -c 0,1`` with an empty HOME, with the other six cores idle.

.. list-table::
   :header-rows: 1

   * - step
     - estimate
     - measured on two cores
   * - install and unit tests
     - 8 min
     - 5 min 28 s (870 tests passed, 1 expected failure)
   * - build of every netlist and layout
     - 2 min
     - not timed alone (``make netlists benches layout`` took 2 s at commit 0d25e2a)
   * - DRC, LVS and extraction of the cell and the slice
     - 8 min
     - 7 s (drc 5 s, lvs 1 s, pex 1 s)
   * - cell rows, slice rows, and the column rows on the schematic
     - 4 + 2 + 3 min
     - 8 min 59 s (spec 539 s)
   * - array pattern
     - 12 to 17 min
     - not built
   * - faults (four cell faults and the narrow SA input)
     - 22 to 30 min
     - 58 s
   * - whole ``.ci/run``
     - 61 to 75 min
     - 15 min 37 s

The spec check is now the largest part. Most of it is the column, whose three testbenches run
transient cycles of 16 cells, the slice and the timer at the five corners of the specification.
The array pattern, the column layout and the faults that halve NR0 are not built yet, and they
will take most of the remaining budget.

Sign-off runs
-------------

The per-check times are those that signoff writes into its report (seconds).

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - lock
     - drc
     - lvs
     - pex
     - spec
     - faults
   * - ``signoff run -j 2`` pinned by ``taskset -c 0,1``, commit 0d25e2a, six other cores busy
     - 9 min 39 s
     - 0
     - 4
     - 2
     - 2
     - 501
     - 77
   * - ``signoff run -j 2`` pinned by ``taskset -c 0,1``, commit 21658c3, six other cores busy
     - 9 min 36 s
     - 0
     - 5
     - 2
     - 2
     - 496
     - 79
   * - ``signoff run -j 2`` inside the pinned ``.ci/run`` above, commit ae297d9
     - not timed alone
     - 0
     - 5
     - 1
     - 1
     - 539
     - 58
   * - ``signoff run -j 2`` inside a pinned ``.ci/run``, commit 50559a8, six other cores busy
     - not timed alone
     - 0
     - 4
     - 1
     - 1
     - 422
     - 38
   * - ``signoff run -j 5`` on eight cores, commit ce4862d
     - 4 min 48 s
     - 0
     - 4.5
     - 0.9
     - 0.9
     - 211
     - 76

The runs shared the machine with corner and Monte Carlo studies, so their times spread by tens of
percent, and the faults in particular depend on how the two slots are shared.

Studies
-------

The studies do not run in CI. Each was run by its module command on six cores that other studies
shared, with the number of workers given.

.. list-table::
   :header-rows: 1

   * - study
     - target
     - commit
     - workers
     - wall time
   * - cell corners (45 points, every cell testbench)
     - ``make corners``
     - 21658c3
     - 2
     - 1 min 54 s
   * - slice corners (45 points, three testbenches)
     - ``make corners``
     - 0d25e2a
     - 3
     - 2 min 38 s
   * - column corners (45 points, column_write)
     - ``make corners``
     - 0d25e2a
     - 3
     - 13 min 35 s
   * - cell hand check (45 points)
     - ``make hand``
     - 21658c3
     - 2
     - 1 min 52 s
   * - cell Monte Carlo (40 seeds)
     - ``make mc``
     - 21658c3
     - 2
     - 8 min 13 s
   * - slice offset Monte Carlo (1000 seeds at tt and ss_hot, schematic)
     - ``make mc``
     - 0d25e2a
     - 3
     - 55 min 17 s
   * - plots
     - ``make plots``
     - 21658c3
     - 2
     - 31 s
   * - sizing with refinement
     - ``make size``
     - 21658c3
     - 6 cores
     - 13 min 34 s
   * - crossings (cell, slice and column)
     - ``make crossings``
     - 0d25e2a
     - 3
     - 8 min 7 s
