* ---------------------------------------------------------------------------
* bitcell.sp -- symmetric 6T SRAM cell, logic rules
* ---------------------------------------------------------------------------

.subckt bitcell bl blb wl VDD VSS

* access, kept minimum for a short row pitch
Xpg_q   bl      wl      q_node  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_qb  blb     wl      qb_node VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down, cell ratio 2 against the access device for read stability
Xpd_q   q_node  qb_node VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd_qb  qb_node q_node  VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up, minimum so the access device overcomes it on a write
Xpu_q   q_node  qb_node VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu_qb  qb_node q_node  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bitcell
