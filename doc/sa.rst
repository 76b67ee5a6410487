DRWB-SA column slice
====================

``drwb_sa`` is the differential read and write-back sense amplifier that sits under every column,
after "A Large sigma-VTH/VDD Tolerant Zigzag 8T SRAM With Area-Efficient Decoupled Differential
Sensing and Fast Write-Back Scheme" (Wu et al.) as used in "Design of Low Power Zigzag 8T SRAM
array with Differential Write Back Scheme" (section II d). A latch sense amplifier reads the RBL
pair through two pfet read switches, write buffers force the latch to the input data in a selected
write, and write-back drivers return the latch data to the WBL pair, so that every cell of the row
is rewritten with its own data or with DIN. The slice has no timer of its own. Its phases (PRE_B,
RSE, SAE, WE, WBE and OLE) are inputs, driven by the timer of the 16-row column.

Ports
-----

======  =========  ====================================================================
port    direction  function
======  =========  ====================================================================
RBL     inout      read bitline, true side
RBLB    inout      read bitline, complement side
WBL     inout      write bitline, true side, pulled low by the write-back driver
WBLB    inout      write bitline, complement side
SEL     input      column selected
READ    input      read cycle
WRITE   input      write cycle
DIN     input      write data
PRE_B   input      precharge of both bitline pairs and the latch nodes, active low
RSE     input      read switch enable, gated by the decoder into RS_B
SAE     input      sense enable, turns on the latch tail
WE      input      write enable, gated by the decoder into WSE
WBE     input      write-back enable
OLE     input      output latch enable, transparent while high
MUX     input      drives DOUT from this slice (its share of the 4:1 data-out mux)
RESET   input      clears the output latch (DOUT low)
DOUT    output     data out, tri-state while MUX is low
VDD     supply     pfet sources and n-well
VSS     supply     nfet sources and p-substrate
======  =========  ====================================================================

The inner nets IN and INB (latch nodes), RS_B (read switch gate) and WSE (write enable of the
buffers) must be labelled in the top cell, because the testbenches probe IN and INB after
extraction.

Operation
---------

In a read, PRE_B rises to end the precharge, RSE turns the read switches on and the selected cell
discharges one read bitline, so IN and INB follow the RBL pair apart. SAE then turns on the tail
of the latch and RSE falls, which opens the read switches a gate delay later. The latch resolves
IN and INB to the rails. DOUT is driven from IN through the inverter OI0, the output latch and
the tri-state driver, and it is high when RBL has fallen, which is when the cell stores Q = 1.
The output latch is opened by OLE after SAE and closed again before precharge restarts, so DOUT
holds its data until the next read.

In a write, every column of the row is read first. An unselected column senses its own cell
with its read switches on. A selected one keeps its read switches off, and its latch is forced by
the write buffers from DIN. After SAE, WBE turns on the write-back drivers, which pull low the WBL whose
latch node is high, and only then does WWL rise in the array.

The switch decoder follows Table I of the reference paper. An entry is on when the switch
conducts. WS and WSB stand for the two write buffers, which are on only with DIN at 1 and at 0.

==========  =============  ==============  ===============  ================
switch      selected read  selected write  unselected read  unselected write
==========  =============  ==============  ===============  ================
RS          on             off             off              on
WS          off            on, DIN = 1     off              off
WSB         off            on, DIN = 0     off              off
==========  =============  ==============  ===============  ================

The table is one Python table (``flux_octet.blocks.sa``), and both the netlist and the layout are
generated from it. RS and the write enable are each an AOI22 of SEL and its complement with two
tied inputs, followed by an inverter (RS) or a NOR with the complement of WE (write enable). The
ties follow from the table:

==================  ========  ==========================================
AOI22 input         tied to   reason
==================  ========  ==========================================
RS, selected        READ      RS is on in a selected read only
RS, unselected      WRITE     RS is on in an unselected write only
write, selected     WRITE     the buffers work in a selected write only
write, unselected   VSS       the buffers never work in an unselected column
==================  ========  ==========================================

