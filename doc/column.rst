16-row column
=============

``z8t_column16`` is one column of the memory: 16 ``z8t_cell`` instances on one pair of read and
one pair of write bitlines, one ``drwb_sa`` slice, 16 row drivers, the input latches and a
self-timed timer. A cycle starts at a rising edge of CLK and every phase after it comes from the
timer, so the access time, the differential at the sense enable and the write-back timing are
properties of the column. A testbench drives only CLK, RESET, ROW0 to ROW15, READ, WRITE, SEL and
DIN. The column is described here as a schematic. Its layout is not drawn yet.

Ports
-----

The row selects are spelled ROW0 to ROW15 in the netlist, in that order.

==============  =========  ==============================================================
port            direction  function
==============  =========  ==============================================================
ROW0 to ROW15   input      one-hot row select, captured at the starting clock edge
CLK             input      a rising edge starts a cycle when READ or WRITE is captured high
RESET           input      forces the timer idle, every WWL low, every RWL high and PRE_B
                           low, and clears the input and output latches (DOUT = 0); its
                           least time before the first clock edge is in Power-up and RESET
READ            input      read the selected row
WRITE           input      write the selected row (read first, then write back)
SEL             input      column selected; with SEL low a write rewrites the cell's own data
DIN             input      write data
DOUT            output     data of the last read, held until the next read
VDD, VSS        supply     supply and ground, wells tied inside
==============  =========  ==============================================================

READ and WRITE high together are not a legal cycle. The timer treats it as a write with the output
latch closed, but the slice's switch decoder is not defined for it.

Blocks
------

The netlist is rendered by ``flux_octet.netlist`` from the device tables in
``flux_octet/blocks/column.py`` and the sizes under ``[z8t_column16]`` in ``design/sizes.toml``.
The cell and the slice come from their own netlists. Every finger is its own instance.

=============  =================================================================  ============
subcircuit     contents                                                           devices
=============  =================================================================  ============
z8t_rowdrv     RWL = NAND(ROW, RWLEN) through two inverters, WWL = ROW AND WWLEN  22
z8t_inlatch    transmission-gate latch with a clocked keeper and a reset nfet     11
z8t_timer      start pulse, busy latch, capture enable, precharge, replica        262 and 20
               bitlines, sense enable, write-back and WWL control, completion     instances
z8t_column16   16 cells, 16 row drivers, 18 input latches, the timer, the slice   52 instances
=============  =================================================================  ============

Inner nets that the benches measure are nets of the top subcircuit: ``rwl0`` to ``rwl15``,
``wwl0`` to ``wwl15``, ``sae``, ``pre_b``, ``rbl``, ``rblb``, ``wbl`` and ``wblb``. The slice's
latch nodes are ``xsa.in`` and ``xsa.inb`` and the cells' storage nodes ``xc<row>.q`` and
``xc<row>.qb``.

Row driver
~~~~~~~~~~

The RWL pull-down serves the 16x16 array as well, where a selected row sinks the read current of
16 columns. Once the bitlines are low, the unselected cells of the worst background feed about
4.1 mA into a row at ff, 1.95 V, -40 C. The pull-down is sized so that RWL rises no more than
5 % of VDD (97.5 mV) at that current. Four 6.0/0.15 um fingers give 78.3 mV at -40 C, 124.4 mV at
27 C and 182.6 mV at 125 C, where the cell currents, and with them the row current, are lower.
The figures come from the study bench ``rwl_drop``, which loads one driver with 4.1 mA.

========  ============================  ======================================================
device    size (W/L um)                 role
========  ============================  ======================================================
RON       4 x 6.0/0.15                  RWL pull-down
ROP       2 x 2.0/0.15                  RWL pull-up
RMN, RMP  2 x 1.0/0.15, 2 x 2.0/0.15    predriver of the RWL stage
WON, WOP  2 x 0.84/0.15, 2 x 1.68/0.15  WWL driver, sized for the 32 pass gates of an array row
========  ============================  ======================================================

Input latches
~~~~~~~~~~~~~

ROW0 to ROW15, SEL and DIN are captured in the column's input latches, and READ and WRITE in two
more inside the timer, so that the operation under way is part of the timer's state. All 20 are
transparent while CAPT is high. CAPT falls with the clock edge (a NOR of CLK, the cycle enable and
RESET that drives the latches directly) and CAPTB rises one NAND later. The latches stay closed
until the cycle ends and are cleared while RESET is high.

