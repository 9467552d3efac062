cell_margin
* ---------------------------------------------------------------------------
* cell_margin.sp -- bitcell read noise margin and write margin
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* Supplies and access
* ---------------------------------------------------------------------------
* The word line stays at VDD. Each bitline is set as a share of VDD, and sits
* at VDD unless it is swept.
vdd     VDD     0 {vdd}
vss     VSS     0 0
vwl     wl      0 {vdd}
vbl_share  bl_share  0 1
vblb_share blb_share 0 1
bbl     bl      0 v = v(bl_share) * v(VDD)
bblb    blb     0 v = v(blb_share) * v(VDD)

xcell   bl blb wl VDD VSS bitcell

* ---------------------------------------------------------------------------
* Node forcing
* ---------------------------------------------------------------------------
* One storage node at a time is tied to the sweep source, so each half of the
* same cell, with its own mismatch, gives its transfer curve. Open, the ties
* carry picoamperes.
vshare  share   0 0
bforce  force   0 v = v(share) * v(VDD)
rtie_q  xcell.q_node  force 1e12
rtie_qb xcell.qb_node force 1e12

.control
set num_threads=1

* A DC sweep of a bitline loses the cell's state: near the flip the solver
* falls back to gmin stepping and can land in either state. A transfer curve
* of a held node has one solution, so each is swept at every level of the
* bitline on its own side, in 1/20 of VDD steps, and the post finds where the
* lobe of the stored state closes. The curves at VDD form the read butterfly.

* qb held, bl swept: q side of the butterfly, write of 0 into q
alter rtie_qb = 1e-3
dc vshare 0 1 4m vbl_share 0 1 0.05
write cell_margin_qb.raw v(bl) v(blb) v(xcell.q_node) v(xcell.qb_node)
alter rtie_qb = 1e12

* q held, blb swept: qb side of the butterfly, write of 0 into qb
alter rtie_q = 1e-3
dc vshare 0 1 4m vblb_share 0 1 0.05
write cell_margin_q.raw v(bl) v(blb) v(xcell.q_node) v(xcell.qb_node)
quit
.endc
.end
