* dinqa_top: the Dinqa IP
.subckt dinqa_top VDDA VDDD VSS CLK RST_N START X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0
+ WE WADDR3 WADDR2 WADDR1 WADDR0 WD CODE4 CODE3 CODE2 CODE1 CODE0 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BUSY

* control
xctrl CLK RST_N START X15 X14 X13 X12 X11 X10 X9 X8 X7 X6 X5 X4 X3 X2 X1 X0 WE WADDR3 WADDR2 WADDR1 WADDR0 WD dec
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0
+ bl blb pre preb ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb conn connb clkc
+ CODE4 CODE3 CODE2 CODE1 CODE0 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BUSY VDDD VSS dinqa_ctrl

* column
xcolumn bl blb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 pre preb cl VDDA VSS dinqa_column

* converter: DAC line as a replica of the column line
xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb VDDA VSS dinqa_cdac
xcomparator cl vdac conn connb clkc dec VDDA VSS dinqa_comparator

* decoupling
xdecap_vdda0 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap_vdda1 VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap_vddd0 VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap_vddd1 VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends dinqa_top
