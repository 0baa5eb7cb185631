dinqa DAC alone through the conversions to the odd codes, the comparator's open switch as load
* written by python3 -m dinqa.levels conversion; edit the plan there, not this file
.param rsource=200
.include ../build/xschem/dinqa_comparator.spice
.include ../spice/dinqa_cdac.spice

* supply
vvdda vdda_in 0 {vdd}
rvdda vdda_in vdda 0.5

* reset, then the path to each code, groups moved fast (FASTB low) while CONN would be high
vrstd rstd_in 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 190n 0 190.2n {vdd} 200n {vdd} 200.2n 0 350n 0 350.2n {vdd}
+ 360n {vdd} 360.2n 0 510n 0 510.2n {vdd} 520n {vdd} 520.2n 0 670n 0 670.2n {vdd} 680n {vdd}
+ 680.2n 0 830n 0 830.2n {vdd} 840n {vdd} 840.2n 0 990n 0 990.2n {vdd} 1000n {vdd} 1000.2n 0
+ 1150n 0 1150.2n {vdd} 1160n {vdd} 1160.2n 0 1310n 0 1310.2n {vdd} 1320n {vdd} 1320.2n 0
+ 1470n 0 1470.2n {vdd} 1480n {vdd} 1480.2n 0 1630n 0 1630.2n {vdd} 1640n {vdd} 1640.2n 0
+ 1790n 0 1790.2n {vdd} 1800n {vdd} 1800.2n 0 1950n 0 1950.2n {vdd} 1960n {vdd} 1960.2n 0
+ 2110n 0 2110.2n {vdd} 2120n {vdd} 2120.2n 0 2270n 0 2270.2n {vdd} 2280n {vdd} 2280.2n 0
+ 2430n 0 2430.2n {vdd} 2440n {vdd} 2440.2n 0)
vrstdb rstdb_in 0 pwl(0 0 40n 0 40.2n {vdd} 190n {vdd} 190.2n 0 200n 0 200.2n {vdd} 350n {vdd} 350.2n 0 360n 0
+ 360.2n {vdd} 510n {vdd} 510.2n 0 520n 0 520.2n {vdd} 670n {vdd} 670.2n 0 680n 0 680.2n {vdd}
+ 830n {vdd} 830.2n 0 840n 0 840.2n {vdd} 990n {vdd} 990.2n 0 1000n 0 1000.2n {vdd} 1150n {vdd}
+ 1150.2n 0 1160n 0 1160.2n {vdd} 1310n {vdd} 1310.2n 0 1320n 0 1320.2n {vdd} 1470n {vdd}
+ 1470.2n 0 1480n 0 1480.2n {vdd} 1630n {vdd} 1630.2n 0 1640n 0 1640.2n {vdd} 1790n {vdd}
+ 1790.2n 0 1800n 0 1800.2n {vdd} 1950n {vdd} 1950.2n 0 1960n 0 1960.2n {vdd} 2110n {vdd}
+ 2110.2n 0 2120n 0 2120.2n {vdd} 2270n {vdd} 2270.2n 0 2280n 0 2280.2n {vdd} 2430n {vdd}
+ 2430.2n 0 2440n 0 2440.2n {vdd})
rrstd rstd_in rstd {rsource}
rrstdb rstdb_in rstdb {rsource}
vfastb fastb_in 0 pwl(0 {vdd} 60n {vdd} 60.2n 0 160n 0 160.2n {vdd} 220n {vdd} 220.2n 0 320n 0 320.2n {vdd}
+ 380n {vdd} 380.2n 0 480n 0 480.2n {vdd} 540n {vdd} 540.2n 0 640n 0 640.2n {vdd} 700n {vdd}
+ 700.2n 0 800n 0 800.2n {vdd} 860n {vdd} 860.2n 0 960n 0 960.2n {vdd} 1020n {vdd} 1020.2n 0
+ 1120n 0 1120.2n {vdd} 1180n {vdd} 1180.2n 0 1280n 0 1280.2n {vdd} 1340n {vdd} 1340.2n 0
+ 1440n 0 1440.2n {vdd} 1500n {vdd} 1500.2n 0 1600n 0 1600.2n {vdd} 1660n {vdd} 1660.2n 0
+ 1760n 0 1760.2n {vdd} 1820n {vdd} 1820.2n 0 1920n 0 1920.2n {vdd} 1980n {vdd} 1980.2n 0
+ 2080n 0 2080.2n {vdd} 2140n {vdd} 2140.2n 0 2240n 0 2240.2n {vdd} 2300n {vdd} 2300.2n 0
+ 2400n 0 2400.2n {vdd} 2460n {vdd} 2460.2n 0 2560n 0 2560.2n {vdd})
rfastb fastb_in fastb {rsource}
vds3 ds3_in 0 pwl(0 0 50n 0 50.2n {vdd} 80n {vdd} 80.2n 0 210n 0 210.2n {vdd} 240n {vdd} 240.2n 0 370n 0
+ 370.2n {vdd} 400n {vdd} 400.2n 0 530n 0 530.2n {vdd} 560n {vdd} 560.2n 0 690n 0 690.2n {vdd}
+ 720n {vdd} 720.2n 0 850n 0 850.2n {vdd} 880n {vdd} 880.2n 0 1010n 0 1010.2n {vdd} 1040n {vdd}
+ 1040.2n 0 1170n 0 1170.2n {vdd} 1200n {vdd} 1200.2n 0 1330n 0 1330.2n {vdd} 1450n {vdd}
+ 1450.2n 0 1490n 0 1490.2n {vdd} 1610n {vdd} 1610.2n 0 1650n 0 1650.2n {vdd} 1770n {vdd}
+ 1770.2n 0 1810n 0 1810.2n {vdd} 1930n {vdd} 1930.2n 0 1970n 0 1970.2n {vdd} 2090n {vdd}
+ 2090.2n 0 2130n 0 2130.2n {vdd} 2250n {vdd} 2250.2n 0 2290n 0 2290.2n {vdd} 2410n {vdd}
+ 2410.2n 0 2450n 0 2450.2n {vdd} 2570n {vdd} 2570.2n 0)
rds3 ds3_in ds3 {rsource}
vds2 ds2_in 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 210n 0 210.2n {vdd} 260n {vdd} 260.2n 0 370n 0
+ 370.2n {vdd} 420n {vdd} 420.2n 0 530n 0 530.2n {vdd} 580n {vdd} 580.2n 0 690n 0 690.2n {vdd}
+ 810n {vdd} 810.2n 0 850n 0 850.2n {vdd} 970n {vdd} 970.2n 0 1010n 0 1010.2n {vdd} 1130n {vdd}
+ 1130.2n 0 1170n 0 1170.2n {vdd} 1290n {vdd} 1290.2n 0 1330n 0 1330.2n {vdd} 1380n {vdd}
+ 1380.2n 0 1490n 0 1490.2n {vdd} 1540n {vdd} 1540.2n 0 1650n 0 1650.2n {vdd} 1700n {vdd}
+ 1700.2n 0 1810n 0 1810.2n {vdd} 1860n {vdd} 1860.2n 0 1970n 0 1970.2n {vdd} 2090n {vdd}
+ 2090.2n 0 2130n 0 2130.2n {vdd} 2250n {vdd} 2250.2n 0 2290n 0 2290.2n {vdd} 2410n {vdd}
+ 2410.2n 0 2450n 0 2450.2n {vdd} 2570n {vdd} 2570.2n 0)
rds2 ds2_in ds2 {rsource}
vds1 ds1_in 0 pwl(0 0 50n 0 50.2n {vdd} 120n {vdd} 120.2n 0 210n 0 210.2n {vdd} 280n {vdd} 280.2n 0 370n 0
+ 370.2n {vdd} 490n {vdd} 490.2n 0 530n 0 530.2n {vdd} 650n {vdd} 650.2n 0 690n 0 690.2n {vdd}
+ 760n {vdd} 760.2n 0 850n 0 850.2n {vdd} 920n {vdd} 920.2n 0 1010n 0 1010.2n {vdd} 1130n {vdd}
+ 1130.2n 0 1170n 0 1170.2n {vdd} 1290n {vdd} 1290.2n 0 1330n 0 1330.2n {vdd} 1400n {vdd}
+ 1400.2n 0 1490n 0 1490.2n {vdd} 1560n {vdd} 1560.2n 0 1650n 0 1650.2n {vdd} 1770n {vdd}
+ 1770.2n 0 1810n 0 1810.2n {vdd} 1930n {vdd} 1930.2n 0 1970n 0 1970.2n {vdd} 2040n {vdd}
+ 2040.2n 0 2130n 0 2130.2n {vdd} 2200n {vdd} 2200.2n 0 2290n 0 2290.2n {vdd} 2410n {vdd}
+ 2410.2n 0 2450n 0 2450.2n {vdd} 2570n {vdd} 2570.2n 0)
rds1 ds1_in ds1 {rsource}
vds0 ds0_in 0 pwl(0 0 50n 0 50.2n {vdd} 140n {vdd} 140.2n 0 210n 0 210.2n {vdd} 330n {vdd} 330.2n 0 370n 0
+ 370.2n {vdd} 460n {vdd} 460.2n 0 530n 0 530.2n {vdd} 650n {vdd} 650.2n 0 690n 0 690.2n {vdd}
+ 780n {vdd} 780.2n 0 850n 0 850.2n {vdd} 970n {vdd} 970.2n 0 1010n 0 1010.2n {vdd} 1100n {vdd}
+ 1100.2n 0 1170n 0 1170.2n {vdd} 1290n {vdd} 1290.2n 0 1330n 0 1330.2n {vdd} 1420n {vdd}
+ 1420.2n 0 1490n 0 1490.2n {vdd} 1610n {vdd} 1610.2n 0 1650n 0 1650.2n {vdd} 1740n {vdd}
+ 1740.2n 0 1810n 0 1810.2n {vdd} 1930n {vdd} 1930.2n 0 1970n 0 1970.2n {vdd} 2060n {vdd}
+ 2060.2n 0 2130n 0 2130.2n {vdd} 2250n {vdd} 2250.2n 0 2290n 0 2290.2n {vdd} 2380n {vdd}
+ 2380.2n 0 2450n 0 2450.2n {vdd} 2570n {vdd} 2570.2n 0)
rds0 ds0_in ds0 {rsource}
vdsx dsx_in 0 pwl(0 0 50n 0 50.2n {vdd} 170n {vdd} 170.2n 0 210n 0 210.2n {vdd} 330n {vdd} 330.2n 0 370n 0
+ 370.2n {vdd} 490n {vdd} 490.2n 0 530n 0 530.2n {vdd} 650n {vdd} 650.2n 0 690n 0 690.2n {vdd}
+ 810n {vdd} 810.2n 0 850n 0 850.2n {vdd} 970n {vdd} 970.2n 0 1010n 0 1010.2n {vdd} 1130n {vdd}
+ 1130.2n 0 1170n 0 1170.2n {vdd} 1290n {vdd} 1290.2n 0 1330n 0 1330.2n {vdd} 1450n {vdd}
+ 1450.2n 0 1490n 0 1490.2n {vdd} 1610n {vdd} 1610.2n 0 1650n 0 1650.2n {vdd} 1770n {vdd}
+ 1770.2n 0 1810n 0 1810.2n {vdd} 1930n {vdd} 1930.2n 0 1970n 0 1970.2n {vdd} 2090n {vdd}
+ 2090.2n 0 2130n 0 2130.2n {vdd} 2250n {vdd} 2250.2n 0 2290n 0 2290.2n {vdd} 2410n {vdd}
+ 2410.2n 0 2450n 0 2450.2n {vdd} 2570n {vdd} 2570.2n 0)
rdsx dsx_in dsx {rsource}
vdm3 dm3_in 0 pwl(0 0 1360n 0 1360.2n {vdd} 1450n {vdd} 1450.2n 0 1520n 0 1520.2n {vdd} 1610n {vdd} 1610.2n 0
+ 1680n 0 1680.2n {vdd} 1770n {vdd} 1770.2n 0 1840n 0 1840.2n {vdd} 1930n {vdd} 1930.2n 0
+ 2000n 0 2000.2n {vdd} 2090n {vdd} 2090.2n 0 2160n 0 2160.2n {vdd} 2250n {vdd} 2250.2n 0
+ 2320n 0 2320.2n {vdd} 2410n {vdd} 2410.2n 0 2480n 0 2480.2n {vdd} 2570n {vdd} 2570.2n 0)
rdm3 dm3_in dm3 {rsource}
vdm2 dm2_in 0 pwl(0 0 740n 0 740.2n {vdd} 810n {vdd} 810.2n 0 900n 0 900.2n {vdd} 970n {vdd} 970.2n 0 1060n 0
+ 1060.2n {vdd} 1130n {vdd} 1130.2n 0 1220n 0 1220.2n {vdd} 1290n {vdd} 1290.2n 0 2020n 0
+ 2020.2n {vdd} 2090n {vdd} 2090.2n 0 2180n 0 2180.2n {vdd} 2250n {vdd} 2250.2n 0 2340n 0
+ 2340.2n {vdd} 2410n {vdd} 2410.2n 0 2500n 0 2500.2n {vdd} 2570n {vdd} 2570.2n 0)
rdm2 dm2_in dm2 {rsource}
vdm1 dm1_in 0 pwl(0 0 440n 0 440.2n {vdd} 490n {vdd} 490.2n 0 600n 0 600.2n {vdd} 650n {vdd} 650.2n 0 1080n 0
+ 1080.2n {vdd} 1130n {vdd} 1130.2n 0 1240n 0 1240.2n {vdd} 1290n {vdd} 1290.2n 0 1720n 0
+ 1720.2n {vdd} 1770n {vdd} 1770.2n 0 1880n 0 1880.2n {vdd} 1930n {vdd} 1930.2n 0 2360n 0
+ 2360.2n {vdd} 2410n {vdd} 2410.2n 0 2520n 0 2520.2n {vdd} 2570n {vdd} 2570.2n 0)
rdm1 dm1_in dm1 {rsource}
vdm0 dm0_in 0 pwl(0 0 300n 0 300.2n {vdd} 330n {vdd} 330.2n 0 620n 0 620.2n {vdd} 650n {vdd} 650.2n 0 940n 0
+ 940.2n {vdd} 970n {vdd} 970.2n 0 1260n 0 1260.2n {vdd} 1290n {vdd} 1290.2n 0 1580n 0
+ 1580.2n {vdd} 1610n {vdd} 1610.2n 0 1900n 0 1900.2n {vdd} 1930n {vdd} 1930.2n 0 2220n 0
+ 2220.2n {vdd} 2250n {vdd} 2250.2n 0 2540n 0 2540.2n {vdd} 2570n {vdd} 2570.2n 0)
rdm0 dm0_in dm0 {rsource}

* firing edges of CLKC to time the readings, not wired to the comparator, which stays idle
vfire fire 0 pwl(0 0 70n 0 70.2n {vdd} 80n {vdd} 80.2n 0 90n 0 90.2n {vdd} 100n {vdd} 100.2n 0 110n 0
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
+ 2550.2n {vdd} 2560n {vdd} 2560.2n 0)

xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb vdda 0 dinqa_cdac

* load: the comparator with both input switches open
rinp inp 0 {rsource}
rconn conn 0 {rsource}
rclkc clkc 0 {rsource}
vconnb connb_in 0 {vdd}
rconnb connb_in connb {rsource}
xload inp vdac conn connb clkc dec vdda 0 dinqa_comparator
cdec dec 0 10f

* steps of 0.25 ns at most, as every level has settled for 10 ns when read (0.1 ns moves none by 0.001 LSB)
.options method=gear reltol=1e-4
.save v(vdda) v(vdac) v(fire)
.control
set num_threads=1
set filetype=binary
tran 0.25n 2580n
write dac_conversion.raw
.endc
.end
