============================
swadec design notes
============================

Each note records a design failure met while building the macro, with its
cause and the fix. Figures name the run that gave them. Simulated figures
come from the schematic with estimated wire loads unless the note names the
drawn core, and notes 2.6 and 2.7 give layout check counts.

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

2.4 Shared precharge and discharge wire that discharged the selected line
  The first revised row shared one group wire between the precharge PMOS
  and a discharge NMOS in series with an NMOS on the amplifier output, and
  took the amplifier enable from a group evaluate wire. During precharge the
  enable was low, so the amplifier output was high and the discharge stack
  was armed. When the group wire rose ahead of the evaluate wire, the
  selected line was discharged and its column was pulled to 0.26 V, so no
  word line opened (dec_energy at tt, 920 fJ). The enable of each line's
  amplifier is now its own LSB column, which is high only from slot 0 until
  ddis and only for the addressed code, so the selected line trips during
  precharge and blocks its discharge before the group wire rises. No
  evaluate wire remains.

2.5 Energy of the revised decoder
  dec_energy at tt, schematic with estimated wire loads, 1111 to 0000 in
  low power. The pulsed-column decoder with NOR2 group selects and LSB
  codes drew 286 fJ, 48.7% (rows 87 fJ, columns 53 fJ, group wires 27 fJ,
  the rest of dec_ctl 120 fJ, of which 52 fJ in the four address
  complements, 32 fJ in the NOR2 predecode and 38 fJ in the two phase
  inverters). Lengthening the precharge PMOS to 0.5 um and 1.0 um, to stop
  the lines short of VDDD, gave 50.5% and 53.1%, because the lines still
  reached VDDD within the slot while the longer gates loaded the group wire,
  so it was reverted. Merging the predecode into NAND3 group and column
  gates removed the select and code nodes and gave 258 fJ, 44.0% (rows 86
  fJ, columns 56 fJ, group wires 29 fJ, the rest 88 fJ), which is kept.
  Both trip devices at 0.25 um would lighten each line by about 0.3 fF, but
  gave a trip-point sigma of 20.8 mV (dec_trip at ss, 30 samples) against 20
  mV. A minimum PMOS trip device with the NMOS kept at 0.3 um gives 18.8 mV
  at ss and fs and 17.7 to 18.5 mV at tt, sf and ff (dec_trip, 30 samples
  each) and takes about 0.5 fF off each line, so it is kept. Sharing one
  footer NMOS among the four group gates and among the four column gates
  took 11 fJ off the phase nodes but added 13 fJ on the group and column
  rails, where the footers' floating nodes are recharged every access
  (dec_energy at tt with the first extracted core, 50.7% against 50.3%), so
  it was reverted.

2.6 Generated device cells left empty
  The first build of the drawn core gave an LVS failure with no transistor
  in the layout against 80 NMOS and 64 PMOS in the schematic (signoff
  extract of dec_core). The layout script defined a Tcl procedure named
  snap, which replaced the Magic command of that name that the kit's device
  generator calls, so every generated device cell was written empty. The
  script's procedures now use names that no Magic command has.

2.7 Local-interconnect area errors at device contacts
  Magic's full rules counted six li.6 (minimum area) errors in each row
  cell of the drawn core (the DRC count printed by the layout script). A
  short piece of li1 drawn in the row cell to reach a contact strip or gate
  pad of a generated device is checked alone, not merged with the device's
  own li1. Each such piece now covers the whole strip, or is large enough
  by itself.

2.8 Column and group wires of the drawn core
  The first drawn core ran its eight columns on m3 at 1.3 um pitch to the
  left of the rows, and each row reached them by m2 stubs several um long
  that crossed the other columns. The columns now run over the rows and
  beside them: lsb0 over the row's own lsb stub, gpd0 over the Xdis gate,
  the other codes at 2 um pitch to the left and the other groups at 1.5 um
  pitch to the right. Each row reaches its two columns by a short m2 stub
  and a via2 stack, with a via3 for an m4 column. Neighbouring columns
  alternate between m3 and m4, except lsb3 at the edge. The column A gates
  are tapped by a stack on their own gate pad instead of a li detour to the
  left, the lsb stub was moved up to 1.80 um, away from the line's m1, and
  the line ends 0.2 um past the Xdis device instead of crossing the supply
  straps. The straps now sit right of the gpd columns, so the rails pass
  under the gpd columns only. The core shrank from 18.0 x 44.2 um (795
  um2) to 14.4 x 44.2 um (638 um2). The line ports are now inside the
  outline, at the right end of each row's m1, and the column ports are on
  m3 or m4 at the bottom edge.

  The capacitances below are the sum of every capacitor touching the net in
  build/extracted/dec_core.spice, written by signoff extract
  signoff/dec_core.toml dec_core on each layout (fF).

  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====
  Core  gpd0   gpd1   gpd2   gpd3   lsb0   lsb1   lsb2   lsb3   dec0
  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====
  Old   5.53   7.38   9.28   10.67  11.69  12.69  13.45  13.29  1.68
  New   3.22   4.76   6.22   7.40   7.02   8.03   8.74   9.47   1.37
  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====

  dec_energy at tt on the extracted core (signoff sim signoff/swadec.toml
  dec_energy --corner tt -j 1) gave 47.35% with the old core (278.1 fJ:
  rows 82.6 fJ, columns 64.4 fJ, group wires 43.5 fJ, the rest of dec_ctl
  87.6 fJ) and 42.63% with the new one (250.4 fJ: rows 76.6 fJ, columns
  51.3 fJ, group wires 34.9 fJ, the rest 87.6 fJ), so the row is still
  above 40%. signoff run signoff/dec_core.toml passes (DRC, LVS, pex, the
  function at five corners and the column-tap fault).

  Other floorplans were extracted the same way and not kept. m4 columns at
  0.97 um pitch over the rows, with the old taps, gave lsb0 10.5 fF and
  gpd0 4.1 fF, because at that pitch the coupling between the thick m4
  columns took back most of what the shorter stubs saved. With every
  column on m4 and the straps on the left, spreading the lsb columns from
  1.5 to 3 um pitch brought lsb0 from 7.7 to 7.0 fF, but the outer codes'
  stubs grew, so the four lsb columns stayed between 34.3 and 36.0 fF in
  total. The new floorplan with every column on m4 gave gpd0 3.61 fF, lsb0
  7.42 fF and dec0 1.34 fF. With the straps on the left, where the rails
  run under lsb1 to lsb3, it gave lsb1 to lsb3 0.9 fF more in total and
  gpd1 to gpd3 1.3 fF less. Thin straps inside the row, between the lsb
  stub and the Xdis gate, raised gpd0 to 3.60 fF and dec0 to 1.46 fF.