The inputs must hold for 0.5 ns after the clock edge. On the waveforms of ``column_write``, CAPT
is below 20 % of VDD within 0.14 ns of the edge and CAPTB above 80 % within 0.34 ns at ss, 1.2 V,
-40 C, the slowest point found (0.24 ns at ss, 1.2 V, 125 C).

Timer
~~~~~

The timer runs one cycle from one clock edge.

#. Start. A pulse from CLK and a three-stage delay sets the busy latch when READ or WRITE is
   captured and RESET is low. The latch drives the cycle enable EN.
#. Release. EN turns precharge off (PRE_B high), turns the read switches on (RSE), enables the
   write buffers (WE) and lowers RWL of the captured row.
#. Sense. A replica bitline of 16 ``z8t_cell`` instances, four of which are pulled by their own
   row driver while the other twelve store 0, falls four times as fast as a read bitline. A NAND
   that it shares with a latch raises SAE. The latch holds SAE, because the replica recovers
   through its own cells once their RWL closes. The read switches turn off as SAE starts.
#. Read. OLE opens the slice's output latch with SAE. RWL returns two stages after SAE, and the
   cycle ends four stages after that, once the output latch has taken the data.
#. Write. WBE turns the write-back drivers on with SAE. A replica write bitline, the slice's
   write-back stack on the pass-gate drains of 16 cells, opens WWL once it is low. A replica WWL
   with the gate load of a 16-cell row closes WWL once it is high, and the cycle ends once it is
   low again. RWL stays low for the whole write cycle.
#. End. The completion resets the busy latch, which drops EN and with it every phase. Precharge
   restarts three stages later.

RESET clears the busy latch, which drops EN, and clears the READ and WRITE latches. Every other
latch of the timer resets from EN, so the timer leaves any state, including a busy one, within a
few stages of RESET.

The replica bitline makes SAE track the cell current over corners. The replica WWL carries the
load of an array row, while a WWL of the column drives one cell, so the column's WWL closes well
before the timer sees its replica close.

Operation
---------

Timing
~~~~~~

The edges below are the first read of ``column_read`` (row 15, every cell storing 1) and the
second cycle of ``column_write`` (row 0 with SEL low), in ns after the clock edge, on the schematic.
They were made by ``python3 -m flux_octet.column_timing tt ss_hot`` at commit 0d25e2a.

==============================  =======  ===========
read                            tt (ns)  ss_hot (ns)
==============================  =======  ===========
PRE_B rises, precharge off      0.280    0.701
RWL15 falls                     0.528    1.432
replica bitline at VDD/2        0.550    1.495
SAE rises                       0.663    1.800
RSE falls, read switches off    0.705    1.923
OLE rises                       0.733    1.999
DOUT crosses VDD/2              0.937    2.538
RWL15 rises                     1.109    2.940
OLE falls                       1.268    3.382
PRE_B falls, precharge on       1.334    3.572
==============================  =======  ===========

==============================  =======  ===========
write, SEL low                  tt (ns)  ss_hot (ns)
==============================  =======  ===========
PRE_B rises, precharge off      0.280    0.701
RWL0 falls                      0.527    1.431
SAE rises                       0.662    1.792
WBE rises                       0.750    2.074
WBL at 10 % of VDD              0.836    2.361
WWL0 rises                      1.115    3.152
replica WWL rises               1.179    3.300
WWL0 below 10 % of VDD          1.588    4.378
PRE_B falls, precharge on       2.198    6.028
RWL0 rises                      2.315    6.297
==============================  =======  ===========

In a write, WWL closes before precharge restarts and RWL returns after that. In a read, RWL
returns before precharge restarts. The clock period must cover a write cycle and the reopening of
the input latches. The benches use 12 ns at 1.2 V and 5 ns at 1.8 and 1.95 V. At 1.2 V the column
is slowest at ss and -40 C, where the write cycle ends 10.07 ns after the clock edge (report Column
corners).

Power-up and RESET
~~~~~~~~~~~~~~~~~~

Every latch of the column starts from RESET. A timer that comes up busy finishes the operation it
holds. If it holds none, it waits for RESET, because nothing else ends the cycle. The
``column_powerup`` bench starts from that state.

RESET must fall at least 2.075 ns before the rising CLK edge of the first cycle, both at 50 % of VDD
at the column's pins. That is the least time at which the project's runs cover both a first read and
a first write: ``column_read`` reads and ``column_write`` writes 2.075 ns after RESET, and
``column_powerup`` writes 1.975 ns after it (``signoff run`` at commit 0d25e2a on the schematic at
the five corners of the specification, and ``column_write`` at all 45 points in the report Column
corners). An edge sooner after RESET may start no cycle (section Timer, step Start), and then the
operation of that cycle is lost.

