dinqa bitcell hold butterfly with compute active

* supplies, word line low, xb low, bit lines held high after a write
vdda vdda 0 {vdd}
vss vss 0 0
vwl wl 0 0
vxb xb 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* column line
* The line is only capacitors, so 1 G holds it at VSS for the operating point.
xline cl vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
rline cl vss 1G

* cell a, q forced and qb read
xcella bl blb wl xb cl a_q a_qb vdda vss dinqa_bitcell
vforcea a_q force 0

* cell b, qb forced and q read
xcellb bl blb wl xb cl b_q b_qb vdda vss dinqa_bitcell
vforceb b_qb force 0

* sweep source
* The stop sits half a step above vdd so that the last point is vdd itself.
vforce force 0 0
.csparam vstop={vdd+0.001}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vforce 0 $&vstop 0.002
wrdata bitcell.dat v(a_qb) v(b_q)
.endc
.end
