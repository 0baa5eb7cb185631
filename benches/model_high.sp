Dinqa model sweep: counts 9 to 16, for the model's comparison
* written by python3 -m dinqa.stimulus; edit the plan there, not this file
.param fclk_mhz=50
.param tclk={1/(fclk_mhz*1e6)}
.param tedge=0.2n
.param rsource=200
.include ../spice/dinqa_column.spice
.include ../spice/dinqa_cdac.spice
.include ../spice/dinqa_top.spice

* supplies
vvdda vdda_in 0 {vdd}
rvdda vdda_in vdda 0.5
vvddd vddd_in 0 {vdd}
rvddd vddd_in vddd 0.5

* clock, rising edge k at (k + 0.5) T
vclk clk_in 0 pulse(0 {vdd} {0.5*tclk-0.5*tedge} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
rclk clk_in clk {rsource}

* inputs
vrst_n rst_n_in 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+tedge} {vdd})
rrst_n rst_n_in rst_n {rsource}
vstart start_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd} {20.6*tclk} {vdd} {20.6*tclk+tedge} 0
+ {27.6*tclk} 0 {27.6*tclk+tedge} {vdd} {28.6*tclk} {vdd} {28.6*tclk+tedge} 0 {35.6*tclk} 0
+ {35.6*tclk+tedge} {vdd} {36.6*tclk} {vdd} {36.6*tclk+tedge} 0 {43.6*tclk} 0 {43.6*tclk+tedge} {vdd}
+ {44.6*tclk} {vdd} {44.6*tclk+tedge} 0 {51.6*tclk} 0 {51.6*tclk+tedge} {vdd} {52.6*tclk} {vdd}
+ {52.6*tclk+tedge} 0 {59.6*tclk} 0 {59.6*tclk+tedge} {vdd} {60.6*tclk} {vdd} {60.6*tclk+tedge} 0
+ {67.6*tclk} 0 {67.6*tclk+tedge} {vdd} {68.6*tclk} {vdd} {68.6*tclk+tedge} 0 {75.6*tclk} 0
+ {75.6*tclk+tedge} {vdd} {76.6*tclk} {vdd} {76.6*tclk+tedge} 0)
rstart start_in start {rsource}
vx15 x15_in 0 pwl(0 0 {75.6*tclk} 0 {75.6*tclk+tedge} {vdd})
rx15 x15_in x15 {rsource}
vx14 x14_in 0 pwl(0 0 {67.6*tclk} 0 {67.6*tclk+tedge} {vdd})
rx14 x14_in x14 {rsource}
vx13 x13_in 0 pwl(0 0 {59.6*tclk} 0 {59.6*tclk+tedge} {vdd})
rx13 x13_in x13 {rsource}
vx12 x12_in 0 pwl(0 0 {51.6*tclk} 0 {51.6*tclk+tedge} {vdd})
rx12 x12_in x12 {rsource}
vx11 x11_in 0 pwl(0 0 {43.6*tclk} 0 {43.6*tclk+tedge} {vdd})
rx11 x11_in x11 {rsource}
vx10 x10_in 0 pwl(0 0 {35.6*tclk} 0 {35.6*tclk+tedge} {vdd})
rx10 x10_in x10 {rsource}
vx9 x9_in 0 pwl(0 0 {27.6*tclk} 0 {27.6*tclk+tedge} {vdd})
rx9 x9_in x9 {rsource}
vx8 x8_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx8 x8_in x8 {rsource}
vx7 x7_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx7 x7_in x7 {rsource}
vx6 x6_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx6 x6_in x6 {rsource}
vx5 x5_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx5 x5_in x5 {rsource}
vx4 x4_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx4 x4_in x4 {rsource}
vx3 x3_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx3 x3_in x3 {rsource}
vx2 x2_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx2 x2_in x2 {rsource}
vx1 x1_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx1 x1_in x1 {rsource}
vx0 x0_in 0 pwl(0 0 {19.6*tclk} 0 {19.6*tclk+tedge} {vdd})
rx0 x0_in x0 {rsource}
vwe we_in 0 pwl(0 0 {2.6*tclk} 0 {2.6*tclk+tedge} {vdd} {18.6*tclk} {vdd} {18.6*tclk+tedge} 0)
rwe we_in we {rsource}
vwaddr3 waddr3_in 0 pwl(0 0 {10.6*tclk} 0 {10.6*tclk+tedge} {vdd})
rwaddr3 waddr3_in waddr3 {rsource}
vwaddr2 waddr2_in 0 pwl(0 0 {6.6*tclk} 0 {6.6*tclk+tedge} {vdd} {10.6*tclk} {vdd} {10.6*tclk+tedge} 0
+ {14.6*tclk} 0 {14.6*tclk+tedge} {vdd})
rwaddr2 waddr2_in waddr2 {rsource}
vwaddr1 waddr1_in 0 pwl(0 0 {4.6*tclk} 0 {4.6*tclk+tedge} {vdd} {6.6*tclk} {vdd} {6.6*tclk+tedge} 0
+ {8.6*tclk} 0 {8.6*tclk+tedge} {vdd} {10.6*tclk} {vdd} {10.6*tclk+tedge} 0 {12.6*tclk} 0 {12.6*tclk+tedge} {vdd}
+ {14.6*tclk} {vdd} {14.6*tclk+tedge} 0 {16.6*tclk} 0 {16.6*tclk+tedge} {vdd})
rwaddr1 waddr1_in waddr1 {rsource}
vwaddr0 waddr0_in 0 pwl(0 0 {3.6*tclk} 0 {3.6*tclk+tedge} {vdd} {4.6*tclk} {vdd} {4.6*tclk+tedge} 0
+ {5.6*tclk} 0 {5.6*tclk+tedge} {vdd} {6.6*tclk} {vdd} {6.6*tclk+tedge} 0 {7.6*tclk} 0 {7.6*tclk+tedge} {vdd}
+ {8.6*tclk} {vdd} {8.6*tclk+tedge} 0 {9.6*tclk} 0 {9.6*tclk+tedge} {vdd} {10.6*tclk} {vdd}
+ {10.6*tclk+tedge} 0 {11.6*tclk} 0 {11.6*tclk+tedge} {vdd} {12.6*tclk} {vdd} {12.6*tclk+tedge} 0
+ {13.6*tclk} 0 {13.6*tclk+tedge} {vdd} {14.6*tclk} {vdd} {14.6*tclk+tedge} 0 {15.6*tclk} 0
+ {15.6*tclk+tedge} {vdd} {16.6*tclk} {vdd} {16.6*tclk+tedge} 0 {17.6*tclk} 0 {17.6*tclk+tedge} {vdd})
rwaddr0 waddr0_in waddr0 {rsource}
vwd wd_in 0 pwl(0 0 {2.6*tclk} 0 {2.6*tclk+tedge} {vdd})
rwd wd_in wd {rsource}

