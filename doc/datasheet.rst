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

The whole row decoder (the 16 rows with their group wires and columns, and
dec_ctl below them) is drawn in Magic, and every macro bench simulates its
extracted netlist. The rest of the macro is simulated from the schematic
with estimated wire loads (0.2 fF/um). The sequencer is placed and routed
with the kit's stock OpenROAD flow, and the macro benches co-simulate its
RTL with the routed clock-to-output of every pin and the routed word-line
and sense-enable gate paths in transistors. A real-number SystemVerilog
model gives the decoder's energy by line class. Every figure in this
datasheet names the run that made it, and says whether it comes from the
model, the schematic, the extracted core or the routed netlist.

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
wle           in      Word-line enable, a clock-gated pulse
wde           in      Write-driver enable
sae           in      Sense-amplifier enable, a clock-gated pulse
blpre_b       in      Bitline precharge and equalise, active low
============  ======  ==========================================================

The sequencer swadec_seq (with its word-line and sense-enable gates,
swadec_seq_top) has the inputs below, and its outputs drive the macro's
pins above.

============  ======  ==========================================================
Pin           Dir     Function
============  ======  ==========================================================
clk           in      500 MHz clock, rising edges open the slots
rst_n         in      Reset, active low, asserted asynchronously
req           in      Access request, held until it is taken
we            in      Write (1) or read (0)
mode          in      Low-power (1) or fast (0) mode of the access
addr[3:0]     in      Word address
din[15:0]     in      Write data
============  ======  ==========================================================

3 Operation
===========

An access takes five slots in fast mode (100 MHz) and 25 slots in low-power
mode (20 MHz). Slots count from the slot-0 edge, the rising clock edge at
which the sequencer launches dpre_b low, and slot k starts k x 2 ns after it
at the clk pin. The table gives the slots in which each control is active,
counted from that edge; a control launched at an edge reaches its pin
within that slot.

====================  ==================  =====================  ==============
Control               Fast (5 slots)      Low power (25 slots)   Idle and reset
====================  ==================  =====================  ==============
dpre_b low            0, 1                0                      high
decoder evaluate      2, 3                1 to 5                 no
wle high              first half of 2     first half of 3        low
wde high (writes)     1, 2                2, 3                   low
sae high (reads)      first half of 3     first half of 5        low
ddis high             4                   6 to 24                high
blpre_b low           4, 0                6 to 24, 0             low
====================  ==================  =====================  ==============

dpre_b, ddis, wde and blpre_b leave flip-flops behind the clock tree, each
of which drives only its pin (blpre_b and wde through a buf_6), and reach
the macro 1.86 to 1.99 ns after their edge at ss_n40C_1v60, 0.90 to 0.97 ns
at tt_025C_1v80 and 0.60 to 0.64 ns at ff_n40C_1v95 (seq_flow of Section
9.2, routed netlist, each pin loaded by the macro and a 100 um route). wle
and sae are pulses of the clock's high half from kit clock gates on the
clock pin, ahead of the tree, armed one slot earlier, so they reach their
pins 0.81 ns (wle) and 0.98 ns (sae) after their edge at ss.
The word line therefore opens early in slot 2 (slot 3 in low power),
while the write drivers already hold the bitlines, and sae fires in the
first half of slot 3 (slot 5).

The request, its mode and address and the write data are taken at the
sampling edge, which is the edge that opens the last slot of a running
access (slot 4 in fast mode, slot 24 in low power), or any edge that sees
req high while the sequencer is idle. Slot 0 of the new access is the next
edge, so back-to-back accesses follow without an idle slot. ddis is high
from the sampling edge, and the address reaches the decoder 0.55 ns (ss)
and 0.20 ns (ff) after ddis and settles 0.64 ns (ss) and 1.56 ns (ff)
before dpre_b falls (seq_flow, same run), so the decoder sees a new
address only while its lines are held low. The edge after the sampling
edge takes no request, so a request raised after the sampling edge is
taken at the second edge after it or later. rst_n clears every register at
once, and its release passes a two-flip-flop synchroniser, so the third
rising edge after rst_n rises is the first that can take a request. A word
whose write is cut by a reset in its word-line slot is unknown afterwards.
rst_n must stay low over at least one rising edge.

