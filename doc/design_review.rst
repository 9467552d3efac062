=============================
swadec design review
=============================

1 Scope
=======

The plan of the macro was reviewed before design work, from the
specification and the plan, by working concrete failing cases through it. DR-1 to
DR-8 come from the first review, DR-9 to DR-12 from the second, and DR-13 to
DR-17 from the review of the revised decoder plan and a check of the corners
against the kit's models, and DR-18 to DR-21 from a review of the landed
macro's timing frame, routed sequencer and decoder energy. Every
case below held for the plan or the landed design as written and changed
it, except DR-21, whose fix did not close its row. No limit of the specification was eased for any of them. Each
result names the run that gave it and whether it is from the schematic or
the extracted core.

2 Findings
==========

The table gives each case, its severity, the fix and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - DR-1
     - One precharge slot at ss/-40 C/1.62 V left the selected line below the
       line amplifier's trip point, so in low power no word line opened.
     - high
     - Precharge sized at ss and sf for a line 150 mV plus 3 sigma above the
       trip point after one slot, trip point at least 300 mV above ground at
       ff, trip devices lengthened for a sigma under 20 mV.
     - dec_block at ss, sf and ff (row dec_line_margin, dec_trip_level):
       margin 963 mV at ss and 1066 mV at sf, trip point 806 mV at ff and
       672 mV at ff/85 C/1.62 V, trip sigma 14.5 mV (30 samples at ss).
       read_lp at every corner in the clean-clone sign-off run: no bit
       error, 11.02 ns at ss; pattern at every corner with 2 mismatch
       samples: no bit error.
   * - DR-2
     - The read-access budget used a typical clock-to-output, so sae reached
       the amplifiers about 1.5 ns after the 6 ns edge at ss and access came
       to 7.9 to 8.4 ns.
     - high
     - sae is a clock-gated pulse from a kit clock gate fed from the clock pin
       ahead of the tree and armed one slot early, simulated in transistors;
       the other controls carry the 1.2 ns routed delay in d_cosim.
     - read_fast and read_lp at ss (rows read_access_fast, read_access_lp):
       7.03 ns and 11.02 ns in the clean-clone sign-off run, on the
       schematic. The delay stays 1.2 ns until the sequencer flow reports
       its own (DR-10).
   * - DR-3
     - Global precharge and discharge wires over 16 rows and evaluate-gated
       LSB columns cost about 240 fJ, a ratio of 50 to 62%.
     - high
     - Precharge, evaluate and discharge gated per MSB group; LSB columns
       static over an access; both decoders budgeted wire by wire.
     - dec_energy at tt (row decoder_energy_ratio): 63.7% in the first cut,
       with dec_ctl drawing 271 fJ of 374 fJ against 587 fJ for the
       reference. The revised decoder (DR-13) gives 42.6% with the core
       extracted, not met, and the row is pending with its figure.
   * - DR-4
     - Default adc_bridge thresholds turned each clock edge into two Verilog
       edges, so the slot ring advanced twice per clock.
     - medium
     - Every adc_bridge thresholds at VDD/2 of the corner with in_low equal
       to in_high and 1 ps delays; the control delay lives in d_cosim alone.
     - seq_cosim at tt (rows seq_slot_advance, seq_glitches): one slot
       advance per clock, no glitch, clk to dpre_b 1.40 ns. The same bench
       with the default bridges gave 1.87 advances per clock.
   * - DR-5
     - Address and precharge switched on the same edge, so at ff a line of
       the next group could precharge and open a second word line.
     - medium
     - Request, mode, address and data are sampled at the edge that opens
       the last slot of the previous access, while ddis holds every line low.
     - read_fast and read_lp print wl_open_max (rows wl_open_fast,
       wl_open_lp) with 1111 to 0000 and 0111 to 1000 among the reads: 1 at
       all five corners, ff included; pattern gives 1 at every corner too.
       With the wle gating removed (planted fault wle_ungated) read_fast
       gives 4.
   * - DR-6
     - A binary slot counter or slot compares before each control has
       negative slack at ss_n40C_1v60, and the stock flow times only tt.
     - medium
     - One-hot slot ring for each mode, one flip-flop a control with at most
       one gate ahead; the flow runs slow and fast corners.
     - seq_flow is not built yet (pending). The RTL has the one-hot rings
       and one flip-flop a control.
   * - DR-7
     - 64 accesses in each mode take 15 to 19 minutes a run, over the CI
       budget.
     - medium
     - pattern covers every word in fast mode and one row group in low
       power with mode changes, timed at ss; the full pattern is a make
       target.
     - The first pattern bench took 19 minutes at ss. The pattern bench now
       runs 729 ns (40 accesses) and took 11.2 minutes at ss (673 s of CPU,
       design note 4.2). The clean-clone CI run at commit 4f5e2bf took 24
       minutes on 8 cores and 161 core-minutes of CPU, against 30 minutes
       and 120 core-minutes; its eleven pattern runs took about 99
       core-minutes. The time target is met and the CPU target is not.
   * - DR-8
     - The standby row read all supplies, while the sequencer runs as RTL;
       the bitcells alone leak 0.5 to 0.8 uA at ff/85 C.
     - low
     - The row names the analog macro (VDD and VDDD); the sequencer's
       leakage is quoted from its Liberty.
     - standby at ff: 5.96 uA (VDD 5.79 uA, VDDD 0.16 uA) against the 1 uA
       stretch row, not met.
   * - DR-9
     - Only one decoder row was to be drawn, so a fault where mirrored rows
       abut, or a row-specific tap, would pass every check, and the column
       and group wires would stay estimates.
     - high
     - The drawn core is all 16 mirrored rows with their column and group
       wires and taps, checked by DRC and LVS as a stack, and its extraction
       is what the macro and energy benches simulate.
     - signoff/dec_core.toml in the clean-clone CI run at commit 4f5e2bf:
       SIGNOFF PASS, with zero DRC errors, an LVS match of 128 devices, no
       line in the wrong state at five corners, and the planted tap fault
       failing LVS. Every macro bench simulates the extracted core.
   * - DR-10
     - The read benches drive the clock gate straight from the bench clock,
       while clock-tree synthesis can put tree buffers ahead of it; two
       buffers at ss make access 7.6 ns.
     - high
     - The gate stays ahead of the tree in the flow, clk to sae is
       constrained at ss and reported, and the read benches use the routed
       clock path.
     - Not built yet: the rule is in the seq_flow entry of the pending
       list. The read benches still drive the gate from the clock pin.
   * - DR-11
     - An energy window from slot 0 misses the address switching of the new
       access, so 1111 to 0000 reads about 27% for a decoder that costs 36%.
     - medium
     - Both decoders, and the model, integrate 25 slots from the edge that
       samples the new address to the next such edge.
     - dec_energy integrates from the edge opening slot 24 of the previous
       access, 50 ns to 100 ns. The model is not built yet.
   * - DR-12
     - Group wires were loaded as 11 um, but the group that lies farthest
       from dec_ctl needs 44 um, which adds up to 64 fJ an access.
     - medium
     - dec_ctl sits below row 0, and each group wire carries its full run
       to the far row of its group, (4g + 4) x 2.72 um.
     - dec_sa carries 2.2, 4.4, 6.5 and 8.7 fF on the wires of groups 0 to
       3; dec_energy at tt includes them (63.7%).
   * - DR-13
     - The node-by-node floor of the planned decoder (rows, phases and group
       gates, address complements, one LSB column) lay at 37 to 39% against
       a 40% limit, so the energy row could pass only with every option that
       removes a toggled node and light extracted wires.
     - high
     - The revised decoder takes those options: one group wire a group, one
       pulsed column a code that also enables the line amplifier, no
       evaluate or discharge wire, and the predecode merged into the group
       and column gates. dec_energy prints each item on its own supply.
     - dec_energy at tt (row decoder_energy_ratio) in the clean-clone CI run
       at commit 4f5e2bf, core extracted: 250 fJ, 42.6% (rows 77 fJ,
       columns 51 fJ, group wires 35 fJ, the rest of dec_ctl 88 fJ), not
       met. On the schematic with estimated wires the same decoder gave
       44.0%. The recorded attempts are design notes 2.5 and 2.8.
   * - DR-14
     - A precharge limiter between the switch and the line fills and
       empties its own channel every access, which costs more than the
       lower line level saves.
     - medium
     - No limiter: the precharge is a minimum PMOS on the group wire, from
       VDDD. A weaker precharge PMOS was tried and drew more (design notes
       2.5).
     - dec_block (rows dec_line_margin at ss and fs, dec_trip_level at sf
       and ff), core extracted, in the CI run: margin 915 mV at ss and 799
       mV at fs, trip point 829 mV at sf and 954 mV at ff.
   * - DR-15
     - At the end of evaluate the discharge wire could rise while the
       evaluate wire and the feedback PMOS still held the line, feeding
       current from the VDDD column into the discharge.
     - medium
     - The revised row has no discharge wire. Its discharge NMOS is in
       series with an NMOS on the amplifier output, which rises only after
       the column falls and the feedback PMOS turns off, so the end of an
       access interlocks itself.
     - dec_block at all five corners: one word line an access and no word
       line out of its slot (wl_errors 0, wl_open_max 1). dec_energy at tt
       includes the end of the access in its window. A current probe of
       the slot-6 edge was not run.
   * - DR-16
     - dec_ctl's phase, address and select nodes had no wire load, which
       read the energy row about 4.5 points low.
     - medium
     - dec_ctl carries 1.6 fF on each phase node (8 um) and 1.0 fF on each
       address complement (5 um); the select and code nodes are gone.
     - dec_energy at tt includes them (44.0%). dec_ctl stays schematic.
   * - DR-17
     - The skewed corners were locked at the wrong supply and temperature,
       because in this kit the first letter is the NMOS.
     - high
     - The lock puts fs at 1.62 V and -40 C and sf at 1.98 V and 85 C. The
       project rows follow: line margin at ss and fs, trip point at sf and
       ff, write time at fs.
     - Every corner row ran at the corrected corners in the clean-clone CI
       run at commit 4f5e2bf, the pattern among them, with no bit error.
   * - DR-18
     - Read access was timed from the edge one slot after the edge that
       launches dpre_b. Timed from that edge, access was 9.04 ns fast and
       13.01 ns low power at ss, and sae rose at the 8 ns and 12 ns edges.
     - high
     - Slot 0 is the edge that launches dpre_b in the stimulus, every
       bench, seq_bench and seq_cosim, and the figure code refuses an
       access list that puts it later. sae fires at the 6 ns and 10 ns
       edges. wle is a pulse from a second clock gate on the clock pin,
       and wde leaves one slot ahead of it (design note 3.12).
     - read_fast and read_lp at every corner (rows read_access_fast,
       read_access_lp, bl_diff_fast, bl_diff_lp, wl_open_fast, wl_open_lp,
       and wl_lead_fast and wl_lead_lp at ss): in the clean-clone CI run
       at commit 26e8fb6, access 6.99 ns fast and 10.94 ns low power at
       ss, splits of at least 1558 and 1534 mV (fs), one word line an
       access at every corner, and a word-line lead of 1.63 and 3.65 ns at
       ss; seq_cosim at tt gave one slot advance a period and no glitch.
   * - DR-19
     - a and ddis left on the same edge and a reached its pins first, by
       68 ps at ss and 26 ps at ff, so the new code's column rose under
       the old group.
     - medium
     - The address registers sit on a gated clock after the tree and each
       a pin carries a delay cell, so a follows ddis by construction.
       seq_flow prints both margins of a at both corners (design notes 3.15
       and 3.16).
     - Rows seq_a_after_ddis and seq_a_before_dpre: 0.53 ns after ddis at
       ss and 0.18 ns at ff, 0.82 ns before dpre_b at ss and 1.62 ns at ff
       (CI run at commit 26e8fb6).
   * - DR-20
     - The request enables (a flip-flop, a gate, a fan-out buffer and a
       mux2) missed setup by 0.70 ns at ss, and ddis missed its output
       check by 0.05 ns.
     - high
     - The request registers take their inputs straight on two kit clock
       gates, which the flow keeps out of the tree builder and puts on a
       leaf of the tree. The rings decode mode at the sampling edge, every
       register sees one gate, and each control pin has a flip-flop of its
       own (design notes 3.13, 3.14 and 3.17).
     - seq_flow (rows seq_setup_slack, seq_hold_slack, seq_route_violations,
       seq_antenna_violations), seq_bench on the RTL and the routed netlist:
       setup +0.050 ns at ss and +0.683 ns at ff, hold +0.126 and
       +0.153 ns, no route or antenna violation, and 0 failures over 8352
       accesses on the RTL and the routed netlist; the early-sae fault gave
       2668 failures (CI run at commit 26e8fb6).
   * - DR-21
     - dec_ctl was still a schematic with estimated wires (1.6 fF on pre
       and ddis_b, 1.0 fF a complement) and unshared diffusion, and the
       decoder drew 250.4 fJ against nor_dec's 587.3 fJ on 1111 to 0000
       at tt, 42.6% against 40%.
     - high
     - dec_ctl is drawn under row 0 in the core's script, with shared
       NAND3 diffusion and merged output drains, and the drawn block takes
       the decoder's own pins, so every macro bench simulates the whole
       decoder extracted. Each row's Xfb and Xpre share their line contact
       (design notes 2.9, 2.10 and 2.12). The drawn control wires came out
       three to four times their estimates, so the row is further from its
       limit. Removing the column-gated pull-up lost the release at ss and
       a precharge limiter the line margin (design note 2.11), so neither
       is kept. The row stays pending with its best figure.
     - dec_energy (row decoder_energy_ratio), signoff run of
       signoff/dec_core.toml (DRC, LVS, pex, function at five corners, tap
       fault), dec_block and the model bench, in the clean-clone CI run
       at commit 94ea60e: 290.4 fJ against 587.2 fJ (49.4%), still
       pending; SIGNOFF PASS for dec_core (196 devices and 27 ports, no
       DRC error, no wrong line at five corners, tap fault caught); line
       margin 915 mV at ss and 799 mV at fs, trip point 829 mV at sf;
       model error at most 1.78%, and the group precharge fault caught at
       58.0 fJ.
   * - DR-22
     - 0.02 pF on blpre_b and wde, against 44.6 and 34.3 fF, gave
       -0.365 ns setup at ss.
     - high
     - Outputs loaded by their macro pins and 100 um routes (design note
       3.19).
     - seq_flow, commit 7a159d1: setup +0.008, hold +0.096 ns.