Testbenches
-----------

The benches are plain decks rendered from templates into ``build/benches``. Each names only the
plain process section, is fed from ``{vdd}``, includes the cell, slice and column netlists and
starts with RESET high. Inputs change 0.5 ns after each clock edge, to the next cycle's values.
No bench drives an RWL, WWL, SAE, RSE, RS_B or PRE_B net, and a test in ``tests/test_column.py``
fails if one does. Only cell storage nodes carry ``.ic``, except in ``column_powerup``.

==================  ==================  ============================================================
bench               figures             method
==================  ==================  ============================================================
``column_read``     ``access_ns``,      Two columns share the inputs. ``xdut1`` stores 1 in every
                    ``dv_sae_mv``       cell and reads row 15 in the first cycle. ``xdut0`` stores 0
                                        everywhere but row 15, reads it (DOUT goes to 1), writes it
                                        to 0 and reads it again, with the full worst background.
                                        Access runs from RWL15 at VDD/2 to DOUT at VDD/2 towards the
                                        expected data, searched only after that RWL edge; DOUT must
                                        then stay on that side and reach 90 % of the way before the
                                        next clock edge, or no figure is printed. ``dv_sae_mv`` is
                                        the smaller of the RBL/RBLB and IN/INB differentials when SAE
                                        crosses VDD/2, signed towards the data. Both figures are the
                                        worse of the two reads, which are printed as well.
``column_write``    ``wb_slack_ns``,    Every cell stores 0. Cycle 1 writes a 1 into row 15 with SEL
                    ``wwl_close_ns``    high. Cycles 2 and 3 are writes with SEL low of row 0 (WBL
                                        falls) and row 15 (WBLB falls). The figures are the worse of
                                        those two cycles, and are printed only if every cell holds
                                        its expected value at the end.
``column_powerup``  ``read_errors``     The timer starts busy with nothing to finish (``.ic`` on its
                                        latches, READ and WRITE latches at 0). RESET arrives after
                                        0.5 ns. A 1 is written into row 15 and read, a 0 written and
                                        read. DOUT is sampled 50 ps before the next clock edge after
                                        each read.
==================  ==================  ============================================================

With the expected data of ``xdut1`` inverted, ``column_read`` prints no access figure, and with
RESET held low ``column_powerup`` reports one read error, because the timer stays busy. Both runs
are tests.

Results
-------

