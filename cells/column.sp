* ---------------------------------------------------------------------------
* column.sp -- column periphery on one bitline pair
* ---------------------------------------------------------------------------

.subckt column bl blb d q blpre_b wde sae VDD VSS

xpre    bl blb blpre_b   VDD VSS bl_precharge
xwrite  bl blb d wde     VDD VSS write_driver
xsense  bl blb sae q     VDD VSS sense_amp

* column-control wire share, 56 um over 16 columns (3.5 um each)
cblpre  blpre_b VSS 0.7f
cwde    wde     VSS 0.7f
csae    sae     VSS 0.7f

.ends column
