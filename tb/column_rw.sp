column_rw
* ---------------------------------------------------------------------------
* column_rw.sp -- one column written and read, fast-mode timing
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/cells/column.sp

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdd     VDD     0 {vdd}
vss     VSS     0 0
vlogic  VLOGIC  0 {vdd}

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* Accesses open at 4, 14, 24 and 34 ns: write 1, read, write 0, read.
* Edges sit 1.2 ns after their slot edge, sae 0.5 ns ahead of its buffer.
* wle_in is active low, so one bench inverter makes the word line.
vpre_in  pre_in  0 pwl(0 0  7.1n 0  7.2n {vdd} 13.1n {vdd} 13.2n 0
+                      17.1n 0 17.2n {vdd} 23.1n {vdd} 23.2n 0
+                      27.1n 0 27.2n {vdd} 33.1n {vdd} 33.2n 0
+                      37.1n 0 37.2n {vdd} 43.1n {vdd} 43.2n 0)
vwle_in  wle_in  0 pwl(0 {vdd}  9.1n {vdd}  9.2n 0 11.1n 0 11.2n {vdd}
+                      19.1n {vdd} 19.2n 0 21.1n 0 21.2n {vdd}
+                      29.1n {vdd} 29.2n 0 31.1n 0 31.2n {vdd}
+                      39.1n {vdd} 39.2n 0 41.1n 0 41.2n {vdd})
vwde_in  wde_in  0 pwl(0 0  9.1n 0  9.2n {vdd} 11.1n {vdd} 11.2n 0
+                      29.1n 0 29.2n {vdd} 31.1n {vdd} 31.2n 0)
vsae_in  sae_in  0 pwl(0 0 20.4n 0 20.5n {vdd} 21.4n {vdd} 21.5n 0
+                      40.4n 0 40.5n {vdd} 41.4n {vdd} 41.5n 0)
vd_in    d_in    0 pwl(0 {vdd} 23.1n {vdd} 23.2n 0)

* buf_8 on the column controls, which fan out to 16 columns in the macro
xbuf_pre pre_in VSS VSS VLOGIC VLOGIC blpre_b sky130_fd_sc_hd__buf_8
xbuf_wle wle_in VSS VSS VLOGIC VLOGIC wle_b   sky130_fd_sc_hd__buf_4
xbuf_wde wde_in VSS VSS VLOGIC VLOGIC wde     sky130_fd_sc_hd__buf_8
xbuf_sae sae_in VSS VSS VLOGIC VLOGIC sae     sky130_fd_sc_hd__buf_8
xbuf_d   d_in   VSS VSS VLOGIC VLOGIC d       sky130_fd_sc_hd__buf_4

* the other 15 columns on each control, 15 times one column's pin capacitance
* at tt with its wire share (blpre_b 3.0 fF, wde 2.2 fF, sae 8.0 fF)
crest_pre blpre_b VSS 45f
crest_wde wde     VSS 33f
crest_sae sae     VSS 120f

* ---------------------------------------------------------------------------
* Word lines
* ---------------------------------------------------------------------------
xwl_p   wl0 wle_b VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xwl_n   wl0 wle_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwl0    wl0 VSS 11.2f
vwl1  wl1  VSS 0
vwl2  wl2  VSS 0
vwl3  wl3  VSS 0
vwl4  wl4  VSS 0
vwl5  wl5  VSS 0
vwl6  wl6  VSS 0
vwl7  wl7  VSS 0
vwl8  wl8  VSS 0
vwl9  wl9  VSS 0
vwl10 wl10 VSS 0
vwl11 wl11 VSS 0
vwl12 wl12 VSS 0
vwl13 wl13 VSS 0
vwl14 wl14 VSS 0
vwl15 wl15 VSS 0

