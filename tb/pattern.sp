* pattern -- every word in fast mode, one row group in low power
* One run at ss without mismatch, alone on the 8-core machine, took 387 s
* of CPU on one thread (signoff sim, huge pages on).

vclken clk_enable 0 {vdd}

.include $ROOT/tb/macro_bench.sp
.model stim_source d_source(input_file="$ROOT/build/vectors/pattern.vec")

* The kit's small devices hold a few fC, so the default charge tolerance
* (10 fC) sets the step at every clock edge. 30 fC takes a fifth fewer
* iterations with the same smallest split at tt.
.option chgtol=3e-14

* A step of 0.25 ns up to a clock edge let Newton settle bitcells in their
* other state with the word line shut (ff, mismatch sample 1), so the
* longest step is 0.1 ns.
.tran 0.1n 731n 0 0.1n
.control
run
write pattern.raw
quit
.endc
.end
