* dec_trip: trip point of the decoder line amplifier
* ---------------------------------------------------------------------------
* dec_trip.sp  Line amplifier trip point, DC sweep of one row
* ---------------------------------------------------------------------------

.option num_threads=1
.include $ROOT/cells/dec_row.sp

Vvddd  VDDD 0 {vdec}

* The row has its column and group wire high, and its line is swept. The
* trip point is the line level at which the NAND output crosses VDDD/2.
Vsweep line 0 0
Xrow   line VDDD VDDD VDDD 0 dec_row

.control
set num_threads=1
dc Vsweep 0 2 2m
let half_dec = v(VDDD)[0] / 2
meas dc trip_v find v(line) when v(xrow.sense)=half_dec fall=1
let trip_mv = 1000 * trip_v
echo "trip_mv = $&trip_mv"
quit
.endc
.end
