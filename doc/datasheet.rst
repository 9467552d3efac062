==============================
swadec 16 x 16 SRAM datasheet
==============================

1 Description
=============

swadec is a 16-word by 16-bit single-port SRAM macro for SKY130, built from
nfet_01v8 and pfet_01v8 devices, with a SystemVerilog sequencer that divides
a 500 MHz clock into 2 ns slots. The row decoder precharges only the four
decoder lines that share the address MSBs, on one group wire. A
five-transistor amplifier on each line, enabled by the line's own LSB
column, restores the selected line to the decoder rail while the other lines
of the group discharge. The word-line drivers are static NAND2 gates of the
decoder line and an LSB-decoded word-line enable, so no word line opens
during precharge. The columns hold a bitline precharge with equaliser, a
cross-coupled write driver and a latch sense amplifier with an output latch
that holds q until the next read.

The decoder core (the 16 rows with their group wires and columns) is drawn
in Magic and every macro bench simulates its extracted netlist. The rest of
the macro is simulated from the schematic with estimated wire loads (0.2
fF/um). Every figure in this datasheet names the bench and corner of the run
that made it, and says whether the decoder core in it was extracted.

2 Pins
======

The analog macro has the pins below. The sequencer drives every control from
the 500 MHz clock.

============  ======  ==========================================================
Pin           Dir     Function
============  ======  ==========================================================
VDD, VSS      supply  Array and periphery, 1.62 to 1.98 V
VDDD          supply  Decoder rail, at the VDD voltage, metered apart
a[3:0]        in      Row address from the sequencer's register (a3 MSB)
d[15:0]       in      Write data from the sequencer's register
q[15:0]       out     Read data, held until the next read
dpre_b        in      Decoder precharge, active low
ddis          in      Decoder discharge
wle           in      Word-line enable
wde           in      Write-driver enable
sae           in      Sense-amplifier enable, a clock-gated pulse
blpre_b       in      Bitline precharge and equalise, active low
============  ======  ==========================================================

The sequencer swadec_seq takes clk, rst_n (asynchronous, active low), req, we,
mode (0 fast, 1 low power), addr[3:0] and din[15:0], and samples them at the
edge that opens the last slot of the previous access, or from idle at the
first edge that sees req high.

3 Timing
========

Every control changes at a rising clock edge. The table gives the slots in
which each control is active, counted from the slot-0 edge.

====================  ==================  =====================  ==============
Control               Fast (5 slots)      Low power (25 slots)   Idle and reset
====================  ==================  =====================  ==============
dpre_b low            0, 1                0                      high
decoder evaluate      2, 3                1 to 5                 no
wle high              2                   3                      low
wde high (writes)     2                   3                      low
sae high (reads)      first half of 3     first half of 5        low
ddis high             4                   6 to 24                high
blpre_b low           4, 0                6 to 24, 0             low
====================  ==================  =====================  ==============

Access time is counted from the slot-0 clock edge to the last q bit crossing
VDD/2. The address is sampled one slot earlier, so access from the sampling
edge is 2 ns longer. In co-simulation the controls leave the sequencer 1.2 ns
after their edge, and sae leaves a kit clock gate driven from the clock pin.

4 Characteristics
=================