* ---------------------------------------------------------------------------
* Column 0 and the rest of row 0
* ---------------------------------------------------------------------------
xcell0  bl blb wl0  VDD VSS bitcell
xcell1  bl blb wl1  VDD VSS bitcell
xcell2  bl blb wl2  VDD VSS bitcell
xcell3  bl blb wl3  VDD VSS bitcell
xcell4  bl blb wl4  VDD VSS bitcell
xcell5  bl blb wl5  VDD VSS bitcell
xcell6  bl blb wl6  VDD VSS bitcell
xcell7  bl blb wl7  VDD VSS bitcell
xcell8  bl blb wl8  VDD VSS bitcell
xcell9  bl blb wl9  VDD VSS bitcell
xcell10 bl blb wl10 VDD VSS bitcell
xcell11 bl blb wl11 VDD VSS bitcell
xcell12 bl blb wl12 VDD VSS bitcell
xcell13 bl blb wl13 VDD VSS bitcell
xcell14 bl blb wl14 VDD VSS bitcell
xcell15 bl blb wl15 VDD VSS bitcell
cbl     bl  VSS 8.8f
cblb    blb VSS 8.8f

* The other cells of row 0 load the word line; their bitlines are held at VDD.
xrow1  VDD VDD wl0 VDD VSS bitcell
xrow2  VDD VDD wl0 VDD VSS bitcell
xrow3  VDD VDD wl0 VDD VSS bitcell
xrow4  VDD VDD wl0 VDD VSS bitcell
xrow5  VDD VDD wl0 VDD VSS bitcell
xrow6  VDD VDD wl0 VDD VSS bitcell
xrow7  VDD VDD wl0 VDD VSS bitcell
xrow8  VDD VDD wl0 VDD VSS bitcell
xrow9  VDD VDD wl0 VDD VSS bitcell
xrow10 VDD VDD wl0 VDD VSS bitcell
xrow11 VDD VDD wl0 VDD VSS bitcell
xrow12 VDD VDD wl0 VDD VSS bitcell
xrow13 VDD VDD wl0 VDD VSS bitcell
xrow14 VDD VDD wl0 VDD VSS bitcell
xrow15 VDD VDD wl0 VDD VSS bitcell

xcol    bl blb d q blpre_b wde sae VDD VSS column
cq      q   VSS 15f

* Rows 1 to 15 store 0, which leaks against a read of 1.
.ic v(xcell0.q_node)=0 v(xcell0.qb_node)={vdd}
.ic v(xcell1.q_node)=0 v(xcell1.qb_node)={vdd}
.ic v(xcell2.q_node)=0 v(xcell2.qb_node)={vdd}
.ic v(xcell3.q_node)=0 v(xcell3.qb_node)={vdd}
.ic v(xcell4.q_node)=0 v(xcell4.qb_node)={vdd}
.ic v(xcell5.q_node)=0 v(xcell5.qb_node)={vdd}
.ic v(xcell6.q_node)=0 v(xcell6.qb_node)={vdd}
.ic v(xcell7.q_node)=0 v(xcell7.qb_node)={vdd}
.ic v(xcell8.q_node)=0 v(xcell8.qb_node)={vdd}
.ic v(xcell9.q_node)=0 v(xcell9.qb_node)={vdd}
.ic v(xcell10.q_node)=0 v(xcell10.qb_node)={vdd}
.ic v(xcell11.q_node)=0 v(xcell11.qb_node)={vdd}
.ic v(xcell12.q_node)=0 v(xcell12.qb_node)={vdd}
.ic v(xcell13.q_node)=0 v(xcell13.qb_node)={vdd}
.ic v(xcell14.q_node)=0 v(xcell14.qb_node)={vdd}
.ic v(xcell15.q_node)=0 v(xcell15.qb_node)={vdd}
.ic v(xrow1.q_node)=0 v(xrow1.qb_node)={vdd}
.ic v(xrow2.q_node)=0 v(xrow2.qb_node)={vdd}
.ic v(xrow3.q_node)=0 v(xrow3.qb_node)={vdd}
.ic v(xrow4.q_node)=0 v(xrow4.qb_node)={vdd}
.ic v(xrow5.q_node)=0 v(xrow5.qb_node)={vdd}
.ic v(xrow6.q_node)=0 v(xrow6.qb_node)={vdd}
.ic v(xrow7.q_node)=0 v(xrow7.qb_node)={vdd}
.ic v(xrow8.q_node)=0 v(xrow8.qb_node)={vdd}
.ic v(xrow9.q_node)=0 v(xrow9.qb_node)={vdd}
.ic v(xrow10.q_node)=0 v(xrow10.qb_node)={vdd}
.ic v(xrow11.q_node)=0 v(xrow11.qb_node)={vdd}
.ic v(xrow12.q_node)=0 v(xrow12.qb_node)={vdd}
.ic v(xrow13.q_node)=0 v(xrow13.qb_node)={vdd}
.ic v(xrow14.q_node)=0 v(xrow14.qb_node)={vdd}
.ic v(xrow15.q_node)=0 v(xrow15.qb_node)={vdd}
.ic v(xcol.xsense.hold_a)={vdd} v(xcol.xsense.hold_b)=0

