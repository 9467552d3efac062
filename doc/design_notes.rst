============================
swadec design notes
============================

Each note records a design failure met while building the first cut, with its
cause and the fix. Figures name the run that gave them. All are schematic
figures with estimated wire loads.

1 Array and column
==================

1.1 Sense-amplifier offset that changed sign with the corner
  A StrongARM latch with a NAND output latch showed 40 to 60 mV of offset
  with no mismatch at all (sa_offset at each corner, samples off). The NAND
  inputs loaded the two latch nodes differently depending on the stored q.
  Set gates that sit in the same state whatever q holds (NOR with sae_b)
  brought the systematic offset to about 0.1 mV.

1.2 StrongARM offset too large
  With the inputs near VDD the StrongARM input pair has little gain, so the
  latch NMOS mismatch counts more than one to one (117 mV 3 sigma in
  sa_offset at ss with mismatch samples). The amplifier was changed to a
  cross-coupled latch that takes the bitlines through PMOS isolation, so the
  offset is set by the NMOS pair alone.

1.3 Latch too slow to resolve
  With the latch NMOS at 2/0.5 um a 12 mV input at ss was still unresolved
  after 0.9 ns in a scratch timing deck of the amplifier, not kept, because
  the regeneration time constant grows with the square of the length. W/L of
  3/0.3 um resolves in 0.05 ns.

1.4 Writes too slow at ss and sf
  The first write driver put wde on two stacks of 2 um devices on each side,
  and the wde wire was slow, so the cell's read current pulled the high
  bitline down before the driver took over (0.73 ns at ss in column_rw). A
  NOR-gated single pull-down, with one inverter on wde, writes in 0.205 ns
  at ss and 0.128 ns at sf (column_rw). A larger wde inverter loaded wde
  more and was reverted.

1.5 Offset bench decision near the flip point
  Near the offset the latch can resolve only after sae falls, so reading q
  gave a wrong bisection step. The bisection now takes the latch direction
  at the end of sae.

2 Decoder
=========

2.1 Energy ratio above the 40% limit
  dec_energy at tt gave 64.0% (376 fJ against 588 fJ) in the first netlist.
  The reference is cheaper than planned because a decoder line is about 5.3
  fF, not 10 fF, while dec_ctl draws 274 fJ of the 376 fJ: 116 fJ on the
  address change (58 fJ of it in the two LSB column wires that switch) and
  156 fJ in the group 0 controls. Three recorded attempts: the first netlist
  gave 67.2%, true address literals from the pins gave 64.0% (kept), and
  wider NOR3 PMOS gave 65.5% (reverted). A scratch variant with one LSB
  column a code, the pull-down returned to the amplifier column, gave 57.0%
  and works at tt, but it changes the row structure and needs its own design
  review, so it is not in the design.

  Three further attempts on dec_ctl alone: shared footers on the group
  enables with rebuilt LSB columns gave 63.8% (not kept), a shorter group
  chain with dpre_b and ddis wired straight into the groups gave 57.3%, and
  the same chain with those pins buffered inside dec_ctl gave 64.6%. The
  57.3% moved gate charge from VDDD onto the sequencer's pin buffers, which
  the bench does not meter, so it was rejected: each decoder's input pins
  must see one gate, as nor_dec's do. One shared footer NMOS and header PMOS
  for the pre input of the group gates, which conduct only in the selected
  group, gave 63.7% and is kept. The rows (101 to 103 fJ), the two column
  wires and the selected group's three wires with their row loads (about 150
  fJ of dec_ctl) put e_sa near 255 fJ, about 43%, even if every other gate
  of dec_ctl drew nothing, so the limit needs a change to the architecture
  (the row structure or the column swing) and its own design review. The row
  stays open with its figure.

2.2 Trip-point sigma too high
  Trip devices at L = 0.15 um gave a trip-point sigma of 28 mV at ss (30
  samples of the dec_block trip sweep), against 20 mV. Lengthening them to 0.3 um gives 14.5 mV.

2.3 Trip point read high by a ramp
  A 250 ns ramp of the line read the trip point about 35 mV high at ss. The
  bench now finds it with a DC sweep of a copy of the amplifier in 5 mV
  steps.

3 Sequencer and co-simulation
=============================

3.1 Reset at time zero
  A reset held low from time zero gives Icarus no edge, so the flip-flops
  reset only at the first clock edge and every control pin sits at 0 V until
  then. The stimulus holds reset high at time zero and asserts it at 0.5 ns.

3.2 Vector bit order
  ivlng takes the ports in declaration order with the first node of each
  vector as its MSB, so the harness lists addr3 to addr0 and din15 to din0.