The table gives each row of the specification with its worst figure over the
corners that the row names, from one clean-clone CI run (``.ci/run`` at
commit 4f5e2bf, ``signoff run`` of signoff/swadec.toml). The corner names are
those of the configuration: tt (1.8 V, 25 C), ss and fs (1.62 V, -40 C, high
wires), ff and sf (1.98 V, 85 C, low wires). In the skewed corners the first
letter is the NMOS. Every macro run holds the extracted decoder core and the
rest of the macro from the schematic. signoff's own table labels these rows
"on the schematic", because the other cells are schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Range over corners
   * - Read access, fast mode
     - at most 7.5 ns at ss
     - 7.08 ns at ss
     - 6.50 ns (ff) to 7.08 ns (ss)
   * - Read access, low-power mode
     - at most 12 ns at ss
     - 10.96 ns at ss
     - 10.52 ns (ff) to 10.96 ns (ss)
   * - Bitline differential at sae, fast
     - at least 120 mV
     - 1532 mV at fs
     - 1532 to 1888 mV
   * - Bitline differential at sae, low power
     - at least 120 mV
     - 1573 mV at fs
     - 1573 to 1976 mV
   * - Pattern bit errors, tt without mismatch
     - 0
     - 0
     - smallest bitline differential 1720 mV
   * - Pattern bit errors, five corners, 2 samples each
     - 0
     - 0
     - smallest bitline differential 1128 mV (fs, sample 1)
   * - Decoder energy, 1111 to 0000, against nor_dec
     - at most 40%
     - 42.6% (250 fJ against 587 fJ), not met
     - tt only
   * - Supply power, fast mode, random reads and writes
     - at most 700 uW
     - 306 uW
     - tt only
   * - Supply power, low-power mode, random reads and writes
     - at most 150 uW
     - 60.9 uW
     - tt only
   * - Sense-amplifier offset, 3 sigma about the mean
     - at most 60 mV
     - 21.0 mV
     - ss, 50 samples
   * - Standby current, VDD and VDDD (stretch)
     - at most 1 uA
     - 5.88 uA (VDD 5.79 uA, VDDD 0.09 uA), not met
     - ff only

Access time from the edge that samples the address is 2 ns longer than the
figures above. The read_fast and read_lp runs give one word line an access at
every corner. The bitline differential is far above its limit because a read
current of 97 uA at ss discharges the low bitline before sae.

The figure shows a fast-mode read of word 0 after a read of word 15 (1111 to
0000), from the read_fast run at tt of the same CI run. The word line opens
1.2 ns into slot 2 plus the decoder and driver delay, sae fires in the first
half of slot 3, and q follows about 0.2 ns later.

.. figure:: plots/read_fast_tt.png

   Fast-mode read at tt (read_fast, decoder core extracted).

The pattern bench of CI writes and reads every word once in fast mode, and
takes one row group (words 12 to 15) through low-power writes and reads with
fast reads between them. The full two-mode pattern (``make pattern_full``:
pattern and complement on every word, in fast mode and then in low-power mode,
128 accesses) is not part of CI. Its run at tt on the present decoder
(``make pattern_full`` at commit 030a707, core extracted) gave no bit error, a
smallest bitline differential of 1720 mV at sae and one word line an access,
and took 33 minutes on one thread alone on the machine. It has not been run
at the other corners.

5 Decoder
=========

5.1 Operation
-------------

dec_ctl decodes the address into one wire for each MSB group and one column
for each LSB code, and the drawn core holds the 16 rows. Row i belongs to
group i/4 and code i%4. The table gives the controls.

==========  ==========  ========================================  ======================
Control     Per         Active                                    Toggles an access
==========  ==========  ========================================  ======================
gpd[g]      MSB group   low while dpre_b is low, group g only     one group wire
lsb[j]      LSB code    high from slot 0 until ddis, code j only  one column
==========  ==========  ========================================  ======================

A row holds a precharge PMOS on gpd, a discharge NMOS on gpd in series with
an NMOS on the amplifier output, and the line amplifier: a NAND2 of the line
and its column, and a feedback PMOS from the column to the line. In precharge
the four lines of the selected group charge from VDDD while the other twelve
are held low. The selected line's column is high, so its amplifier trips as
the line passes the trip point, turns off its own discharge path and ties the
line to the column. When gpd rises the three other lines of the group, whose
amplifiers are disabled by their low columns, discharge. When ddis rises the
column falls, the amplifier releases the line and the discharge path clears
it, so the end of an access needs no discharge wire.

5.2 Energy
----------

The energy row compares the decoder with the NOR-precharge reference
(nor_dec, schematic) on the 1111 to 0000 transition in low-power mode at tt,
both driving the same word-line drivers and loads, each decoder on its own
rail. dec_energy integrates supply current times voltage over the 25 slots
from the edge that samples the new address, and meters the rows, the column
drivers, the group drivers and the rest of dec_ctl on supplies of their own.
The table gives the items from the dec_energy run at tt of the CI run of
Section 4, with the core extracted and dec_ctl and nor_dec from the
schematic.