2.9 Controls drawn under the core dec_ctl is drawn by the core's script in
two control rows below row 0. The row next to the core holds the four column
NAND3s with their inverters and the a0, a1 and ddis inverters, and the row
below it the group NAND3s in mirrored pairs and the dpre_b, a2 and a3
inverters. Each NAND3 has its three series NMOS in one diffusion strip, its
PMOS share their contacts and its output drains are merged. The inputs and
the phase nets run on five m2 tracks a row. The drawn block takes the
decoder's own pins, and LVS matches 196 devices and 27 ports. The estimates
of the schematic proved three to four times short. The first drawing gave
311.8 fJ (53.1%) in dec_energy at tt, against 250.4 fJ with dec_ctl as a
schematic and its estimated wires. Ordering the tracks so that no complement
runs beside its own address pin gave 298.9 fJ (50.9%: rows 77.1 fJ, columns
57.9 fJ, group wires 39.5 fJ, the rest of dec_ctl 124.4 fJ). The extracted
wiring capacitance, coupling included, was 4.28 fF on pre, 5.24 fF on ddis_b
and 2.27 to 3.29 fF on the complements, against 1.6 fF and 1.0 fF estimated,
because each of these nets runs 9 to 14 um on packed tracks at about 0.38
fF/um. The column and group wires also grew by their drop to the drivers.
With no wires at all (``--schematic``) the rest of dec_ctl draws 64.0 fJ.

2.10 Shared line drain in the row
  Xfb and Xpre now share one contact on the line, Xdsn and Xdis share
  their foot, and the sense node's tie to Xsn is shorter. The rows fell
  from 77.1 to 74.4 fJ and the total from 298.9 to 296.8 fJ (50.5%, dec_energy
  at tt). The group wires rose by 1.1 fJ, because each row's gpd stub is
  0.56 um longer with column D moved left.

2.11 Row without the column-gated pull-up, and a precharge limiter
  Both were run from the schematic (``signoff sim`` of dec_energy at tt
  and of dec_block with 30 mismatch samples, seed 7, ``--schematic``) on a
  copy of the project and are not kept. On the schematic the decoder draws
  193.0 fJ (32.9%). Without Xse it draws 185.8 fJ, 7.2 fJ less, mostly in
  the columns. The release then rests on Xfb pulling the line towards the
  falling column until Xsp turns on. Its margin was taken as the word-line
  driver's threshold less the selected line at the end of the slot in
  which ddis rises. At ss it came to a mean of 4.7 mV with a sigma of
  37 mV, the worst sample at -91 mV, and 26 of 30 samples held the line
  above 100 mV to the end of the access (worst 917 mV), so the released
  line stays high. In those samples dec_block's own word-line check still
  counted no error. It only sees the word lines, and a line left high
  opens its word line only in a later access with the same LSB code, which
  the bench's order (15, 0, 0, 7, 8) never gives after a stuck line, so
  the check does not cover the release. At fs every sample released, but
  the margin was -83 mV at 3 sigma. The row with Xse gave 657 mV (ss) and 780 mV (fs) at 3 sigma.
  A low-Vt NMOS pass device between Xpre and the line saved 5 fJ in the
  rows, but the columns spent it again, because Xfb lifts the selected
  line to the rail (193.3 fJ), and the line margin fell to 185 mV at ss
  and 34 mV at fs against 210 mV. A standard-Vt pass device opened no word
  line at ss and fs, and an NMOS follower above Xpre never precharged the
  line.