3.3 Sine clock under-resolved
  A sine bench clock squared by a kit gate halved the run time, but with
  device bypass and trtol at 7 the time step skipped over clock edges, the
  adc bridge saw irregular edges and read_lp at tt fired sae a second time
  in slot 8, which overwrote q. The bench clock is a pulse source again,
  whose breakpoints keep every edge resolved.

3.4 Comparisons in control lines
  In an ngspice .control block a let line with > or < redirects output, and
  one run of seq_cosim wrote a file named after the rest of the line. The
  bench compares with gt and lt.

4 Benches
=========

4.1 Run time of the whole-macro benches
  The SKY130 models carry their model cards inside each device subcircuit. A
  read_fast run took 6 minutes at tt with trtol at 1 (ngspice lowers it once
  XSPICE parts are present) and no device bypass. Device bypass and trtol at
  7 bring it to under 3 minutes with figures within 0.3%.

4.2 Pattern run over its time budget
  The first pattern bench (1538 ns, 88 accesses) took 19 minutes at ss on one
  thread with seven other runs on the machine, against the 8 minutes planned,
  and its eleven runs took about 220 of the 290 core-minutes of a clean-clone
  CI run. The bench clock sets the time step. Each of the four corners of the
  clock pulse is a breakpoint, after which ngspice restarts at a tenth of the
  step before and doubles it, so each clock edge takes about eight steps, and
  the 0.1 ns print step of .tran capped every step in between. A fast-mode
  period took 38 steps (read_fast at tt, 2050 steps in 108 ns) and an idle
  low-power slot 32 (read_lp at ss), at about five Newton iterations and 40
  to 60 ms a step on 2,700 devices. With the clock held low and no access the
  pulse source alone still gave 22 steps a period at 3.2 iterations a step
  (the read_fast deck at ss for 60 ns in a scratch run, not kept). Parsing
  and subcircuit expansion add about 16 s to every run, and the saved nodes
  cost nothing that could be measured.

  Three changes were made. The pattern bench now writes and reads every word
  once in fast mode and takes one row group through low-power writes and
  reads with fast reads between them (729 ns, 40 accesses). The decks give
  .tran a 0.5 ns longest step, so an idle low-power slot takes 25 steps, with
  power_fast kept at 0.1 ns (note 4.5). The read benches drop a leading read
  that repeated the 1000 to 1111 step, read_lp writes its words in fast mode
  (low-power writes are covered by the pattern bench), every bench starts its
  first access 4 ns sooner and stops 1 ns after its last, and standby stops
  the clock 10 ns sooner with the same settling time.

  The table gives the CPU time of one run of each whole-macro bench before
  and after, on one thread, at the corner without mismatch. All runs are on
  the schematic.

  ==========  ============  =========  ========  =========  ========
  Bench       Length, ns    ss before  ss after  tt before  tt after
  ==========  ============  =========  ========  =========  ========
  read_fast   108 to 89     132 s      92 s      141 s      97 s
  read_lp     468 to 249    422 s      206 s     445 s      215 s
  pattern     1538 to 729   1140 s     673 s     not run    677 s
  power_fast  418 to 409    477 s      445 s     462 s      489 s
  power_lp    1018 to 1009  839 s      732 s     986 s      751 s
  standby     200 to 190    175 s      103 s     not run    not run
  ==========  ============  =========  ========  =========  ========

  The one-minute load average of the 8-core machine, other workers' runs
  included, lay between 1.1 and 6.9 over these runs, so a time is good to
  about 10% (power_fast at tt, whose options did not change, came out 6%
  slower after). The pattern time before is the earlier run of this note. A pattern run is bound by 25 steps an idle
  low-power slot and 30 to 33 a fast-mode period, 10,425 steps at ss at
  about 63 ms each. standby at ff took 171 s before and 124 s after.

  The figures stayed within 1% (note 4.5). One whole-macro run holds 2.24 to
  2.27 GB at its peak (maximum resident set, every run of the table).

  The whole CI run is estimated from these times and the rows of the
  sign-off configuration: read_fast runs at five corners and again at five
  for the wle_ungated fault, read_lp at five, pattern once at tt and twice at
  each of five corners, power_fast and power_lp at tt and standby at ff.

  The table gives the estimate, with the block benches timed once at one
  corner each (sa_offset from two samples at ss). The column before takes
  20 minutes a pattern run, the middle of the 19 to 21 minutes of the last
  CI run.

  ==============================  ====  ========  ==========  =========
  Bench and runs                  Runs  Min/run   Core-min    Before
  ==============================  ====  ========  ==========  =========
  read_fast, 5 corners, 5 fault   10    1.6       16.1        23.4
  read_lp, 5 corners              5     3.6       17.9        37.1
  pattern, tt and 5 x 2 samples   11    11.3      124.1       220.0
  power_fast, tt                  1     8.2       8.2         7.7
  power_lp, tt                    1     12.5      12.5        16.4
  standby, ff                     1     2.1       2.1         2.9
  dec_energy, tt                  1     0.5       0.5         0.5
  dec_block, ss, sf and ff        3     1.0       3.0         3.0
  column_rw, ss and sf            2     0.4       0.8         0.8
  seq_cosim, tt                   1     1.0       1.0         1.0
  sa_offset, ss, 50 samples       50    0.1       5.1         5.1
  Total                           86              191         318
  ==============================  ====  ========  ==========  =========

  Packed longest first, the runs need at least 24 minutes on 8 cores and 96
  minutes on 2, plus the tests and the netlist check. The 8-core run meets
  the 30 minutes planned. The 120 core-minutes planned are not met, and the
  pattern runs still take two thirds of the total. The clock pulse sets
  that floor (note 4.4), so the next step is a sequencer clock that costs
  no analog breakpoints, which changes the co-simulation harness.

