==============================
swadec 16 x 16 SRAM datasheet
==============================

1 Description
=============

swadec is a 16-word by 16-bit single-port SRAM macro for SKY130, built from
nfet_01v8 and pfet_01v8 devices, with a SystemVerilog sequencer that divides
a 500 MHz clock into 2 ns slots. The row decoder precharges only the four
decoder lines that share the address MSBs. A five-transistor amplifier on
each line, enabled by the LSB code, restores the selected line to the
decoder rail while the other lines of the group discharge. The word-line
drivers are static NAND2 gates of the decoder line and an LSB-decoded word-line
enable, so no word line opens during precharge. The columns hold a bitline
precharge with equaliser, a cross-coupled write driver and a latch sense
amplifier with an output latch that holds q until the next read.

This is the first cut. Every figure in this datasheet is from the schematic
with estimated wire loads (0.2 fF/um), and names the bench and corner of the
run that made it. No block is drawn yet.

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
corners that the row names, from one whole ``signoff run`` of the sign-off
configuration in a clean clone. The corner names are those of the
configuration: tt (1.8 V, 25 C), ss and fs (1.62 V, -40 C, high wires), ff
and sf (1.98 V, 85 C, low wires). In the skewed corners the first letter is the
NMOS. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure (schematic)
     - Range over corners
   * - Read access, fast mode
     - at most 7.5 ns at ss
     - 7.03 ns at ss
     - 6.50 ns (ff) to 7.03 ns (ss)
   * - Read access, low-power mode
     - at most 12 ns at ss
     - 11.02 ns at ss
     - 10.50 ns (ff) to 11.02 ns (ss)
   * - Bitline differential at sae, fast
     - at least 120 mV
     - 1548 mV at ss
     - 1548 to 1886 mV
   * - Bitline differential at sae, low power
     - at least 120 mV
     - 1594 mV at ss
     - 1594 to 1987 mV
   * - Pattern bit errors, tt without mismatch
     - 0
     - 0
     -
   * - Pattern bit errors, five corners, 2 samples each
     - 0
     - 0
     - smallest bitline differential 1114 mV (ss, sample 2)
   * - Decoder energy, 1111 to 0000, against nor_dec
     - at most 40%
     - 63.7% (374 fJ against 587 fJ, dec_ctl 271 fJ)
     - tt only
   * - Supply power, fast mode, random reads and writes
     - at most 700 uW
     - 318 uW
     - tt only
   * - Supply power, low-power mode, random reads and writes
     - at most 150 uW
     - 63.2 uW
     - tt only
   * - Sense-amplifier offset, 3 sigma about the mean
     - at most 60 mV
     - 21.0 mV
     - ss, 50 samples
   * - Standby current, VDD and VDDD (stretch)
     - at most 1 uA
     - 5.96 uA (VDD 5.79 uA, VDDD 0.16 uA)
     - ff only

Access time from the edge that samples the address is 2 ns longer than the
figures above. The read_fast and read_lp runs give one word line an access at
every corner. The bitline differential is far above its limit because a read
current of 97 uA at ss discharges the low bitline before sae.

The figure shows a fast-mode read of word 0 after a read of word 15 (1111 to
0000), from the read_fast run at tt on the schematic. The word line opens 1.2
ns into slot 2 plus the decoder and driver delay, sae fires in the first half
of slot 3, and q follows about 0.2 ns later.

.. figure:: plots/read_fast_tt.png

   Fast-mode read at tt (read_fast, schematic).

The full two-mode pattern (``make pattern_full``: pattern and complement on
every word, in fast mode and then in low-power mode, 128 accesses) is not part
of CI. Its one run, at tt on the schematic with the first dec_ctl netlist
(before the shared pre devices of design note 2.1), gave no bit error, a
smallest bitline differential of 1726 mV at sae and one word line an access.
It took 46 minutes on one thread with other runs on the machine.

5 Block figures
===============

The block benches give the design margins below, each against a design target
rather than a limit of the specification, from the same run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Figure (schematic)
     - Run
   * - Selected line above trip point after one precharge slot
     - 210 mV
     - 965 mV at ss, 1066 mV at sf
     - dec_block, ss and sf
   * - Line amplifier trip point above ground
     - 300 mV at ff
     - 806 mV at ff
     - dec_block, ff
   * - Bitcell read current
     - 15 uA at ss
     - 97 uA at ss
     - column_rw, ss
   * - Write from word-line rise
     - 0.5 ns at fs
     - 0.205 ns at fs
     - column_rw, fs, run alone after the corner move of DR-17
   * - Slot advances per clock in co-simulation
     - 1
     - 1, no glitch
     - seq_cosim, tt

6 Array margins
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

7 Area
======

The device area below is the sum of gate and diffusion areas from the
schematic netlists (``make area``), not a drawn footprint.

==============  =====  ==========
Cell            MOS    Active um2
==============  =====  ==========
bitcell         6      2.45
array           1536   627.9
dec_row         9      2.89
dec_ctl         140    42.9
dec_sa          284    89.1
wl_driver       6      3.72
wle_decode      36     17.8
column          47     43.0
swadec          2704   1481.6
nor_dec         130    45.1
==============  =====  ==========

8 Open items
============

The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies.

The whole clean-clone CI run, with the figures above, took 45 minutes on 8
cores, over the 30 minutes planned. The pattern bench alone takes about 19
minutes a run at ss (design note 4.2).

signoff/pending lists every row that is not met and every part not built. The
decoder energy ratio is not met. The energy model, the sequencer's Icarus
bench and its routed flow, the drawn decoder core and three of the four
planted faults are not built yet.