2.12 Control rows redrawn for shorter phase nets
  The ddis and dpre_b inverters now sit among the gates they drive, the
  gaps above and between the control rows are 1 um, the column and group
  wires end in the gap above their drivers, a1_b runs beside ddis_b, with
  which it moves least, and the ddis and dpre_b pins are taken at the upper
  pad level. Step by step, dec_energy at tt went from 296.8 to 294.7,
  291.4, 290.6 and 290.4 fJ (49.45%: rows 74.1 fJ, columns 56.8 fJ, group
  wires 40.8 fJ, the rest of dec_ctl 118.8 fJ), with pre at 3.80 fF,
  ddis_b at 4.25 fF and the complements at 2.17 to 3.12 fF. The control
  block is 18.4 um by 7.9 um. Tries that lost were complements kept away
  from their own pins (308.5 fJ, because each then runs beside a falling
  pin in 1111 to 0000), taller control rows with an empty track beside
  each phase net (296.2 fJ, since a1 still coupled 1.16 fF to ddis_b at
  double spacing) and ddis_b on m4 (292.3 fJ against 291.4 fJ).

  Removing the wiring capacitors of single nets from the extracted deck
  of 291.4 fJ saved 18.1 fJ on ddis_b, 15.9 fJ on pre and 31.7 fJ on the
  four complements, about 4 fJ for every fF, and with all six nets bare
  the rest of dec_ctl fell to 66.1 fJ. Even with no wire on any control
  net the decoder would draw about 238 fJ (40.5%), because the column and
  group wires now reach down to their drivers. The row cannot be closed by
  the drawing of this circuit. It needs fewer gate loads on the phase
  nets and the complements, or fewer nets that toggle in every access.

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

3.5 Clock gate taken into the clock tree
  The tree builder took the sae gate's clock pin as one more sink behind a
  leaf buffer, and a dont_touch on the gate stopped the build (ODB-0370).
  The flow now opens the gate's clock pin before the tree is built and puts
  it back on the clk port afterwards, ahead of the tree, before setup and
  hold are repaired (seq_flow, flow/pre_cts.tcl and flow/post_cts.tcl).

3.6 Set flip-flops at ss
  ddis and dpre_b reset high, and synthesis mapped them to dfstp_1 and then
  dfsbp_1, which take 1.36 ns and 1.70 ns from clock to output at
  ss_n40C_1v60 against 0.87 ns for dfrtp_1. The set flip-flops are dont_use
  in the flow, so those registers become reset flip-flops with inverters.
  The slowest output pin went from 2.76 ns to 2.08 ns (seq_flow runs in
  /tmp, not kept).

3.7 Routed clock-to-output longer than a slot
  The benches assumed 1.2 ns from the clock pin to every control at ss. The
  routed sequencer gives 2.08 ns at ss: 0.84 ns of clock tree, 0.89 ns of
  dfrtp_1 and 0.31 ns of output buffer (seq_flow, Liberty with the 5%
  derate). sae_en reaches the gate's latch at 1.63 ns, inside the low half
  of the clock. With these delays in the harness read_fast at ss fails: the
  word line opens after sae, which leaves the clock pin 0.54 ns after the
  edge. This is not fixed. The remedies are a faster path from the clock
  pin to wle (a lighter tree, or the control flip-flops on their own
  branch), or a word line that opens earlier in its slot. Note 3.10 gives
  the fix.

3.8 Sample logic and reset release at ss
  At ss the flow leaves setup misses of up to 0.75 ns on start, d and a,
  where the last slot of either ring, idle and req are combined into accept
  and then fanned out to 22 enables (two gates and a buffer after a 0.89 ns
  flip-flop). With rst_n released 0.2 to 0.8 ns after the clock edge, as
  from a host register, recovery holds by 1.26 ns but removal misses by
  1.12 ns at ss and 0.17 ns at ff, because dfrtp's removal time at ss is
  0.83 ns after a clock edge that the tree delays by 0.8 ns, and
  repair_timing inserts no delay on reset nets. Neither is fixed. Both need changes to the sequencer's RTL: a
  sample flip-flop set one slot ahead, and a reset synchroniser inside
  swadec_seq so that co-simulation and the routed netlist stay the same.

3.9 Clock-to-output and setup after the reset synchroniser
  With a two-stage reset synchroniser in swadec_seq, rst_n a false path into
  it, and the sample condition registered one edge ahead, removal holds by
  0.16 ns at ss and 0.12 ns at ff and recovery by 0.59 ns (seq_flow, routed
  netlist). Setup still misses by 0.68 ns at ss on the enables of a and d.
  Three layouts of the clock were run. Without port buffers and with a
  clkbuf_16 tree, the tree is two buffers deep (0.70 ns at ss) and the
  slowest control pin is 1.89 ns after the clock pin, with dfrtp taking
  0.85 to 0.99 ns from clock to output. With the rings, the synchroniser
  and the controls on the clock pin itself, the pin carries 168 fF, and the
  controls came 2.19 to 2.27 ns after the pin with setup at -1.07 ns. With
  input buffers restored for hold at ss, the committed flow gives 2.06 ns to
  ddis, 1.79 ns to wle and 1.60 ns to sae_en. A 1.2 ns clock-to-output at
  ss is not reached, because a dfrtp alone takes about 0.9 ns there.
  read_fast and read_lp at ss were not rerun with these delays.