RS_B is the NAND of RSE and the decoded RS, and WSE is WE gated by the decoded write enable. WS and
WSB share WSE, because the buffers carry DIN and its complement in their own stacks.

Devices
-------

The slice has 78 devices, 87 transistors once the fingers are repeated (the netlist repeats an
instance for every finger and never uses ``m=``). The analog core is listed in full, and the
output path and the decoder, which are static gates, by gate.

======  ======  =====  =====  ======  =========  ================================
device  kind    drain  gate   source  role       function
======  ======  =====  =====  ======  =========  ================================
PRR0    pfet    RBL    PRE_B  VDD     pre        RBL precharge
PRR1    pfet    RBLB   PRE_B  VDD     pre        RBLB precharge
PRQR    pfet    RBL    PRE_B  RBLB    pre        RBL pair equaliser
PRW0    pfet    WBL    PRE_B  VDD     pre        WBL precharge
PRW1    pfet    WBLB   PRE_B  VDD     pre        WBLB precharge
PR0     pfet    IN     PRE_B  VDD     pre        IN precharge
PR1     pfet    INB    PRE_B  VDD     pre        INB precharge
PRQ     pfet    IN     PRE_B  INB     pre        latch equaliser
PG0     pfet    RBL    RS_B   IN      rs         read switch
PG1     pfet    RBLB   RS_B   INB     rs         read switch
P0      pfet    IN     INB    VDD     latch_p    latch pull-up
P1      pfet    INB    IN     VDD     latch_p    latch pull-up
N0      nfet    IN     INB    TAIL    latch_n0   input pair
N1      nfet    INB    IN     TAIL    latch_n1   input pair
NT      nfet    TAIL   SAE    VSS     tail       sense enable
NW0     nfet    IN     WSE    w0      write      write buffer enable
NWD0    nfet    w0     DIN    VSS     write      write buffer data
NW1     nfet    INB    WSE    w1      write      write buffer enable
NWD1    nfet    w1     DINB   VSS     write      write buffer data
NB0     nfet    WBL    IN     b0      writeback  write-back driver
NBE0    nfet    b0     WBE    VSS     writeback  write-back enable
NB1     nfet    WBLB   INB    b1      writeback  write-back driver
NBE1    nfet    b1     WBE    VSS     writeback  write-back enable
======  ======  =====  =====  ======  =========  ================================

============  ==========================================  ============================
gate          inputs and output                           role of its devices
============  ==========================================  ============================
OI0           IN to D                                     logic
OI1           INB to DD, a dummy that loads INB like OI0  logic
TDN, TDP      DD to DX, held off (the twin of TN, TP)     logic
TN, TP        transmission gate D to X, open while OLE    logic
XI            X to XB                                     drive_p, drive_n
KP1 to KN1    clocked keeper of X, active while OLE low   keeper
NRST          pulls X low while RESET                     logic
OP1 to ON1    tri-state inverter XB to DOUT, on with MUX  out_p, out_n
SB, DB, EB    SEL, DIN, WE inverted                       logic
RSA, RSI      AOI22 and inverter giving RS                logic
RSD           NAND of RSE and RS giving RS_B              drive_p, drive_n
WSA, WSD      AOI22 and NOR giving WSE                    logic
============  ==========================================  ============================

Every load on IN has its twin on INB: the gates of OI0 and OI1 and of NB0 and NB1, and the drains
of PR0, PRQ, PG0, NW0 and their twins. Note that the twin of the transmission gate TN, TP is held
off, so it matches D only while OLE is low.

The sizes by role, in um, are those of the hand sizing below.

