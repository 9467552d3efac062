* ---------------------------------------------------------------------------
* dec_row.sp  Selective-precharge decoder line with line amplifier
* ---------------------------------------------------------------------------
.subckt dec_row dec gpre_b geval gdis lsb_pd lsb_amp VDDD VSS

* Precharge
* Minimum device still brings the line close to VDDD within one slot at ss,
* and a longer one would only add gate load on the group precharge wire.
Xpre  dec    gpre_b  VDDD    VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Evaluate pull-down
* The static column device sits next to the line, so the selected line never
* shares charge with the stack node when geval rises.
Xpd   dec    lsb_pd  stack   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xev   stack  geval   VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Discharge
Xdis  dec    gdis    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Line amplifier
* NAND2 of the line and geval drives a feedback PMOS whose source is the
* amplifier column, so only the line of the selected LSB code is pulled up,
* and only while geval is high. geval falls before gdis rises, so the
* feedback is off before the discharge device turns on.
* The trip devices are 0.3 um long, which keeps the trip-point sigma under
* 20 mV at ss (it is near 28 mV at 0.15 um).
Xsp   sense  dec     VDDD    VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xse   sense  geval   VDDD    VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn   sense  dec     sfoot   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsv   sfoot  geval   VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb   dec    sense   lsb_amp VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decoder line wire, 10 um
Cline dec    VSS     2f

.ends dec_row
