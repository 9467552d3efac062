* pattern -- every word in fast mode, one row group in low power
* One run at ss took 19 minutes on one thread, with seven other runs
* sharing the machine, against the 8 minutes planned; the run is bound by
* about 18 time steps a clock period on 2,700 devices.

vclken clk_enable 0 {vdd}

.include $ROOT/tb/macro_bench.sp
.model stim_source d_source(input_file="$ROOT/build/vectors/pattern.vec")

.tran 0.1n 729n 0 0.5n
.control
run
write pattern.raw
quit
.endc
.end