The figure gives the controls at the macro's pins for a fast read and a
low-power read, from the seq_cosim run of the CI run of Section 4 (tt, the
routed delays of tt Liberty, the kit's pin buffers and the routed wle and
sae gate paths in transistors, estimated pin loads).

.. figure:: plots/timing_tt.png

   Controls of a fast read and a low-power read at tt (seq_cosim).

Access time is counted from the slot-0 edge at the clk pin to the last q
bit crossing VDD/2, so every routed clock-to-output lies inside it. Access
from the sampling edge is one slot (2 ns) longer.

4 Characteristics
=================

The table gives each row of the specification with its worst figure over the
corners that the row names, from one clean-clone CI run (``.ci/run`` at
commit 44eb9f1, ``signoff run`` of signoff/swadec.toml). The corner names
are those of the configuration: tt (1.8 V, 25 C), ss and fs (1.62 V, -40 C,
high wires), ff and sf (1.98 V, 85 C, low wires). In the skewed corners the
first letter is the NMOS. Every macro run holds the whole decoder extracted,
the rest of the macro from the schematic, the sequencer's RTL with its
routed delays and the routed wle and sae gate paths in transistors.
signoff's own table labels these rows "on the schematic", because the other
cells are schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Status
   * - Read access, fast mode
     - at most 7.5 ns at ss
     - 6.97 ns at ss
     - met
   * - Read access, low-power mode
     - at most 12 ns at ss
     - 11.02 ns at ss
     - met
   * - Bitline differential at sae, fast
     - at least 120 mV
     - 1564 mV at fs
     - met
   * - Bitline differential at sae, low power
     - at least 120 mV
     - 1538 mV at fs
     - met
   * - Pattern bit errors, tt without mismatch
     - 0
     - 0
     - met
   * - Pattern bit errors, five corners, 2 samples each
     - 0
     - 0
     - met
   * - Decoder energy, 1111 to 0000, against nor_dec
     - at most 40%
     - 49.4% at tt (290 fJ against 587 fJ)
     - not met, open
   * - Supply power, fast mode, random reads and writes
     - at most 700 uW
     - 306 uW at tt
     - met
   * - Supply power, low-power mode, random reads and writes
     - at most 150 uW
     - 61.8 uW at tt
     - met
   * - Sense-amplifier offset, 3 sigma about the mean
     - at most 60 mV
     - 21.0 mV at ss, 50 samples
     - met
   * - Energy model against transistors, worst of five transitions
     - at most 15%
     - 1.78% at fs
     - met
   * - Sequencer testbench failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - met
   * - Sequencer clock period and derate in the routed flow
     - at most 2.0 ns, at least 5%
     - 2.0 ns, 5%
     - met
   * - Sequencer setup slack, slow and fast corners
     - at least 0
     - +0.008 ns at ss_n40C_1v60
     - met
   * - Sequencer hold slack, slow and fast corners
     - at least 0
     - +0.096 ns at ss_n40C_1v60
     - met
   * - Sequencer route and antenna violations
     - 0 and 0
     - 0 and 0
     - met
   * - Standby current, VDD and VDDD (stretch)
     - at most 1 uA
     - 5.88 uA at ff (VDD 5.79 uA, VDDD 0.09 uA)
     - not met, stretch

The read and pattern benches give the figures below at every corner, from
the same run. Access time is counted from the slot-0 edge, and access from
the sampling edge one slot earlier. The word-line lead is the time from
the word line crossing VDD/2 to sae crossing it. The smallest pattern split
is the lower of the two mismatch samples. The pattern deck runs with a
30 fC charge tolerance and a 0.1 ns longest step (design notes 4.11 and
4.14).

