* ---------------------------------------------------------------------------
* dec_row.sp  Selective-precharge decoder line with line amplifier
* ---------------------------------------------------------------------------
.subckt dec_row dec gpd lsb VDDD VSS

* Precharge and discharge on one group wire
* The discharge foot is gated by the amplifier output, so a line whose
* amplifier holds it cannot be discharged when gpd rises.
Xpre  dec    gpd    VDDD  VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdis  dec    gpd    dfoot VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdsn  dfoot  sense  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Line amplifier
* NAND2 of the line and its LSB column, and a feedback PMOS from that
* column. Only the addressed code's column is high during an access, so
* only its line trips, and the column falling at ddis releases it.
* The NMOS line device is 0.3 um long, which keeps the trip-point sigma
* under 20 mV at ss and fs (near 28 mV with both line devices at 0.15 um).
* The PMOS line device stays minimum, because it adds little to the sigma
* and its gate loads the line.
Xsp   sense  dec    VDDD  VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xse   sense  lsb    VDDD  VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn   sense  dec    sfoot VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsv   sfoot  lsb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb   dec    sense  lsb   VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dec_row
