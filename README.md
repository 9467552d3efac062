# swadec

swadec is a 16-word by 16-bit single-port SRAM macro for a SKY130
microcontroller. It is built at transistor level on nfet_01v8 and pfet_01v8,
with a SystemVerilog sequencer that divides a 500 MHz clock into 2 ns slots.
Its row decoder is a selective-precharge sense-amplifier decoder: only the four
decoder lines that share the address MSBs are precharged, on one group wire,
and a five-transistor amplifier on each line, enabled by its own LSB column,
pulls the selected line to the decoder rail. The whole decoder (16 rows with
their group wires and columns, and dec_ctl below them) is drawn in Magic and
simulated extracted. A
mode pin selects fast operation (an access every five slots, 100 MHz) or
low-power operation (an access every 25 slots, 20 MHz).

```
 clk rst_n mode req we addr din                                      VDDD   VDD
        |                                                              |      |
 +------v------+ a[3:0] dpre_b ddis +-----------------+ dec[15:0] +-----------+  wl[15:0] +----------------+
 | swadec_seq  |------------------->| dec_sa (VDDD)   |---------->| wl_driver |---------->| array 16 x 16  |
 | 2 ns slots  | wle (gated), a[1:0]| dec_ctl + 16 x  |  wle_j    | NAND2+INV |           | bitcell (6T)   |
 |             |------------------------> wle_decode ------------>|   x16     |           +-------+--------+
 |             | wle_en, sae_en -> clock gates -> wle, sae                          bl, blb x16  |
 |             | blpre_b wde d[15:0]                                        +-----------------v--+
 |             |----------------------------------------------------------->| bl_precharge x16   |
 +-------------+                                                            | write_driver x16   |
                                                                            | sense_amp x16      |--> q[15:0]
                                                                            +--------------------+
```

## Results

The table gives the figures from one clean-clone CI run (`.ci/run` at commit
44eb9f1, with an empty HOME). `signoff run` gave SIGNOFF PASS for
signoff/dec_core.toml and SIGNOFF OPEN for signoff/swadec.toml, where only
rows of signoff/pending fail. Every macro figure comes from a run that holds
the whole decoder extracted, the rest of the macro from the schematic with
estimated wire loads, and the sequencer's RTL with its routed delays and
routed word-line and sense-enable gate paths. Read access is timed from the
slot-0 edge, the clock edge that launches dpre_b. The sequencer figures come from its routed
netlist and the model figures from the model against transistors. The worst
corner is named with each figure. The datasheet (doc/datasheet.rst) has the
figures at every corner, the block figures and the decoder's energy
breakdown.

| Row | Limit | Figure, worst corner | Status |
|---|---|---|---|
| Read access, fast | at most 7.5 ns at ss | 6.97 ns at ss | met |
| Read access, low power | at most 12 ns at ss | 11.02 ns at ss | met |
| Bitline differential at sae, fast | at least 120 mV | 1564 mV at fs | met |
| Bitline differential at sae, low power | at least 120 mV | 1538 mV at fs | met |
| Pattern bit errors, tt | 0 | 0 | met |
| Pattern bit errors, five corners, 2 mismatch samples | 0 | 0 | met |
| Decoder energy, 1111 to 0000 | at most 40% | 49.4% at tt | not met, pending |
| Supply power, fast | at most 700 uW | 306 uW at tt | met |
| Supply power, low power | at most 150 uW | 61.8 uW at tt | met |
| Sense-amplifier offset, 3 sigma | at most 60 mV | 21.0 mV at ss, 50 samples | met |
| Energy model against transistors | at most 15% | 1.78% at fs | met |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | met |
| Same testbench on the routed netlist (design target) | 0, 0 | 0, 0 | met |
| Sequencer period, derate | 2.0 ns, at least 5% | 2.0 ns, 5% | met |
| Sequencer setup slack, outputs loaded by the macro's pins | at least 0 | +0.008 ns at ss_n40C_1v60 | met |
| Sequencer hold slack, same loads | at least 0 | +0.096 ns at ss_n40C_1v60 | met |
| Address after ddis, before dpre_b (design target) | at least 0, 0 | 0.20 ns at ff, 0.64 ns at ss | met |
| Word line ahead of sae at ss, fast and low power (design target) | at least 1 ns | 1.63 ns, 3.64 ns | met |
| Sequencer route and antenna violations | 0, 0 | 0, 0 | met |
| Drawn decoder: DRC, LVS, function at five corners | 0 errors, match, 0 wrong lines | 0, match, 0 | met |
| Planted faults (layout, circuit, model, sequencer) | each caught | each caught | met |
| Standby current (stretch) | at most 1 uA | 5.88 uA at ff | not met, stretch |