=====================================  ======  ======  ======  ======  ======
Figure                                 tt      ss      ff      sf      fs
=====================================  ======  ======  ======  ======  ======
Read access, fast mode (ns)            6.67    6.97    6.49    6.54    6.81
Read access, low power (ns)            10.62   11.02   10.49   10.54   10.82
Access from sampling, fast (ns)        8.67    8.97    8.49    8.54    8.81
Access from sampling, low power (ns)   12.63   13.02   12.50   12.54   12.82
Word-line lead, fast (ns)              1.78    1.63    1.88    1.84    1.73
Word-line lead, low power (ns)         3.75    3.64    3.82    3.78    3.70
Bitline split at sae, fast (mV)        1699    1580    1908    1903    1564
Bitline split at sae, low power (mV)   1669    1562    1814    1845    1538
Smallest pattern split (mV)            1657    1558    1801    1837    1523
Word lines open in one access          1       1       1       1       1
=====================================  ======  ======  ======  ======  ======

The bitline differential is far above its limit because a read current of
97 uA at ss discharges the low bitline well before sae. The figures show a
fast-mode read of word 7 after a read of word 0, and a low-power read of the
same word, from the read_fast and read_lp runs at tt of the same CI run.
In the fast read the word line rises about 0.8 ns into slot 2 and falls
about 1.1 ns later, with the clock's high half, and sae fires in the first
half of slot 3, with q about 0.45 ns after it; the low-power read does the
same in slots 3 and 5.

.. figure:: plots/read_fast_tt.png

   Fast-mode read at tt (read_fast, decoder extracted).

.. figure:: plots/read_lp_tt.png

   Low-power read at tt (read_lp, decoder extracted).

The pattern bench of CI writes and reads every word once in fast mode, and
takes one row group (words 12 to 15) through low-power writes and reads with
fast reads between them. The full two-mode pattern (``make pattern_full``:
pattern and complement on every word, in fast mode and then in low-power mode,
128 accesses) is not part of CI. Its run at tt (``make pattern_full`` at
commit 882c8bc, core extracted, routed delays) gave no bit error, a smallest
bitline differential of 1735 mV at sae and one word line an access, and
took 25 minutes (1482 s of CPU) on one thread, with other runs on the
machine for its first minutes. It has not been run at the other corners,
nor with the sequencer of Section 9, whose word-line pulse and slot frame
came later.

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
Section 4, with the whole decoder extracted and nor_dec from the schematic.

.. list-table::
   :header-rows: 1

   * - Item
     - Energy
     - Share of the reference
   * - Rows: four lines precharged, the selected line restored, its amplifier
     - 74.1 fJ
     - 12.6%
   * - Columns: the addressed code's column up and down, with its row loads
     - 56.8 fJ
     - 9.7%
   * - Group wire: group 0's gpd down and up, with its row loads
     - 40.7 fJ
     - 6.9%
   * - Rest of dec_ctl: address complements, phase nodes, gate internals
     - 118.8 fJ
     - 20.2%
   * - Selective-precharge decoder, total
     - 290.4 fJ
     - 49.4%
   * - NOR-precharge reference
     - 587.2 fJ
     - 100%

The row is not met. With dec_ctl a schematic and its wires estimated at
1.6 fF on each phase node and 1.0 fF on each complement, the decoder drew
250.4 fJ (42.6%, CI run at commit 26e8fb6). Drawn, the six control nets
carry 2.2 to 4.3 fF each, coupling included, and the column and group
wires reach down to their drivers, so the decoder draws about 40 fJ more.
Of the rest of dec_ctl, 66 fJ is left when the wiring capacitance of the
six nets is taken out of the extracted deck, so even a decoder with no
control wire at all would draw about 238 fJ, 40.5% (design note 2.12). A
row without its column-gated pull-up saves 7 fJ but does not release the
line at ss, and a precharge limiter costs its savings back in the columns
(design note 2.11). Closing the row needs fewer gate loads on the phase
nets and the complements, or fewer nets that toggle in every access, which
is a change of the decoder's circuit. Section 8 gives the energy of the
other four transitions of the selective-precharge paper, on transistors and
in the model.

5.3 Comparison with the reference
---------------------------------

