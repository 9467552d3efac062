* dec_block: selective-precharge decoder in low-power timing
* ---------------------------------------------------------------------------
* dec_block.sp  Decoder block testbench, low-power timing
* ---------------------------------------------------------------------------

.option num_threads=1
.include $ROOT/cells/dec_sa.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vvddd  VDDD  0 {vdec}
Vvdd   VDD   0 {vdd}
Vlogic VLOG  0 {vdd}

* ---------------------------------------------------------------------------
* Stimulus through logic-supply buffers
* ---------------------------------------------------------------------------
* From idle at 1111, accesses 0 to 4 read 1111, 0000, 0000, 0111 and 1000,
* with slot-0 edges at 2 + 50k ns. Each control follows its clock edge by
* 1.2 ns, and the address moves at the edge that opens slot 24 of the
* previous access. Access 1 selects group 0 after group 3 and carries the
* precharge margin.
Va0   a0_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0 151.2n 0 151.3n {vdd} 201.2n {vdd} 201.3n 0)
Va1   a1_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0 151.2n 0 151.3n {vdd} 201.2n {vdd} 201.3n 0)
Va2   a2_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0 151.2n 0 151.3n {vdd} 201.2n {vdd} 201.3n 0)
Va3   a3_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0 201.2n 0 201.3n {vdd})

* precharge in slot 0, discharge from slot 6 to slot 24, wle in slot 3
Vpre  dpre_in 0 pulse({vdd} 0 3.2n 0.1n 0.1n 1.9n 50n)
Vdis  ddis_in 0 pulse({vdd} 0 3.2n 0.1n 0.1n 11.9n 50n)
Vwle  wle_in  0 pulse(0 {vdd} 9.2n 0.1n 0.1n 1.9n 50n)

Xba0  a0_in   0 0 VLOG VLOG a0     sky130_fd_sc_hd__buf_2
Xba1  a1_in   0 0 VLOG VLOG a1     sky130_fd_sc_hd__buf_2
Xba2  a2_in   0 0 VLOG VLOG a2     sky130_fd_sc_hd__buf_2
Xba3  a3_in   0 0 VLOG VLOG a3     sky130_fd_sc_hd__buf_2
Xbpre dpre_in 0 0 VLOG VLOG dpre_b sky130_fd_sc_hd__buf_2
Xbdis ddis_in 0 0 VLOG VLOG ddis   sky130_fd_sc_hd__buf_2
Xbwle wle_in  0 0 VLOG VLOG wle    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Decoder and word-line drivers
* ---------------------------------------------------------------------------
Xdec  a0 a1 a2 a3 dpre_b ddis dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8
+ dec9 dec10 dec11 dec12 dec13 dec14 dec15 VDDD 0 dec_sa
Xwle  wle a0 a1 wle0 wle1 wle2 wle3 VDD 0 wle_decode

Xwl0  dec0  wle0 wl0  VDD 0 wl_driver
Xwl1  dec1  wle1 wl1  VDD 0 wl_driver
Xwl2  dec2  wle2 wl2  VDD 0 wl_driver
Xwl3  dec3  wle3 wl3  VDD 0 wl_driver
Xwl4  dec4  wle0 wl4  VDD 0 wl_driver
Xwl5  dec5  wle1 wl5  VDD 0 wl_driver
Xwl6  dec6  wle2 wl6  VDD 0 wl_driver
Xwl7  dec7  wle3 wl7  VDD 0 wl_driver
Xwl8  dec8  wle0 wl8  VDD 0 wl_driver
Xwl9  dec9  wle1 wl9  VDD 0 wl_driver
Xwl10 dec10 wle2 wl10 VDD 0 wl_driver
Xwl11 dec11 wle3 wl11 VDD 0 wl_driver
Xwl12 dec12 wle0 wl12 VDD 0 wl_driver
Xwl13 dec13 wle1 wl13 VDD 0 wl_driver
Xwl14 dec14 wle2 wl14 VDD 0 wl_driver
Xwl15 dec15 wle3 wl15 VDD 0 wl_driver

* ---------------------------------------------------------------------------
* Word-line loads
* ---------------------------------------------------------------------------
* 32 access gates of 0.42/0.15 um lumped into one 13.44/0.15 um gate, plus
* 56 um of word line.
.subckt wl_load wl VSS
Xgate VSS wl VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
Cwire wl  VSS 11.2f
.ends wl_load