3.10 Sequencer one slot ahead of the macro
  With about 1.9 ns from the clock pin to the controls at ss, a 1.2 ns
  clock-to-output is out of reach, so the sequencer now runs one slot ahead
  of the macro's pins. Its registers are unchanged, the macro's slot 0 is
  the second edge after the sampling edge, and sae_en moves one slot later
  in the rings (fast_slot[2] and low_slot[4]), because sae is a gated clock
  from the clock pin and does not lag. The controls then reach the macro
  0.2 ns before to 0.05 ns after their edge at ss and about 1.4 ns before it
  at ff. The co-simulation takes each pin's routed delay at the logic corner
  that its supply picks (tb/seq_delays.sp, typed out by seq_flow), and the
  Icarus testbench drives its macro model through 1.9 ns and 0.6 ns pin
  delays in two runs. In the clean-clone CI run at commit 882c8bc, read_fast
  gave 7.04 ns at ss (bitline split 1590 mV) and 6.49 ns at ff, read_lp
  11.01 ns at ss, and seq_cosim no slot error at tt (schematic with the core
  extracted). The sense
  amplifier's isolation devices open when sae rises, so the bitline
  precharge that follows sae by 0.3 ns at ff cannot reach its latch.

3.11 Setup on the request and data enables
  At ss the enables of a, d, low_power and write_access miss setup by
  0.70 ns: a dfrtp at 0.84 ns, a gate, a fan-out buffer and a mux2 at
  0.74 ns against a 0.37 ns setup (seq_flow, routed netlist). Two more
  layouts were routed and neither is kept. With both banks on clocks from
  kit clock gates that take the clock pin ahead of the tree, so that their
  D pins take the inputs straight, setup rose to -0.34 ns on the gate
  enable from sample_q behind the tree, a copy of sample_q for the data
  gate was merged back by synthesis (-0.30 ns), and a reached its pins
  0.47 ns before ddis at ss, against the rule that the address changes
  under ddis. With the same gates behind the tree, the tree grew and
  setup fell to -0.64 ns and hold to -0.37 ns at ss, with the controls
  2.4 to 2.6 ns after the clock. The row stays open with these attempts
  and those of note 3.9.

  The same row also hides a late output. OpenSTA on the routed netlist of
  the CI run at commit d4963dc puts ddis at its pin 2.05 ns after the clock
  pin at ss, 0.05 ns past its output check, because its flip-flop also
  drives the ddis and blpre_b feedback inside the sequencer. The other
  pins meet the check by 0.05 to 0.27 ns. A separate flip-flop for the pin
  would mend it, and is not built, because it moves every routed delay
  that the macro benches take.

3.12 Read access timed from an edge one slot late
  With the pipeline of note 3.10 the benches put slot 0 at the second edge
  after sampling, while the sequencer launches dpre_b at the first. Timed
  from the edge that launches dpre_b, the CI run at commit 4cabcfa gives
  9.04 ns fast and 13.01 ns in low power at ss, against 7.5 ns and 12 ns,
  and sae rises at the 8 ns and 12 ns edges. The slot-0 edge is now the
  dpre_b edge in the stimulus, the benches, seq_bench and seq_cosim, and
  swadec.macro refuses an access list that puts slot 0 elsewhere. sae_en
  moved one slot earlier, so sae fires at the 6 ns and 10 ns edges. wle
  became a pulse from a second kit clock gate on the clock pin, because
  from a flip-flop behind the tree it reaches its pin 1.9 ns after its edge
  at ss. wde leaves one slot ahead of wle.

3.13 Request gates balanced by the tree builder
  With the request registers on two clock gates as ordinary sinks, the tree
  builder took the gates as macros and put two delay buffers ahead of every
  other register to balance them. The rings then saw 1.49 ns of clock
  latency at ss, the gate enables missed setup by 0.68 ns and dpre_b
  reached its pin 2.54 ns after the clock (seq_flow in build/flow, not
  kept). The gates' clock pins are now opened before the tree is built, like
  those of the wle and sae gates, and reconnected afterwards to the leaf net
  that clocks sample_q (flow/pre_cts.tcl and flow/post_cts.tcl).

3.14 Logic between the rings and the control flip-flops
  At ss_n40C_1v60 a dfrtp takes 0.8 to 1.0 ns from its clock and 0.2 to
  0.4 ns of setup, and the leaves differ by up to 0.1 ns, so about 0.8 ns
  is left between two registers. An or3 takes 1.0 ns there and an or2
  0.55 ns. The first cuts missed setup by 0.33 ns (ddis as a NOR of nine
  ring bits), 0.16 ns (a write decode of and2 and or2), 0.12 ns (the mode
  and write decode of and2 and and2b after start), 0.08 ns (sample_q
  through an inverter and an a2111oi) and 0.17 ns (wde as an or3). Each was
  mended by a phase flip-flop one slot ahead of its pin, so that every
  register sees one gate: evaluating and evaluate_hold for ddis and
  blpre_b, fast_writing and low_writing for wde, sample_ring and ending for
  sample_q and idle, and mode decoded at the sampling edge into start_fast
  and start_low. The tree's cluster size was raised from 64 to 100 sinks
  in the same run; the leaves still differ by up to 0.08 ns at ss.

3.15 Data gate too weak for its registers
  A dlclkp_1 driving the 16 data registers directly took 0.85 ns at ss, and
  d reached its pins 2.96 ns after the clock, 0.96 ns past its output
  check. The request gates are dlclkp_4. a and d are timed over two slots,
  because a must follow ddis, which itself reaches its pin near the end of
  the slot at ss, and settle before dpre_b one slot later, while d is first
  used by wde in slot 1. The two margins of a are printed by seq_flow and
  held by project rows.