The locked figure keeps nor_dec as its schematic stands, with wires
estimated at 0.2 fF/um (2 fF a line, 8.8 fF an address column). Two other
ratios are given beside it. The first takes nor_dec's line and column wires
at the capacitance per um that the drawn core extracts: a decoder line's
whole wiring capacitance over nor_dec's 10 um run (0.129 fF/um) and the
mean LSB column over its 44 um run (0.211 fF/um). The second counts the
lines alone, as Table I of the selective-precharge paper does: on both
sides the precharge devices of the 16 lines draw from a rail of their own,
and this decoder also counts the charge that its feedback devices pass
from the columns to the lines until ddis. The table gives all three for the
paper's five transitions in low-power mode at tt, with the paper's own
ratio of its sense-amplifier decoder to its conventional decoder, per word
line (``make dec_compare`` at commit 94ea60e, outside CI, whole decoder
extracted). This bench reaches 1111 through other accesses, so its 1111 to
0000 figure differs from the locked one by about 2 fJ.

==============  ========  ========  ========  ==========  ===========  ========
Transition      Decoder   nor_dec   Ratio     Extracted   Lines alone  Paper
                (fJ)      (fJ)                wire rate
==============  ========  ========  ========  ==========  ===========  ========
0000 to 0000    220.1     547.7     40.2%     42.3%       25.1%        4.0%
0000 to 0011    233.7     551.3     42.4%     44.6%       25.3%        3.9%
0011 to 0000    254.5     567.3     44.9%     47.1%       25.1%        4.1%
0000 to 1111    252.5     555.0     45.5%     47.9%       24.9%        4.6%
1111 to 0000    288.1     587.1     49.1%     51.5%       25.1%        8.4%
==============  ========  ========  ========  ==========  ===========  ========

nor_dec's extracted wire rate is below its estimate on the lines and above
it on the columns, and on balance makes the reference cheaper, so that ratio
is the higher one. The paper's ratios are lower for three reasons. Its table
counts only the word lines, while the locked row here counts dec_ctl, the
columns and the group wires, which switch in every access and take about
three quarters of this decoder's energy. Its sense-amplifier decoder charges
only the selected line fully (its Section II.C), while here the three lines
that share the selected line's group charge to VDDD within the precharge
slot, so four lines charge here against about fifteen in nor_dec, which is
close to the line-only ratio of about 25%. And each of its lines drives an
inverter of four times the minimum widths in 90 nm CMOS, which weighs the
lines more heavily against the controls, while a line here loads one NAND2
input. In 0000 to 1111 the selected group is group 3, the farthest from
dec_ctl, whose group wire takes 57.9 fJ against 40.8 fJ for group 0 in 1111
to 0000.

5.4 Drawn core
--------------

The drawn block holds the 16 rows at the 2.72 um row pitch of the bitcell,
mirrored about their shared rails, with dec_ctl in two control rows below
row 0. The eight vertical wires run on metal3 and metal4 over and beside the
rows, each group wire stops at its own group's top row, and each wire ends
just above its driver. The row next to the core holds the four column NAND3s
with their inverters and the a0, a1 and ddis inverters, and the row below it
the four group NAND3s in mirrored pairs and the dpre_b, a2 and a3 inverters,
each phase inverter placed among the gates that it drives. Each NAND3 has
its three series NMOS in one diffusion strip and its PMOS on shared
contacts, and in each row Xfb and Xpre share their contact on the line. The
rows, the group drivers, the column drivers and the rest of dec_ctl have
supply pins of their own. The block is 18.44 um wide and 51.94 um tall, of
which the control rows take 7.9 um. The same CI run's ``signoff run`` of
signoff/dec_core.toml (SIGNOFF PASS) gave zero DRC errors in the kit's
KLayout deck, an LVS match of 196 devices and 27 ports, and no decoder line
in the wrong state at the end of evaluate over every address in both modes
at all five corners, with the bench driving the block from its pins. Magic's
rules give no error either (``DEC_CORE_DRC=1 make layout``, run at commit
56d9ef6, whose layout is that of the CI run). The planted fault, which moves
row 5's tap to the neighbouring column, fails LVS.

The table gives the extracted wiring capacitance of the switching nets,
summed over every capacitor that touches the net (the dec_energy run at tt
of the CI run of Section 4, without device capacitance), with the estimate
of the schematic for each.

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
Net        gpd0    gpd1    gpd2    gpd3    lsb0    lsb1    lsb2    lsb3    dec[i]
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
fF         5.46    6.60    8.22    9.20    8.03    8.87    9.73    10.50   1.29
Estimate   2.18    4.35    6.53    8.70    8.80    8.80    8.80    8.80    2.00
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======

