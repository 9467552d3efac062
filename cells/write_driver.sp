* ---------------------------------------------------------------------------
* write_driver.sp -- bitline write driver with held high side
* ---------------------------------------------------------------------------

.subckt write_driver bl blb d wde VDD VSS

* data and enable inverters, the only load on d and wde
Xdi_p   d_b     d       VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdi_n   d_b     d       VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xei_p   wde_b   wde     VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xei_n   wde_b   wde     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down gates, drive_bl = NOR(d, wde_b), drive_blb = NOR(d_b, wde_b)
* The stacked PMOS are wide so the pull-downs turn on before the word line opens.
Xgl_p1  gl_m    wde_b   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgl_p2  drive_bl d      gl_m    VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgl_n1  drive_bl d      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgl_n2  drive_bl wde_b  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_p1  gb_m    wde_b   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgb_p2  drive_blb d_b   gb_m    VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgb_n1  drive_blb d_b   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_n2  drive_blb wde_b VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, discharge 20 fF well inside the word-line rise at fs
Xpd_bl  bl      drive_bl  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
Xpd_blb blb     drive_blb VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* high-side keeper against the cell's read current, headed off outside writes
Xhead   head    wde_b   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xkp_bl  bl      blb     head    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkp_blb blb     bl      head    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends write_driver
