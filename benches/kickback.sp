dinqa comparator offset between the floating column and DAC lines

.param vdd=1.8 level=0.5
.param tedge=0.2n rsource=200
* first bracket of the search, about 1 LSB either side
.csparam span=60m
.csparam vcm={level*vdd}
.csparam vhigh={vdd/2}
.include ../spice/dinqa_column.spice
.include ../spice/dinqa_cdac.spice

vsupply vdda 0 {vdd}

* every row written to weight 0 at once, plates held through XB
vbl bl_in 0 0
rbl bl_in bl {rsource}
vblb blb_in 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
rblb blb_in blb {rsource}
vwl wl_in 0 pwl(0 0 2n 0 {2n+tedge} {vdd} 12n {vdd} {12n+tedge} 0)
rwl15 wl_in wl15 {rsource}
rwl14 wl_in wl14 {rsource}
rwl13 wl_in wl13 {rsource}
rwl12 wl_in wl12 {rsource}
rwl11 wl_in wl11 {rsource}
rwl10 wl_in wl10 {rsource}
rwl9 wl_in wl9 {rsource}
rwl8 wl_in wl8 {rsource}
rwl7 wl_in wl7 {rsource}
rwl6 wl_in wl6 {rsource}
rwl5 wl_in wl5 {rsource}
rwl4 wl_in wl4 {rsource}
rwl3 wl_in wl3 {rsource}
rwl2 wl_in wl2 {rsource}
rwl1 wl_in wl1 {rsource}
rwl0 wl_in wl0 {rsource}
vxb xb_in 0 {vdd}
rxb15 xb_in xb15 {rsource}
rxb14 xb_in xb14 {rsource}
rxb13 xb_in xb13 {rsource}
rxb12 xb_in xb12 {rsource}
rxb11 xb_in xb11 {rsource}
rxb10 xb_in xb10 {rsource}
rxb9 xb_in xb9 {rsource}
rxb8 xb_in xb8 {rsource}
rxb7 xb_in xb7 {rsource}
rxb6 xb_in xb6 {rsource}
rxb5 xb_in xb5 {rsource}
rxb4 xb_in xb4 {rsource}
rxb3 xb_in xb3 {rsource}
rxb2 xb_in xb2 {rsource}
rxb1 xb_in xb1 {rsource}
rxb0 xb_in xb0 {rsource}

* precharge of both lines released at the rising edge at 20 ns
vpre pre_in 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0)
vpreb preb_in 0 pwl(0 0 20n 0 {20n+tedge} {vdd})
rpre pre_in pre {rsource}
rpreb preb_in preb {rsource}
rrstd pre_in rstd {rsource}
rrstdb preb_in rstdb {rsource}

* dac plates low, slow release
vdrives drives_in 0 0
rds3 drives_in ds3 {rsource}
rds2 drives_in ds2 {rsource}
rds1 drives_in ds1 {rsource}
rds0 drives_in ds0 {rsource}
rdsx drives_in dsx {rsource}
rdm3 drives_in dm3 {rsource}
rdm2 drives_in dm2 {rsource}
rdm1 drives_in dm1 {rsource}
rdm0 drives_in dm0 {rsource}
vfastb fastb_in 0 {vdd}
rfastb fastb_in fastb {rsource}

* lines
xcolumn bl blb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 pre preb cl vdda 0 dinqa_column
* VDAC's wiring comes with the DAC's extraction
xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb vdda 0 dinqa_cdac

* line drivers: 200 ohm sources through LVT transmission gates, closed from 22 ns to 56 ns
* The control loop sets vsetp and vsetn to level x VDD plus and minus half the step.
* LVT devices, because a standard gate does not conduct near mid-scale at ss, 1.62 V, -40 C.
vsetp setp_in 0 0
vsetn setn_in 0 0
rsetp setp_in setp {rsource}
rsetn setn_in setn {rsource}
vset set_in 0 pwl(0 0 22n 0 {22n+tedge} {vdd} 56n {vdd} {56n+tedge} 0)
vsetb setb_in 0 pwl(0 {vdd} 22n {vdd} {22n+tedge} 0 56n 0 {56n+tedge} {vdd})
rset set_in set {rsource}
rsetb setb_in setb {rsource}
xsetpn setp set cl 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsetpp setp setb cl vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xsetnn setn set vdac 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsetnp setn setb vdac vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* comparator: CONN at the rising edge at 60 ns, five firings at the falling edges from 70 ns
vconn conn_in 0 pwl(0 0 60n 0 {60n+tedge} {vdd})
vconnb connb_in 0 pwl(0 {vdd} 60n {vdd} {60n+tedge} 0)
rconn conn_in conn {rsource}
rconnb connb_in connb {rsource}
vclkc clkc_in 0 pulse(0 {vdd} 70n {tedge} {tedge} {10n-tedge} 20n 5)
rclkc clkc_in clkc {rsource}
xcomparator cl vdac conn connb clkc dec vdda 0 dinqa_comparator