=========  ======  ======  ======  ======  ======  ======
Net        pre     ddis_b  a0_b    a1_b    a2_b    a3_b
=========  ======  ======  ======  ======  ======  ======
fF         3.80    4.25    3.12    2.71    2.58    2.17
Estimate   1.60    1.60    1.00    1.00    1.00    1.00
=========  ======  ======  ======  ======  ======  ======

.. figure:: plots/dec_core_layout.png

   Decoder core layout, the two control rows at the bottom and rows 0 to 15
   above them: the code columns over and to the left of the rows, the group
   wires to their right, the supply straps at the right edge
   (doc/plots/plot_dec_core.py from build/layout/dec_core.gds).

6 Block figures
===============

The block benches give the design margins below, each against a design target
rather than a limit of the specification, from the CI run of Section 4.
dec_block simulates the whole decoder extracted, with the word-line drivers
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

The table gives each margin at the corners of its rows, from the
cell_margin runs of the CI run of Section 4, with 40 samples at each
corner. The same runs gave the same figures as the earlier ``signoff sim``
runs of cell_margin.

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
cannot confirm at 4.5 sigma. The figure gives the spread of each margin.

.. figure:: plots/cell_margins.png

   Read static noise margin at sf and ff and write margin at fs, 40 samples
   each (cell_margin, schematic, CI run of Section 4).

The sense amplifier's offset is found by a bisection of the input split in
one run for each sample, with mismatch on every device of the amplifier and
its bitline loads. The 50 samples at ss have a mean of -0.1 mV and a sigma
of 6.9 mV, so the 3-sigma offset about the mean is 21.0 mV against the
60 mV limit and the 40 mV budget.

.. figure:: plots/sa_offset_ss.png

   Sense-amplifier offset at ss, 50 samples (sa_offset, schematic, CI run
   of Section 4).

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

8 Energy model
==============

A real-number SystemVerilog model (model/dec_energy_model.sv) gives the
decoder energy of each access from the decoder pins a[3:0], dpre_b and
ddis, and the access's mode. When dpre_b falls, every line takes one class
from where it sits against the new address: selected (reselected when the
address repeats), sharing the MSBs, sharing the LSBs, or the rest. The
line of the previous access adds a discharged term. A dec_ctl term adds
the access phases, the addressed group and column with their row loads and
extracted wires, and a rise or fall energy for each address bit that moves. The
macro's storage and read data are modelled apart (model/swadec_model.sv),
and the sequencer's testbench runs around that part (Section 9).

The model bench (``model``, a command bench of signoff/swadec.toml) fits the
parameters at each corner from block runs of the whole decoder extracted, on
its four rails: the line classes from the rows' rail in windows with known
counts of lines in each class, and the dec_ctl terms from the group, column
and control rails (design note 5.4). No fitting window repeats a checked
transition. The bench then runs the five transitions on transistors and in
the model, each integrated over 25 slots from the edge that samples the new
address, and prints the worst error. The table gives, from the CI run of
Section 4, the transistor and model energies in fJ, and the worst error of
each corner in low power and, as an extra figure, in fast mode.

==========  ==============  ==============  ==============  ==============  ==============  =======  ==========
Corner      0000 to 0000    0000 to 0011    0011 to 0000    0000 to 1111    1111 to 0000    Error    Fast mode
==========  ==============  ==============  ==============  ==============  ==============  =======  ==========
tt          222.0 / 223.9   239.0 / 235.5   254.7 / 259.1   253.7 / 255.8   288.0 / 291.6   1.74%    1.40%
ss          173.5 / 174.3   181.9 / 182.8   200.7 / 203.5   197.6 / 198.4   224.9 / 228.7   1.68%    1.98%
ff          293.8 / 294.2   308.0 / 308.8   337.6 / 340.4   327.8 / 333.4   379.9 / 383.4   1.70%    1.91%
sf          278.8 / 278.8   297.2 / 292.9   319.6 / 323.7   314.6 / 317.8   359.4 / 364.5   1.43%    1.56%
fs          176.6 / 177.2   186.2 / 186.0   206.2 / 208.1   198.6 / 202.1   233.1 / 236.1   1.78%    1.94%
==========  ==============  ==============  ==============  ==============  ==============  =======  ==========