Xld0  wl0  0 wl_load
Xld1  wl1  0 wl_load
Xld2  wl2  0 wl_load
Xld3  wl3  0 wl_load
Xld4  wl4  0 wl_load
Xld5  wl5  0 wl_load
Xld6  wl6  0 wl_load
Xld7  wl7  0 wl_load
Xld8  wl8  0 wl_load
Xld9  wl9  0 wl_load
Xld10 wl10 0 wl_load
Xld11 wl11 0 wl_load
Xld12 wl12 0 wl_load
Xld13 wl13 0 wl_load
Xld14 wl14 0 wl_load
Xld15 wl15 0 wl_load

* ---------------------------------------------------------------------------
* Trip point of a copy of the line amplifier
* ---------------------------------------------------------------------------
* The copy has its column high and its group wire high, and its line is
* swept in DC. The trip point is the line level at which the amplifier's
* NAND output crosses VDDD/2.
Vsweep trip_line 0 0
Xtrip  trip_line VDDD VDDD VDDD 0 dec_row

.control
set num_threads=1

* trip point from a DC sweep of the copy
dc Vsweep 0 2 5m
let half_dec = v(VDDD)[0] / 2
meas dc trip_v find v(trip_line) when v(xtrip.sense)=half_dec fall=1
set trip_value = "$&trip_v"

save v(dpre_b) v(VDD)
+ v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(dec7)
+ v(dec8) v(dec9) v(dec10) v(dec11) v(dec12) v(dec13) v(dec14) v(dec15)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 10p 252n 0 50p
let half = v(VDD)[0] / 2

* Access 1 selects line 0. Line 1 shares its group and is precharged alike
* but has no amplifier to help it, so its level when precharge ends is the
* level the selected line must carry past the trip point.
meas tran t_end when v(dpre_b)=half rise=2
meas tran line_v find v(dec1) at=t_end
meas tran line_6ns find v(dec0) at=58e-9
let trip_mv = 1000 * $trip_value
let margin_mv = 1000 * (line_v - $trip_value)

* word lines open at once
let open = (v(wl0) gt half) + (v(wl1) gt half) + (v(wl2) gt half) + (v(wl3) gt half)
let open = open + (v(wl4) gt half) + (v(wl5) gt half) + (v(wl6) gt half) + (v(wl7) gt half)
let open = open + (v(wl8) gt half) + (v(wl9) gt half) + (v(wl10) gt half) + (v(wl11) gt half)
let open = open + (v(wl12) gt half) + (v(wl13) gt half) + (v(wl14) gt half) + (v(wl15) gt half)
let wl_open_max = vecmax(open)

* per access: only the addressed word line opens, and within slot 3
let expected = vector(5)
let expected[0] = 15
let expected[1] = 0
let expected[2] = 0
let expected[3] = 7
let expected[4] = 8
let wl_errors = 0
let k = 0
while k < 5
  let t_start = 2e-9 + 50e-9 * k
  let access = (time ge t_start) * (time lt t_start + 50e-9)
  let early = (time ge t_start) * (time lt t_start + 6e-9)
  let slot3 = (time ge t_start + 6e-9) * (time lt t_start + 8e-9)
  let row = 0
  while row < 16
    set row_name = "$&row"
    if row = expected[k]
      if vecmax(v(wl$row_name) * early) > half
        let wl_errors = wl_errors + 1
        echo "access $&k: word line $row_name opened before slot 3"
      end
      if vecmax(v(wl$row_name) * slot3) < half
        let wl_errors = wl_errors + 1
        echo "access $&k: word line $row_name did not open in slot 3"
      end
    else
      if vecmax(v(wl$row_name) * access) > half
        let wl_errors = wl_errors + 1
        echo "access $&k: word line $row_name opened, not addressed"
      end
    end
    let row = row + 1
  end
  let k = k + 1
end

* word-line delay of access 1 from its slot-0 edge
meas tran t_wl when v(wl0)=half rise=1
let wl_rise_ns = 1e9 * (t_wl - 52e-9)

echo "margin_mv = $&margin_mv"
echo "trip_mv = $&trip_mv"
echo "line_6ns_v = $&line_6ns"
echo "wl_open_max = $&wl_open_max"
echo "wl_errors = $&wl_errors"
echo "wl_rise_ns = $&wl_rise_ns"
quit
.endc
.end