4.3 Crossing search that went back in time
  The first crossing search of swadec/macro.py started at the sample before
  the start time and could return a crossing earlier than the start, so a
  loop over successive sae edges found the same edge again. The search now
  starts at the first sample after the start and never returns a time before
  it.

4.4 Clock edges taken without the pulse breakpoints
  Three ways to take the clock edges in fewer steps either broke a read or
  moved the bitline split by more than 1%, and none is kept. A minbreak of
  0.15 ns also dropped the breakpoints of the sequencer's output bridges, and
  q0 never settled on the read of word 15 (read_fast at tt). A 1 ps clock
  ramp with a minbreak of 2 ps left steps of up to 341 ps across the clock
  crossing, 60 ps of period jitter and a bitline split 5% low (1474 against
  1551 mV, read_fast at ss). The XSPICE square source, whose corners are
  temporary breakpoints without the restart at a tenth of the step, took as
  long and gave a bitline split 3.2% low (1502 mV, read_fast at ss). The
  bench clock stays the pulse source of note 3.3.

4.5 Solver options and the figures
  Only the 0.5 ns longest step is kept. The table gives the figures of the
  read and power benches at tt and ss before the changes of note 4.2 and
  after them (one run each, schematic, no mismatch).

  ============  ============  ======  =========  =========  ======
  Bench         Figure        Corner  Before     After      Change
  ============  ============  ======  =========  =========  ======
  read_fast     access_ns     tt      6.635      6.659      +0.36%
  read_fast     bl_diff_mv    tt      1725.4     1726.5     +0.06%
  read_fast     access_ns     ss      7.031      7.066      +0.50%
  read_fast     bl_diff_mv    ss      1548.3     1550.8     +0.16%
  read_lp       access_ns     tt      10.637     10.659     +0.21%
  read_lp       bl_diff_mv    tt      1751.5     1752.7     +0.07%
  read_lp       access_ns     ss      11.022     10.970     -0.47%
  read_lp       bl_diff_mv    ss      1593.6     1592.2     -0.09%
  power_fast    power_uw      tt      318.31     318.29     -0.01%
  power_fast    power_uw      ss      237.09     237.09     0.00%
  power_lp      power_uw      tt      63.19      63.41      +0.34%
  power_lp      power_uw      ss      47.63      47.86      +0.48%
  ============  ============  ======  =========  =========  ======

  On the old read_fast access list the 0.5 ns step alone moved access time
  by +0.36% at tt and +0.54% at ss and the bitline split by -0.18% and
  -0.81%. In power_fast it took about 50 fJ off every write and lowered the
  figure to 314.2 uW at tt (-1.3%), while the same bench at 0.1 ns gave
  318.3 uW, so power_fast keeps the 0.1 ns step. power_lp moved by +0.34% at
  tt with the 0.5 ns step. Other options were tried on the old read_fast at
  tt with the 0.5 ns step and dropped: reltol at 2e-3 took 11% fewer steps
  but moved access time by -1.3% against the first figure, Gear integration took 24% more steps, and
  abstol at 1e-10 with vntol at 10 uV left the five iterations a step as they
  were.

  standby moved from 0.038 to 0.027 uA at ss, where the current is still
  decaying at the end of the run, and by -0.11% at ff (5.956 to 5.950 uA),
  the corner of its row.