The CI run took 26.2 minutes on 8 cores and 157.7 core-minutes of CPU (9361
s user and 101 s system). The wall time is within the 30 minutes planned,
but the CPU time is not within the 120 core-minutes. The eleven pattern runs
took about 99 of those core-minutes, since the pattern deck now takes a
0.1 ns longest step (design note 4.14). On a 2-core machine the CPU time
alone comes to about 79 minutes. One whole-macro ngspice run holds about
2.3 GB (2.34 GB at the run's peak), so at most eight run at once.

## Set-up

Two commands do all the set-up on a fresh machine. The first runs the main job,
the pattern bench at tt, and prints its result. The second runs the tests.

    make pattern
    make test

Both build what they need first: a Python virtual environment from
requirements.txt, the sequencer's Icarus image from rtl/, the access vectors
of the benches, and (for `make pattern`) the decoder core's GDS from
layout/dec_core.tcl. `.ci/run` calls `make test` and then runs
`signoff run` on each configuration in signoff/.

## Required tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic,
netgen, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command of the project. `signoff` runs the benches at every corner and judges each figure
against the limits. Only a run whose last line is `SIGNOFF PASS` is signed off.
While rows stand in signoff/pending the verdict is `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a leaf, and the levels dec_core, dec_sa, array, column and swadec (typed out by the scripts beside them, except column) |
| layout/ | Magic script of the drawn decoder, rows and controls |
| rtl/ | The sequencer, swadec_seq.sv, its clock gate, swadec_clock_gate.sv, and its top with the word-line and sense-enable gates, swadec_seq_top.sv |
| model/ | The real-number model: the macro's storage and read data, and the decoder energy by line class |
| flow/ | The sequencer's flow settings, constraints, hooks and report, and the generators of its delays and gate paths for the benches |
| tb/ | Benches, the co-simulation harness, the access vector generator and the core bench's generator |
| swadec/ | Measurement code: raw files, energy, worst-case pick, area, macro figures, the model bench |
| signoff/ | Configurations (swadec, dec_core), the locked limits and the pending list |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | Datasheet, design review, design notes and plots |

## Make targets

| Target | Action |
|---|---|
| `make pattern` | Pattern bench at tt (`CORNER=ss` for another corner) |
| `make test` | pytest |
| `make layout` | The decoder core's GDS from layout/dec_core.tcl |
| `make signoff` | `signoff run` on signoff/dec_core.toml and signoff/swadec.toml |
| `make read_fast` and the other bench names | One bench at `CORNER` |
| `make pattern_full` | The full two-mode pattern on every word, outside CI |
| `make seq_bench` | The sequencer's Icarus testbench and reset test |
| `make seq_flow` | The routed sequencer flow as signoff runs it, at `CORNER` |
| `make gate_paths` | Types out tb/seq_delays.sp and tb/seq_gate_paths.sp from a flow run |
| `make seq_power` | Vectorless power of the routed sequencer, after `make gate_paths` |
| `make model` | The energy model's fit and check at `CORNER` |
| `make model_records` | Long address streams through the model, outside CI |
| `make dec_compare` | The decoder against nor_dec on the five transitions, with nor_dec's wires at the extracted rate and the lines alone, outside CI |
| `make pin_load` | The macro's input pin capacitance at `CORNER` (ss for the sequencer's constraints), outside CI |
| `make area` | Device area of every cell |
