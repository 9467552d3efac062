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

The table gives each row of the specification with its figure. The corner
names are those of the sign-off configuration: tt (1.8 V, 25 C), ss and sf
(1.62 V, -40 C), ff and fs (1.98 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure (schematic)
     - Run
   * - Read access, fast mode
     - at most 7.5 ns at ss
     - 6.64 ns at tt
     - read_fast, tt
   * - Read access, low-power mode
     - at most 12 ns at ss
     - 10.65 ns at tt
     - read_lp, tt
   * - Bitline differential at sae, fast
     - at least 120 mV
     - 1726 mV at tt
     - read_fast, tt
   * - Bitline differential at sae, low power
     - at least 120 mV
     - 1752 mV at tt
     - read_lp, tt
   * - Decoder energy, 1111 to 0000, against nor_dec
     - at most 40%
     - 63.7% (374 fJ against 587 fJ, dec_ctl 271 fJ)
     - dec_energy, tt
   * - Supply power, fast, random reads and writes
     - at most 700 uW
     - 319 uW
     - power_fast, tt
   * - Sense-amplifier offset, 3 sigma
     - at most 60 mV
     - 20.8 mV
     - sa_offset, ss, 50 samples
   * - Standby current, VDD and VDDD (stretch)
     - at most 1 uA
     - 5.96 uA (VDD 5.79 uA, VDDD 0.16 uA)
     - standby, ff

5 Block figures
===============

The block benches give the design margins below, each against the target of
the plan rather than a limit of the specification.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Figure (schematic)
     - Run
   * - Selected line above trip point after one precharge slot
     - 210 mV
     - 963 mV at ss
     - dec_block, ss
   * - Line amplifier trip point above ground
     - 300 mV
     - 656 mV at ss, 806 mV at ff
     - dec_block
   * - Bitcell read current
     - 15 uA at ss
     - 97 uA at ss, 149 uA at sf
     - column_rw
   * - Write from word-line rise
     - 0.5 ns at sf
     - 0.128 ns at sf
     - column_rw, sf
   * - Slot advances per clock in co-simulation
     - 1
     - 1, no glitch
     - seq_cosim, tt

6 Area
======

The device area below is the sum of gate and diffusion areas from the
netlists (``make area``), not a drawn footprint.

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

7 Open items
============

signoff/pending lists every row that is not met and every part not built. The
decoder energy ratio is not met. The energy model, the sequencer's Icarus
bench and its routed flow, the drawn decoder core and three of the four
planted faults are not built yet.
