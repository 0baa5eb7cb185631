dinqa comparator resolution at every level

.param vdd=1.62
.param lsb={vdd/32} delta={lsb/8}

vsupply vdda 0 {vdd}

* common mode, one level of 1/32 to 31/32 of VDD every 80 ns
vstair stair 0 pwl(
+ 0 {lsb}
+ 160n {1*lsb} 161n {2*lsb}
+ 240n {2*lsb} 241n {3*lsb}
+ 320n {3*lsb} 321n {4*lsb}
+ 400n {4*lsb} 401n {5*lsb}
+ 480n {5*lsb} 481n {6*lsb}
+ 560n {6*lsb} 561n {7*lsb}
+ 640n {7*lsb} 641n {8*lsb}
+ 720n {8*lsb} 721n {9*lsb}
+ 800n {9*lsb} 801n {10*lsb}
+ 880n {10*lsb} 881n {11*lsb}
+ 960n {11*lsb} 961n {12*lsb}
+ 1040n {12*lsb} 1041n {13*lsb}
+ 1120n {13*lsb} 1121n {14*lsb}
+ 1200n {14*lsb} 1201n {15*lsb}
+ 1280n {15*lsb} 1281n {16*lsb}
+ 1360n {16*lsb} 1361n {17*lsb}
+ 1440n {17*lsb} 1441n {18*lsb}
+ 1520n {18*lsb} 1521n {19*lsb}
+ 1600n {19*lsb} 1601n {20*lsb}
+ 1680n {20*lsb} 1681n {21*lsb}
+ 1760n {21*lsb} 1761n {22*lsb}
+ 1840n {22*lsb} 1841n {23*lsb}
+ 1920n {23*lsb} 1921n {24*lsb}
+ 2000n {24*lsb} 2001n {25*lsb}
+ 2080n {25*lsb} 2081n {26*lsb}
+ 2160n {26*lsb} 2161n {27*lsb}
+ 2240n {27*lsb} 2241n {28*lsb}
+ 2320n {28*lsb} 2321n {29*lsb}
+ 2400n {29*lsb} 2401n {30*lsb}
+ 2480n {30*lsb} 2481n {31*lsb}
+ )

* 1/8 LSB of alternating sign: slot 0 primes DEC low, then each level takes + and -
vdiffp sourcep stair pulse({-delta/2} {delta/2} 80n 1n 1n 39n 80n)
vdiffn sourcen stair pulse({delta/2} {-delta/2} 80n 1n 1n 39n 80n)

* lines and their source impedance
rlinep sourcep inp 2k
rlinen sourcen inn 2k
xlinep inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xlinen inn 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
cwirep inp 0 20f
cwiren inn 0 20f

vconn conndrive 0 pulse(0 {vdd} 20n 0.2n 0.2n 10u 20u)
vconnb connbdrive 0 pulse({vdd} 0 20n 0.2n 0.2n 10u 20u)
rconn conndrive conn 1k
rconnb connbdrive connb 1k

* fires 25 ns into each 40 ns slot, so the lines settle for six time constants
vclkc clkcdrive 0 pulse(0 {vdd} 65n 0.2n 0.2n 9.8n 40n)
rclkc clkcdrive clkc 1k

xcomparator inp inn conn connb clkc dec vdda 0 dinqa_comparator

* the five SAR latches of dinqa_ctrl, closed
xsar4 dec 0 vdda 0 0 vdda vdda code4 sky130_fd_sc_hd__dlrtp_1
xsar3 dec 0 vdda 0 0 vdda vdda code3 sky130_fd_sc_hd__dlrtp_1
xsar2 dec 0 vdda 0 0 vdda vdda code2 sky130_fd_sc_hd__dlrtp_1
xsar1 dec 0 vdda 0 0 vdda vdda code1 sky130_fd_sc_hd__dlrtp_1
xsar0 dec 0 vdda 0 0 vdda vdda code0 sky130_fd_sc_hd__dlrtp_1

.option reltol=1e-4

.save v(inp) v(inn) v(clkc) v(dec)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 2560n
wrdata resolution.dat v(inp) v(inn) v(clkc) v(dec)
.endc

.end
