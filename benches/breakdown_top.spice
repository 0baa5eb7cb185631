* dinqa_top for the energy breakdown: the IP with each analog block on a VDDA branch of its own,
* and the column drawn out from its schematic so that its row drivers have a branch too
.subckt dinqa_top VDDA VDDD VSS CLK RST_N START X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0
+ WE WADDR3 WADDR2 WADDR1 WADDR0 WD CODE4 CODE3 CODE2 CODE1 CODE0 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BUSY

* control
xctrl CLK RST_N START X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 WE WADDR3 WADDR2 WADDR1 WADDR0 WD dec
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0
+ bl blb pre preb ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb conn connb clkc
+ CODE4 CODE3 CODE2 CODE1 CODE0 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BUSY VDDD VSS dinqa_ctrl

* a zero-volt source on each block's VDDA
vcolumn VDDA vdda_column 0
vdrivers VDDA vdda_drivers 0
vdac VDDA vdda_dac 0
vcomparator VDDA vdda_comparator 0

* column, as in dinqa_column
xdriver0 xb0 xbrow0 vdda_drivers VSS dinqa_rowdriver
xrow0 bl blb wl0 xbrow0 cl q0 qb0 vdda_column VSS dinqa_bitcell
xdriver1 xb1 xbrow1 vdda_drivers VSS dinqa_rowdriver
xrow1 bl blb wl1 xbrow1 cl q1 qb1 vdda_column VSS dinqa_bitcell
xdriver2 xb2 xbrow2 vdda_drivers VSS dinqa_rowdriver
xrow2 bl blb wl2 xbrow2 cl q2 qb2 vdda_column VSS dinqa_bitcell
xdriver3 xb3 xbrow3 vdda_drivers VSS dinqa_rowdriver
xrow3 bl blb wl3 xbrow3 cl q3 qb3 vdda_column VSS dinqa_bitcell
xdriver4 xb4 xbrow4 vdda_drivers VSS dinqa_rowdriver
xrow4 bl blb wl4 xbrow4 cl q4 qb4 vdda_column VSS dinqa_bitcell
xdriver5 xb5 xbrow5 vdda_drivers VSS dinqa_rowdriver
xrow5 bl blb wl5 xbrow5 cl q5 qb5 vdda_column VSS dinqa_bitcell
xdriver6 xb6 xbrow6 vdda_drivers VSS dinqa_rowdriver
xrow6 bl blb wl6 xbrow6 cl q6 qb6 vdda_column VSS dinqa_bitcell
xdriver7 xb7 xbrow7 vdda_drivers VSS dinqa_rowdriver
xrow7 bl blb wl7 xbrow7 cl q7 qb7 vdda_column VSS dinqa_bitcell
xdriver8 xb8 xbrow8 vdda_drivers VSS dinqa_rowdriver
xrow8 bl blb wl8 xbrow8 cl q8 qb8 vdda_column VSS dinqa_bitcell
xdriver9 xb9 xbrow9 vdda_drivers VSS dinqa_rowdriver
xrow9 bl blb wl9 xbrow9 cl q9 qb9 vdda_column VSS dinqa_bitcell
xdriver10 xb10 xbrow10 vdda_drivers VSS dinqa_rowdriver
xrow10 bl blb wl10 xbrow10 cl q10 qb10 vdda_column VSS dinqa_bitcell
xdriver11 xb11 xbrow11 vdda_drivers VSS dinqa_rowdriver
xrow11 bl blb wl11 xbrow11 cl q11 qb11 vdda_column VSS dinqa_bitcell
xdriver12 xb12 xbrow12 vdda_drivers VSS dinqa_rowdriver
xrow12 bl blb wl12 xbrow12 cl q12 qb12 vdda_column VSS dinqa_bitcell
xdriver13 xb13 xbrow13 vdda_drivers VSS dinqa_rowdriver
xrow13 bl blb wl13 xbrow13 cl q13 qb13 vdda_column VSS dinqa_bitcell
xdriver14 xb14 xbrow14 vdda_drivers VSS dinqa_rowdriver
xrow14 bl blb wl14 xbrow14 cl q14 qb14 vdda_column VSS dinqa_bitcell
xdriver15 xb15 xbrow15 vdda_drivers VSS dinqa_rowdriver
xrow15 bl blb wl15 xbrow15 cl q15 qb15 vdda_column VSS dinqa_bitcell
xprecharge cl pre preb VSS dinqa_precharge

* converter
xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb vdda_dac VSS dinqa_cdac
xcomparator cl vdac conn connb clkc dec vdda_comparator VSS dinqa_comparator

* decoupling
xdecap_vdda0 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap_vdda1 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap_vddd0 VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap_vddd1 VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends dinqa_top