=========  =====  ====  =======  ===============================================
role       W      L     fingers  reason
=========  =====  ====  =======  ===============================================
latch_n0   1.0    0.5   2        offset (hand sizing)
latch_n1   1.0    0.5   2        equal to latch_n0
latch_p    1.0    0.5   1        one finger of the pair's size
tail       1.0    0.15  2        one side of the pair's width, shortest length
rs         1.0    0.15  1        pair finger width, shortest length
pre        1.68   0.15  1        refills IN and INB within 1 ns at 1.2 V, -40 C
write      1.0    0.15  1        overpowers the latch before SAE
writeback  1.0    0.15  2        drives a 16-row WBL
logic_n    0.42   0.15  1        smallest bin
logic_p    1.26   0.15  1        forces the latch in a write before SAE at 1.2 V
keeper     0.42   0.5   1        weak, so that the transmission gate wins
out_n      1.26   0.15  1        pulls the shared DOUT line low at fs, 1.2 V, -40 C
out_p      0.84   0.15  2        drives the shared DOUT line
drive_n    1.68   0.15  1        RS_B and XB drivers, which carry long wires
drive_p    1.26   0.15  1        RS_B and XB drivers
=========  =====  ====  =======  ===============================================

Every finger of the latch, tail and read switches is at least 0.525 um wide, so that a copy with
one device 20 % narrow (the deliberate fault) still has a model.

Sizing
------

