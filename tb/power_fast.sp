* power_fast -- 40 random fast-mode accesses

vclken clk_enable 0 {vdd}

.include $ROOT/tb/macro_bench.sp
.model stim_source d_source(input_file="$ROOT/build/vectors/power_fast.vec")

.tran 0.1n 409n 0 0.5n
.control
run
write power_fast.raw
quit
.endc
.end
