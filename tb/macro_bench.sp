* ============================================================================
* macro_bench.sp -- swadec macro with sequencer, supplies and loads
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* VDD and VDDD are the macro's own, metered apart; vlog feeds the sequencer's
* pin buffers and the sae clock gate and is not counted.
vvdd  vdd  0 {vdd}
vvddd vddd 0 {vdec}
vvlog vlog 0 {vdd}

* ---------------------------------------------------------------------------
* Bench clock
* ---------------------------------------------------------------------------
* A smooth clock with edges of about 90 ps through 50 ohm, which the deck's
* clk_enable can stop. It has no corners, so ngspice takes far fewer steps
* than behind a pulse source. vbreak only places a time point 3 ps after
* each crossing of VDD/2, past the RC of the clock pin, so the logic sees
* every edge at the same place in its period.
bclk   clk_source 0 v = time < 1.4e-9 ? 0 :
+ v(clk_enable)/2*(1 + tanh(8*sin(2*pi*5e8*(time - 1.9e-9))))
rclk   clk_source clk 50
vbreak clk_break  0 pwl(0 0 1n 1 2n 0) r=0 td=1.903n
rbreak clk_break  0 1k

* ---------------------------------------------------------------------------
* Sequencer, clock gate and pin buffers
* ---------------------------------------------------------------------------
.include $ROOT/tb/seq_harness.sp

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------
.include $ROOT/cells/dec_sa.sp
.include $ROOT/cells/array.sp
.include $ROOT/cells/column.sp
.include $ROOT/cells/swadec.sp
xmacro vdd vddd 0 a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ dpre_b ddis wle wde sae blpre_b swadec

* ---------------------------------------------------------------------------
* Read data loads
* ---------------------------------------------------------------------------
cq0  q0  0 15f
cq1  q1  0 15f
cq2  q2  0 15f
cq3  q3  0 15f
cq4  q4  0 15f
cq5  q5  0 15f
cq6  q6  0 15f
cq7  q7  0 15f
cq8  q8  0 15f
cq9  q9  0 15f
cq10 q10 0 15f
cq11 q11 0 15f
cq12 q12 0 15f
cq13 q13 0 15f
cq14 q14 0 15f
cq15 q15 0 15f

* ---------------------------------------------------------------------------
* Saved nodes
* ---------------------------------------------------------------------------
.save v(clk) v(sae) v(vdd) v(vddd) i(vvdd) i(vvddd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3)
+ v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7)
+ v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11)
+ v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15)
+ v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3)
+ v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7)
+ v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11)
+ v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3)
+ v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7)
+ v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11)
+ v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)

* ---------------------------------------------------------------------------
* Access stimulus
* ---------------------------------------------------------------------------
* The deck names the vector file in its own stim_source model.
astim [rst_n req we mode addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15] stim_source

* Device bypass and the usual analog truncation tolerance (ngspice drops
* trtol to 1 once XSPICE parts are present) cut the run time to 40%; read_fast
* figures moved by under 0.3% at tt. The read decks give .tran a 0.25 ns
* longest step, because 0.5 ns left the bitline split 1.8% low at ss. The
* power_lp and standby decks, whose rows do not rest on the split, take
* 0.5 ns, and power_fast keeps the 0.1 ns print step. The pattern deck sets
* its own charge tolerance and a 0.1 ns step.
.option num_threads=1 klu bypass=1 xtrtol=7
