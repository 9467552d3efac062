* pattern -- pattern and complement in both modes
* Timing at ss: (to be recorded)

vclken clk_enable 0 {vdd}

.include $ROOT/tb/macro_bench.sp
.model stim_source d_source(input_file="$ROOT/build/vectors/pattern.vec")

.tran 0.1n 1538n
.control
run
write pattern.raw
quit
.endc
.end
