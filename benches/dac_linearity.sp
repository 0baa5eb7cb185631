dinqa DAC alone, stepped through levels 1 to 31 after one reset
* written by python3 -m dinqa.levels linearity; edit the plan there, not this file
.param rsource=200
.include ../spice/dinqa_cdac.spice

vsupply vdda 0 {vdd}

* reset to 10 ns, then each level for 20 ns from 20 ns, groups moved fast (FASTB low)
vrstd rstd_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vrstdb rstdb_in 0 pwl(0 0 10n 0 10.2n {vdd})
rrstd rstd_in rstd {rsource}
rrstdb rstdb_in rstdb {rsource}
vfastb fastb 0 0
vds3 ds3_in 0 pwl(0 0 320n 0 320.2n {vdd})
rds3 ds3_in ds3 {rsource}
vds2 ds2_in 0 pwl(0 0 160n 0 160.2n {vdd} 340n {vdd} 340.2n 0 480n 0 480.2n {vdd})
rds2 ds2_in ds2 {rsource}
vds1 ds1_in 0 pwl(0 0 80n 0 80.2n {vdd} 180n {vdd} 180.2n 0 240n 0 240.2n {vdd} 340n {vdd} 340.2n 0 400n 0
+ 400.2n {vdd} 500n {vdd} 500.2n 0 560n 0 560.2n {vdd})
rds1 ds1_in ds1 {rsource}
vds0 ds0_in 0 pwl(0 0 40n 0 40.2n {vdd} 100n {vdd} 100.2n 0 120n 0 120.2n {vdd} 180n {vdd} 180.2n 0 200n 0
+ 200.2n {vdd} 260n {vdd} 260.2n 0 280n 0 280.2n {vdd} 340n {vdd} 340.2n 0 360n 0 360.2n {vdd}
+ 420n {vdd} 420.2n 0 440n 0 440.2n {vdd} 500n {vdd} 500.2n 0 520n 0 520.2n {vdd} 580n {vdd}
+ 580.2n 0 600n 0 600.2n {vdd})
rds0 ds0_in ds0 {rsource}
vdsx dsx_in 0 pwl(0 0 20n 0 20.2n {vdd})
rdsx dsx_in dsx {rsource}
vdm3 dm3_in 0 pwl(0 0 340n 0 340.2n {vdd})
rdm3 dm3_in dm3 {rsource}
vdm2 dm2_in 0 pwl(0 0 180n 0 180.2n {vdd} 320n {vdd} 320.2n 0 500n 0 500.2n {vdd})
rdm2 dm2_in dm2 {rsource}
vdm1 dm1_in 0 pwl(0 0 100n 0 100.2n {vdd} 160n {vdd} 160.2n 0 260n 0 260.2n {vdd} 320n {vdd} 320.2n 0 420n 0
+ 420.2n {vdd} 480n {vdd} 480.2n 0 580n 0 580.2n {vdd})
rdm1 dm1_in dm1 {rsource}
vdm0 dm0_in 0 pwl(0 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0 140n 0 140.2n {vdd} 160n {vdd} 160.2n 0 220n 0
+ 220.2n {vdd} 240n {vdd} 240.2n 0 300n 0 300.2n {vdd} 320n {vdd} 320.2n 0 380n 0 380.2n {vdd}
+ 400n {vdd} 400.2n 0 460n 0 460.2n {vdd} 480n {vdd} 480.2n 0 540n 0 540.2n {vdd} 560n {vdd}
+ 560.2n 0 620n 0 620.2n {vdd})
rdm0 dm0_in dm0 {rsource}

xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb vdda 0 dinqa_cdac

.options method=gear reltol=1e-4
.save v(vdda) v(vdac)
.control
set num_threads=1
set filetype=binary
tran 0.1n 640n
write dac_linearity.raw
.endc
.end
