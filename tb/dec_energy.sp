* dec_energy: selective-precharge decoder against the NOR reference
* ---------------------------------------------------------------------------
* dec_energy.sp  Decoder energy, 1111 to 0000, low-power timing
* ---------------------------------------------------------------------------

.option num_threads=1
.include $ROOT/cells/dec_sa.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The rows, the group drivers, the column drivers and the rest of dec_ctl
* sit on four sources of the same VDDD voltage, so each item is metered apart.
Vctl   VDDD_CTL 0 {vdec}
Vgrp   VDDD_GRP 0 {vdec}
Vcol   VDDD_COL 0 {vdec}
Vrow   VDDD_ROW 0 {vdec}
Vref   VREF     0 {vdec}
Vvdd   VDD      0 {vdd}
Vlogic VLOG     0 {vdd}

* ---------------------------------------------------------------------------
* Stimulus through logic-supply buffers shared by both decoders
* ---------------------------------------------------------------------------
* Access A reads 1111 from its slot-0 edge at 2 ns and access B reads 0000
* from 52 ns. The address moves 1.2 ns after the 50 ns edge that opens slot
* 24 of access A, and is held after B.
Va0   a0_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0)
Va1   a1_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0)
Va2   a2_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0)
Va3   a3_in   0 pwl(0 {vdd} 51.2n {vdd} 51.3n 0)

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
* Word-line drivers and loads, shared by both sides
* ---------------------------------------------------------------------------
* 32 access gates of 0.42/0.15 um lumped into one 13.44/0.15 um gate, plus
* 56 um of word line.
.subckt wl_load wl VSS
Xgate VSS wl VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
Cwire wl  VSS 11.2f
.ends wl_load

.subckt wl_bank dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10
+ dec11 dec12 dec13 dec14 dec15 wle a0 a1 VDD VSS
Xwle  wle a0 a1 wle0 wle1 wle2 wle3 VDD VSS wle_decode
Xwl0  dec0  wle0 wl0  VDD VSS wl_driver
Xwl1  dec1  wle1 wl1  VDD VSS wl_driver
Xwl2  dec2  wle2 wl2  VDD VSS wl_driver
Xwl3  dec3  wle3 wl3  VDD VSS wl_driver
Xwl4  dec4  wle0 wl4  VDD VSS wl_driver
Xwl5  dec5  wle1 wl5  VDD VSS wl_driver
Xwl6  dec6  wle2 wl6  VDD VSS wl_driver
Xwl7  dec7  wle3 wl7  VDD VSS wl_driver
Xwl8  dec8  wle0 wl8  VDD VSS wl_driver
Xwl9  dec9  wle1 wl9  VDD VSS wl_driver
Xwl10 dec10 wle2 wl10 VDD VSS wl_driver
Xwl11 dec11 wle3 wl11 VDD VSS wl_driver
Xwl12 dec12 wle0 wl12 VDD VSS wl_driver
Xwl13 dec13 wle1 wl13 VDD VSS wl_driver
Xwl14 dec14 wle2 wl14 VDD VSS wl_driver
Xwl15 dec15 wle3 wl15 VDD VSS wl_driver
Xld0  wl0  VSS wl_load
Xld1  wl1  VSS wl_load
Xld2  wl2  VSS wl_load
Xld3  wl3  VSS wl_load
Xld4  wl4  VSS wl_load
Xld5  wl5  VSS wl_load
Xld6  wl6  VSS wl_load
Xld7  wl7  VSS wl_load
Xld8  wl8  VSS wl_load
Xld9  wl9  VSS wl_load
Xld10 wl10 VSS wl_load
Xld11 wl11 VSS wl_load
Xld12 wl12 VSS wl_load
Xld13 wl13 VSS wl_load
Xld14 wl14 VSS wl_load
Xld15 wl15 VSS wl_load
.ends wl_bank

* ---------------------------------------------------------------------------
* Decoders
* ---------------------------------------------------------------------------
Xsa   a0 a1 a2 a3 dpre_b ddis sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10
+ sa11 sa12 sa13 sa14 sa15 VDDD_CTL VDDD_GRP VDDD_COL VDDD_ROW 0 dec_sa_split
Xref  a0 a1 a2 a3 dpre_b ddis ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8
+ ref9 ref10 ref11 ref12 ref13 ref14 ref15 VREF 0 nor_dec

Xbsa  sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ wle a0 a1 VDD 0 wl_bank
Xbref ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12
+ ref13 ref14 ref15 wle a0 a1 VDD 0 wl_bank

.control
set num_threads=1
save i(Vctl) i(Vgrp) i(Vcol) i(Vrow) i(Vref)
+ v(VDDD_CTL) v(VDDD_GRP) v(VDDD_COL) v(VDDD_ROW) v(VREF)
+ v(xbsa.wl0) v(xbsa.wl15) v(xbref.wl0) v(xbref.wl15)
tran 10p 102n 0 50p

* the selected word line of access B must open on both sides
meas tran wl0_sa max v(xbsa.wl0) from=52e-9 to=100e-9
meas tran wl0_ref max v(xbref.wl0) from=52e-9 to=100e-9
write dec_energy.raw
quit
.endc

.end