3.16 Address ahead of ddis at ff
  With only the request gate's insertion delay, a followed ddis by
  0.026 ns at ff_n40C_1v95, because ddis leaves its flip-flop through an
  inverter (it resets high). A delay cell on the address clock raised the
  margin to 0.21 ns but pushed the address registers' clock to 1.81 ns at
  ss, where their reset release missed removal by 0.51 ns and the resizer
  left hold on addr at -0.23 ns. The delay cells now sit on the four a
  pins (clkdlybuf4s25), and the request gates take core_reset_n into
  their enables, so no request register is clocked at the edge that
  releases the reset. The SDC drops removal, but not recovery, on those 20
  registers, and seq_flow fails unless the exception covers exactly them.

3.17 Hold and setup margins of the resizer
  With a setup margin of 0.1 ns, the resizer left hold at -0.02 and
  -0.08 ns at ss on the we and mode inputs. With 0.05 ns of setup margin and
  0.1 ns of hold margin, the committed flow closes both corners.

3.18 Word-line pulse inside the fast precharge at ss
  In fast mode the word-line pulse reaches its pin 0.78 ns after the 4 ns
  edge at ss, while dpre_b, launched at that edge, returns high at its pin
  1.89 ns after it, so the whole pulse falls inside the decoder precharge
  (about 0.35 ns of overlap at ff). Only the addressed row opens, because
  the word-line drivers are gated by wle_j, which carries the LSB match, and
  only the lines of the addressed group are precharged. This is not
  changed. The wl_open rows count the word lines of every access.

3.19 Output loads lighter than the macro's pins
  The SDC loaded every control output with 0.02 pF, as for a pin buffer
  that the macro does not have. blpre_b takes 44.6 fF and wde 34.3 fF at
  ss (``make pin_load`` at commit b998708, schematic macro with the decoder
  extracted), each from a dfrtp_1. With those pins and a 100 um
  route the committed routed netlist gave -0.365 ns of setup at
  ss_n40C_1v60 (seq_flow at commit b998708), with blpre_b at its pin
  2.36 ns after the edge. The benches did not show it, because the
  co-simulation puts a kit buf_4 between each routed delay and the macro
  pin. The SDC now loads each output with its pin and route
  (flow/macro_pins.tcl), and the resizer puts a buf_6 behind blpre_b and
  wde: +0.008 ns of setup and +0.096 ns of hold at ss (seq_flow at commit
  7a159d1). A 50 um route gave +0.034 ns and +0.051 ns (a flow run of the
  same sources, not kept). OpenSTA keeps the port load that it saw when
  it reduced the parasitics, so a set_load after read_spef read 36 ps
  light, and the report reads the SPEF again after its loads change.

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
  power_fast kept at 0.1 ns (note 4.7). The read benches drop a leading read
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

  The figures stayed within 1% (note 4.7). One whole-macro run holds 2.24 to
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
  that floor (note 4.6), so the next step is a sequencer clock that costs
  no analog breakpoints, which changes the co-simulation harness.

  The estimate above was made before the array margin benches, the drawn
  core and its own configuration joined CI. The clean-clone CI run at
  commit 4f5e2bf, with all of them, took 24 minutes on 8 cores and 159
  core-minutes of user CPU, of which the eleven pattern runs took about 99
  (wall time of each run from its folder, 8 to 10 minutes a run).

4.3 Crossing search that went back in time
  The first crossing search of swadec/macro.py started at the sample before
  the start time and could return a crossing earlier than the start, so a
  loop over successive sae edges found the same edge again. The search now
  starts at the first sample after the start and never returns a time before
  it.

4.4 Write flip point lost by a bitline sweep
  The first write-margin deck walked one DC sweep along a path (bl from VDD
  to ground, back to VDD, then blb to ground), starting from a nodeset. On
  the way back up, the cell flipped back near 0.727 V, the level at which it
  had flipped down (cell_margin at tt, sample 1), because the solver fell
  back to gmin stepping and landed in the nodeset state. Without the nodeset
  the sweep started at the metastable point. The bench now sweeps the
  transfer curve of each half of the cell with its input node held, which
  has one solution at each point, at every level of the bitline on that
  side, and finds where the lobe of the stored state closes. Held-bitline
  transients agree: at tt, sample 2, the static method gives 577.6 mV, and
  in hand runs with signoff's start-up file the cell holds its state with
  blb at 585 mV and flips at 562.5 mV.

4.5 Mismatch samples rerun by hand
  A sample's deck run by hand with ngspice, without the start-up file that
  signoff writes (it sets ngbehavior=hsa), draws other mismatch values for
  the same seed: the first device of the cell matched and the other five did
  not (cell_margin at tt, sample 2). A sample must be rerun through signoff
  sim, or with that start-up file in the run folder.
4.6 Clock edges taken without the pulse breakpoints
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

4.7 Solver options and the figures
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

