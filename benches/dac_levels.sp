dinqa DAC levels for codes 1 to 31 beside the column at counts 0 to 16
* written by python3 -m dinqa.levels deck; edit the plan there, not this file
.param vdd=1.8
.param rsource=200
.include ../spice/dinqa_column.spice

vsupply vdda 0 {vdd}

* every row written to weight 1 at once
vbl bl_in 0 pwl(0 0 1n 0 1.2n {vdd})
rbl bl_in bl {rsource}
vblb blb_in 0 0
rblb blb_in blb {rsource}
vwl wl_in 0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0)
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

* evaluations of eight cycles from 20 ns, as the sequencer plays them: DAC bits down at RESET,
* precharge in its low half, rows 0 to count - 1 active from the low half of COMPUTE,
* CONN from BIT4 to DONE, CLKC in the low half of BIT4 to BIT0, the code's path through its trials
vxb15 xb15_in 0 pwl(0 {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb15 xb15_in xb15 {rsource}
vxb14 xb14_in 0 pwl(0 {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0
+ 7520.2n {vdd})
rxb14 xb14_in xb14 {rsource}
vxb13 xb13_in 0 pwl(0 {vdd} 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0
+ 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0
+ 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0
+ 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb13 xb13_in xb13 {rsource}
vxb12 xb12_in 0 pwl(0 {vdd} 5970n {vdd} 5970.2n 0 6080n 0 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0
+ 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0
+ 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0
+ 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0
+ 7520.2n {vdd})
rxb12 xb12_in xb12 {rsource}
vxb11 xb11_in 0 pwl(0 {vdd} 5490n {vdd} 5490.2n 0 5600n 0 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0
+ 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0
+ 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0
+ 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0
+ 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0
+ 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0
+ 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb11 xb11_in xb11 {rsource}
vxb10 xb10_in 0 pwl(0 {vdd} 5010n {vdd} 5010.2n 0 5120n 0 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0
+ 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0
+ 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0
+ 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0
+ 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0
+ 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0
+ 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0
+ 7520.2n {vdd})
rxb10 xb10_in xb10 {rsource}
vxb9 xb9_in 0 pwl(0 {vdd} 4530n {vdd} 4530.2n 0 4640n 0 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0
+ 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0
+ 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0
+ 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0
+ 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0
+ 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0
+ 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0
+ 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0
+ 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0
+ 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb9 xb9_in xb9 {rsource}
vxb8 xb8_in 0 pwl(0 {vdd} 4050n {vdd} 4050.2n 0 4160n 0 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0
+ 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0
+ 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0
+ 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0
+ 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0
+ 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0
+ 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0
+ 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0
+ 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0
+ 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0
+ 7520.2n {vdd})
rxb8 xb8_in xb8 {rsource}
vxb7 xb7_in 0 pwl(0 {vdd} 3570n {vdd} 3570.2n 0 3680n 0 3680.2n {vdd} 3730n {vdd} 3730.2n 0 3840n 0
+ 3840.2n {vdd} 3890n {vdd} 3890.2n 0 4000n 0 4000.2n {vdd} 4050n {vdd} 4050.2n 0 4160n 0
+ 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0
+ 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0
+ 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0
+ 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0
+ 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0
+ 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0
+ 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0
+ 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0
+ 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0
+ 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0
+ 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb7 xb7_in xb7 {rsource}
vxb6 xb6_in 0 pwl(0 {vdd} 3090n {vdd} 3090.2n 0 3200n 0 3200.2n {vdd} 3250n {vdd} 3250.2n 0 3360n 0
+ 3360.2n {vdd} 3410n {vdd} 3410.2n 0 3520n 0 3520.2n {vdd} 3570n {vdd} 3570.2n 0 3680n 0
+ 3680.2n {vdd} 3730n {vdd} 3730.2n 0 3840n 0 3840.2n {vdd} 3890n {vdd} 3890.2n 0 4000n 0
+ 4000.2n {vdd} 4050n {vdd} 4050.2n 0 4160n 0 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0
+ 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0
+ 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0
+ 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0
+ 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0
+ 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0
+ 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0
+ 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0
+ 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0
+ 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0
+ 7520.2n {vdd})
rxb6 xb6_in xb6 {rsource}
vxb5 xb5_in 0 pwl(0 {vdd} 2610n {vdd} 2610.2n 0 2720n 0 2720.2n {vdd} 2770n {vdd} 2770.2n 0 2880n 0
+ 2880.2n {vdd} 2930n {vdd} 2930.2n 0 3040n 0 3040.2n {vdd} 3090n {vdd} 3090.2n 0 3200n 0
+ 3200.2n {vdd} 3250n {vdd} 3250.2n 0 3360n 0 3360.2n {vdd} 3410n {vdd} 3410.2n 0 3520n 0
+ 3520.2n {vdd} 3570n {vdd} 3570.2n 0 3680n 0 3680.2n {vdd} 3730n {vdd} 3730.2n 0 3840n 0
+ 3840.2n {vdd} 3890n {vdd} 3890.2n 0 4000n 0 4000.2n {vdd} 4050n {vdd} 4050.2n 0 4160n 0
+ 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0
+ 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0
+ 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0
+ 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0
+ 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0
+ 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0
+ 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0
+ 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0
+ 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0
+ 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0
+ 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb5 xb5_in xb5 {rsource}
vxb4 xb4_in 0 pwl(0 {vdd} 2130n {vdd} 2130.2n 0 2240n 0 2240.2n {vdd} 2290n {vdd} 2290.2n 0 2400n 0
+ 2400.2n {vdd} 2450n {vdd} 2450.2n 0 2560n 0 2560.2n {vdd} 2610n {vdd} 2610.2n 0 2720n 0
+ 2720.2n {vdd} 2770n {vdd} 2770.2n 0 2880n 0 2880.2n {vdd} 2930n {vdd} 2930.2n 0 3040n 0
+ 3040.2n {vdd} 3090n {vdd} 3090.2n 0 3200n 0 3200.2n {vdd} 3250n {vdd} 3250.2n 0 3360n 0
+ 3360.2n {vdd} 3410n {vdd} 3410.2n 0 3520n 0 3520.2n {vdd} 3570n {vdd} 3570.2n 0 3680n 0
+ 3680.2n {vdd} 3730n {vdd} 3730.2n 0 3840n 0 3840.2n {vdd} 3890n {vdd} 3890.2n 0 4000n 0
+ 4000.2n {vdd} 4050n {vdd} 4050.2n 0 4160n 0 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0
+ 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0
+ 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0
+ 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0
+ 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0
+ 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0
+ 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0
+ 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0
+ 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0
+ 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0
+ 7520.2n {vdd})
rxb4 xb4_in xb4 {rsource}
vxb3 xb3_in 0 pwl(0 {vdd} 1650n {vdd} 1650.2n 0 1760n 0 1760.2n {vdd} 1810n {vdd} 1810.2n 0 1920n 0
+ 1920.2n {vdd} 1970n {vdd} 1970.2n 0 2080n 0 2080.2n {vdd} 2130n {vdd} 2130.2n 0 2240n 0
+ 2240.2n {vdd} 2290n {vdd} 2290.2n 0 2400n 0 2400.2n {vdd} 2450n {vdd} 2450.2n 0 2560n 0
+ 2560.2n {vdd} 2610n {vdd} 2610.2n 0 2720n 0 2720.2n {vdd} 2770n {vdd} 2770.2n 0 2880n 0
+ 2880.2n {vdd} 2930n {vdd} 2930.2n 0 3040n 0 3040.2n {vdd} 3090n {vdd} 3090.2n 0 3200n 0
+ 3200.2n {vdd} 3250n {vdd} 3250.2n 0 3360n 0 3360.2n {vdd} 3410n {vdd} 3410.2n 0 3520n 0
+ 3520.2n {vdd} 3570n {vdd} 3570.2n 0 3680n 0 3680.2n {vdd} 3730n {vdd} 3730.2n 0 3840n 0
+ 3840.2n {vdd} 3890n {vdd} 3890.2n 0 4000n 0 4000.2n {vdd} 4050n {vdd} 4050.2n 0 4160n 0
+ 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0
+ 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0
+ 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0
+ 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0
+ 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0
+ 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0
+ 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0
+ 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0
+ 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0
+ 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0
+ 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb3 xb3_in xb3 {rsource}
vxb2 xb2_in 0 pwl(0 {vdd} 1170n {vdd} 1170.2n 0 1280n 0 1280.2n {vdd} 1330n {vdd} 1330.2n 0 1440n 0
+ 1440.2n {vdd} 1490n {vdd} 1490.2n 0 1600n 0 1600.2n {vdd} 1650n {vdd} 1650.2n 0 1760n 0
+ 1760.2n {vdd} 1810n {vdd} 1810.2n 0 1920n 0 1920.2n {vdd} 1970n {vdd} 1970.2n 0 2080n 0
+ 2080.2n {vdd} 2130n {vdd} 2130.2n 0 2240n 0 2240.2n {vdd} 2290n {vdd} 2290.2n 0 2400n 0
+ 2400.2n {vdd} 2450n {vdd} 2450.2n 0 2560n 0 2560.2n {vdd} 2610n {vdd} 2610.2n 0 2720n 0
+ 2720.2n {vdd} 2770n {vdd} 2770.2n 0 2880n 0 2880.2n {vdd} 2930n {vdd} 2930.2n 0 3040n 0
+ 3040.2n {vdd} 3090n {vdd} 3090.2n 0 3200n 0 3200.2n {vdd} 3250n {vdd} 3250.2n 0 3360n 0
+ 3360.2n {vdd} 3410n {vdd} 3410.2n 0 3520n 0 3520.2n {vdd} 3570n {vdd} 3570.2n 0 3680n 0
+ 3680.2n {vdd} 3730n {vdd} 3730.2n 0 3840n 0 3840.2n {vdd} 3890n {vdd} 3890.2n 0 4000n 0
+ 4000.2n {vdd} 4050n {vdd} 4050.2n 0 4160n 0 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0
+ 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0
+ 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0
+ 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0
+ 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0
+ 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0
+ 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0
+ 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0
+ 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0
+ 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0
+ 7520.2n {vdd})
rxb2 xb2_in xb2 {rsource}
vxb1 xb1_in 0 pwl(0 {vdd} 690n {vdd} 690.2n 0 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0 960n 0 960.2n {vdd}
+ 1010n {vdd} 1010.2n 0 1120n 0 1120.2n {vdd} 1170n {vdd} 1170.2n 0 1280n 0 1280.2n {vdd}
+ 1330n {vdd} 1330.2n 0 1440n 0 1440.2n {vdd} 1490n {vdd} 1490.2n 0 1600n 0 1600.2n {vdd}
+ 1650n {vdd} 1650.2n 0 1760n 0 1760.2n {vdd} 1810n {vdd} 1810.2n 0 1920n 0 1920.2n {vdd}
+ 1970n {vdd} 1970.2n 0 2080n 0 2080.2n {vdd} 2130n {vdd} 2130.2n 0 2240n 0 2240.2n {vdd}
+ 2290n {vdd} 2290.2n 0 2400n 0 2400.2n {vdd} 2450n {vdd} 2450.2n 0 2560n 0 2560.2n {vdd}
+ 2610n {vdd} 2610.2n 0 2720n 0 2720.2n {vdd} 2770n {vdd} 2770.2n 0 2880n 0 2880.2n {vdd}
+ 2930n {vdd} 2930.2n 0 3040n 0 3040.2n {vdd} 3090n {vdd} 3090.2n 0 3200n 0 3200.2n {vdd}
+ 3250n {vdd} 3250.2n 0 3360n 0 3360.2n {vdd} 3410n {vdd} 3410.2n 0 3520n 0 3520.2n {vdd}
+ 3570n {vdd} 3570.2n 0 3680n 0 3680.2n {vdd} 3730n {vdd} 3730.2n 0 3840n 0 3840.2n {vdd}
+ 3890n {vdd} 3890.2n 0 4000n 0 4000.2n {vdd} 4050n {vdd} 4050.2n 0 4160n 0 4160.2n {vdd}
+ 4210n {vdd} 4210.2n 0 4320n 0 4320.2n {vdd} 4370n {vdd} 4370.2n 0 4480n 0 4480.2n {vdd}
+ 4530n {vdd} 4530.2n 0 4640n 0 4640.2n {vdd} 4690n {vdd} 4690.2n 0 4800n 0 4800.2n {vdd}
+ 4850n {vdd} 4850.2n 0 4960n 0 4960.2n {vdd} 5010n {vdd} 5010.2n 0 5120n 0 5120.2n {vdd}
+ 5170n {vdd} 5170.2n 0 5280n 0 5280.2n {vdd} 5330n {vdd} 5330.2n 0 5440n 0 5440.2n {vdd}
+ 5490n {vdd} 5490.2n 0 5600n 0 5600.2n {vdd} 5650n {vdd} 5650.2n 0 5760n 0 5760.2n {vdd}
+ 5810n {vdd} 5810.2n 0 5920n 0 5920.2n {vdd} 5970n {vdd} 5970.2n 0 6080n 0 6080.2n {vdd}
+ 6130n {vdd} 6130.2n 0 6240n 0 6240.2n {vdd} 6290n {vdd} 6290.2n 0 6400n 0 6400.2n {vdd}
+ 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0 6720n 0 6720.2n {vdd}
+ 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0 7040n 0 7040.2n {vdd}
+ 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0 7360n 0 7360.2n {vdd}
+ 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb1 xb1_in xb1 {rsource}
vxb0 xb0_in 0 pwl(0 {vdd} 210n {vdd} 210.2n 0 320n 0 320.2n {vdd} 370n {vdd} 370.2n 0 480n 0 480.2n {vdd}
+ 530n {vdd} 530.2n 0 640n 0 640.2n {vdd} 690n {vdd} 690.2n 0 800n 0 800.2n {vdd} 850n {vdd}
+ 850.2n 0 960n 0 960.2n {vdd} 1010n {vdd} 1010.2n 0 1120n 0 1120.2n {vdd} 1170n {vdd} 1170.2n 0
+ 1280n 0 1280.2n {vdd} 1330n {vdd} 1330.2n 0 1440n 0 1440.2n {vdd} 1490n {vdd} 1490.2n 0
+ 1600n 0 1600.2n {vdd} 1650n {vdd} 1650.2n 0 1760n 0 1760.2n {vdd} 1810n {vdd} 1810.2n 0
+ 1920n 0 1920.2n {vdd} 1970n {vdd} 1970.2n 0 2080n 0 2080.2n {vdd} 2130n {vdd} 2130.2n 0
+ 2240n 0 2240.2n {vdd} 2290n {vdd} 2290.2n 0 2400n 0 2400.2n {vdd} 2450n {vdd} 2450.2n 0
+ 2560n 0 2560.2n {vdd} 2610n {vdd} 2610.2n 0 2720n 0 2720.2n {vdd} 2770n {vdd} 2770.2n 0
+ 2880n 0 2880.2n {vdd} 2930n {vdd} 2930.2n 0 3040n 0 3040.2n {vdd} 3090n {vdd} 3090.2n 0
+ 3200n 0 3200.2n {vdd} 3250n {vdd} 3250.2n 0 3360n 0 3360.2n {vdd} 3410n {vdd} 3410.2n 0
+ 3520n 0 3520.2n {vdd} 3570n {vdd} 3570.2n 0 3680n 0 3680.2n {vdd} 3730n {vdd} 3730.2n 0
+ 3840n 0 3840.2n {vdd} 3890n {vdd} 3890.2n 0 4000n 0 4000.2n {vdd} 4050n {vdd} 4050.2n 0
+ 4160n 0 4160.2n {vdd} 4210n {vdd} 4210.2n 0 4320n 0 4320.2n {vdd} 4370n {vdd} 4370.2n 0
+ 4480n 0 4480.2n {vdd} 4530n {vdd} 4530.2n 0 4640n 0 4640.2n {vdd} 4690n {vdd} 4690.2n 0
+ 4800n 0 4800.2n {vdd} 4850n {vdd} 4850.2n 0 4960n 0 4960.2n {vdd} 5010n {vdd} 5010.2n 0
+ 5120n 0 5120.2n {vdd} 5170n {vdd} 5170.2n 0 5280n 0 5280.2n {vdd} 5330n {vdd} 5330.2n 0
+ 5440n 0 5440.2n {vdd} 5490n {vdd} 5490.2n 0 5600n 0 5600.2n {vdd} 5650n {vdd} 5650.2n 0
+ 5760n 0 5760.2n {vdd} 5810n {vdd} 5810.2n 0 5920n 0 5920.2n {vdd} 5970n {vdd} 5970.2n 0
+ 6080n 0 6080.2n {vdd} 6130n {vdd} 6130.2n 0 6240n 0 6240.2n {vdd} 6290n {vdd} 6290.2n 0
+ 6400n 0 6400.2n {vdd} 6450n {vdd} 6450.2n 0 6560n 0 6560.2n {vdd} 6610n {vdd} 6610.2n 0
+ 6720n 0 6720.2n {vdd} 6770n {vdd} 6770.2n 0 6880n 0 6880.2n {vdd} 6930n {vdd} 6930.2n 0
+ 7040n 0 7040.2n {vdd} 7090n {vdd} 7090.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0
+ 7360n 0 7360.2n {vdd} 7410n {vdd} 7410.2n 0 7520n 0 7520.2n {vdd})
rxb0 xb0_in xb0 {rsource}
vpre pre_in 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 190n 0 190.2n {vdd} 200n {vdd} 200.2n 0 350n 0 350.2n {vdd}
+ 360n {vdd} 360.2n 0 510n 0 510.2n {vdd} 520n {vdd} 520.2n 0 670n 0 670.2n {vdd} 680n {vdd}
+ 680.2n 0 830n 0 830.2n {vdd} 840n {vdd} 840.2n 0 990n 0 990.2n {vdd} 1000n {vdd} 1000.2n 0
+ 1150n 0 1150.2n {vdd} 1160n {vdd} 1160.2n 0 1310n 0 1310.2n {vdd} 1320n {vdd} 1320.2n 0
+ 1470n 0 1470.2n {vdd} 1480n {vdd} 1480.2n 0 1630n 0 1630.2n {vdd} 1640n {vdd} 1640.2n 0
+ 1790n 0 1790.2n {vdd} 1800n {vdd} 1800.2n 0 1950n 0 1950.2n {vdd} 1960n {vdd} 1960.2n 0
+ 2110n 0 2110.2n {vdd} 2120n {vdd} 2120.2n 0 2270n 0 2270.2n {vdd} 2280n {vdd} 2280.2n 0
+ 2430n 0 2430.2n {vdd} 2440n {vdd} 2440.2n 0 2590n 0 2590.2n {vdd} 2600n {vdd} 2600.2n 0
+ 2750n 0 2750.2n {vdd} 2760n {vdd} 2760.2n 0 2910n 0 2910.2n {vdd} 2920n {vdd} 2920.2n 0
+ 3070n 0 3070.2n {vdd} 3080n {vdd} 3080.2n 0 3230n 0 3230.2n {vdd} 3240n {vdd} 3240.2n 0
+ 3390n 0 3390.2n {vdd} 3400n {vdd} 3400.2n 0 3550n 0 3550.2n {vdd} 3560n {vdd} 3560.2n 0
+ 3710n 0 3710.2n {vdd} 3720n {vdd} 3720.2n 0 3870n 0 3870.2n {vdd} 3880n {vdd} 3880.2n 0
+ 4030n 0 4030.2n {vdd} 4040n {vdd} 4040.2n 0 4190n 0 4190.2n {vdd} 4200n {vdd} 4200.2n 0
+ 4350n 0 4350.2n {vdd} 4360n {vdd} 4360.2n 0 4510n 0 4510.2n {vdd} 4520n {vdd} 4520.2n 0
+ 4670n 0 4670.2n {vdd} 4680n {vdd} 4680.2n 0 4830n 0 4830.2n {vdd} 4840n {vdd} 4840.2n 0
+ 4990n 0 4990.2n {vdd} 5000n {vdd} 5000.2n 0 5150n 0 5150.2n {vdd} 5160n {vdd} 5160.2n 0
+ 5310n 0 5310.2n {vdd} 5320n {vdd} 5320.2n 0 5470n 0 5470.2n {vdd} 5480n {vdd} 5480.2n 0
+ 5630n 0 5630.2n {vdd} 5640n {vdd} 5640.2n 0 5790n 0 5790.2n {vdd} 5800n {vdd} 5800.2n 0
+ 5950n 0 5950.2n {vdd} 5960n {vdd} 5960.2n 0 6110n 0 6110.2n {vdd} 6120n {vdd} 6120.2n 0
+ 6270n 0 6270.2n {vdd} 6280n {vdd} 6280.2n 0 6430n 0 6430.2n {vdd} 6440n {vdd} 6440.2n 0
+ 6590n 0 6590.2n {vdd} 6600n {vdd} 6600.2n 0 6750n 0 6750.2n {vdd} 6760n {vdd} 6760.2n 0
+ 6910n 0 6910.2n {vdd} 6920n {vdd} 6920.2n 0 7070n 0 7070.2n {vdd} 7080n {vdd} 7080.2n 0
+ 7230n 0 7230.2n {vdd} 7240n {vdd} 7240.2n 0 7390n 0 7390.2n {vdd} 7400n {vdd} 7400.2n 0)
vpreb preb_in 0 pwl(0 0 40n 0 40.2n {vdd} 190n {vdd} 190.2n 0 200n 0 200.2n {vdd} 350n {vdd} 350.2n 0 360n 0
+ 360.2n {vdd} 510n {vdd} 510.2n 0 520n 0 520.2n {vdd} 670n {vdd} 670.2n 0 680n 0 680.2n {vdd}
+ 830n {vdd} 830.2n 0 840n 0 840.2n {vdd} 990n {vdd} 990.2n 0 1000n 0 1000.2n {vdd} 1150n {vdd}
+ 1150.2n 0 1160n 0 1160.2n {vdd} 1310n {vdd} 1310.2n 0 1320n 0 1320.2n {vdd} 1470n {vdd}
+ 1470.2n 0 1480n 0 1480.2n {vdd} 1630n {vdd} 1630.2n 0 1640n 0 1640.2n {vdd} 1790n {vdd}
+ 1790.2n 0 1800n 0 1800.2n {vdd} 1950n {vdd} 1950.2n 0 1960n 0 1960.2n {vdd} 2110n {vdd}
+ 2110.2n 0 2120n 0 2120.2n {vdd} 2270n {vdd} 2270.2n 0 2280n 0 2280.2n {vdd} 2430n {vdd}
+ 2430.2n 0 2440n 0 2440.2n {vdd} 2590n {vdd} 2590.2n 0 2600n 0 2600.2n {vdd} 2750n {vdd}
+ 2750.2n 0 2760n 0 2760.2n {vdd} 2910n {vdd} 2910.2n 0 2920n 0 2920.2n {vdd} 3070n {vdd}
+ 3070.2n 0 3080n 0 3080.2n {vdd} 3230n {vdd} 3230.2n 0 3240n 0 3240.2n {vdd} 3390n {vdd}
+ 3390.2n 0 3400n 0 3400.2n {vdd} 3550n {vdd} 3550.2n 0 3560n 0 3560.2n {vdd} 3710n {vdd}
+ 3710.2n 0 3720n 0 3720.2n {vdd} 3870n {vdd} 3870.2n 0 3880n 0 3880.2n {vdd} 4030n {vdd}
+ 4030.2n 0 4040n 0 4040.2n {vdd} 4190n {vdd} 4190.2n 0 4200n 0 4200.2n {vdd} 4350n {vdd}
+ 4350.2n 0 4360n 0 4360.2n {vdd} 4510n {vdd} 4510.2n 0 4520n 0 4520.2n {vdd} 4670n {vdd}
+ 4670.2n 0 4680n 0 4680.2n {vdd} 4830n {vdd} 4830.2n 0 4840n 0 4840.2n {vdd} 4990n {vdd}
+ 4990.2n 0 5000n 0 5000.2n {vdd} 5150n {vdd} 5150.2n 0 5160n 0 5160.2n {vdd} 5310n {vdd}
+ 5310.2n 0 5320n 0 5320.2n {vdd} 5470n {vdd} 5470.2n 0 5480n 0 5480.2n {vdd} 5630n {vdd}
+ 5630.2n 0 5640n 0 5640.2n {vdd} 5790n {vdd} 5790.2n 0 5800n 0 5800.2n {vdd} 5950n {vdd}
+ 5950.2n 0 5960n 0 5960.2n {vdd} 6110n {vdd} 6110.2n 0 6120n 0 6120.2n {vdd} 6270n {vdd}
+ 6270.2n 0 6280n 0 6280.2n {vdd} 6430n {vdd} 6430.2n 0 6440n 0 6440.2n {vdd} 6590n {vdd}
+ 6590.2n 0 6600n 0 6600.2n {vdd} 6750n {vdd} 6750.2n 0 6760n 0 6760.2n {vdd} 6910n {vdd}
+ 6910.2n 0 6920n 0 6920.2n {vdd} 7070n {vdd} 7070.2n 0 7080n 0 7080.2n {vdd} 7230n {vdd}
+ 7230.2n 0 7240n 0 7240.2n {vdd} 7390n {vdd} 7390.2n 0 7400n 0 7400.2n {vdd})
rpre pre_in pre {rsource}
rpreb preb_in preb {rsource}
rrstd pre_in rstd {rsource}
rrstdb preb_in rstdb {rsource}
vd4 d4_in 0 pwl(0 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0 220n 0 220.2n {vdd} 240n {vdd} 240.2n 0 380n 0
+ 380.2n {vdd} 400n {vdd} 400.2n 0 540n 0 540.2n {vdd} 560n {vdd} 560.2n 0 700n 0 700.2n {vdd}
+ 720n {vdd} 720.2n 0 860n 0 860.2n {vdd} 880n {vdd} 880.2n 0 1020n 0 1020.2n {vdd} 1040n {vdd}
+ 1040.2n 0 1180n 0 1180.2n {vdd} 1200n {vdd} 1200.2n 0 1340n 0 1340.2n {vdd} 1360n {vdd}
+ 1360.2n 0 1500n 0 1500.2n {vdd} 1520n {vdd} 1520.2n 0 1660n 0 1660.2n {vdd} 1680n {vdd}
+ 1680.2n 0 1820n 0 1820.2n {vdd} 1840n {vdd} 1840.2n 0 1980n 0 1980.2n {vdd} 2000n {vdd}
+ 2000.2n 0 2140n 0 2140.2n {vdd} 2160n {vdd} 2160.2n 0 2300n 0 2300.2n {vdd} 2320n {vdd}
+ 2320.2n 0 2460n 0 2460.2n {vdd} 2480n {vdd} 2480.2n 0 2620n 0 2620.2n {vdd} 2640n {vdd}
+ 2640.2n 0 2780n 0 2780.2n {vdd} 2800n {vdd} 2800.2n 0 2940n 0 2940.2n {vdd} 2960n {vdd}
+ 2960.2n 0 3100n 0 3100.2n {vdd} 3120n {vdd} 3120.2n 0 3260n 0 3260.2n {vdd} 3280n {vdd}
+ 3280.2n 0 3420n 0 3420.2n {vdd} 3440n {vdd} 3440.2n 0 3580n 0 3580.2n {vdd} 3600n {vdd}
+ 3600.2n 0 3740n 0 3740.2n {vdd} 3860n {vdd} 3860.2n 0 3900n 0 3900.2n {vdd} 4020n {vdd}
+ 4020.2n 0 4060n 0 4060.2n {vdd} 4180n {vdd} 4180.2n 0 4220n 0 4220.2n {vdd} 4340n {vdd}
+ 4340.2n 0 4380n 0 4380.2n {vdd} 4500n {vdd} 4500.2n 0 4540n 0 4540.2n {vdd} 4660n {vdd}
+ 4660.2n 0 4700n 0 4700.2n {vdd} 4820n {vdd} 4820.2n 0 4860n 0 4860.2n {vdd} 4980n {vdd}
+ 4980.2n 0 5020n 0 5020.2n {vdd} 5140n {vdd} 5140.2n 0 5180n 0 5180.2n {vdd} 5300n {vdd}
+ 5300.2n 0 5340n 0 5340.2n {vdd} 5460n {vdd} 5460.2n 0 5500n 0 5500.2n {vdd} 5620n {vdd}
+ 5620.2n 0 5660n 0 5660.2n {vdd} 5780n {vdd} 5780.2n 0 5820n 0 5820.2n {vdd} 5940n {vdd}
+ 5940.2n 0 5980n 0 5980.2n {vdd} 6100n {vdd} 6100.2n 0 6140n 0 6140.2n {vdd} 6260n {vdd}
+ 6260.2n 0 6300n 0 6300.2n {vdd} 6420n {vdd} 6420.2n 0 6460n 0 6460.2n {vdd} 6580n {vdd}
+ 6580.2n 0 6620n 0 6620.2n {vdd} 6740n {vdd} 6740.2n 0 6780n 0 6780.2n {vdd} 6900n {vdd}
+ 6900.2n 0 6940n 0 6940.2n {vdd} 7060n {vdd} 7060.2n 0 7100n 0 7100.2n {vdd} 7220n {vdd}
+ 7220.2n 0 7260n 0 7260.2n {vdd} 7380n {vdd} 7380.2n 0 7420n 0 7420.2n {vdd})
rd4 d4_in d4 {rsource}
vd3 d3_in 0 pwl(0 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0 240n 0 240.2n {vdd} 260n {vdd} 260.2n 0 400n 0
+ 400.2n {vdd} 420n {vdd} 420.2n 0 560n 0 560.2n {vdd} 580n {vdd} 580.2n 0 720n 0 720.2n {vdd}
+ 740n {vdd} 740.2n 0 880n 0 880.2n {vdd} 900n {vdd} 900.2n 0 1040n 0 1040.2n {vdd} 1060n {vdd}
+ 1060.2n 0 1200n 0 1200.2n {vdd} 1220n {vdd} 1220.2n 0 1360n 0 1360.2n {vdd} 1380n {vdd}
+ 1380.2n 0 1520n 0 1520.2n {vdd} 1540n {vdd} 1540.2n 0 1680n 0 1680.2n {vdd} 1700n {vdd}
+ 1700.2n 0 1840n 0 1840.2n {vdd} 1940n {vdd} 1940.2n 0 2000n 0 2000.2n {vdd} 2100n {vdd}
+ 2100.2n 0 2160n 0 2160.2n {vdd} 2260n {vdd} 2260.2n 0 2320n 0 2320.2n {vdd} 2420n {vdd}
+ 2420.2n 0 2480n 0 2480.2n {vdd} 2580n {vdd} 2580.2n 0 2640n 0 2640.2n {vdd} 2740n {vdd}
+ 2740.2n 0 2800n 0 2800.2n {vdd} 2900n {vdd} 2900.2n 0 2960n 0 2960.2n {vdd} 3060n {vdd}
+ 3060.2n 0 3120n 0 3120.2n {vdd} 3220n {vdd} 3220.2n 0 3280n 0 3280.2n {vdd} 3380n {vdd}
+ 3380.2n 0 3440n 0 3440.2n {vdd} 3540n {vdd} 3540.2n 0 3600n 0 3600.2n {vdd} 3700n {vdd}
+ 3700.2n 0 3920n 0 3920.2n {vdd} 3940n {vdd} 3940.2n 0 4080n 0 4080.2n {vdd} 4100n {vdd}
+ 4100.2n 0 4240n 0 4240.2n {vdd} 4260n {vdd} 4260.2n 0 4400n 0 4400.2n {vdd} 4420n {vdd}
+ 4420.2n 0 4560n 0 4560.2n {vdd} 4580n {vdd} 4580.2n 0 4720n 0 4720.2n {vdd} 4740n {vdd}
+ 4740.2n 0 4880n 0 4880.2n {vdd} 4900n {vdd} 4900.2n 0 5040n 0 5040.2n {vdd} 5060n {vdd}
+ 5060.2n 0 5200n 0 5200.2n {vdd} 5220n {vdd} 5220.2n 0 5360n 0 5360.2n {vdd} 5380n {vdd}
+ 5380.2n 0 5520n 0 5520.2n {vdd} 5540n {vdd} 5540.2n 0 5680n 0 5680.2n {vdd} 5780n {vdd}
+ 5780.2n 0 5840n 0 5840.2n {vdd} 5940n {vdd} 5940.2n 0 6000n 0 6000.2n {vdd} 6100n {vdd}
+ 6100.2n 0 6160n 0 6160.2n {vdd} 6260n {vdd} 6260.2n 0 6320n 0 6320.2n {vdd} 6420n {vdd}
+ 6420.2n 0 6480n 0 6480.2n {vdd} 6580n {vdd} 6580.2n 0 6640n 0 6640.2n {vdd} 6740n {vdd}
+ 6740.2n 0 6800n 0 6800.2n {vdd} 6900n {vdd} 6900.2n 0 6960n 0 6960.2n {vdd} 7060n {vdd}
+ 7060.2n 0 7120n 0 7120.2n {vdd} 7220n {vdd} 7220.2n 0 7280n 0 7280.2n {vdd} 7380n {vdd}
+ 7380.2n 0 7440n 0 7440.2n {vdd})
rd3 d3_in d3 {rsource}
vd2 d2_in 0 pwl(0 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0 260n 0 260.2n {vdd} 280n {vdd} 280.2n 0 420n 0
+ 420.2n {vdd} 440n {vdd} 440.2n 0 580n 0 580.2n {vdd} 600n {vdd} 600.2n 0 740n 0 740.2n {vdd}
+ 760n {vdd} 760.2n 0 900n 0 900.2n {vdd} 980n {vdd} 980.2n 0 1060n 0 1060.2n {vdd} 1140n {vdd}
+ 1140.2n 0 1220n 0 1220.2n {vdd} 1300n {vdd} 1300.2n 0 1380n 0 1380.2n {vdd} 1460n {vdd}
+ 1460.2n 0 1540n 0 1540.2n {vdd} 1620n {vdd} 1620.2n 0 1700n 0 1700.2n {vdd} 1780n {vdd}
+ 1780.2n 0 2020n 0 2020.2n {vdd} 2040n {vdd} 2040.2n 0 2180n 0 2180.2n {vdd} 2200n {vdd}
+ 2200.2n 0 2340n 0 2340.2n {vdd} 2360n {vdd} 2360.2n 0 2500n 0 2500.2n {vdd} 2520n {vdd}
+ 2520.2n 0 2660n 0 2660.2n {vdd} 2680n {vdd} 2680.2n 0 2820n 0 2820.2n {vdd} 2900n {vdd}
+ 2900.2n 0 2980n 0 2980.2n {vdd} 3060n {vdd} 3060.2n 0 3140n 0 3140.2n {vdd} 3220n {vdd}
+ 3220.2n 0 3300n 0 3300.2n {vdd} 3380n {vdd} 3380.2n 0 3460n 0 3460.2n {vdd} 3540n {vdd}
+ 3540.2n 0 3620n 0 3620.2n {vdd} 3700n {vdd} 3700.2n 0 3940n 0 3940.2n {vdd} 3960n {vdd}
+ 3960.2n 0 4100n 0 4100.2n {vdd} 4120n {vdd} 4120.2n 0 4260n 0 4260.2n {vdd} 4280n {vdd}
+ 4280.2n 0 4420n 0 4420.2n {vdd} 4440n {vdd} 4440.2n 0 4580n 0 4580.2n {vdd} 4600n {vdd}
+ 4600.2n 0 4740n 0 4740.2n {vdd} 4820n {vdd} 4820.2n 0 4900n 0 4900.2n {vdd} 4980n {vdd}
+ 4980.2n 0 5060n 0 5060.2n {vdd} 5140n {vdd} 5140.2n 0 5220n 0 5220.2n {vdd} 5300n {vdd}
+ 5300.2n 0 5380n 0 5380.2n {vdd} 5460n {vdd} 5460.2n 0 5540n 0 5540.2n {vdd} 5620n {vdd}
+ 5620.2n 0 5860n 0 5860.2n {vdd} 5880n {vdd} 5880.2n 0 6020n 0 6020.2n {vdd} 6040n {vdd}
+ 6040.2n 0 6180n 0 6180.2n {vdd} 6200n {vdd} 6200.2n 0 6340n 0 6340.2n {vdd} 6360n {vdd}
+ 6360.2n 0 6500n 0 6500.2n {vdd} 6520n {vdd} 6520.2n 0 6660n 0 6660.2n {vdd} 6740n {vdd}
+ 6740.2n 0 6820n 0 6820.2n {vdd} 6900n {vdd} 6900.2n 0 6980n 0 6980.2n {vdd} 7060n {vdd}
+ 7060.2n 0 7140n 0 7140.2n {vdd} 7220n {vdd} 7220.2n 0 7300n 0 7300.2n {vdd} 7380n {vdd}
+ 7380.2n 0 7460n 0 7460.2n {vdd})
rd2 d2_in d2 {rsource}
vd1 d1_in 0 pwl(0 0 120n 0 120.2n {vdd} 140n {vdd} 140.2n 0 280n 0 280.2n {vdd} 300n {vdd} 300.2n 0 440n 0
+ 440.2n {vdd} 500n {vdd} 500.2n 0 600n 0 600.2n {vdd} 660n {vdd} 660.2n 0 760n 0 760.2n {vdd}
+ 820n {vdd} 820.2n 0 1080n 0 1080.2n {vdd} 1100n {vdd} 1100.2n 0 1240n 0 1240.2n {vdd}
+ 1260n {vdd} 1260.2n 0 1400n 0 1400.2n {vdd} 1460n {vdd} 1460.2n 0 1560n 0 1560.2n {vdd}
+ 1620n {vdd} 1620.2n 0 1720n 0 1720.2n {vdd} 1780n {vdd} 1780.2n 0 2040n 0 2040.2n {vdd}
+ 2060n {vdd} 2060.2n 0 2200n 0 2200.2n {vdd} 2220n {vdd} 2220.2n 0 2360n 0 2360.2n {vdd}
+ 2420n {vdd} 2420.2n 0 2520n 0 2520.2n {vdd} 2580n {vdd} 2580.2n 0 2680n 0 2680.2n {vdd}
+ 2740n {vdd} 2740.2n 0 3000n 0 3000.2n {vdd} 3020n {vdd} 3020.2n 0 3160n 0 3160.2n {vdd}
+ 3180n {vdd} 3180.2n 0 3320n 0 3320.2n {vdd} 3380n {vdd} 3380.2n 0 3480n 0 3480.2n {vdd}
+ 3540n {vdd} 3540.2n 0 3640n 0 3640.2n {vdd} 3700n {vdd} 3700.2n 0 3960n 0 3960.2n {vdd}
+ 3980n {vdd} 3980.2n 0 4120n 0 4120.2n {vdd} 4140n {vdd} 4140.2n 0 4280n 0 4280.2n {vdd}
+ 4340n {vdd} 4340.2n 0 4440n 0 4440.2n {vdd} 4500n {vdd} 4500.2n 0 4600n 0 4600.2n {vdd}
+ 4660n {vdd} 4660.2n 0 4920n 0 4920.2n {vdd} 4940n {vdd} 4940.2n 0 5080n 0 5080.2n {vdd}
+ 5100n {vdd} 5100.2n 0 5240n 0 5240.2n {vdd} 5300n {vdd} 5300.2n 0 5400n 0 5400.2n {vdd}
+ 5460n {vdd} 5460.2n 0 5560n 0 5560.2n {vdd} 5620n {vdd} 5620.2n 0 5880n 0 5880.2n {vdd}
+ 5900n {vdd} 5900.2n 0 6040n 0 6040.2n {vdd} 6060n {vdd} 6060.2n 0 6200n 0 6200.2n {vdd}
+ 6260n {vdd} 6260.2n 0 6360n 0 6360.2n {vdd} 6420n {vdd} 6420.2n 0 6520n 0 6520.2n {vdd}
+ 6580n {vdd} 6580.2n 0 6840n 0 6840.2n {vdd} 6860n {vdd} 6860.2n 0 7000n 0 7000.2n {vdd}
+ 7020n {vdd} 7020.2n 0 7160n 0 7160.2n {vdd} 7220n {vdd} 7220.2n 0 7320n 0 7320.2n {vdd}
+ 7380n {vdd} 7380.2n 0 7480n 0 7480.2n {vdd})
rd1 d1_in d1 {rsource}
vd0 d0_in 0 pwl(0 0 140n 0 140.2n {vdd} 180n {vdd} 180.2n 0 300n 0 300.2n {vdd} 340n {vdd} 340.2n 0 620n 0
+ 620.2n {vdd} 660n {vdd} 660.2n 0 780n 0 780.2n {vdd} 820n {vdd} 820.2n 0 1100n 0 1100.2n {vdd}
+ 1140n {vdd} 1140.2n 0 1260n 0 1260.2n {vdd} 1300n {vdd} 1300.2n 0 1580n 0 1580.2n {vdd}
+ 1620n {vdd} 1620.2n 0 1740n 0 1740.2n {vdd} 1780n {vdd} 1780.2n 0 2060n 0 2060.2n {vdd}
+ 2100n {vdd} 2100.2n 0 2220n 0 2220.2n {vdd} 2260n {vdd} 2260.2n 0 2540n 0 2540.2n {vdd}
+ 2580n {vdd} 2580.2n 0 2700n 0 2700.2n {vdd} 2740n {vdd} 2740.2n 0 3020n 0 3020.2n {vdd}
+ 3060n {vdd} 3060.2n 0 3180n 0 3180.2n {vdd} 3220n {vdd} 3220.2n 0 3500n 0 3500.2n {vdd}
+ 3540n {vdd} 3540.2n 0 3660n 0 3660.2n {vdd} 3700n {vdd} 3700.2n 0 3980n 0 3980.2n {vdd}
+ 4020n {vdd} 4020.2n 0 4140n 0 4140.2n {vdd} 4180n {vdd} 4180.2n 0 4460n 0 4460.2n {vdd}
+ 4500n {vdd} 4500.2n 0 4620n 0 4620.2n {vdd} 4660n {vdd} 4660.2n 0 4940n 0 4940.2n {vdd}
+ 4980n {vdd} 4980.2n 0 5100n 0 5100.2n {vdd} 5140n {vdd} 5140.2n 0 5420n 0 5420.2n {vdd}
+ 5460n {vdd} 5460.2n 0 5580n 0 5580.2n {vdd} 5620n {vdd} 5620.2n 0 5900n 0 5900.2n {vdd}
+ 5940n {vdd} 5940.2n 0 6060n 0 6060.2n {vdd} 6100n {vdd} 6100.2n 0 6380n 0 6380.2n {vdd}
+ 6420n {vdd} 6420.2n 0 6540n 0 6540.2n {vdd} 6580n {vdd} 6580.2n 0 6860n 0 6860.2n {vdd}
+ 6900n {vdd} 6900.2n 0 7020n 0 7020.2n {vdd} 7060n {vdd} 7060.2n 0 7340n 0 7340.2n {vdd}
+ 7380n {vdd} 7380.2n 0 7500n 0 7500.2n {vdd})
rd0 d0_in d0 {rsource}
vconn conn_in 0 pwl(0 0 60n 0 60.2n {vdd} 160n {vdd} 160.2n 0 220n 0 220.2n {vdd} 320n {vdd} 320.2n 0 380n 0
+ 380.2n {vdd} 480n {vdd} 480.2n 0 540n 0 540.2n {vdd} 640n {vdd} 640.2n 0 700n 0 700.2n {vdd}
+ 800n {vdd} 800.2n 0 860n 0 860.2n {vdd} 960n {vdd} 960.2n 0 1020n 0 1020.2n {vdd} 1120n {vdd}
+ 1120.2n 0 1180n 0 1180.2n {vdd} 1280n {vdd} 1280.2n 0 1340n 0 1340.2n {vdd} 1440n {vdd}
+ 1440.2n 0 1500n 0 1500.2n {vdd} 1600n {vdd} 1600.2n 0 1660n 0 1660.2n {vdd} 1760n {vdd}
+ 1760.2n 0 1820n 0 1820.2n {vdd} 1920n {vdd} 1920.2n 0 1980n 0 1980.2n {vdd} 2080n {vdd}
+ 2080.2n 0 2140n 0 2140.2n {vdd} 2240n {vdd} 2240.2n 0 2300n 0 2300.2n {vdd} 2400n {vdd}
+ 2400.2n 0 2460n 0 2460.2n {vdd} 2560n {vdd} 2560.2n 0 2620n 0 2620.2n {vdd} 2720n {vdd}
+ 2720.2n 0 2780n 0 2780.2n {vdd} 2880n {vdd} 2880.2n 0 2940n 0 2940.2n {vdd} 3040n {vdd}
+ 3040.2n 0 3100n 0 3100.2n {vdd} 3200n {vdd} 3200.2n 0 3260n 0 3260.2n {vdd} 3360n {vdd}
+ 3360.2n 0 3420n 0 3420.2n {vdd} 3520n {vdd} 3520.2n 0 3580n 0 3580.2n {vdd} 3680n {vdd}
+ 3680.2n 0 3740n 0 3740.2n {vdd} 3840n {vdd} 3840.2n 0 3900n 0 3900.2n {vdd} 4000n {vdd}
+ 4000.2n 0 4060n 0 4060.2n {vdd} 4160n {vdd} 4160.2n 0 4220n 0 4220.2n {vdd} 4320n {vdd}
+ 4320.2n 0 4380n 0 4380.2n {vdd} 4480n {vdd} 4480.2n 0 4540n 0 4540.2n {vdd} 4640n {vdd}
+ 4640.2n 0 4700n 0 4700.2n {vdd} 4800n {vdd} 4800.2n 0 4860n 0 4860.2n {vdd} 4960n {vdd}
+ 4960.2n 0 5020n 0 5020.2n {vdd} 5120n {vdd} 5120.2n 0 5180n 0 5180.2n {vdd} 5280n {vdd}
+ 5280.2n 0 5340n 0 5340.2n {vdd} 5440n {vdd} 5440.2n 0 5500n 0 5500.2n {vdd} 5600n {vdd}
+ 5600.2n 0 5660n 0 5660.2n {vdd} 5760n {vdd} 5760.2n 0 5820n 0 5820.2n {vdd} 5920n {vdd}
+ 5920.2n 0 5980n 0 5980.2n {vdd} 6080n {vdd} 6080.2n 0 6140n 0 6140.2n {vdd} 6240n {vdd}
+ 6240.2n 0 6300n 0 6300.2n {vdd} 6400n {vdd} 6400.2n 0 6460n 0 6460.2n {vdd} 6560n {vdd}
+ 6560.2n 0 6620n 0 6620.2n {vdd} 6720n {vdd} 6720.2n 0 6780n 0 6780.2n {vdd} 6880n {vdd}
+ 6880.2n 0 6940n 0 6940.2n {vdd} 7040n {vdd} 7040.2n 0 7100n 0 7100.2n {vdd} 7200n {vdd}
+ 7200.2n 0 7260n 0 7260.2n {vdd} 7360n {vdd} 7360.2n 0 7420n 0 7420.2n {vdd} 7520n {vdd}
+ 7520.2n 0)
vconnb connb_in 0 pwl(0 {vdd} 60n {vdd} 60.2n 0 160n 0 160.2n {vdd} 220n {vdd} 220.2n 0 320n 0 320.2n {vdd}
+ 380n {vdd} 380.2n 0 480n 0 480.2n {vdd} 540n {vdd} 540.2n 0 640n 0 640.2n {vdd} 700n {vdd}
+ 700.2n 0 800n 0 800.2n {vdd} 860n {vdd} 860.2n 0 960n 0 960.2n {vdd} 1020n {vdd} 1020.2n 0
+ 1120n 0 1120.2n {vdd} 1180n {vdd} 1180.2n 0 1280n 0 1280.2n {vdd} 1340n {vdd} 1340.2n 0
+ 1440n 0 1440.2n {vdd} 1500n {vdd} 1500.2n 0 1600n 0 1600.2n {vdd} 1660n {vdd} 1660.2n 0
+ 1760n 0 1760.2n {vdd} 1820n {vdd} 1820.2n 0 1920n 0 1920.2n {vdd} 1980n {vdd} 1980.2n 0
+ 2080n 0 2080.2n {vdd} 2140n {vdd} 2140.2n 0 2240n 0 2240.2n {vdd} 2300n {vdd} 2300.2n 0
+ 2400n 0 2400.2n {vdd} 2460n {vdd} 2460.2n 0 2560n 0 2560.2n {vdd} 2620n {vdd} 2620.2n 0
+ 2720n 0 2720.2n {vdd} 2780n {vdd} 2780.2n 0 2880n 0 2880.2n {vdd} 2940n {vdd} 2940.2n 0
+ 3040n 0 3040.2n {vdd} 3100n {vdd} 3100.2n 0 3200n 0 3200.2n {vdd} 3260n {vdd} 3260.2n 0
+ 3360n 0 3360.2n {vdd} 3420n {vdd} 3420.2n 0 3520n 0 3520.2n {vdd} 3580n {vdd} 3580.2n 0
+ 3680n 0 3680.2n {vdd} 3740n {vdd} 3740.2n 0 3840n 0 3840.2n {vdd} 3900n {vdd} 3900.2n 0
+ 4000n 0 4000.2n {vdd} 4060n {vdd} 4060.2n 0 4160n 0 4160.2n {vdd} 4220n {vdd} 4220.2n 0
+ 4320n 0 4320.2n {vdd} 4380n {vdd} 4380.2n 0 4480n 0 4480.2n {vdd} 4540n {vdd} 4540.2n 0
+ 4640n 0 4640.2n {vdd} 4700n {vdd} 4700.2n 0 4800n 0 4800.2n {vdd} 4860n {vdd} 4860.2n 0
+ 4960n 0 4960.2n {vdd} 5020n {vdd} 5020.2n 0 5120n 0 5120.2n {vdd} 5180n {vdd} 5180.2n 0
+ 5280n 0 5280.2n {vdd} 5340n {vdd} 5340.2n 0 5440n 0 5440.2n {vdd} 5500n {vdd} 5500.2n 0
+ 5600n 0 5600.2n {vdd} 5660n {vdd} 5660.2n 0 5760n 0 5760.2n {vdd} 5820n {vdd} 5820.2n 0
+ 5920n 0 5920.2n {vdd} 5980n {vdd} 5980.2n 0 6080n 0 6080.2n {vdd} 6140n {vdd} 6140.2n 0
+ 6240n 0 6240.2n {vdd} 6300n {vdd} 6300.2n 0 6400n 0 6400.2n {vdd} 6460n {vdd} 6460.2n 0
+ 6560n 0 6560.2n {vdd} 6620n {vdd} 6620.2n 0 6720n 0 6720.2n {vdd} 6780n {vdd} 6780.2n 0
+ 6880n 0 6880.2n {vdd} 6940n {vdd} 6940.2n 0 7040n 0 7040.2n {vdd} 7100n {vdd} 7100.2n 0
+ 7200n 0 7200.2n {vdd} 7260n {vdd} 7260.2n 0 7360n 0 7360.2n {vdd} 7420n {vdd} 7420.2n 0
+ 7520n 0 7520.2n {vdd})
rconn conn_in conn {rsource}
rconnb connb_in connb {rsource}
vclkc clkc_in 0 pwl(0 0 70n 0 70.2n {vdd} 80n {vdd} 80.2n 0 90n 0 90.2n {vdd} 100n {vdd} 100.2n 0 110n 0
+ 110.2n {vdd} 120n {vdd} 120.2n 0 130n 0 130.2n {vdd} 140n {vdd} 140.2n 0 150n 0 150.2n {vdd}
+ 160n {vdd} 160.2n 0 230n 0 230.2n {vdd} 240n {vdd} 240.2n 0 250n 0 250.2n {vdd} 260n {vdd}
+ 260.2n 0 270n 0 270.2n {vdd} 280n {vdd} 280.2n 0 290n 0 290.2n {vdd} 300n {vdd} 300.2n 0
+ 310n 0 310.2n {vdd} 320n {vdd} 320.2n 0 390n 0 390.2n {vdd} 400n {vdd} 400.2n 0 410n 0
+ 410.2n {vdd} 420n {vdd} 420.2n 0 430n 0 430.2n {vdd} 440n {vdd} 440.2n 0 450n 0 450.2n {vdd}
+ 460n {vdd} 460.2n 0 470n 0 470.2n {vdd} 480n {vdd} 480.2n 0 550n 0 550.2n {vdd} 560n {vdd}
+ 560.2n 0 570n 0 570.2n {vdd} 580n {vdd} 580.2n 0 590n 0 590.2n {vdd} 600n {vdd} 600.2n 0
+ 610n 0 610.2n {vdd} 620n {vdd} 620.2n 0 630n 0 630.2n {vdd} 640n {vdd} 640.2n 0 710n 0
+ 710.2n {vdd} 720n {vdd} 720.2n 0 730n 0 730.2n {vdd} 740n {vdd} 740.2n 0 750n 0 750.2n {vdd}
+ 760n {vdd} 760.2n 0 770n 0 770.2n {vdd} 780n {vdd} 780.2n 0 790n 0 790.2n {vdd} 800n {vdd}
+ 800.2n 0 870n 0 870.2n {vdd} 880n {vdd} 880.2n 0 890n 0 890.2n {vdd} 900n {vdd} 900.2n 0
+ 910n 0 910.2n {vdd} 920n {vdd} 920.2n 0 930n 0 930.2n {vdd} 940n {vdd} 940.2n 0 950n 0
+ 950.2n {vdd} 960n {vdd} 960.2n 0 1030n 0 1030.2n {vdd} 1040n {vdd} 1040.2n 0 1050n 0
+ 1050.2n {vdd} 1060n {vdd} 1060.2n 0 1070n 0 1070.2n {vdd} 1080n {vdd} 1080.2n 0 1090n 0
+ 1090.2n {vdd} 1100n {vdd} 1100.2n 0 1110n 0 1110.2n {vdd} 1120n {vdd} 1120.2n 0 1190n 0
+ 1190.2n {vdd} 1200n {vdd} 1200.2n 0 1210n 0 1210.2n {vdd} 1220n {vdd} 1220.2n 0 1230n 0
+ 1230.2n {vdd} 1240n {vdd} 1240.2n 0 1250n 0 1250.2n {vdd} 1260n {vdd} 1260.2n 0 1270n 0
+ 1270.2n {vdd} 1280n {vdd} 1280.2n 0 1350n 0 1350.2n {vdd} 1360n {vdd} 1360.2n 0 1370n 0
+ 1370.2n {vdd} 1380n {vdd} 1380.2n 0 1390n 0 1390.2n {vdd} 1400n {vdd} 1400.2n 0 1410n 0
+ 1410.2n {vdd} 1420n {vdd} 1420.2n 0 1430n 0 1430.2n {vdd} 1440n {vdd} 1440.2n 0 1510n 0
+ 1510.2n {vdd} 1520n {vdd} 1520.2n 0 1530n 0 1530.2n {vdd} 1540n {vdd} 1540.2n 0 1550n 0
+ 1550.2n {vdd} 1560n {vdd} 1560.2n 0 1570n 0 1570.2n {vdd} 1580n {vdd} 1580.2n 0 1590n 0
+ 1590.2n {vdd} 1600n {vdd} 1600.2n 0 1670n 0 1670.2n {vdd} 1680n {vdd} 1680.2n 0 1690n 0
+ 1690.2n {vdd} 1700n {vdd} 1700.2n 0 1710n 0 1710.2n {vdd} 1720n {vdd} 1720.2n 0 1730n 0
+ 1730.2n {vdd} 1740n {vdd} 1740.2n 0 1750n 0 1750.2n {vdd} 1760n {vdd} 1760.2n 0 1830n 0
+ 1830.2n {vdd} 1840n {vdd} 1840.2n 0 1850n 0 1850.2n {vdd} 1860n {vdd} 1860.2n 0 1870n 0
+ 1870.2n {vdd} 1880n {vdd} 1880.2n 0 1890n 0 1890.2n {vdd} 1900n {vdd} 1900.2n 0 1910n 0
+ 1910.2n {vdd} 1920n {vdd} 1920.2n 0 1990n 0 1990.2n {vdd} 2000n {vdd} 2000.2n 0 2010n 0
+ 2010.2n {vdd} 2020n {vdd} 2020.2n 0 2030n 0 2030.2n {vdd} 2040n {vdd} 2040.2n 0 2050n 0
+ 2050.2n {vdd} 2060n {vdd} 2060.2n 0 2070n 0 2070.2n {vdd} 2080n {vdd} 2080.2n 0 2150n 0
+ 2150.2n {vdd} 2160n {vdd} 2160.2n 0 2170n 0 2170.2n {vdd} 2180n {vdd} 2180.2n 0 2190n 0
+ 2190.2n {vdd} 2200n {vdd} 2200.2n 0 2210n 0 2210.2n {vdd} 2220n {vdd} 2220.2n 0 2230n 0
+ 2230.2n {vdd} 2240n {vdd} 2240.2n 0 2310n 0 2310.2n {vdd} 2320n {vdd} 2320.2n 0 2330n 0
+ 2330.2n {vdd} 2340n {vdd} 2340.2n 0 2350n 0 2350.2n {vdd} 2360n {vdd} 2360.2n 0 2370n 0
+ 2370.2n {vdd} 2380n {vdd} 2380.2n 0 2390n 0 2390.2n {vdd} 2400n {vdd} 2400.2n 0 2470n 0
+ 2470.2n {vdd} 2480n {vdd} 2480.2n 0 2490n 0 2490.2n {vdd} 2500n {vdd} 2500.2n 0 2510n 0
+ 2510.2n {vdd} 2520n {vdd} 2520.2n 0 2530n 0 2530.2n {vdd} 2540n {vdd} 2540.2n 0 2550n 0
+ 2550.2n {vdd} 2560n {vdd} 2560.2n 0 2630n 0 2630.2n {vdd} 2640n {vdd} 2640.2n 0 2650n 0
+ 2650.2n {vdd} 2660n {vdd} 2660.2n 0 2670n 0 2670.2n {vdd} 2680n {vdd} 2680.2n 0 2690n 0
+ 2690.2n {vdd} 2700n {vdd} 2700.2n 0 2710n 0 2710.2n {vdd} 2720n {vdd} 2720.2n 0 2790n 0
+ 2790.2n {vdd} 2800n {vdd} 2800.2n 0 2810n 0 2810.2n {vdd} 2820n {vdd} 2820.2n 0 2830n 0
+ 2830.2n {vdd} 2840n {vdd} 2840.2n 0 2850n 0 2850.2n {vdd} 2860n {vdd} 2860.2n 0 2870n 0
+ 2870.2n {vdd} 2880n {vdd} 2880.2n 0 2950n 0 2950.2n {vdd} 2960n {vdd} 2960.2n 0 2970n 0
+ 2970.2n {vdd} 2980n {vdd} 2980.2n 0 2990n 0 2990.2n {vdd} 3000n {vdd} 3000.2n 0 3010n 0
+ 3010.2n {vdd} 3020n {vdd} 3020.2n 0 3030n 0 3030.2n {vdd} 3040n {vdd} 3040.2n 0 3110n 0
+ 3110.2n {vdd} 3120n {vdd} 3120.2n 0 3130n 0 3130.2n {vdd} 3140n {vdd} 3140.2n 0 3150n 0
+ 3150.2n {vdd} 3160n {vdd} 3160.2n 0 3170n 0 3170.2n {vdd} 3180n {vdd} 3180.2n 0 3190n 0
+ 3190.2n {vdd} 3200n {vdd} 3200.2n 0 3270n 0 3270.2n {vdd} 3280n {vdd} 3280.2n 0 3290n 0
+ 3290.2n {vdd} 3300n {vdd} 3300.2n 0 3310n 0 3310.2n {vdd} 3320n {vdd} 3320.2n 0 3330n 0
+ 3330.2n {vdd} 3340n {vdd} 3340.2n 0 3350n 0 3350.2n {vdd} 3360n {vdd} 3360.2n 0 3430n 0
+ 3430.2n {vdd} 3440n {vdd} 3440.2n 0 3450n 0 3450.2n {vdd} 3460n {vdd} 3460.2n 0 3470n 0
+ 3470.2n {vdd} 3480n {vdd} 3480.2n 0 3490n 0 3490.2n {vdd} 3500n {vdd} 3500.2n 0 3510n 0
+ 3510.2n {vdd} 3520n {vdd} 3520.2n 0 3590n 0 3590.2n {vdd} 3600n {vdd} 3600.2n 0 3610n 0
+ 3610.2n {vdd} 3620n {vdd} 3620.2n 0 3630n 0 3630.2n {vdd} 3640n {vdd} 3640.2n 0 3650n 0
+ 3650.2n {vdd} 3660n {vdd} 3660.2n 0 3670n 0 3670.2n {vdd} 3680n {vdd} 3680.2n 0 3750n 0
+ 3750.2n {vdd} 3760n {vdd} 3760.2n 0 3770n 0 3770.2n {vdd} 3780n {vdd} 3780.2n 0 3790n 0
+ 3790.2n {vdd} 3800n {vdd} 3800.2n 0 3810n 0 3810.2n {vdd} 3820n {vdd} 3820.2n 0 3830n 0
+ 3830.2n {vdd} 3840n {vdd} 3840.2n 0 3910n 0 3910.2n {vdd} 3920n {vdd} 3920.2n 0 3930n 0
+ 3930.2n {vdd} 3940n {vdd} 3940.2n 0 3950n 0 3950.2n {vdd} 3960n {vdd} 3960.2n 0 3970n 0
+ 3970.2n {vdd} 3980n {vdd} 3980.2n 0 3990n 0 3990.2n {vdd} 4000n {vdd} 4000.2n 0 4070n 0
+ 4070.2n {vdd} 4080n {vdd} 4080.2n 0 4090n 0 4090.2n {vdd} 4100n {vdd} 4100.2n 0 4110n 0
+ 4110.2n {vdd} 4120n {vdd} 4120.2n 0 4130n 0 4130.2n {vdd} 4140n {vdd} 4140.2n 0 4150n 0
+ 4150.2n {vdd} 4160n {vdd} 4160.2n 0 4230n 0 4230.2n {vdd} 4240n {vdd} 4240.2n 0 4250n 0
+ 4250.2n {vdd} 4260n {vdd} 4260.2n 0 4270n 0 4270.2n {vdd} 4280n {vdd} 4280.2n 0 4290n 0
+ 4290.2n {vdd} 4300n {vdd} 4300.2n 0 4310n 0 4310.2n {vdd} 4320n {vdd} 4320.2n 0 4390n 0
+ 4390.2n {vdd} 4400n {vdd} 4400.2n 0 4410n 0 4410.2n {vdd} 4420n {vdd} 4420.2n 0 4430n 0
+ 4430.2n {vdd} 4440n {vdd} 4440.2n 0 4450n 0 4450.2n {vdd} 4460n {vdd} 4460.2n 0 4470n 0
+ 4470.2n {vdd} 4480n {vdd} 4480.2n 0 4550n 0 4550.2n {vdd} 4560n {vdd} 4560.2n 0 4570n 0
+ 4570.2n {vdd} 4580n {vdd} 4580.2n 0 4590n 0 4590.2n {vdd} 4600n {vdd} 4600.2n 0 4610n 0
+ 4610.2n {vdd} 4620n {vdd} 4620.2n 0 4630n 0 4630.2n {vdd} 4640n {vdd} 4640.2n 0 4710n 0
+ 4710.2n {vdd} 4720n {vdd} 4720.2n 0 4730n 0 4730.2n {vdd} 4740n {vdd} 4740.2n 0 4750n 0
+ 4750.2n {vdd} 4760n {vdd} 4760.2n 0 4770n 0 4770.2n {vdd} 4780n {vdd} 4780.2n 0 4790n 0
+ 4790.2n {vdd} 4800n {vdd} 4800.2n 0 4870n 0 4870.2n {vdd} 4880n {vdd} 4880.2n 0 4890n 0
+ 4890.2n {vdd} 4900n {vdd} 4900.2n 0 4910n 0 4910.2n {vdd} 4920n {vdd} 4920.2n 0 4930n 0
+ 4930.2n {vdd} 4940n {vdd} 4940.2n 0 4950n 0 4950.2n {vdd} 4960n {vdd} 4960.2n 0 5030n 0
+ 5030.2n {vdd} 5040n {vdd} 5040.2n 0 5050n 0 5050.2n {vdd} 5060n {vdd} 5060.2n 0 5070n 0
+ 5070.2n {vdd} 5080n {vdd} 5080.2n 0 5090n 0 5090.2n {vdd} 5100n {vdd} 5100.2n 0 5110n 0
+ 5110.2n {vdd} 5120n {vdd} 5120.2n 0 5190n 0 5190.2n {vdd} 5200n {vdd} 5200.2n 0 5210n 0
+ 5210.2n {vdd} 5220n {vdd} 5220.2n 0 5230n 0 5230.2n {vdd} 5240n {vdd} 5240.2n 0 5250n 0
+ 5250.2n {vdd} 5260n {vdd} 5260.2n 0 5270n 0 5270.2n {vdd} 5280n {vdd} 5280.2n 0 5350n 0
+ 5350.2n {vdd} 5360n {vdd} 5360.2n 0 5370n 0 5370.2n {vdd} 5380n {vdd} 5380.2n 0 5390n 0
+ 5390.2n {vdd} 5400n {vdd} 5400.2n 0 5410n 0 5410.2n {vdd} 5420n {vdd} 5420.2n 0 5430n 0
+ 5430.2n {vdd} 5440n {vdd} 5440.2n 0 5510n 0 5510.2n {vdd} 5520n {vdd} 5520.2n 0 5530n 0
+ 5530.2n {vdd} 5540n {vdd} 5540.2n 0 5550n 0 5550.2n {vdd} 5560n {vdd} 5560.2n 0 5570n 0
+ 5570.2n {vdd} 5580n {vdd} 5580.2n 0 5590n 0 5590.2n {vdd} 5600n {vdd} 5600.2n 0 5670n 0
+ 5670.2n {vdd} 5680n {vdd} 5680.2n 0 5690n 0 5690.2n {vdd} 5700n {vdd} 5700.2n 0 5710n 0
+ 5710.2n {vdd} 5720n {vdd} 5720.2n 0 5730n 0 5730.2n {vdd} 5740n {vdd} 5740.2n 0 5750n 0
+ 5750.2n {vdd} 5760n {vdd} 5760.2n 0 5830n 0 5830.2n {vdd} 5840n {vdd} 5840.2n 0 5850n 0
+ 5850.2n {vdd} 5860n {vdd} 5860.2n 0 5870n 0 5870.2n {vdd} 5880n {vdd} 5880.2n 0 5890n 0
+ 5890.2n {vdd} 5900n {vdd} 5900.2n 0 5910n 0 5910.2n {vdd} 5920n {vdd} 5920.2n 0 5990n 0
+ 5990.2n {vdd} 6000n {vdd} 6000.2n 0 6010n 0 6010.2n {vdd} 6020n {vdd} 6020.2n 0 6030n 0
+ 6030.2n {vdd} 6040n {vdd} 6040.2n 0 6050n 0 6050.2n {vdd} 6060n {vdd} 6060.2n 0 6070n 0
+ 6070.2n {vdd} 6080n {vdd} 6080.2n 0 6150n 0 6150.2n {vdd} 6160n {vdd} 6160.2n 0 6170n 0
+ 6170.2n {vdd} 6180n {vdd} 6180.2n 0 6190n 0 6190.2n {vdd} 6200n {vdd} 6200.2n 0 6210n 0
+ 6210.2n {vdd} 6220n {vdd} 6220.2n 0 6230n 0 6230.2n {vdd} 6240n {vdd} 6240.2n 0 6310n 0
+ 6310.2n {vdd} 6320n {vdd} 6320.2n 0 6330n 0 6330.2n {vdd} 6340n {vdd} 6340.2n 0 6350n 0
+ 6350.2n {vdd} 6360n {vdd} 6360.2n 0 6370n 0 6370.2n {vdd} 6380n {vdd} 6380.2n 0 6390n 0
+ 6390.2n {vdd} 6400n {vdd} 6400.2n 0 6470n 0 6470.2n {vdd} 6480n {vdd} 6480.2n 0 6490n 0
+ 6490.2n {vdd} 6500n {vdd} 6500.2n 0 6510n 0 6510.2n {vdd} 6520n {vdd} 6520.2n 0 6530n 0
+ 6530.2n {vdd} 6540n {vdd} 6540.2n 0 6550n 0 6550.2n {vdd} 6560n {vdd} 6560.2n 0 6630n 0
+ 6630.2n {vdd} 6640n {vdd} 6640.2n 0 6650n 0 6650.2n {vdd} 6660n {vdd} 6660.2n 0 6670n 0
+ 6670.2n {vdd} 6680n {vdd} 6680.2n 0 6690n 0 6690.2n {vdd} 6700n {vdd} 6700.2n 0 6710n 0
+ 6710.2n {vdd} 6720n {vdd} 6720.2n 0 6790n 0 6790.2n {vdd} 6800n {vdd} 6800.2n 0 6810n 0
+ 6810.2n {vdd} 6820n {vdd} 6820.2n 0 6830n 0 6830.2n {vdd} 6840n {vdd} 6840.2n 0 6850n 0
+ 6850.2n {vdd} 6860n {vdd} 6860.2n 0 6870n 0 6870.2n {vdd} 6880n {vdd} 6880.2n 0 6950n 0
+ 6950.2n {vdd} 6960n {vdd} 6960.2n 0 6970n 0 6970.2n {vdd} 6980n {vdd} 6980.2n 0 6990n 0
+ 6990.2n {vdd} 7000n {vdd} 7000.2n 0 7010n 0 7010.2n {vdd} 7020n {vdd} 7020.2n 0 7030n 0
+ 7030.2n {vdd} 7040n {vdd} 7040.2n 0 7110n 0 7110.2n {vdd} 7120n {vdd} 7120.2n 0 7130n 0
+ 7130.2n {vdd} 7140n {vdd} 7140.2n 0 7150n 0 7150.2n {vdd} 7160n {vdd} 7160.2n 0 7170n 0
+ 7170.2n {vdd} 7180n {vdd} 7180.2n 0 7190n 0 7190.2n {vdd} 7200n {vdd} 7200.2n 0 7270n 0
+ 7270.2n {vdd} 7280n {vdd} 7280.2n 0 7290n 0 7290.2n {vdd} 7300n {vdd} 7300.2n 0 7310n 0
+ 7310.2n {vdd} 7320n {vdd} 7320.2n 0 7330n 0 7330.2n {vdd} 7340n {vdd} 7340.2n 0 7350n 0
+ 7350.2n {vdd} 7360n {vdd} 7360.2n 0 7430n 0 7430.2n {vdd} 7440n {vdd} 7440.2n 0 7450n 0
+ 7450.2n {vdd} 7460n {vdd} 7460.2n 0 7470n 0 7470.2n {vdd} 7480n {vdd} 7480.2n 0 7490n 0
+ 7490.2n {vdd} 7500n {vdd} 7500.2n 0 7510n 0 7510.2n {vdd} 7520n {vdd} 7520.2n 0)
rclkc clkc_in clkc {rsource}

* the converter as in dinqa_top; VDAC's wiring comes with dinqa_cdac's loads, split from the column's extraction
xcolumn bl blb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 pre preb cl vdda 0 dinqa_column
xcdac vdac d4 d3 d2 d1 d0 rstd rstdb vdda 0 dinqa_cdac
xcomparator cl vdac conn connb clkc dec vdda 0 dinqa_comparator

* sar latches of dinqa_ctrl on DEC, the trial bit open while CLKC is high
xsar4 dec clkc vdda 0 0 vdda vdda sar4 sky130_fd_sc_hd__dlrtp_1
xsar3 dec 0 vdda 0 0 vdda vdda sar3 sky130_fd_sc_hd__dlrtp_1
xsar2 dec 0 vdda 0 0 vdda vdda sar2 sky130_fd_sc_hd__dlrtp_1
xsar1 dec 0 vdda 0 0 vdda vdda sar1 sky130_fd_sc_hd__dlrtp_1
xsar0 dec 0 vdda 0 0 vdda vdda sar0 sky130_fd_sc_hd__dlrtp_1

.options method=gear reltol=1e-4
.save v(vdda) v(cl) v(vdac) v(clkc) v(dec)
.control
set num_threads=1
set filetype=binary
tran 0.1n 7540n
write dac_levels.raw
.endc
.end
