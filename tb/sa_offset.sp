sa_offset
* ---------------------------------------------------------------------------
* sa_offset.sp -- sense amplifier input offset by bisection
* ---------------------------------------------------------------------------
.option num_threads=1
.param split=0
.param cbit=20f
.param tdev=1n

* supplies
vdd     VDD     0 {vdd}
vss     VSS     0 0
vlogic  VLOGIC  0 {vdd}

* control buffers on the logic supply
vpre_in pre_in  0 pwl(0 0 1n 0 1.1n {vdd} 3.7n {vdd} 3.8n 0)
vsae_in sae_in  0 pwl(0 0 2.4n 0 2.5n {vdd} 3.4n {vdd} 3.5n 0)
xbuf_pre pre_in VSS VSS VLOGIC VLOGIC blpre_b sky130_fd_sc_hd__buf_4
xbuf_sae sae_in VSS VSS VLOGIC VLOGIC sae     sky130_fd_sc_hd__buf_4

* bitlines, precharged and then split by one-sided discharge as in a read
* cbit stands for wire, cells, precharge and write driver; the amplifier adds its own.
cbl     bl      VSS {cbit}
cblb    blb     VSS {cbit}
xpre    bl blb blpre_b VDD VSS bl_precharge
ibl     bl      VSS pwl(0 0 1.2n 0 1.25n {max(-split, 0)*cbit/tdev} 2.2n {max(-split, 0)*cbit/tdev} 2.25n 0)
iblb    blb     VSS pwl(0 0 1.2n 0 1.25n {max(split, 0)*cbit/tdev} 2.2n {max(split, 0)*cbit/tdev} 2.25n 0)

* amplifier and its q load
xsa     bl blb sae q VDD VSS sense_amp
cq      q       VSS 15f

.control
set num_threads=1
let low = -0.15
let high = 0.15
let diff_low = 0
let diff_high = 0
let seen_low = 0
let seen_high = 0
let bad = 0
let step = 0

* bisection on the split, bounded by count
* A split near the offset may not resolve within sae, so the latch's direction
* decides and q is checked only where the latch resolved.
while step < 10
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 5p 6n
  let half = v(VDD)[0] / 2
  let diff = v(bl) - v(blb)
  meas tran tsae when v(sae)=$&half rise=1
  meas tran diff_sae find diff at=$&tsae
  meas tran side_a find v(xsa.out_a) at=3.45n
  meas tran side_b find v(xsa.out_b) at=3.45n
  meas tran q_held find v(q) at=5.9n
  meas tran reset_a find v(xsa.out_a) at=5.9n
  meas tran reset_b find v(xsa.out_b) at=5.9n
  if abs(side_a - side_b) > half
    if (side_a > side_b) <> (q_held > half)
      let bad = bad + 1
    end
  end
  if reset_a < 1.8 * half
    let bad = bad + 1
  end
  if reset_b < 1.8 * half
    let bad = bad + 1
  end
  if side_a > side_b
    let high = middle
    let diff_high = diff_sae
    let seen_high = 1
  else
    let low = middle
    let diff_low = diff_sae
    let seen_low = 1
  end
  let step = step + 1
end

* offset is bl - blb at the flip; a search that never bracketed one prints no figure
if seen_low * seen_high * (bad = 0)
  let offset = 500 * (diff_low + diff_high)
  echo "offset_mv = $&offset"
else
  echo "sa_offset: no valid flip found (bad decisions $&bad, bracket $&seen_low $&seen_high)"
end
quit
.endc
.end