The parameters at tt in low power, from the same run, are 28.9 fJ for a
selected or reselected line and 14.4 fJ for a line that shares the MSBs,
with the other classes under 0.2 fJ. These are the rows' own rail only,
because the rows' loads on the group and column wires are drawn through
the group and column drivers. dec_ctl takes 56.4 fJ an access, 39.6 to
51.6 fJ for group 0 to 3, 55.5 to 61.9 fJ for column 0 to 3, and -0.8 to
6.1 fJ for each address bit that rises and 14.3 to 18.2 fJ for each that
falls, because a falling bit charges its complement and the gates behind
it.

The model also carries the records that are too long for CI. The table
gives them from ``make model_records`` at tt (commit 94ea60e, outside CI,
model with the parameters of that run's own fit on the drawn decoder,
fixed seed 7, 20,000 accesses in each stream).

==========================  ===========  ===========
Stream                      Low power    Fast mode
==========================  ===========  ===========
Random addresses            253.1 fJ     252.7 fJ
Sequential addresses        252.6 fJ     252.2 fJ
==========================  ===========  ===========

About 71% of the energy is dec_ctl and 17% the three lines that share the
selected line's MSBs. Against nor_dec on transistors over the same windows,
the model's ratio for the paper's five transitions is 41.1% (0000 to 0000),
42.8% (0000 to 0011), 45.9% (0011 to 0000), 46.2% (0000 to 1111) and 49.9%
(1111 to 0000), from the same model_records run. The figure gives the
energy items of the locked row and the five transitions on transistors, in
the model and in the reference.

.. figure:: plots/decoder_energy.png

   Decoder energy by item on 1111 to 0000 (dec_energy, whole decoder
   extracted, CI run of Section 4) and over the five transitions (model
   bench of the same run and model_records at commit 94ea60e, tt).

The planted model fault (tests/faults/group_precharge_global.patch) ties
the MSB literals of the drawn group gates to their supply, so every group
wire follows the global precharge. It raises the fitted energy of a line
that shares the MSBs from 14.4 fJ to 58.0 fJ at tt, which the project row
model_shared_msb (at most 25 fJ) catches, while model_error stays at 1.2%,
because the model refits the faulted decoder (the faults check of the CI
run of Section 4).

9 Sequencer
===========

swadec_seq holds a one-hot slot ring for each mode, phase flip-flops one
slot ahead of the control pins, and one flip-flop for each control pin that
drives only its pin, so that every register sees at most one gate. Mode and
write are decoded at the sampling edge into flip-flops of their own, the
sample condition is registered one edge ahead, and a two-stage synchroniser
releases the reset. The address and data registers take addr and din
straight, on two kit clock gates (sky130_fd_sc_hd__dlclkp_4) that pass the
sampling edge only for an accepted request (address) or an accepted write
(data), and each a pin passes a kit delay cell (clkdlybuf4s25_1), so that
the address follows ddis. wle_en and sae_en leave their flip-flops one
slot ahead of their pulses. swadec_seq_top adds the word-line gate
(dlclkp_1 and clkbuf_4) and the sense-enable gate (dlclkp_4 and
clkbuf_16), which take the clock pin ahead of the clock tree.

9.1 Testbench
-------------

seq_bench runs swadec_seq_top in Icarus with the macro's logic model, whose
control inputs other than wle and sae pass a transport delay of 1.9 ns (the
routed ss delay) in one run and 0.6 ns (ff) in another. A reference slot
counter, written from the table of Section 3, gives the level of dpre_b,
ddis, blpre_b, wde, a and d in every slot and of wle and sae in both halves
of the clock, and a scoreboard checks q after every read. Each run holds
106 directed accesses, 4000 random accesses from a fixed seed (30% low
power, 70% back to back, with inputs that must be ignored) and 48 in the
reset test, which asserts rst_n thirteen times: at power-up, in idle, inside
writes in both modes, inside a low-power read before, during and after the
sae pulse, between the sampling edge and slot 0, with a request waiting at
the release, with one-edge requests in the two held edges, and with
releases 3 ps either side of an edge. The CI run of Section 4 gave 0
failures and 0 unknown output bits over 8352 accesses, 4152 checked reads
and 101,518 slot checks in the two runs. With the planted fault
(tests/faults/sae_early_lp.patch, sae_en one slot early in low-power mode)
the same runs give 2668 failures (faults check of the same CI run). The
runs have no gate delays, so recovery and removal on the synchronised reset
are shown by the flow, not by the testbench.