* device under test
xtop vdda vddd 0 clk rst_n start x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0 we waddr3 waddr2 waddr1 waddr0 wd code4 code3 code2 code1 code0 count4 count3 count2 count1 count0 done busy dinqa_top
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
ccount4 count4 0 5f
ccount3 count3 0 5f
ccount2 count2 0 5f
ccount1 count1 0 5f
ccount0 count0 0 5f
cdone done 0 5f
cbusy busy 0 5f

.save v(clk) v(vdda) v(vddd) v(vdda_in) v(vddd_in) i(vvdda) i(vvddd) v(rst_n) v(xtop.cl) v(xtop.vdac) v(code4) v(code3)
.save v(code2) v(code1) v(code0) v(count4) v(count3) v(count2) v(count1) v(count0)
.save v(done) v(busy) v(xtop.xcolumn.xrow0_u) v(xtop.xcolumn.xrow1_u) v(xtop.xcolumn.xrow2_u) v(xtop.xcolumn.xrow3_u) v(xtop.xcolumn.xrow4_u) v(xtop.xcolumn.xrow5_u)
.save v(xtop.xcolumn.xrow6_u) v(xtop.xcolumn.xrow7_u) v(xtop.xcolumn.xrow8_u) v(xtop.xcolumn.xrow9_u) v(xtop.xcolumn.xrow10_u) v(xtop.xcolumn.xrow11_u) v(xtop.xcolumn.xrow12_u) v(xtop.xcolumn.xrow13_u)
.save v(xtop.xcolumn.xrow14_u) v(xtop.xcolumn.xrow15_u) v(xtop.xcolumn.xrow0.u) v(xtop.xcolumn.xrow1.u) v(xtop.xcolumn.xrow2.u) v(xtop.xcolumn.xrow3.u) v(xtop.xcolumn.xrow4.u) v(xtop.xcolumn.xrow5.u)
.save v(xtop.xcolumn.xrow6.u) v(xtop.xcolumn.xrow7.u) v(xtop.xcolumn.xrow8.u) v(xtop.xcolumn.xrow9.u) v(xtop.xcolumn.xrow10.u) v(xtop.xcolumn.xrow11.u) v(xtop.xcolumn.xrow12.u) v(xtop.xcolumn.xrow13.u)
.save v(xtop.xcolumn.xrow14.u) v(xtop.xcolumn.xrow15.u) v(xtop.xcdac.ps3) v(xtop.xcdac.ps2) v(xtop.xcdac.ps1) v(xtop.xcdac.ps0) v(xtop.xcdac.psx) v(xtop.xcdac.pm3)
.save v(xtop.xcdac.pm2) v(xtop.xcdac.pm1) v(xtop.xcdac.pm0) v(xtop.xcdac.pmx) i(v.xtop.xctrl.vsupply_synthesised) i(v.xtop.xctrl.vsupply_inputs) i(v.xtop.xctrl.vsupply_outputs) i(v.xtop.xctrl.vsupply_clock)
.save i(v.xtop.xctrl.vsupply_hold) i(v.xtop.xctrl.vsupply_repair)
* KLU halves the time of this mostly digital netlist. Gear integration: with the
* trapezoidal rule, coarse steps through a comparator decision rang and flipped closed latches.
* Steps of at most 0.25 ns: with 0.5 ns a closed SAR latch flipped within one step while the
* comparator hung on equal inputs. Tighter reltol, trtol or chgtol at 0.5 ns held it too, at a higher cost.
.options klu method=gear
.tran 0.25n {85*tclk}
.control
set num_threads=1
set filetype=binary
run
write model_high.raw
.endc
.end
