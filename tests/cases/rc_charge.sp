* rc_charge.sp  ideal RC charged from a step
vsup vsup 0 pwl(0 0 1n 0 1.01n 1.8)
r1 vsup out 1k
c1 out 0 1p
.tran 5p 20n
.control
set num_threads=1
save v(vsup) i(vsup) v(out)
run
write $rawfile
quit
.endc
.end
