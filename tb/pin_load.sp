pin_load
* ============================================================================
* pin_load.sp -- input pin capacitance of the swadec macro
* ============================================================================
.option num_threads=1
.include $ROOT/cells/dec_sa.sp
.include $ROOT/cells/array.sp
.include $ROOT/cells/column.sp
.include $ROOT/cells/swadec.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvddd vddd 0 {vdec}

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------
xmacro vdd vddd 0 a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ dpre_b ddis wle wde sae blpre_b swadec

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
* Pin ramps
* ---------------------------------------------------------------------------
* The sources are the meter: a pin's capacitance is the charge that its
* source delivers over one full-swing edge, divided by the swing. The macro
* idles with the bitlines precharged and the decoder lines held by ddis.
* Each pin then swings away and back in a window of its own, 1.5 ns an
* edge. wde and sae swing while blpre_b is high, as in an access, so that
* the write drivers do not fight the precharge, and wde leaves the bitlines
* split for the first sae pulse. A second sae pulse comes in idle, with the
* bitlines precharged.
vblpre_b blpre_b 0 pwl(0 0 3n 0 3.2n {vdd} 10.5n {vdd} 10.7n 0)
vwde     wde     0 pwl(0 0 4.5n 0 4.7n {vdd} 6n {vdd} 6.2n 0)
vsae     sae     0 pwl(0 0 7.5n 0 7.7n {vdd} 9n {vdd} 9.2n 0
+                        36n 0 36.2n {vdd} 37.5n {vdd} 37.7n 0)
vwle     wle     0 pwl(0 0 12n 0 12.2n {vdd} 13.5n {vdd} 13.7n 0)
vdpre_b  dpre_b  0 pwl(0 {vdd} 15n {vdd} 15.2n 0 16.5n 0 16.7n {vdd})
vddis    ddis    0 pwl(0 {vdd} 18n {vdd} 18.2n 0 19.5n 0 19.7n {vdd})
va0      a0      0 pwl(0 0 21n 0 21.2n {vdd} 22.5n {vdd} 22.7n 0)
va1      a1      0 pwl(0 0 24n 0 24.2n {vdd} 25.5n {vdd} 25.7n 0)
va2      a2      0 pwl(0 0 27n 0 27.2n {vdd} 28.5n {vdd} 28.7n 0)
va3      a3      0 pwl(0 0 30n 0 30.2n {vdd} 31.5n {vdd} 31.7n 0)
vd0      d0      0 pwl(0 0 33n 0 33.2n {vdd} 34.5n {vdd} 34.7n 0)

* The other data pins are the same column and stay low.
vd1  d1  0 0
vd2  d2  0 0
vd3  d3  0 0
vd4  d4  0 0
vd5  d5  0 0
vd6  d6  0 0
vd7  d7  0 0
vd8  d8  0 0
vd9  d9  0 0
vd10 d10 0 0
vd11 d11 0 0
vd12 d12 0 0
vd13 d13 0 0
vd14 d14 0 0
vd15 d15 0 0

.save v(vdd) i(vblpre_b) i(vwde) i(vsae) i(vwle) i(vdpre_b) i(vddis)
+ i(va0) i(va1) i(va2) i(va3) i(vd0)

.tran 10p 39n 0 20p
.control
run