``flux_octet.hand.sa`` holds the hand model of the offset and the sizing that ``make size``
writes into the ``[drwb_sa]`` table of ``design/sizes.toml``. The offset is referred to the RBL pair, and its sigma is the root
sum of squares of the Pelgrom threshold sigma of each device (3.356 mV um over sqrt(WL) times the
kit's size factors for nfets, 5.856 mV um over sqrt(WL) for pfets, each finger drawn on its own)
times the device's sensitivity:

- Input pair, sensitivity 1. When SAE rises, IN and INB still sit at the precharge level and fall
  together through N0 and N1, so a threshold shift of either acts exactly like the same
  differential on their gates.
- Latch pfets, sensitivity 0. They stay off until the nodes have fallen by a pfet threshold, and
  by then the nfets have amplified the differential far beyond the pfets' shifts.
- Read switches, sensitivity W L over the gate area on IN (0.075 at these sizes). The switches
  open while the latch decides and leave their channel charge on the latch nodes, and a threshold
  shift changes that charge by the oxide capacitance times the shift.

The sizing keeps the pair's fingers at 1.0/0.5 um, a long length that matches better per area,
and takes the fewest fingers whose hand sigma is within 8 mV, against the 15 mV of row
sa_offset_sigma. One finger gives 10.3 mV and two give 7.33 mV, so the pair has two fingers a side.

======  =======================  ==============  ===========  ============
device  size                     sigma Vth (mV)  sensitivity  term (mV)
======  =======================  ==============  ===========  ============
N0, N1  2 x 1.0/0.5 um           5.05            1            5.05 each
P0, P1  1.0/0.5 um               8.28            0            0
PG0     1.0/0.15 um              15.12           0.075        1.14 each
total                                                         7.33
======  =======================  ==============  ===========  ============

The hand sigma is compared with the Monte Carlo sigma below. The sensitivities themselves were
measured in the same Monte Carlo run, without mismatch at tt, 1.8 V, 27 C, by putting a 20 mV
source in series with the gate of one device: 0.93 for N0, 0.01 for P0 and 0.13 for PG0. The pair
and the pfets match the hand model, and the read switch is larger than its charge estimate,
because the switch also conducts while IN falls. The two differences nearly cancel in the sum.

Layout
------

The slice is drawn by ``flux_octet/layout/sa.py`` as generated Magic Tcl, from the device table,
the truth table and the sizes, on the 5 nm grid and from the kit's own logic rules. It is exactly
one column pitch wide (7.49 um, the cell's 7.35 um and a 0.14 um gap) and 53.86 um high
(403.4 um2). RBLB, WBL, WBLB and RBL run on metal1 at the x positions of the cell's bitline columns
and reach the slice's top edge, where the column's cells land on them. The lines common to every
column (PRE_B, RSE, SAE, WE, WBE, OLE, READ, WRITE, RESET, VDD and VSS) run across the full width
on metal2 and abut the neighbouring slice. SEL, DIN, MUX and DOUT are pins of each slice on
metal2, and IN, INB, RS_B and WSE are labelled on metal2 so that the testbenches can probe them
after extraction.

The devices sit in thirteen rows with routing channels between them, each row with its own well or
substrate tap (``flux_octet/layout/strip.py``), and the nets are routed by a channel router
(``flux_octet/layout/route.py``) on metal1 stubs, metal2 tracks and vertical runs on metal3 and
metal4. The input pair is a cross quad over two rows (N0a N1a above N1b N0b). Every row that touches
IN or INB is the mirror image of itself about the slice's centre line, with IN and INB, RBL and
RBLB and WBL and WBLB exchanged, and every vertical run near the latch lies on the centre line or
is one of a mirrored pair. IN and INB cross once, between the two rows of the input pair, inside a
ring of VSS shields. The write buffers sit in a strip of their own below the sense inverters, with
their gates facing away from the latch. The coupling of IN and INB to every other net therefore
matches, which matters more than their totals: in an earlier drawing with equal totals within
0.25 fF, IN coupled 0.22 fF to SAE and INB 0.49 fF, and the extracted slice had a systematic offset
of 13 mV at tt and 487 mV at fs_cold.

DRC (the kit's KLayout deck and Magic's full rules) finds no violation, LVS matches 87 devices and
19 ports, and the extraction adds about 157 fF of wiring. A change of one truth-table entry
changes the tie of one decoder input in the layout as it does in the netlist
(``tests/test_layout_sa.py`` checks LVS of both for the RS entry of an unselected write). The
generator draws the slice at every pitch from 7.44 um to about 9.17 um, which covers the pull-up
fault's wider cell. Below 7.44 um the output strip, with its wider RS_B and XB drivers, no
longer fits, which leaves 50 nm of margin at the design's pitch.

Testbenches
-----------

Every testbench is a plain ngspice deck rendered into ``build/benches`` (``make benches``). Each
names only the plain process section, is fed from ``{vdd}``, instantiates the slice as ``xdut`` and
drives its phases from sources, because the slice has no timer. They share one read: RESET clears
the output latch, PRE_B rises at 1 ns as RSE turns the read switches on, the read current of one
side flows for 0.52 ns, and SAE rises as RSE falls. Both bitlines carry 15 fF and so do the WBL
pair.

The 15 fF is the capacitance of RBL in a 16-row column of the extracted cell. The bitline_cap
testbench places 16 extracted ``z8t_cell`` instances on one RBL, every row unselected and alternate
rows storing 1, and takes the small-signal capacitance at the precharge level: 14.82 fF at tt,
1.8 V, 16.36 fF at ss, 1.2 V, 125 C and 13.97 fF at ff, 1.95 V, -40 C (the Monte Carlo run below,
which runs bitline_cap on the cell extracted by ``signoff extract signoff/z8t.toml z8t_cell``).
Each cell adds 0.40 fF of wiring (the extraction's capacitors on RBL) and about 0.5 fF of NR drain
junction and overlap. The small-signal value is taken because the differential that the latch sees
is a few tens of mV about the precharge level, and one value serves every corner, so the middle of
the range was chosen.

The read current is a current source sized to move a bitline by a set drive on its 15 fF alone.
Because the switches connect IN and INB while the current flows, the latch nodes share the charge,
and the differential that reaches the RBL pair at SAE is about 0.57 of the drive at tt. Every
figure below is therefore taken from the RBL differential that the testbench measures when SAE
crosses VDD/2, not from the drive.

================  ===================  ================================================================
bench             figure               method
================  ===================  ================================================================
``sa_offset``     ``offset_mv``        Bisection of the drive inside one ngspice run (``alter`` of the
                                       drive source, then ``tran``, at most 24 passes). The first pass
                                       must read IN high at a drive of VDD/2, the second IN low at
                                       minus VDD/2, and the drive interval then halves until the RBL
                                       differentials at SAE of its two ends are within 0.25 mV. The
                                       figure is their mean. The decision is the sign of IN less INB
                                       1.5 ns after SAE. A search that does not bracket prints a
                                       failed measure. The output latch stays closed.
``sa_kickback``   ``kick_mv``          No read current on either side (equal inputs). The largest
                                       absolute RBL less RBLB from the end of precharge until 1.5 ns
                                       after SAE, which covers the read switches turning on, SAE and
                                       the switches opening. ``kick_cm_mv`` gives the largest drop of
                                       the pair's mean below VDD for information.
``sa_output``     ``sae_dout_ns``      Two reads, a 1 after RESET and then a 0, each with 50 mV of
                                       RBL differential at SAE (a first run scales the drive to it).
                                       OLE opens with SAE and closes 4 ns later, before precharge.
                                       DOUT carries 20 fF, standing for the shared data-out line of
                                       four columns and its receiver. The figure is the larger of the
                                       two delays from SAE crossing VDD/2 to DOUT crossing VDD/2,
                                       each searched only after its own SAE edge, and it is printed
                                       only if DOUT settles above 90 % of VDD in the first read and
                                       below 10 % in the second.
================  ===================  ================================================================

The row sa_offset_sigma takes the sigma of ``offset_mv`` over 40 seeds at tt, and
sa_offset_systematic the figure without mismatch at every corner. The kickback and the
SAE-to-DOUT delay (row sa_output_delay, a project row in ``signoff/z8t.toml``) are stretch rows,
measured at every corner.

Note that in ``sa_output`` a read of 0 after a read of 1 takes DOUT low as soon as OLE opens,
because D is low while IN sits at the precharge level, so the delay of the read of 1 is the one
that the latch sets. For the same reason the timer must not open OLE before IN has fallen in a read
of 1 that follows a read of 1, or DOUT will glitch. The offset testbench keeps OLE closed, because
an output latch that opens while the latch is still near its metastable point pulls on D, and
through OI0 on IN, while its twin on INB stays off.

Results
-------

The figures below come from ``signoff run signoff/z8t.toml -j 2`` at commit 0d25e2a, on the slice
extracted from its layout (C only).

======================================  ===============  ==============================================
row (figure)                            bound            result
======================================  ===============  ==============================================
sa_offset_sigma (``offset_mv``)         at most 15 mV    8.23 mV over 40 samples at tt
sa_offset_systematic (``offset_mv``)    -5 to 5 mV       0.114 mV at fs_cold, worst of 5 corners
kickback (``kick_mv``)                  measured         0.777 mV at ff_cold, at most 0.659 mV elsewhere
sa_output_delay (``sae_dout_ns``)       measured         3.333 ns at fs_cold
======================================  ===============  ==============================================

=========  =============  ============  =================
corner     offset (mV)    kick (mV)     SAE to DOUT (ns)
=========  =============  ============  =================
tt         0.083          0.174         0.783
ss_hot     0.113          0.018         2.274
ff_cold    0.089          0.777         0.570
fs_cold    0.114          0.023         3.333
sf_hot     0.089          0.659         0.708
=========  =============  ============  =================

On the schematic the benches gave 7.18 mV of sigma and -0.085 mV of offset at worst before the
precharge and logic pfets were widened (commit f78e481 with the slice's files not yet committed).
The extracted latch nodes carry about 16 fF of wiring each, which slows the latch and the output
path at 1.2 V. Two drivers were widened after the first extraction for that reason (roles drive_n
and drive_p): RS_B, which runs beside IN and INB the length of the latch, fell so slowly at ss_hot
that the read switches were still half off when SAE rose, and a read with 50 mV at SAE returned the
wrong data at ss_hot and fs_cold. XB, which drives the keeper and the tri-state output, was slow at
fs_cold, and the DOUT pull-down was widened (out_n) for the same corner. The SAE-to-DOUT delay of
3.3 ns at fs_cold is the slowest part of a read at 1.2 V.

At 1.2 V and -40 C the pfets hardly conduct: at 0.6 V across it, a 1.0/0.5 um pfet carries 2.6 uA
at tt, 2.0 uA at ss and 1.25 uA at sf, against 82 uA for the matching nfet. With the precharge and
logic pfets at 0.84 um, the grid study of commit 21658c3 (report SA corners at that commit) found
the slice failing at five points of 1.2 V (tt, ss and sf at -40 C, ss and sf at 27 C), and the
column failing its half-selected write at ss and sf, 1.2 V, -40 C. Three precharge pfets could not
refill the 35 fF of each extracted latch node in the testbench's 1 ns, so IN ended the precharge
at 1.017 V and INB at 1.136 V at tt, 1.2 V, -40 C, and that difference, shared onto the bitlines
when the read switches closed, outweighed the next read. In the column, the write path's NOR with
two 0.84 um pfets in series raised WSE to only 0.56 V by SAE at sf, so the latch was not forced
before SAE, and the write-back driver left WBLB at 1.08 V when WWL opened. The precharge pfets
were doubled to 1.68 um and the logic pfets widened to 1.26 um. IN and INB now reach 1.192 V
before PRE_B rises at tt, 1.2 V, -40 C, WSE is at 0.74 V by SAE at sf, and WBLB is at 0.004 V
before WWL opens. The slice grew by 2.2 um in height, the systematic offset stayed under 0.12 mV,
and the kickback at ff_cold rose from 0.20 to 0.78 mV.

The slice still fails sa_output at ss and sf, 1.2 V, -40 C (report SA corners). DOUT rises by only
0.37 V/ns through out_p, so it is at 0.47 to 0.51 V when the testbench's output latch closes, and
at sf IN still ends the testbench's 1 ns precharge at 1.026 V. A wider out_p does not fit the
pitch. In the column, whose timer precharges for several ns between cycles and holds the output
latch open longer, the same points work (report Column corners).

Monte Carlo
-----------

``make mc`` runs the offset testbench over seeds 1 to 1000 at tt and ss_hot and writes the report
SA offset Monte Carlo. The figures below come from its run on the schematic with the sizes above
(``python3 -m flux_octet.corners mc --block drwb_sa -j 3 --samples 1000`` at commit 0d25e2a), 2009
ngspice runs in 55 min on three workers.

================  =========  ==========  ==================  ====================  ================  ================
point             mean (mV)  sigma (mV)  least (mV), seed    greatest (mV), seed   15 mV less sigma  15 mV over sigma
================  =========  ==========  ==================  ====================  ================  ================
tt, 1.8 V, 27 C   0.21       7.33        -20.0, seed 193     26.8, seed 389        7.7 mV            2.05
ss, 1.2 V, 125 C  0.16       6.92        -18.6, seed 232     24.2, seed 389        8.1 mV            2.17
================  =========  ==========  ==================  ====================  ================  ================

Over seeds 1 to 40 the sigma is 7.17 mV at tt and 6.87 mV at ss_hot. signoff's 40 samples of the
extracted slice give 8.23 mV at tt, so the extracted wiring adds about 15 % to the spread. The hand
sigma is 7.31 mV against 7.33 mV over the 1000 seeds at tt, a ratio of 1.00. The spread at ss_hot
is 6 % smaller than at tt.

.. figure:: figures/sa_offset_histogram.png

   Offset at the RBL pair over seeds 1 to 1000 at tt and ss_hot, from the run above.

IN and INB capacitance
----------------------

``python3 -m flux_octet.capbalance build/extracted/drwb_sa.spice`` sums the capacitance from IN
and from INB to every other net in the C-only extraction of ``signoff extract signoff/z8t.toml
drwb_sa`` (a capacitor between IN and INB counts for both) and fails above 0.2 fF of difference.
At commit 0d25e2a IN carries 15.792 fF and INB 15.791 fF (a difference of 0.001 fF), and every
net couples to IN and to INB within 0.025 fF (DINB):

==========  ==========  ===========
net         to IN (fF)  to INB (fF)
==========  ==========  ===========
SAE         0.386       0.385
TAIL        0.816       0.815
PRE_B       1.193       1.193
RS_B        1.700       1.700
WBE         0.530       0.532
OLE         0.183       0.175
VDD         3.286       3.295
VSS         4.331       4.340
IN to INB   2.596       2.596
==========  ==========  ===========

One node's sum was compared with a hand count of its capacitors in a small committed netlist
(``tests/cases``), and the check's failure cases are in ``tests/test_capbalance.py``.

The check reads capacitor lines as Magic writes them (``C12 IN VSS 1.2e-16``, or with suffixes
such as ``0.31f``), joins continuation lines, matches net names without regard to case, and fails
on a missing file, a line it cannot read, a resistor (a split net), or a node without a capacitor.
Its sum for one node was compared with a hand count of the capacitors of a small netlist in
``tests/cases``.

Second methods
--------------

======================  ==============================================  =========================================
figure                  second source                                   comparison
======================  ==============================================  =========================================
offset sigma            Pelgrom hand model with sensitivities           7.31 mV against 7.33 mV (seeds 1 to
                                                                        1000, tt), and the test allows 30 %
                                                                        over seeds 1 to 16
offset sensitivities    20 mV gate source on one device, no mismatch    hand 1, 0 and 0.073 against 0.93, 0.015
                                                                        and 0.10 (N0, P0, PG0)
bitline capacitance     bitline_cap on 16 extracted cells               15 fF against 13.97 to 16.36 fF
offset search           a run with the window just inside and just      the same figure inside, no figure outside
                        outside the flip of a narrow-device copy
capacitance balance     hand count of the fixture's capacitors on IN    0.716 fF, equal
======================  ==============================================  =========================================

The kickback and the SAE-to-DOUT delay have no independent second method yet. Their tests check
that a lopsided latch kicks far more than a symmetric one and that a DOUT which cannot settle gives
no delay.

Deliberate fault
----------------

The fault with one SA input device 20 % narrow (latch_n0 at 0.8 um a finger) is aimed at row
sa_offset_systematic. With the schematic written for those sizes, ``signoff sim signoff/z8t.toml
sa_offset sa_kickback --schematic --corner tt,ss_hot,ff_cold,fs_cold,sf_hot --samples 0`` and
``signoff sim signoff/z8t.toml sa_offset --schematic --corner tt`` (commit 3a2edfa) gave:

=========  =========================  ===============
corner     ``offset_mv`` (mV)         ``kick_mv`` (mV)
=========  =========================  ===============
tt         -31.9                      6.96
ss_hot     -6.1                       3.94
ff_cold    -32.6                      7.05
fs_cold    -4.9                       2.65
sf_hot     -40.6                      8.75
=========  =========================  ===============

The row fails at four of the five corners, so the fault is caught. On the extracted slice, in the
sign-off run at commit 0d25e2a, the fault gave -25.1 to -74.4 mV at the five corners (-74.4 mV at
sf_hot), so sa_offset_systematic fails at every corner. On the schematic at commit 3a2edfa the sigma
over 40 samples at tt moved only from 7.18 to 7.64 mV (hand 7.31 to 8.06 mV at the present sizes),
so the sigma row alone could not catch it.
The offset is smallest at 1.2 V, where the pair runs near threshold and a width error maps to a few
thermal voltages instead of half an overdrive. The patch (``tests/faults/sa_narrow_input.patch``) changes the latch_n0 width in
``design/sizes.toml``, and its ``[[fault]]`` entry rebuilds the netlists and layouts.