seq_flow runs the same testbench on the routed netlist that it has just
written (6_final.v, with both gates and their buffers, the request gates and
the delay cells), on the kit's functional cell models, which carry no
delays. The CI run of Section 4 gave 0 failures and 0 unknown output bits
there too, over the same accesses and slot checks (project rows
seq_routed_failures and seq_routed_unknowns).

9.2 Routed flow
---------------

seq_flow runs the kit's stock OpenROAD flow for sky130hd on swadec_seq_top
at a 2.0 ns clock with a 5% derate, with the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty both loaded, on two threads. The inputs are taken to
arrive from host flip-flops 0.2 to 0.8 ns after the clock edge, every
control must reach its pin before the next edge, addr and din are timed
over two slots, and the paths from clk to sae and to wle are held within
1.0 ns at ss. The macro has no pin buffers, so the SDC loads each output
with the macro's pin capacitance and a 100 um route at 0.2 fF/um
(flow/macro_pins.tcl), since the outputs leave on all four sides of the
81.5 um die. A longer route must be timed again. The outputs
get no port buffers, and the resizer puts a buf_6 behind the blpre_b and
wde flip-flops for their loads. The clock tree is built from clkbuf_16
with clusters of up to 100 sinks. Hooks keep the four clock gates out of
the tree builder: the wle and sae gates stay on the clock pin ahead of the
tree, and the request gates are put on the leaf net that clocks sample_q.
The resizer works to 0.05 ns of setup and 0.1 ns of hold margin. rst_n is
a false path into the synchroniser only, the release of the synchronised
reset is timed for recovery at every register and for removal at every
register but the 20 request registers, whose gates stay shut at the
releasing edge.

A pin's capacitance is the charge of its larger full-swing edge divided
by the swing, at ss (1.62 V, -40 C), from tb/pin_load.sp (``make
pin_load`` at commit b998708, the schematic macro with the decoder
extracted). sae takes the larger of a pulse in idle and one with split
bitlines. The table gives each pin and the load that the SDC sets.

================  ===================  =====================
Pin               Macro pin (fF)       With the route (fF)
================  ===================  =====================
blpre_b           44.6                 64.6
wde               34.3                 54.3
sae               128.2                148.2
wle               4.6                  24.6
dpre_b, ddis      1.6                  21.6
a[0], a[1]        10.8, 11.2           30.8, 31.2
a[2], a[3]        6.4, 6.3             26.4, 26.3
d[15:0]           2.9                  22.9
================  ===================  =====================

The next table gives the figures of seq_flow at commit 7a159d1, run in a
clean clone (OpenSTA on the routed netlist). seq_flow also times every
output again with the loads of flow/macro_pins.tcl, whatever the SDC sets,
and the project rows seq_setup_slack_pin_load and seq_hold_slack_pin_load
hold that slack at 0 or more. It equals the setup and hold slack below.
The CI run of Section 4 gave the same figures.

====================================  ================  ================
Figure                                ss_n40C_1v60      ff_n40C_1v95
====================================  ================  ================
Setup slack                           +0.008 ns         +0.674 ns
Hold slack                            +0.096 ns         +0.141 ns
Recovery slack, synchronised reset    +0.541 ns         +1.550 ns
Removal slack, synchronised reset     +0.454 ns         +0.214 ns
Clock pin to wle                      0.81 ns           not reported
Clock pin to sae                      0.98 ns           not reported
Clock pin to dpre_b, ddis, wde,       1.86 to 1.99 ns   0.60 to 0.64 ns
blpre_b
Clock pin to a                        2.91 ns           0.94 ns
Clock pin to d                        2.35 ns           0.76 ns
Address after ddis, least             0.55 ns           0.20 ns
Address before dpre_b, least          0.64 ns           1.56 ns
Clock pin to wle_en at its gate       1.63 ns           0.52 ns
Clock pin to sae_en at its gate       1.62 ns           0.51 ns
====================================  ================  ================