The figures come from ``signoff run signoff/z8t.toml -j 2`` at commit 0d25e2a, on the schematic
(signoff's ``/schematic`` items, with the cell and slice schematics). The rows themselves stay
pending until the column is drawn.

================  ==============  ========  ========  ========  ========  ========
row               bound           tt        ss_hot    ff_cold   fs_cold   sf_hot
================  ==============  ========  ========  ========  ========  ========
read_access       at most 3 ns    .         1.198 ns  .         .         .
sense_margin      at least 50 mV  625.0 mV  429.0 mV  651.5 mV  371.6 mV  595.2 mV
writeback_slack   at least 0 ns   0.279 ns  0.791 ns  0.193 ns  0.803 ns  0.252 ns
writeback_close   at least 0 ns   0.609 ns  1.650 ns  0.459 ns  1.712 ns  0.562 ns
powerup_recovery  0               0         0         0         0         0
================  ==============  ========  ========  ========  ========  ========

read_access is judged at ss_hot only. The access at the other corners is 0.409 ns (tt), 0.302 ns
(ff_cold), 1.436 ns (fs_cold) and 0.374 ns (sf_hot).

For comparison only, the reference paper gives a read time of 0.8 ns for its Z8T array
("Design of Low Power Zigzag 8T SRAM array with Differential Write Back Scheme", Table 3), in
another process. The column reads in 0.41 ns at tt, 1.8 V and 1.20 ns at ss, 1.2 V, 125 C.

``make corners`` runs the column's shortest bench, column_write, over the 45-point grid with the
extracted cell and slice (report Column corners), and ``make crossings`` runs it at the crossings
(report Crossings). On the schematic the column works everywhere. With the extracted cell and
slice of commit 0d25e2a it works at all 45 points and at the crossings. The read path is slower
with the extracted slice, because IN and INB carry about 16 fF of wiring each: an earlier drawing
of the slice gave 2.59 ns of access and 104 mV of sense margin at ss_hot. With the precharge and
logic pfets of the slice at 0.84 um (commit 21658c3), the half-selected write failed at ss and sf,
1.2 V, -40 C, because the write path did not force the latch before SAE and the write-back driver
left WBLB high when WWL opened. The SA description (section Results) gives the cause and the fix.

NR0 halved
~~~~~~~~~~

NR0 of the read cell (row 15) was halved to 0.42 um in a copy of the column netlist, in which row 15
uses a second cell subcircuit with that NR0, and the column_read deck was run through the project's
runner at ss_hot and at fs_cold, the corner of least dv_sae, at commit 0d25e2a. The run without the
change reproduces signoff's figures exactly. The replica is unchanged, so SAE does not move, and
neither read_access nor sense_margin fails, so the fault is not caught by either row.

========  ===================  ===================  ===================  ===================
point     access, NR0 0.84 um  access, NR0 0.42 um  dv_sae, NR0 0.84 um  dv_sae, NR0 0.42 um
========  ===================  ===================  ===================  ===================
ss_hot    1.1981 ns            1.1989 ns            429.0 mV             394.3 mV
fs_cold   1.4358 ns            1.4386 ns            371.6 mV             340.9 mV
========  ===================  ===================  ===================  ===================

Hand model
----------

``flux_octet/hand/column.py`` predicts the access time and the differential at SAE from a few
measured quantities: the read current of one cell, the capacitance of one extracted cell's RBL
(``build/extracted/z8t_cell.spice``) and of the slice's input with its read switch on and off, the
delay of a fanout-of-4 stage of the column's inverter, the level at which the worst background
holds RBL, and the current of the read switch over the IN voltage. The deck ``column_hand`` measures
them at each point.

* Replica: t_r = C_replica (VDD/2) / (4 I), with C_replica = 16 C_cell + C_slice,off.
* Sense: t_s = t_r + 3 stages (the replica NAND, the SAE predriver and driver).
* Access: t_s + 6 stages (the latch, OLG, OLI, the output latch's pass gate, XI, the DOUT driver).
* Bitline: dv_RBL = I t_s / (16 C_cell + C_slice,off), at most VDD less the held RBL level.
* Latch: IN falls from VDD as C_latch dV/dt = -I_switch(V) for t_s, with
  C_latch = C_slice,on - C_slice,off, and dv_IN = VDD - IN.
* dv_sae is the smaller of dv_RBL and dv_IN.

The access time must lie within 25 % and the differential within 40 % of ``column_read``, which
catches a factor of 2 either way. ``python3 -m flux_octet.hand.column`` (commit 0d25e2a, extracted
cell) gave:

==================  ===========  ==============  ============  ==========  ===========  ===========  ============  ============
point               I read (uA)  C bitline (fF)  C latch (fF)  stage (ps)  access hand  access sim   dv_sae hand   dv_sae sim
==================  ===========  ==============  ============  ==========  ===========  ===========  ============  ============
tt, 1.8 V, 27 C     394.0        16.2            10.2          50          0.456 ns     0.409 ns     696 mV        625 mV
ss, 1.2 V, 125 C    98.1         17.9            9.9           124         1.142 ns     1.198 ns     448 mV        429 mV
ff, 1.95 V, -40 C   588.8        15.3            10.3          40          0.363 ns     0.302 ns     726 mV        651 mV
fs, 1.2 V, -40 C    106.9        18.0            9.1           126         1.161 ns     1.436 ns     355 mV        372 mV
sf, 1.95 V, 125 C   436.4        15.1            10.5          48          0.444 ns     0.374 ns     758 mV        595 mV
==================  ===========  ==============  ============  ==========  ===========  ===========  ============  ============

At ss, 1.2 V, 125 C the hand access is 4.7 % short of the simulation. The differential is
predicted high at the fast corners, where the stage count overstates the sense delay, by 27 % at
sf, 1.95 V, 125 C, the largest difference. The access at fs, 1.2 V, -40 C is 19 % short. Every
point lies within both tolerances. With the slice of commit ce4862d, before its precharge and logic
pfets were widened, the differential at ff, 1.95 V, -40 C missed its tolerance (742 against 529 mV,
40.4 %). On the schematic the bitline moves tens of millivolts per picosecond, so the differential
at SAE is set by how far IN follows RBL through the read switch, not by the timer.
``tests/test_hand_column.py`` holds both tolerances at ss, 1.2 V, 125 C with the schematic cell,
so that it runs without a layout.

Run times
---------

The run times of the column benches in the sign-off, and their share of the CI budget, are in the
Run time document.
