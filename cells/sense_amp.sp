* ---------------------------------------------------------------------------
* sense_amp.sp -- bitline latch sense amplifier with held output
* ---------------------------------------------------------------------------

.subckt sense_amp bl blb sae q VDD VSS

* isolation, latch nodes follow the bitlines while sae is low
Xiso_a  out_a   sae     bl      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiso_b  out_b   sae     blb     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cross-coupled latch, NMOS pair wide and long since its Vt mismatch is the offset
* The PMOS pair turns on only after the NMOS pair has split, so its mismatch barely counts.
Xln_a   out_a   out_b   tail    VSS sky130_fd_pr__nfet_01v8 w=3    l=0.3  ad=0.87   as=0.87   pd=6.58 ps=6.58
Xln_b   out_b   out_a   tail    VSS sky130_fd_pr__nfet_01v8 w=3    l=0.3  ad=0.87   as=0.87   pd=6.58 ps=6.58
Xlp_a   out_a   out_b   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xlp_b   out_b   out_a   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.10 ps=3.10

* tail, wide so the latch fires fast at ss
Xtail   tail    sae     VSS     VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* enable inverter, sized for the four set-gate PMOS
Xen_p   sae_b   sae     VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xen_n   sae_b   sae     VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set gates, NOR with sae_b so the output latch moves only while sae is high
* Their state is forced low outside sae, so out_a and out_b see the same load whatever q holds.
Xsa_p1  sa_m    sae_b   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsa_p2  set_0   out_a   sa_m    VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsa_n1  set_0   out_a   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_n2  set_0   sae_b   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_p1  sb_m    sae_b   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsb_p2  set_1   out_b   sb_m    VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsb_n1  set_1   out_b   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_n2  set_1   sae_b   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch, NOR pair
Xla_n1  hold_a  set_1   VSS     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xla_n2  hold_a  hold_b  VSS     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xla_p1  la_m    set_1   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xla_p2  hold_a  hold_b  la_m    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xlb_n1  hold_b  set_0   VSS     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xlb_n2  hold_b  hold_a  VSS     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xlb_p1  lb_m    set_0   VDD     VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
Xlb_p2  hold_b  hold_a  lb_m    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10

* q stage, sized for 15 fF in 0.15 ns at ss
Xq_p    q       hold_a  VDD     VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
Xq_n    q       hold_a  VSS     VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

.ends sense_amp