* Charge of each edge, in fF of the swing
let swing = v(vdd)[0]
meas tran q_blpre_b_rise integ i(vblpre_b) from=3n    to=4.5n
meas tran q_blpre_b_fall integ i(vblpre_b) from=10.5n to=12n
meas tran q_wde_rise     integ i(vwde)     from=4.5n  to=6n
meas tran q_wde_fall     integ i(vwde)     from=6n    to=7.5n
meas tran q_sae_rise     integ i(vsae)     from=7.5n  to=9n
meas tran q_sae_fall     integ i(vsae)     from=9n    to=10.5n
meas tran q_wle_rise     integ i(vwle)     from=12n   to=13.5n
meas tran q_wle_fall     integ i(vwle)     from=13.5n to=15n
meas tran q_dpre_b_fall  integ i(vdpre_b)  from=15n   to=16.5n
meas tran q_dpre_b_rise  integ i(vdpre_b)  from=16.5n to=18n
meas tran q_ddis_fall    integ i(vddis)    from=18n   to=19.5n
meas tran q_ddis_rise    integ i(vddis)    from=19.5n to=21n
meas tran q_a0_rise      integ i(va0)      from=21n   to=22.5n
meas tran q_a0_fall      integ i(va0)      from=22.5n to=24n
meas tran q_a1_rise      integ i(va1)      from=24n   to=25.5n
meas tran q_a1_fall      integ i(va1)      from=25.5n to=27n
meas tran q_a2_rise      integ i(va2)      from=27n   to=28.5n
meas tran q_a2_fall      integ i(va2)      from=28.5n to=30n
meas tran q_a3_rise      integ i(va3)      from=30n   to=31.5n
meas tran q_a3_fall      integ i(va3)      from=31.5n to=33n
meas tran q_d0_rise      integ i(vd0)      from=33n   to=34.5n
meas tran q_d0_fall      integ i(vd0)      from=34.5n to=36n
meas tran q_sae_idle_rise integ i(vsae)   from=36n   to=37.5n
meas tran q_sae_idle_fall integ i(vsae)   from=37.5n to=39n

let blpre_b_rise_ff = abs(q_blpre_b_rise) / swing * 1e15
let blpre_b_fall_ff = abs(q_blpre_b_fall) / swing * 1e15
let wde_rise_ff     = abs(q_wde_rise)     / swing * 1e15
let wde_fall_ff     = abs(q_wde_fall)     / swing * 1e15
let sae_rise_ff     = abs(q_sae_rise)     / swing * 1e15
let sae_fall_ff     = abs(q_sae_fall)     / swing * 1e15
let wle_rise_ff     = abs(q_wle_rise)     / swing * 1e15
let wle_fall_ff     = abs(q_wle_fall)     / swing * 1e15
let dpre_b_rise_ff  = abs(q_dpre_b_rise)  / swing * 1e15
let dpre_b_fall_ff  = abs(q_dpre_b_fall)  / swing * 1e15
let ddis_rise_ff    = abs(q_ddis_rise)    / swing * 1e15
let ddis_fall_ff    = abs(q_ddis_fall)    / swing * 1e15
let a0_rise_ff      = abs(q_a0_rise)      / swing * 1e15
let a0_fall_ff      = abs(q_a0_fall)      / swing * 1e15
let a1_rise_ff      = abs(q_a1_rise)      / swing * 1e15
let a1_fall_ff      = abs(q_a1_fall)      / swing * 1e15
let a2_rise_ff      = abs(q_a2_rise)      / swing * 1e15
let a2_fall_ff      = abs(q_a2_fall)      / swing * 1e15
let a3_rise_ff      = abs(q_a3_rise)      / swing * 1e15
let a3_fall_ff      = abs(q_a3_fall)      / swing * 1e15
let d0_rise_ff      = abs(q_d0_rise)      / swing * 1e15
let d0_fall_ff      = abs(q_d0_fall)      / swing * 1e15
let sae_idle_rise_ff = abs(q_sae_idle_rise) / swing * 1e15
let sae_idle_fall_ff = abs(q_sae_idle_fall) / swing * 1e15

print blpre_b_rise_ff
print blpre_b_fall_ff
print wde_rise_ff
print wde_fall_ff
print sae_rise_ff
print sae_fall_ff
print wle_rise_ff
print wle_fall_ff
print dpre_b_rise_ff
print dpre_b_fall_ff
print ddis_rise_ff
print ddis_fall_ff
print a0_rise_ff
print a0_fall_ff
print a1_rise_ff
print a1_fall_ff
print a2_rise_ff
print a2_fall_ff
print a3_rise_ff
print a3_fall_ff
print d0_rise_ff
print d0_fall_ff
print sae_idle_rise_ff
print sae_idle_fall_ff
quit
.endc
.end