3 Review of the revised decoder row
===================================

The revised row was reviewed twice before it was built, each time by one
reviewer given only the specification and the change. The first review
read a row with one wire for precharge and discharge and an evaluate wire
that also enabled the line amplifier. The second read the row that was
built, whose amplifier is enabled by its own pulsed LSB column. The table
gives what each review found and what was done with it.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1-1
     - The discharge stack was armed while the amplifier enable was low, so
       when the group wire rose at the end of precharge the selected line
       was discharged, in every mode and at every corner (lowest line
       0.03 to 0.12 V in the reviewer's bench).
     - high
     - The amplifier enable became the line's own LSB column, pulsed from
       slot 0 to ddis, so the selected line trips during precharge.
     - The same failure showed in dec_energy at tt with the first netlist
       (design notes 2.4). The built row passes dec_block at all five
       corners.
   * - R1-2, R2-1
     - The energy row is missed: 316 fJ (54%) in the first reviewer's
       estimate, 286 fJ (48.7%) for the second row as measured.
     - medium, high
     - The predecode was merged into the group and column gates.
     - dec_energy at tt: 44.0% on the schematic and 42.6% with the core
       extracted (CI run at commit 4f5e2bf), not met. The row is pending.
   * - R1-3, R2-2
     - With sense enable leaving a flip-flop 1.2 ns after the 6 ns edge,
       fast-mode access would exceed its 7.0 ns budget.
     - medium
     - No change. Sense enable does not leave a flip-flop: it is a
       clock-gated pulse from the clock pin, armed one slot early (DR-2).
     - read_fast at ss with the revised decoder: 7.03 ns, bitline
       differential 1548 mV, one word line an access (schematic).

4 Corners and crossings
=======================

4.1 Corner move of DR-17
------------------------

With the first letter of a skewed corner taken as the NMOS, the write corner
is fs (slow access NMOS against a fast PMOS pull-up) at 1.62 V and -40 C, and
the write-time row moved there from sf. column_rw at fs, on the schematic
without mismatch, gives a write of 0.205 ns from the word-line rise against
0.5 ns and a read current of 101.2 uA against 15 uA. With three mismatch
samples the write takes 0.196 to 0.209 ns. No change to the write path was
needed. The read noise margin rows are at sf and ff and the write margin row
at fs, with 40 samples (datasheet, Section 7).

4.2 Crossings
-------------

Each block's shortest bench ran once outside CI at the crossings that the
supply and temperature ranges allow, and at each process corner other than tt
with the opposite wire corner. The table gives the crossings.

==========  =======  =======  ===========  =====
Crossing    Process  VDD      Temperature  Wires
==========  =======  =======  ===========  =====
ss_hv       ss       1.98 V   -40 C        high
ff_lv       ff       1.62 V   85 C         low
ss_lowrc    ss       1.62 V   -40 C        low
ff_highrc   ff       1.98 V   85 C         high
fs_lowrc    fs       1.62 V   -40 C        low
sf_highrc   sf       1.98 V   85 C         high
==========  =======  =======  ===========  =====

The results below come from one ``signoff run --only spec`` of a scratch
configuration, not committed, that holds these six corners with the same cells
and benches and rows on the targets below, on the schematic. column_rw ran
without mismatch, sa_offset with 5 samples and cell_margin with 40. Every case
was met, so no block needed a change. The four wire crossings give the same
figures as their own process corners to every printed digit, because the
benches load their wires with fixed capacitors and use no kit resistor or
capacitor. The wire corner will bear on these blocks only once they are
extracted.

.. list-table::
   :header-rows: 1
   :widths: 10 12 48 20 10

   * - Crossing
     - Bench
     - Figures
     - Targets
     - Result
   * - ss_hv
     - column_rw
     - write 0.143 ns, read current 161.4 uA, no bit error, bitline
       differential 1929 mV
     - 0.5 ns, 15 uA, 0, 120 mV
     - met
   * - ss_hv
     - sa_offset
     - mean 0.2 mV, 3 sigma ends -20.5 and 20.9 mV
     - within 60 mV
     - met
   * - ss_hv
     - cell_margin
     - read margin mean 478.1 mV, sigma 18.4 mV, lowest 443.1 mV (26.0
       sigma); write margin mean 662.6 mV, sigma 46.6 mV, lowest 502.5 mV
       (14.2 sigma)
     - above 0 mV, 5 sigma
     - met
   * - ff_lv
     - column_rw
     - write 0.1505 ns, read current 131.7 uA, no bit error, bitline
       differential 1571 mV
     - 0.5 ns, 15 uA, 0, 120 mV
     - met
   * - ff_lv
     - sa_offset
     - mean 0.0 mV, 3 sigma ends -21.2 and 21.2 mV
     - within 60 mV
     - met
   * - ff_lv
     - cell_margin
     - read margin mean 326.4 mV, sigma 20.1 mV, lowest 287.5 mV (16.3
       sigma); write margin mean 554.6 mV, sigma 47.1 mV, lowest 397.1 mV
       (11.8 sigma)
     - above 0 mV, 5 sigma
     - met
   * - ss_lowrc
     - column_rw
     - write 0.205 ns, read current 97.0 uA, no bit error, bitline
       differential 1599 mV
     - 0.5 ns, 15 uA, 0, 120 mV
     - met
   * - ss_lowrc
     - sa_offset
     - mean 0.1 mV, 3 sigma ends -19.9 and 20.1 mV
     - within 60 mV
     - met
   * - ss_lowrc
     - cell_margin
     - read margin mean 398.6 mV, sigma 19.4 mV, lowest 359.1 mV (20.5
       sigma); write margin mean 466.4 mV, sigma 44.3 mV, lowest 315.2 mV
       (10.5 sigma)
     - above 0 mV, 5 sigma
     - met
   * - ff_highrc
     - column_rw
     - write 0.114 ns, read current 200.5 uA, no bit error, bitline
       differential 1970 mV
     - 0.5 ns, 15 uA, 0, 120 mV
     - met
   * - ff_highrc
     - sa_offset
     - mean 0.2 mV, 3 sigma ends -21.4 and 21.9 mV
     - within 60 mV
     - met
   * - ff_highrc
     - cell_margin
     - read margin mean 362.5 mV, sigma 19.4 mV, lowest 326.6 mV (18.7
       sigma); write margin mean 743.7 mV, sigma 49.5 mV, lowest 577.7 mV
       (15.0 sigma)
     - above 0 mV, 5 sigma
     - met
   * - fs_lowrc
     - column_rw
     - write 0.205 ns, read current 101.2 uA, no bit error, bitline
       differential 1583 mV
     - 0.5 ns, 15 uA, 0, 120 mV
     - met
   * - fs_lowrc
     - sa_offset
     - mean 0.2 mV, 3 sigma ends -20.1 and 20.5 mV
     - within 60 mV
     - met
   * - fs_lowrc
     - cell_margin
     - read margin mean 427.5 mV, sigma 21.2 mV, lowest 383.6 mV (20.2
       sigma); write margin mean 376.3 mV, sigma 46.2 mV, lowest 221.1 mV
       (8.1 sigma)
     - above 0 mV, 5 sigma
     - met
   * - sf_highrc
     - column_rw
     - write 0.121 ns, read current 184.9 uA, no bit error, bitline
       differential 1929 mV
     - 0.5 ns, 15 uA, 0, 120 mV
     - met
   * - sf_highrc
     - sa_offset
     - mean 0.2 mV, 3 sigma ends -21.2 and 21.5 mV
     - within 60 mV
     - met
   * - sf_highrc
     - cell_margin
     - read margin mean 327.1 mV, sigma 19.1 mV, lowest 293.0 mV (17.1
       sigma); write margin mean 857.0 mV, sigma 47.3 mV, lowest 694.1 mV
       (18.1 sigma)
     - above 0 mV, 5 sigma
     - met

The read noise margin falls with the supply, so its lowest value is at a low
supply and not at the corner of its row. Besides ff_lv above, cell_margin at
sf with VDD at 1.62 V and 85 C (``signoff sim`` with ``--at vdd=1.62``, 40
samples) gives a mean of 289.6 mV, a sigma of 19.1 mV and a lowest sample of
255.3 mV, 15.2 sigma, the lowest read margin found. It is met with a wide
margin and is listed here rather than kept as a row.

4.3 Decoder crossings
---------------------

dec_block (the extracted core with dec_ctl, the word-line drivers and their
loads) and dec_core (every address in both modes) ran once outside CI at the
same six crossings, from scratch configurations under build/ that add these
corners to signoff/swadec.toml and signoff/dec_core.toml, with the core of
commit 4f5e2bf extracted and the dec_core bench still at its earlier 20 ps
longest step. Every case was met. The core's capacitance comes
from one extraction, so the four wire crossings give the same figures as
their own process corners.

.. list-table::
   :header-rows: 1
   :widths: 14 40 30 16

   * - Crossing
     - dec_block
     - dec_core
     - Result
   * - ss_hv
     - line 1120 mV above a trip point of 860 mV, one word line an access,
       no word line out of its slot
     - no wrong line, selected line 1980 mV
     - met
   * - ff_lv
     - line 830 mV above a trip point of 790 mV, one word line an access,
       no word line out of its slot
     - no wrong line, selected line 1620 mV
     - met
   * - ss_lowrc
     - line 915 mV above a trip point of 705 mV, as at ss
     - no wrong line, as at ss
     - met
   * - ff_highrc
     - line 1026 mV above a trip point of 954 mV, as at ff
     - no wrong line, as at ff
     - met
   * - fs_lowrc
     - line 799 mV above a trip point of 821 mV, as at fs
     - no wrong line, as at fs
     - met
   * - sf_highrc
     - line 1151 mV above a trip point of 829 mV, as at sf
     - no wrong line, as at sf
     - met

4.4 Macro crossings with the routed delays
------------------------------------------

The co-simulation takes the routed delays of the logic corner that its
supply picks, so a corner run at the other supply meets the other logic
corner. read_fast and read_lp ran once outside CI at four such crossings
(``signoff sim signoff/swadec.toml read_fast read_lp --corner ss --at
vdd=1.98 --samples 0`` and the same for the others, at commit dabb9b8, core
extracted, no mismatch). Each corner keeps its own temperature and wires.
Every case met the read rows, with one word line an access and no bit
error. The table names each crossing by its process corner, supply and
logic corner of the delays, and gives the access time and bitline split of
each mode.

==================  =========  ==========  =========  ==========
Crossing            Fast (ns)  Fast (mV)   Low (ns)   Low (mV)
==================  =========  ==========  =========  ==========
ss, 1.98 V, ff      6.65       1896        10.64      1880
fs, 1.98 V, ff      6.52       1968        10.52      1936
ff, 1.62 V, ss      6.68       1603        10.65      1565
sf, 1.62 V, ss      6.79       1558        10.76      1530
==================  =========  ==========  =========  ==========

5 Reviews of the sequencer timing
=================================

The routed sequencer (seq_flow at ss_n40C_1v60 and ff_n40C_1v95) missed
setup by 0.75 ns and removal by 1.12 ns at ss, and its controls reached the
macro about 2 ns after their edge at ss, against the 1.2 ns planned, so a
fast read failed. Three changes were reviewed, each by one reviewer given
only the specification, the change and the sequencer's RTL. R3 read the
first change (a reset synchroniser, the sample condition registered one
edge ahead, faster controls and per-pin delays in co-simulation) before it
was built. R4 read the one-slot pipeline of design note 3.10 before it was
built. R5 read the clock-gated request and data registers of design note
3.11 after their first routed run, and that change was not kept. The table
gives what each review found and what was done with it.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R3-1
     - A request in either of the two edges after rst_n rises is lost by
       the synchronised sequencer.
     - high
     - The first edge that takes a request is the third after the release.
       The datasheet states it, and the benches' stimulus waits for it.
     - seq_bench: a request held over the release is taken at the third
       edge, and one-edge requests at the first and second are dropped.
       0 failures.
   * - R3-2
     - A reset inside a write races a and d against wle and wde, so the
       written word may take other data or land in another row.
     - medium
     - Not changed. A word written when rst_n falls inside its word-line
       slot is unknown afterwards, which the datasheet states.
     - seq_bench marks that word unknown and checks the others. 0 failures.
   * - R3-3
     - A runt pulse on rst_n clears only some registers.
     - low
     - Not changed. The datasheet asks for rst_n low over a rising edge.
     - Not tested.
   * - R3-4 to R3-6
     - Control registers on the clock pin ahead of the tree would meet
       the tree-clocked rings and the sae_en latch with new skew.
     - high
     - That layout was routed once (setup -1.07 ns) and dropped (design
       note 3.9).
     - None needed.
   * - R3-7
     - a and d still leave about 2 ns after their edge.
     - medium
     - Covered by the pipeline of R4: a changes a slot after its edge at
       ss and under ddis.
     - read_fast and read_lp at ss, below.
   * - R3-8
     - Slow-corner delays at every analog corner hide faults at ff.
     - high
     - Each supply takes the routed delays of its logic corner (ss, tt or
       ff Liberty), typed out by seq_flow into tb/seq_delays.sp.
     - read_fast at ff: 6.49 ns, one word line an access (CI run at
       commit 882c8bc).
   * - R3-9
     - A registered sample condition removes one gate; req still reaches
       22 enables.
     - high
     - The enable paths stay the worst setup paths (-0.70 ns at ss). Two
       further layouts are recorded in design note 3.11.
     - seq_setup_slack, open.
   * - R3-10
     - Synthesis merges two synchroniser stages whose D is tied high; the
       rst_n false path must be written down.
     - low
     - The second stage takes the first one's output, and the SDC carries
       the false path with its reason. seq_flow fails if rst_n reaches
       anything other than the synchroniser.
     - seq_flow: reset_pin_loads 2, removal +0.38 ns at ss and +0.16 ns
       at ff.
   * - R4-1
     - Bitline precharge starts while sae is still high, 0.3 ns after it
       rises at ff.
     - high
     - None needed. The sense amplifier's PMOS isolation devices open when
       sae rises, so the precharge cannot reach its latch.
     - read_fast at ff: 0 bit errors, bitline split 1961 mV (CI run at
       commit 882c8bc).
   * - R4-2
     - With the pins one slot late, an unconstrained output would hide
       late controls.
     - medium
     - The outputs keep a zero output delay, so each control must reach
       its pin before the next edge at ss.
     - In seq_setup_slack. ddis is the latest pin at 2.05 ns.
   * - R4-3
     - wle rises with dpre_b, and dpre_b falls with ddis, with up to
       0.3 ns of skew at ss.
     - medium
     - wle leading dpre_b is covered by the word-line enable that carries
       the LSB match, as before the change.
     - wl_open_fast and wl_open_lp: one word line an access at every
       corner (CI run at commit 882c8bc).
   * - R4-4
     - A one-period transport delay in the Icarus testbench races the
       model's clock, and the early arrival at ff never shows.
     - medium
     - The testbench runs twice, with 1.9 ns and 0.6 ns pin delays.
     - seq_bench: 0 failures in both runs, and 2662 with the planted
       fault (CI run at commit 882c8bc).
   * - R4-5
     - sae_en reaches the clock gate 0.3 ns before its latch closes at ss.
     - low
     - The gate's setup and hold checks are part of the flow's slack, and
       seq_flow fails if the gate enable has none.
     - seq_flow.
   * - R4-6
     - The specification's slot times hold only with slot 0 at the macro.
     - low
     - The datasheet counts every time from the macro's slot 0, two edges
       after the sampling edge, and gives the sampling edge apart.
     - Datasheet Section 3.
   * - R4-7
     - Energy windows anchored on slot 0 would cut through transitions.
     - low
     - dec_energy and model drive the decoder from their own sources, and
       the power benches integrate from one sampling edge to another.
     - decoder_energy_ratio and model_error unchanged in method.
   * - R5-1, R5-2
     - With the gates ahead of the tree, the gate enable misses setup at
       ss, and a reaches the macro 0.47 ns before ddis.
     - high
     - The change was dropped (design note 3.11).
     - None.

6 Review of the slot-0 sequencer
================================

The sequencer of DR-18 to DR-20 was reviewed by one reviewer given only the
specification and the change: the slot table, the microarchitecture, the
RTL, the constraints and the flow hooks. The review read the change after
its fifth routed run, while the flow was still being closed, and simulated
the RTL in Icarus against a reference of its own (four seeds of 20,000
edges with inputs changing 0.2 ns after each edge, and random resets). The
table gives what it found and what was done with it.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R6-1
     - fast_writing took an and2 and an or2 after start_fast and missed
       setup by 0.16 ns at ss. A fast write whose first wde slot is lost
       raises wde only after the word-line pulse, so the word keeps its old
       data.
     - high
     - fast_writing holds itself through slot 0 (one a22o), and wde is an
       or2 of two phase flip-flops (design note 3.14).
     - seq_flow: setup +0.050 ns at ss (CI run at commit 26e8fb6).
   * - R6-2
     - Hold from we to write_q missed by 0.08 ns at ss, so a read followed
       by a write request could run as a write of stale data.
     - high
     - The resizer's setup margin went back from 0.1 ns to 0.05 ns with
       0.1 ns of hold margin, which closes hold at both corners (design
       note 3.17).
     - seq_flow: hold +0.126 ns at ss and +0.153 ns at ff (CI run at
       commit 26e8fb6).
   * - R6-3
     - start is captured apart from start_fast and start_low. A capture of
       start without either ring start would hold evaluating high, ddis
       low and the bitline precharge off until rst_n.
     - medium
     - Not changed. The three capture the same edge from the same inputs,
       and their setup and hold are timed at both corners, so the case
       needs a timing violation that seq_flow reports. rst_n clears it.
     - seq_setup_slack and seq_hold_slack.
   * - R6-4
     - The bench copies of the routed delays and gate paths in tb/ still
       held the earlier pins, so no harness bench could be read.
     - high
     - tb/seq_delays.sp and tb/seq_gate_paths.sp were typed out from the
       closed flow run, and seq_flow fails when they differ from its own
       run.
     - seq_flow's delays_mismatch and gate_paths_mismatch: both 0 in the
       CI run at commit 26e8fb6, where every harness bench ran.
   * - R6-5
     - In fast mode at ss the word-line pulse reaches its pin 0.78 ns after
       the 4 ns edge, while dpre_b returns high 1.89 ns after it, so the
       pulse falls inside the decoder precharge.
     - low
     - Not changed. Only the addressed row opens, because the drivers are
       gated by wle_j and only the addressed group precharges (design
       note 3.18).
     - wl_open_fast and wl_open_lp: one word line an access at every corner in
       read_fast, read_lp and the eleven pattern runs (CI run at commit
       26e8fb6).

The review found sound the slot table in back-to-back accesses, mode
changes and idle gaps, the reset release with the removal exception on the
request registers, the enables of the four clock gates, the order of a
against ddis and dpre_b, the write window of d against wde, the hooks'
failure on a missing instance, and the two-slot timing of a and d. It did
not check whether a half-slot word-line pulse completes a write at ss,
which the pattern bench covers at every corner.

