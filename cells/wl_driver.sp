* ---------------------------------------------------------------------------
* wl_driver.sp  Word-line driver, NAND2 and inverter
* ---------------------------------------------------------------------------
.subckt wl_driver dec wle_j wl VDD VSS

* NAND2 of decoder line and word-line enable
* Minimum devices on dec keep the decoder line load low. wle_j arrives last,
* so its NMOS sits next to the output.
Xnd  nand  dec    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnw  nand  wle_j  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw  nand  wle_j  stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsd  stack dec    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter
* Sized for 32 access gates and 56 um of word line, about 30 fF.
Xop  wl    nand   VDD   VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
Xon  wl    nand   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends wl_driver