.. list-table::
   :header-rows: 1

   * - Item
     - Energy
     - Share of the reference
   * - Rows: four lines precharged, the selected line restored, its amplifier
     - 76.6 fJ
     - 13.0%
   * - Columns: the addressed code's column up and down, with its row loads
     - 51.3 fJ
     - 8.7%
   * - Group wire: group 0's gpd down and up, with its row loads
     - 34.9 fJ
     - 5.9%
   * - Rest of dec_ctl: address complements, phase nodes, gate internals
     - 87.6 fJ
     - 14.9%
   * - Selective-precharge decoder, total
     - 250.4 fJ
     - 42.6%
   * - NOR-precharge reference
     - 587.3 fJ
     - 100%

The row is missed by 15 fJ, 2.6 points. The rows and the wires of the core are
close to what their devices and the extracted wires need: the three lines
that share the selected line's group charge to VDDD within the slot, and a
weaker precharge device loads the group wire more than it saves (design
notes 2.5). Of the rest of dec_ctl, the four address complements take
about 52 fJ, because all four rise on this transition, and the precharge and
discharge phase nodes, each with four gate loads, take about 38 fJ (a copy of
the dec_energy deck with these inverters on supplies of their own, run once
at tt and not kept). The reference pays for the same four complements. The
drawn core brought gpd0 to about 1 fF over its estimate and the columns and
lines below theirs (design notes 2.8). Closing the row
needs about 15 fJ more, for example a drawn dec_ctl with shorter phase
and complement wires than the estimates of 1.6 fF and 1.0 fF, or fewer gate
loads on the two phase nodes.

5.3 Drawn core
--------------

The core is 14.43 um wide and 44.18 um tall (637.5 um2), at the 2.72 um
row pitch of the bitcell, with the rows mirrored about their shared rails.
The eight vertical wires run on metal3 and metal4 over and beside the rows,
and each group wire stops at its own group's top row. dec_ctl abuts below
row 0 and stays schematic. The same CI run's ``signoff run`` of
signoff/dec_core.toml (SIGNOFF PASS) gave zero DRC errors in the kit's KLayout deck and in Magic's
rules, an LVS match of 128 devices, and no decoder line in the wrong state at
the end of evaluate over every address in both modes at all five corners
(dec_core: the selected line at least 1620 mV at ss and fs, every other line below 0.6 mV). The planted fault, which moves row 5's tap to the
neighbouring column, fails LVS.

The table gives the extracted wiring capacitance of the switching nets,
summed over every capacitor that touches the net (signoff extract of
dec_core, without device capacitance).

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
Net        gpd0    gpd1    gpd2    gpd3    lsb0    lsb1    lsb2    lsb3    dec[i]
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
fF         3.22    4.76    6.22    7.40    7.02    8.03    8.74    9.47    1.37
Estimate   2.18    4.35    6.53    8.70    8.80    8.80    8.80    8.80    2.00
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======

.. figure:: plots/dec_core_layout.png

   Decoder core layout, rows 0 (bottom) to 15: the code columns over and to
   the left of the rows, the group wires to their right, the supply straps
   at the right edge (doc/plots/plot_dec_core.py from
   build/layout/dec_core.gds).

6 Block figures
===============

The block benches give the design margins below, each against a design target
rather than a limit of the specification, from the CI run of Section 4.
dec_block simulates the extracted core with dec_ctl, the word-line drivers
and their loads, and takes the trip point from a DC sweep of one schematic
row. dec_trip sweeps one schematic row with mismatch.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Figure
     - Run
   * - Line level above the trip point when one precharge slot ends
     - 210 mV
     - 915 mV at ss, 799 mV at fs
     - dec_block, ss and fs
   * - Line amplifier trip point above ground
     - 300 mV
     - 829 mV at sf, 954 mV at ff
     - dec_block, sf and ff
   * - Line amplifier trip point, sigma
     - 20 mV
     - 18.8 mV
     - dec_trip, ss, 30 samples
   * - Bitcell read current
     - 15 uA at ss
     - 97 uA at ss
     - column_rw, ss
   * - Write from word-line rise
     - 0.5 ns at fs
     - 0.205 ns at fs
     - column_rw, fs
   * - Slot advances per clock in co-simulation
     - 1
     - 1, no glitch
     - seq_cosim, tt

The line level is taken on a line of the selected group whose column is low,
because the selected line's own amplifier lifts it as soon as it passes the
trip point.

7 Array margins
===============