4.8 Smooth bench clock with a time point at each crossing
  The pulse clock of note 3.3 cost about 30 steps a period, most of them
  spent restarting from a tenth of the step after each of its four corners.
  Four more clock sources were tried on the decks, one at a time. A
  triangle pulse with zero width dropped its breakpoints, and with 0.5 ns
  steps the and2 gate sampled it only above its threshold, so clk stayed
  high from 10 ns on (read_fast at ss). A tanh-shaped clock with edges of
  about 90 ps, through the and2 gate, with a breakpoint at each crossing of
  its input, took 16% less CPU on read_fast and 35% less on read_lp at tt,
  but the gate's output edge fell between steps of 50 to 100 ps, so the
  measured clock period varied by up to 35 ps. The same source with the
  breakpoint 60 ps later, near the gate's output edge, missed some input
  crossings altogether (clock period 1724 to 2256 ps, read_lp at tt).

  The kept source drives clk directly, with no gate, and a breakpoint
  source places a time point 1 ps after every crossing of VDD/2, so the
  logic sees each edge at the same place (measured period 1996 to 2006 ps).
  Its edges are far cheaper than the pulse's corners, but with 0.5 ns steps
  the bitline split at ss came out 1.8% low against a run at 0.05 ns, so
  the decks now take 0.25 ns. The table gives one run of each, schematic
  except the extracted core, no mismatch, with the CPU time of the ngspice
  process.

  ==========  ======  =====================  ==========  ==========  =======
  Bench       Corner  Clock, longest step    Access, ns  Split, mV   CPU, s
  ==========  ======  =====================  ==========  ==========  =======
  read_fast   ss      pulse, 0.5 ns          7.077       1553.3      55.8
  read_fast   ss      smooth, 0.5 ns         6.981       1535.9      43.4
  read_fast   ss      smooth, 0.25 ns        6.979       1563.7      45.3
  read_fast   ss      smooth, 0.05 ns        6.991       1563.8      57.8
  read_lp     tt      pulse, 0.5 ns          10.666      1752.8      147.9
  read_lp     tt      smooth, 0.5 ns         10.657      1751.4      79.4
  read_lp     tt      smooth, 0.25 ns        10.672      1753.0      85.4
  ==========  ======  =====================  ==========  ==========  =======

  Access time at ss fell by 1.4% with the new clock, and a run at 0.05 ns
  gives the same figure within 0.2%, so the change is in the bench, not in
  the integration. The sae gate now takes the source's edge instead of the
  and2 gate's output, and at ss sae follows the clock crossing 27 ps sooner.
  With the 0.25 ns step, pattern at ss took 277 s of CPU (673 s in note 4.2)
  with no bit error and a smallest split of 1565 mV, power_lp at tt 281 s
  (751 s) for 60.54 uW, and standby at ff 50 s (124 s) for 5.88 uA. These
  runs shared the machine with three others, so their times are good to
  about 10%.

4.9 Planted fault lost to an unmeasured figure
  With the sequencer one slot ahead, the wle_ungated fault opened four word
  lines at tt, ss, ff and fs, but at sf the read of word 7 never settled,
  so the post script stopped before it printed wl_open_max, and signoff
  counted the fault as not caught (clean-clone CI run at commit c44a8f2).
  The post script now prints a figure that cannot be measured as failed
  and still prints the run's other figures, so that run gives
  access_ns = failed and wl_open_max = 4.

4.10 CI time with the sequencer flow and the model
  The clean-clone CI run at commit c44a8f2 took 20 minutes on 8 cores and
  124 core-minutes of CPU (user and system), with a peak of 2.3 GB for one
  run. The eleven pattern runs took 72 core-minutes, about 6.5 minutes each
  with eight runs on the machine against 4.6 minutes for one at ss with
  three others (note 4.8). At 0.25 ns the pattern took about 23 steps a
  slot, most of them in the restart after each clock edge, where the
  logic bridge's event 1 ps after the crossing cuts the step below 1 ps.
  Two clock variants were tried on read_lp at tt and read_fast at ss, and
  neither is kept: without the crossing breakpoints the run took a quarter
  less CPU, but the clock period varied by up to 110 ps and read_fast at ss
  fired a second sae pulse; with the breakpoint 50 ps ahead of the
  crossing, or with the falling crossing's breakpoint moved into the low
  half, the run was no faster. The pattern, power_lp and standby decks,
  whose rows do not rest on the bitline split, take a 0.5 ns step again,
  which did not help either: the next clean-clone CI run (commit 882c8bc)
  took 21.5 minutes and 130 core-minutes, with 74 in the pattern runs. A
  pattern run at tt with trtol at 14 instead of 7 had used more than 300 s
  of CPU when it was stopped, no faster than before. The 120 core-minutes
  planned are not met.

  The step count was then taken apart on read_lp at tt (2874 time points).
  The co-simulation's outputs post an event at each pin's delay after
  every clock edge, even when no value changes, and each event is a
  breakpoint, so an idle slot restarts the step after the clock edge and
  again 0.90 ns later at dpre_b's delay, and the other pins' delays cut the
  step below 1 ps near the falling edge. With every pin at one delay the
  run took 2691 points, and with the sae path's clock pin grounded 2387,
  while a 100 ps fall delay on the clock bridge changed nothing. A single
  delay would give up the per-pin delays of design note 3.10 for about 6%,
  so none of these is kept.