Setup at ss is set by blpre_b, which reaches its pin 1.99 ns after the
edge, and the sae path comes next at 0.975 ns against its 1.0 ns.
Detailed routing leaves no DRC and no antenna violation. The flow took
77 s on two threads. The cells take 2887 um2 in a 6642 um2 die, and their
leakage at ff_n40C_1v95 from Liberty is 2.7 nW. At tt_025C_1v80, where the
co-simulation also takes its delays, dpre_b, ddis, wde and blpre_b follow
the clock pin by 0.90 to 0.97 ns, a by 1.41 ns and d by 1.14 ns.

a and d are launched at the sampling edge and used one slot later (a by
dpre_b at slot 0, d by wde at slot 1), so the SDC times them over two
slots, with the order of a against ddis and dpre_b held by the two address
rows above. The attempts that led here are design notes 3.12 to 3.19. The
co-simulation takes each pin's routed delay at the logic corner that its
supply picks (tb/seq_delays.sp) and the routed wle and sae gate paths with
their wires in transistors (tb/seq_gate_paths.sp), both typed out by
seq_flow and checked against the committed copies in every CI run.

The sequencer's power is an estimate from Liberty, not from a simulation.
OpenSTA's report_power on the routed netlist of the same seq_flow run
(flow/power.tcl, which ``make seq_power`` runs), at tt_025C_1v80, with the
clock at 500 MHz and the inputs toggling 0.2 times a cycle in fast mode and
0.04 times in low-power mode, gives 2.67 mW in fast mode and 2.21 mW in
low-power mode. With no access at all it gives 2.06 mW, drawn by the clock
tree and the flip-flops' clock pins. The sequencer therefore draws about
nine times (fast) and 36 times (low power) the analog macro's supply power
of Section 4 (306 uW and 61.8 uW), and most of it is the 500 MHz clock, which
runs whether or not an access is under way.

10 Area
=======

The device area below is the sum of gate and diffusion areas from the
schematic netlists (``make area``, at commit 94ea60e), not a drawn
footprint. The drawn decoder, rows and controls together, occupies 18.44 um
by 51.94 um (Section 5.4).

==============  =====  ==========
Cell            MOS    Active um2
==============  =====  ==========
bitcell         6      2.45
array           1536   627.9
dec_row         8      2.52
dec_core        196    61.1
dec_ctl         68     20.9
dec_sa          196    61.1
wl_driver       6      3.72
wle_decode      36     17.8
column          47     43.0
swadec          2616   1453.6
nor_dec         130    45.1
==============  =====  ==========

The routed sequencer takes 2887 um2 of standard cells in a 6642 um2 die
(seq_flow, Section 9.2).

11 Open items
=============

The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies.

One row of the specification is not met and stands in signoff/pending
with its recorded attempts: the decoder energy ratio is 49.4% against 40%
with the whole decoder drawn and extracted (Section 5.2, design notes 2.5,
2.8 and 2.9 to 2.12). The standby stretch row is not met (5.88 uA at ff).

The clean-clone CI run of Section 4 took 26.2 minutes on 8 cores and 157.7
core-minutes of CPU (9361 s user and 101 s system). The wall time is
within the 30 minutes planned, and the CPU time is over the 120
core-minutes planned. The eleven pattern runs took about 99 of them, a
third more than in the run at commit b574ba7 with the same circuits,
because the pattern deck now takes a 0.1 ns longest step (design note
4.14). On a 2-core machine the CPU time alone comes to about 79 minutes,
and no such run was made. One whole-macro run holds about 2.3 GB
(2.34 GB at the run's peak).

The sequencer's power is a vectorless estimate (Section 9.2). The routed
netlist runs through the testbench without gate delays (Section 9.1), so its
timing rests on the flow's static timing alone. The read benches ran once
outside CI at the four crossings of the analog corners with the other logic
corner (for example ff at 1.62 V with the ss delays), and every row held
(design review, Section 4.4). They ran with the routed delays of that
time and have not been run again with those of Section 9.2.