* ---------------------------------------------------------------------------
* Read current
* ---------------------------------------------------------------------------
vread_bl  read_bl  0 {vdd}
vread_blb read_blb 0 {vdd}
xread     read_bl read_blb VDD VDD VSS bitcell
.ic v(xread.q_node)=0 v(xread.qb_node)={vdd}

.control
set num_threads=1
tran 10p 46n
let half = v(VDD)[0] / 2
let gap = abs(v(bl) - v(blb))
let errors = 0

* writes
meas tran wl_w1 when v(wl0)=$&half rise=1 td=4n
meas tran cell_w1 when v(xcell0.q_node)=v(xcell0.qb_node) td=4n
meas tran wl_w0 when v(wl0)=$&half rise=1 td=24n
meas tran cell_w0 when v(xcell0.q_node)=v(xcell0.qb_node) td=24n
let write_1 = (cell_w1 - wl_w1) * 1e9
let write_0 = (cell_w0 - wl_w0) * 1e9
let write_ns = max(write_1, write_0)

* reads
meas tran sae_r1 when v(sae)=$&half rise=1 td=14n
meas tran sae_r0 when v(sae)=$&half rise=1 td=34n
meas tran gap_r1 find gap at=$&sae_r1
meas tran gap_r0 find gap at=$&sae_r0
let bl_diff_mv = min(gap_r1, gap_r0) * 1000

* q after each read, and held through the next access
meas tran q_r1 find v(q) at=23.9n
meas tran q_r1_held find v(q) at=40.3n
meas tran q_r0 find v(q) at=45.9n
if q_r1 < half
  let errors = errors + 1
end
if q_r1_held < half
  let errors = errors + 1
end
if q_r0 > half
  let errors = errors + 1
end

* precharge of the bitline the write of 0 left at ground, to within 1% of VDD
let settled = 0.99 * v(VDD)[0]
meas tran pre_start when v(blpre_b)=$&half fall=1 td=32n
meas tran pre_done when v(bl)=$&settled rise=1 td=32n
let precharge_ns = (pre_done - pre_start) * 1e9

* rise of the cell's low node during each read
meas tran bump_r1 max v(xcell0.qb_node) from=19n to=22n
meas tran bump_r0 max v(xcell0.q_node) from=39n to=42n
let read_bump_mv = max(bump_r1, bump_r0) * 1000

meas tran read_i find i(vread_bl) at=45n
let read_ua = -read_i * 1e6

echo "bl_diff_mv = $&bl_diff_mv"
echo "write_ns = $&write_ns"
echo "read_ua = $&read_ua"
echo "errors = $&errors"
echo "precharge_ns = $&precharge_ns"
echo "read_bump_mv = $&read_bump_mv"
quit
.endc
.end