4.11 Charge tolerance of the pattern bench and huge pages
  A whole-macro run takes about five Newton iterations a time point, and
  one iteration costs the same at every point because every device is
  loaded, so the CPU time follows the iteration count. A run of read_fast
  at tt cut to 40 ns took 3.1 iterations a point even with the clock
  stopped, with and without the co-simulation's bridges, so the bridges
  add no iterations. The charge tolerance does set the step: the kit's
  small devices hold a few fC, below the default chgtol of 10 fC, which
  then bounds their truncation error at every clock edge. The table gives
  the pattern bench at tt without mismatch (CI deck, schematic with the
  core extracted, one run each), with the time points and iterations that
  ngspice counts.

  ==============================  ===========  ==========  ==============
  Options                         Time points  Iterations  Smallest split
  ==============================  ===========  ==========  ==============
  chgtol 2 fC (reference)         15,868       69,607      1741.4 mV
  default (chgtol 10 fC)          10,127       49,905      1737.2 mV
  chgtol 30 fC                    8,028        40,649      1737.3 mV
  chgtol 50 fC                    7,224        38,084      1720.5 mV
  chgtol 100 fC                   6,629        35,951      1704.9 mV
  trtol 14                        8,342        42,022      1734.9 mV
  chgtol 30 fC and trtol 14       6,979        37,158      1724.4 mV
  ==============================  ===========  ==========  ==============

  The pattern deck takes chgtol 30 fC, 19% fewer iterations at tt with the
  split of the default run. With it, the first mismatch sample at ss, fs
  and sf and the second at ff gave no bit error, with smallest splits of
  1573.4, 1546.7, 1907.0 and 1891.9 mV against 1576.9, 1547.4, 1908.0 and
  1897.9 mV in the CI run at commit 882c8bc, and 43,289 iterations at ss
  against 53,152. The read and power decks keep the default, because
  read_lp at ss moved from 11.011 to 11.129 ns with chgtol 30 fC and
  power_lp at tt from 60.14 to 60.85 uW, while read_fast at ss stayed
  within 0.2%.

  The CPU time of one iteration grows by about a third when eight runs
  share the machine (read_fast cut to 40 ns: 21.5 s alone, 23 to 30 s
  each with eight at once), which points to memory, as each run holds
  2.3 GB. With glibc's malloc asked for transparent huge pages
  (GLIBC_TUNABLES=glibc.malloc.hugetlb=1), four such runs beside four
  without took 22.7 to 23.8 s against 25.1 to 26.6 s, with the same
  iteration counts, so the Makefile and .ci/run set it. It changes no
  figure, and where the kernel offers no huge pages it does nothing.

  The clean-clone CI run at commit d4963dc, with both changes, took 14
  minutes on 8 cores and 88 core-minutes of CPU (5214 s user, 79 s
  system), against 123 at commit d0bade1, with a peak of 2.32 GB for one
  run. The eleven pattern runs took 44 core-minutes, read_lp 8.4, power_lp
  6.0, read_fast 4.7 (3.9 more in the wle_ungated fault) and power_fast
  4.3. Every figure of spec/values.csv equals that of the run at d0bade1.
  The pattern splits moved by 0.4% or less, except the second mismatch
  sample at sf (1885.6 against 1914.3 mV), and no run had a bit error.
  The next clean-clone CI run (commit 4ad2a3a), which adds the testbench
  on the routed netlist to seq_flow, took 14 minutes and 86.5
  core-minutes with the same figures.

4.12 CI time after the sequencer's frame change The clean-clone CI run at
commit 26e8fb6 took 19.5 minutes on 8 cores and 118.7 core-minutes (6972 s
user, 151 s system), against 86.5 at commit 4ad2a3a, and the eleven pattern
runs took about 66 core-minutes against 44. The pattern deck of that run at
tt and the deck of commit 4cabcfa were run again by hand from copies of
their run folders, two at once, with rusage: 42,233 Newton iterations and
7276 time points against 40,804 and 7376, with 337.6 s and 310.3 s of
analysis, so the new deck costs about 3.5% more iterations and 8% more
analysis time. The two gate paths in transistors add two clock gates and 33
wire capacitors. The rest is the machine: the deck of commit 4cabcfa, run by
``signoff sim`` three at once, took 334 to 336 s a run, where the CI run at
4ad2a3a took about 240 s a run with eight at once. Both hand runs took about
9 minutes of wall time, about 200 s more than their analysis and longer than
the signoff runs of the same decks; the cause was not looked into, and no
figure here rests on their times. The run is within the 120 core-minutes by
1.3, so the decoder issue, which adds dec_ctl's extracted wires to every
macro bench, starts with no CPU to spare.