The cell's margins are quoted with mismatch, from the cell_margin bench on the
schematic. Every sample draws its own threshold shift on each of the cell's
six devices, with fixed seeds 1 to 40. The read static noise margin is the
side of the largest square in the smaller lobe of the butterfly, with the word
line and both bitlines at VDD. The write margin is the highest bitline level
that still flips the cell, with the word line and the other bitline at VDD,
and is the lower of the two sides. Both come from transfer curves of each half
of the cell with its input node held, swept at every bitline level, so the
flip point is a static one.

The table gives each margin at the corners of its rows, from ``signoff sim``
of cell_margin with 40 samples at each corner.

.. list-table::
   :header-rows: 1

   * - Margin
     - Corner
     - No mismatch
     - Mean
     - Sigma
     - Lowest sample
     - Mean over sigma
   * - Read noise margin
     - sf
     - 349.1 mV
     - 327.1 mV
     - 19.1 mV
     - 293.0 mV
     - 17.1
   * - Read noise margin
     - ff
     - 384.7 mV
     - 362.5 mV
     - 19.4 mV
     - 326.6 mV
     - 18.7
   * - Write margin
     - fs
     - 397.7 mV
     - 376.3 mV
     - 46.2 mV
     - 221.1 mV
     - 8.1

The same runs give a read margin with a mean of 427.5 mV at fs, and write
margins with means of 857.0 mV at sf and 743.7 mV at ff, so each margin is
smallest at the corner of its row. Sample 15 is the weakest write at every
corner.

The macro holds 256 cells. For 99.9% of macros to hold no cell that fails a
margin, a cell may fail with a probability of at most 3.9e-6, which for a
Gaussian margin is 4.47 sigma below the mean (3.95 sigma for 99%). The design
rows ask for 5 sigma, because a sigma from 40 samples is uncertain by about
11%. The figures show 17.1 sigma for the read margin (sf) and 8.1 sigma for
the write margin (fs). The tails are taken to be Gaussian, which 40 samples
cannot confirm at 4.5 sigma.

The column_rw bench, with mismatch on every device of the column and its 32
cells, shows the write and the read at their corners. The table gives its
figures from ``signoff sim`` of column_rw at fs and ss with three samples at
each corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Corner
     - No mismatch
     - Three samples
   * - Write from word-line rise
     - at most 0.5 ns
     - fs
     - 0.205 ns
     - 0.196 to 0.209 ns
   * - Bitcell read current
     - at least 15 uA
     - ss
     - 97.0 uA
     - 86.7 to 95.3 uA
   * - Bit errors, writes and reads of 1 and 0
     - 0
     - fs and ss
     - 0
     - 0
   * - Bitline differential at sae
     - none
     - ss
     - 1599.4 mV
     - 1598.5 to 1600.5 mV

At fs the read current is 101.2 uA without mismatch and 89.8 to 99.4 uA over
the three samples.

8 Area
======

The device area below is the sum of gate and diffusion areas from the
schematic netlists (``make area``), not a drawn footprint. The drawn decoder
core itself occupies 14.43 um by 44.18 um (637.5 um2, Section 5.3).

==============  =====  ==========
Cell            MOS    Active um2
==============  =====  ==========
bitcell         6      2.45
array           1536   627.9
dec_row         8      2.52
dec_core        128    40.3
dec_ctl         68     20.9
dec_sa          196    61.1
wl_driver       6      3.72
wle_decode      36     17.8
column          47     43.0
swadec          2616   1453.6
nor_dec         130    45.1
==============  =====  ==========

9 Open items
============

The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies.

The clean-clone CI run of Section 4 took 24 minutes on 8 cores, within the
30 minutes planned, and 161 core-minutes of CPU, against the 120 planned. Its
eleven pattern runs took about 99 core-minutes, at 8 to 10 minutes a run with
other runs on the machine, against the 8 minutes planned (design note 4.2).
The CPU target is not met. One whole-macro run holds about 2.3 GB.

signoff/pending lists every row that is not met and every part not built. The
decoder energy ratio is not met (42.6% against 40%). The energy model, the
sequencer's Icarus bench and its routed flow, and the sequencer and model
faults are not built yet. The standby stretch row is not met (5.88 uA at ff).