* sar latches of dinqa_ctrl on DEC, the trial bit open while CLKC is high
xsar4 dec clkc vdda 0 0 vdda vdda sar4 sky130_fd_sc_hd__dlrtp_1
xsar3 dec 0 vdda 0 0 vdda vdda sar3 sky130_fd_sc_hd__dlrtp_1
xsar2 dec 0 vdda 0 0 vdda vdda sar2 sky130_fd_sc_hd__dlrtp_1
xsar1 dec 0 vdda 0 0 vdda vdda sar1 sky130_fd_sc_hd__dlrtp_1
xsar0 dec 0 vdda 0 0 vdda vdda sar0 sky130_fd_sc_hd__dlrtp_1

.options method=gear reltol=1e-4
.save v(cl) v(vdac) v(dec) v(clkc)

.control
set num_threads=1

* Each measure starts from a sentinel, because a failed measure keeps its old value.
* search: the low end of the bracket, its high end, then bisection of the set difference
let low = -span
let high = span
let phase = 0
let widened = 0
let trials = 0
let lowlines = 0
let highlines = 0
let searching = 1
while searching
  let current = phase
  if current = 0
    let step = low
  end
  if current = 1
    let step = high
  end
  if current = 2
    let step = (low + high) / 2
  end
  let sourcep = vcm + step / 2
  let sourcen = vcm - step / 2
  alter vsetp dc = $&sourcep
  alter vsetn dc = $&sourcen
  tran 0.05n 80n
  let trials = trials + 1
  let decision = -9
  let linep = -9
  let linen = -9
  meas tran decision find v(dec) at=79.5n
  meas tran linep find v(cl) at=59.8n
  meas tran linen find v(vdac) at=59.8n
  if decision lt -1 | linep lt -1 | linen lt -1
    echo "kickback: a measure failed at a set difference of $&step V"
    quit 1
  end
  let lines = linep - linen
  let upper = decision gt vhigh
  echo "trial $&trials: set $&step V, lines $&linep V and $&linen V, DEC $&decision V"

  * the low end must decide 0 and the high end 1, else the bracket widens fourfold twice at most
  if current = 0
    if upper
      let phase = 3
    else
      let lowlines = lines
      let phase = 1
    end
  end
  if current = 1
    if upper
      let highlines = lines
      let phase = 2
    else
      let phase = 3
    end
  end
  if current = 2
    if upper
      let high = step
      let highlines = lines
    else
      let low = step
      let lowlines = lines
    end
    if high - low lt 30u
      let searching = 0
    end
  end
  if phase = 3
    if widened gt 1
      echo "kickback: the decision does not turn between $&low V and $&high V"
      quit 1
    end
    let low = 4 * low
    let high = 4 * high
    let widened = widened + 1
    let phase = 0
  end
end

* charge sharing and kickback at the turn, over five firings
let step = (low + high) / 2
let sourcep = vcm + step / 2
let sourcen = vcm - step / 2
alter vsetp dc = $&sourcep
alter vsetn dc = $&sourcen
tran 0.05n 160n
let settled = -9
let cl0 = -9
let vdac0 = -9
let cl1 = -9
let vdac1 = -9
let cl5 = -9
let vdac5 = -9
meas tran settled find v(cl) at=55.5n
meas tran cl0 find v(cl) at=59.8n
meas tran vdac0 find v(vdac) at=59.8n
meas tran cl1 find v(cl) at=69.9n
meas tran vdac1 find v(vdac) at=69.9n
meas tran cl5 find v(cl) at=149.9n
meas tran vdac5 find v(vdac) at=149.9n
if settled lt -1 | cl0 lt -1 | vdac0 lt -1 | cl1 lt -1 | vdac1 lt -1 | cl5 lt -1 | vdac5 lt -1
  echo "kickback: a line measure failed at the turn"
  quit 1
end

* CL must have reached its source before the gate opens
let line_error_mv = 1000 * (settled - sourcep)
if abs(line_error_mv) gt 1
  echo "kickback: CL is $&line_error_mv mV away from its source when the gate opens"
  quit 1
end

let offset_mv = 1000 * (lowlines + highlines) / 2
let set_offset_mv = 1000 * step
let sharing_mv = 1000 * (cl1 - cl0)
let sharing_diff_mv = 1000 * ((cl1 - vdac1) - (cl0 - vdac0))
let kick_fifth_mv = 1000 * ((cl5 - vdac5) - (cl0 - vdac0))
echo "offset_mv = $&offset_mv"
echo "set_offset_mv = $&set_offset_mv"
echo "sharing_mv = $&sharing_mv"
echo "sharing_diff_mv = $&sharing_diff_mv"
echo "kick_fifth_mv = $&kick_fifth_mv"
echo "line_error_mv = $&line_error_mv"
echo "trials = $&trials"
.endc

.end
