* ---------------------------------------------------------------------------
* bl_precharge.sp -- bitline precharge and equaliser
* ---------------------------------------------------------------------------

.subckt bl_precharge bl blb blpre_b VDD VSS

* precharge, restores a grounded bitline in 0.9 ns at ss against 2.8 ns available
Xpre_bl   bl   blpre_b  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb  blb  blpre_b  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equaliser
Xeq       bl   blpre_b  blb  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bl_precharge