4.13 CI time with the drawn decoder
  The clean-clone CI run at commit 94ea60e took 25.6 minutes on 8 cores and
  144.2 core-minutes (8479 s user, 173 s system), against 118.7 at commit
  26e8fb6, so it is over the 120 core-minutes planned. Summed from the wall
  time of each run folder, the pattern runs took 81.7 core-minutes (66.0
  before), the model bench 10.4 (2.5), dec_block 7.4 (2.1), column_rw 5.2
  (1.4), cell_margin 5.2 (2.3) and seq_cosim 2.1 (0.7), while the read and
  power benches stayed within 5%. The first six pattern runs took 354 to
  373 s each, as in the run before (344 to 384 s), but those started from
  about the middle of the run took 519 to 586 s with the same deck and the
  same count of runs on the machine, and column_rw, whose deck did not
  change, took 32 to 50 s a run against 10.5 s. Part of the rise is
  therefore the machine in the second half of the run, whose cause was not
  looked into. The rest comes with the drawn decoder. The model's control
  fit now runs the whole decoder with its word-line loads instead of
  dec_ctl alone (note 5.4), about four times the CPU, and dec_block took
  43 s at ss on its own (``signoff sim``, commit 94ea60e).

  Two savings were measured after the run, with three or four runs on the
  machine at once, and neither is taken. The pattern deck at tt with reltol
  at 2e-3 used 382 s of CPU against 423 s (10% less) and moved the smallest
  split from 1672 to 1665 mV. The model bench at tt with a 1 ns longest step
  used 57 s against 75 s, and its error rose from 1.74% to 2.77%. The
  pattern run at tt took 423 s of CPU then, against 356 s in the CI run at
  commit 26e8fb6 with eight runs at once, so the machine's speed moved by
  about a fifth within the session, which is as much as either saving.

  A second clean-clone CI run, at commit 1c96ee2 (the same circuits and
  benches, with a bench helper shared and the layout script's written cells
  unchanged), gave every figure of the run at 94ea60e again in 22.5 minutes
  and 128.8 core-minutes (7572 s user, 158 s system). Its eleven pattern
  runs took 341 to 382 s each, with no slowdown in the second half, so the
  8.8 core-minutes over the budget come with the drawn decoder, and the
  budget stays missed.

4.14 Bitcells flipped by a long time step
  With the pin delays of note 3.19, the clean-clone CI run at commit
  b574ba7 read one wrong bit in the pattern bench at ff, first mismatch
  sample (word 3, bit 3). The cell had been written right and flipped
  within one 0.25 ns time step just before the 204 ns clock edge, with its
  word line at 0 V and its rails on ideal sources. With the default charge
  tolerance the same sample flipped five cells of row 12 within one
  0.245 ns step before the 496 ns edge, again with the word line shut. The
  cell's read margin is about 300 mV at ff (cell_margin), so neither flip
  is physical. Over such a step a cell's few fF tie it only weakly to its
  last state, and Newton can settle it in the other one. The new delays
  only moved the time points. The sample's deck (schematic macro with the
  decoder extracted), as signoff sim wrote it at commit b574ba7 with the
  cell nodes saved, was run in ngspice with
  signoff's start-up file (runs not kept). The table gives what each
  setting gave over the whole pattern, with the CPU time of the two runs
  made side by side.

  ================  ============  ===========  ===========  ========
  Charge tolerance  Longest step  Cell flips   Read errors  CPU
  ================  ============  ===========  ===========  ========
  30 fC             0.5 ns        203.6 ns     1            312 s
  30 fC             0.1 ns        none         0            378 s
  ================  ============  ===========  ===========  ========

  A 0.25 ns longest step also read every word right, but the flips came
  in steps of 0.245 and 0.25 ns, so the pattern deck takes 0.1 ns, which
  costs about a fifth more CPU. Device bypass off, with the default charge
  tolerance, also left row 12 as written over the first 500 ns, at half
  again the CPU of the same run with bypass on. The read and power
  decks were not changed, and no flip is known in them. pattern_full keeps
  its 0.5 ns step and has not been run again. In the clean-clone CI run at
  commit 44eb9f1 every pattern run read every word right, and the eleven
  took 5926 s summed over their run folders against 4307 s at b574ba7.

5 Energy model
==============

5.1 Pin charge summed from clipped currents
  The model bench first took a pin's rail energy as the positive part of
  the current through its 0 V meter. Trapezoidal integration rings in those
  currents, and the clipped ringing added up to 149 fJ on a group pin in one
  window and 48 fJ on a pin that never moved (model at tt), so a line that
  shares the MSBs read 87.6 fJ. Each rise is now charged as the net charge
  from a steady low before it to a steady high before the next fall, which
  gives 20.0 fJ.

5.2 Column charge that lands in the next window in fast mode
  A column has capacitance to the core's rail, which gives charge back when
  the column rises and draws it when the column falls. In fast mode the fall
  comes in the next window, so the column-only window read -15.6 fJ on the
  row rail and the discharged class took the 15.6 fJ back, and the model
  read 8.8% high on 0011 to 0000 in fast mode (model at tt). The column-only
  stimulus is now followed by an idle window that takes its fall, and the
  worst fast-mode error fell to 5.5%.

5.3 First address change left out of the model
  The model's testbench set its address at declaration, so the model never
  saw it arrive and took the first change of the run as its starting value.
  The bit flips of 0000 to 0011 were left out, 202.7 fJ against 206.6 fJ on
  transistors (model at tt). The address now starts unknown and the model
  counts flips from its first known value, which gives 208.0 fJ.

5.4 Block runs on the whole decoder
  The model's block runs took dec_ctl as a schematic beside the extracted
  rows, with 0 V meters on the group and column pins and the bare wire
  capacitance of each wire taken out of the rows' charge. With dec_ctl
  drawn into the core those pins are inside the block, so both block runs
  now take the decoder whole (dec_sa_split) on its four rails. The line
  classes come from the rows' rail alone, and the rows' gate and wire loads
  on the group and column wires fall to the group and column terms, which
  are fitted from their own rails. On the decoder with dec_ctl still a
  schematic, this gives a model error of 1.56% at tt (1.69% in the CI run
  at commit 26e8fb6) and a line that shares the MSBs at 15.1 fJ (20.0 fJ
  before, with its pin charge), from ``signoff sim`` of the model bench at
  tt.
