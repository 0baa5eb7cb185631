v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IN3}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=IN2}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=IN1}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=IN0}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=INX}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=FASTB}
C {opin.sym} -600 -160 0 0 {name=p7 lab=P3}
C {opin.sym} -600 -120 0 0 {name=p8 lab=P2}
C {opin.sym} -600 -80 0 0 {name=p9 lab=P1}
C {opin.sym} -600 -40 0 0 {name=p10 lab=P0}
C {opin.sym} -600 0 0 0 {name=p11 lab=PX}
C {iopin.sym} -600 40 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -600 80 0 0 {name=p13 lab=VSS}
T {one driver per unit group, units 8, 4, 2, 1 and 1} 0 -200 0 0 0.2 0.2 {}
T {PGATE and NGATE are driven apart, so the plate stage never conducts through while NGATE rises slowly.} 0 -160 0 0 0.2 0.2 {}
T {The limiter, gate on VSS, sets the slow NGATE rise at the release in DONE and at RST_N; the 8-unit and 4-unit groups, which move VDAC most, have the slowest.} 0 -120 0 0 0.2 0.2 {}
T {FASTB low bypasses it, so a split group lowered in a conversion falls as fast as a main group rises.} 0 -80 0 0 0.2 0.2 {}
T {8 units} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=lM1g sig_type=std_logic lab=IN3}
C {lab_pin.sym} 20 70 0 1 {name=lM1d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 130 0 1 {name=lM1s sig_type=std_logic lab=PGATE3}
C {lab_pin.sym} 20 100 0 1 {name=lM1b sig_type=std_logic lab=VDDA}
T {plate pmos off at once} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=lM2g sig_type=std_logic lab=IN3}
C {lab_pin.sym} 20 270 0 1 {name=lM2d sig_type=std_logic lab=PGATE3}
C {lab_pin.sym} 20 330 0 1 {name=lM2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=lM2b sig_type=std_logic lab=VSS}
T {plate pmos on} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=lM3g sig_type=std_logic lab=IN3}
C {lab_pin.sym} 20 470 0 1 {name=lM3d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 530 0 1 {name=lM3s sig_type=std_logic lab=PULL3}
C {lab_pin.sym} 20 500 0 1 {name=lM3b sig_type=std_logic lab=VDDA}
T {switch at the supply end} 90 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M4 L=3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=lM4g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 670 0 1 {name=lM4d sig_type=std_logic lab=PULL3}
C {lab_pin.sym} 20 730 0 1 {name=lM4s sig_type=std_logic lab=NGATE3}
C {lab_pin.sym} 20 700 0 1 {name=lM4b sig_type=std_logic lab=VDDA}
T {limiter, slow release} 90 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=lM5g sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 20 870 0 1 {name=lM5d sig_type=std_logic lab=PULL3}
C {lab_pin.sym} 20 930 0 1 {name=lM5s sig_type=std_logic lab=NGATE3}
C {lab_pin.sym} 20 900 0 1 {name=lM5b sig_type=std_logic lab=VDDA}
T {bypass in a conversion} 90 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=lM6g sig_type=std_logic lab=IN3}
C {lab_pin.sym} 20 1070 0 1 {name=lM6d sig_type=std_logic lab=NGATE3}
C {lab_pin.sym} 20 1130 0 1 {name=lM6s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=lM6b sig_type=std_logic lab=VSS}
T {plate nmos off at once} 90 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M7 L=0.15 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=lM7g sig_type=std_logic lab=PGATE3}
C {lab_pin.sym} 20 1270 0 1 {name=lM7d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1330 0 1 {name=lM7s sig_type=std_logic lab=P3}
C {lab_pin.sym} 20 1300 0 1 {name=lM7b sig_type=std_logic lab=VDDA}
T {0.6 per unit, settles in 3.4 ns at ss against 10 ns to firing} 90 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M8 L=0.15 W=4.08 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=lM8g sig_type=std_logic lab=NGATE3}
C {lab_pin.sym} 20 1470 0 1 {name=lM8d sig_type=std_logic lab=P3}
C {lab_pin.sym} 20 1530 0 1 {name=lM8s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=lM8b sig_type=std_logic lab=VSS}
T {0.51 per unit, scaled with the PMOS, a lowered group settles as fast} 90 1490 0 0 0.2 0.2 {}
T {4 units} 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=lM9g sig_type=std_logic lab=IN2}
C {lab_pin.sym} 1020 70 0 1 {name=lM9d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 130 0 1 {name=lM9s sig_type=std_logic lab=PGATE2}
C {lab_pin.sym} 1020 100 0 1 {name=lM9b sig_type=std_logic lab=VDDA}
T {plate pmos off at once} 1090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=lM10g sig_type=std_logic lab=IN2}
C {lab_pin.sym} 1020 270 0 1 {name=lM10d sig_type=std_logic lab=PGATE2}
C {lab_pin.sym} 1020 330 0 1 {name=lM10s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=lM10b sig_type=std_logic lab=VSS}
T {plate pmos on} 1090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=lM11g sig_type=std_logic lab=IN2}
C {lab_pin.sym} 1020 470 0 1 {name=lM11d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 530 0 1 {name=lM11s sig_type=std_logic lab=PULL2}
C {lab_pin.sym} 1020 500 0 1 {name=lM11b sig_type=std_logic lab=VDDA}
T {switch at the supply end} 1090 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=lM12g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 670 0 1 {name=lM12d sig_type=std_logic lab=PULL2}
C {lab_pin.sym} 1020 730 0 1 {name=lM12s sig_type=std_logic lab=NGATE2}
C {lab_pin.sym} 1020 700 0 1 {name=lM12b sig_type=std_logic lab=VDDA}
T {limiter, slow release} 1090 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=lM13g sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1020 870 0 1 {name=lM13d sig_type=std_logic lab=PULL2}
C {lab_pin.sym} 1020 930 0 1 {name=lM13s sig_type=std_logic lab=NGATE2}
C {lab_pin.sym} 1020 900 0 1 {name=lM13b sig_type=std_logic lab=VDDA}
T {bypass in a conversion} 1090 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1100 0 0 {name=lM14g sig_type=std_logic lab=IN2}
C {lab_pin.sym} 1020 1070 0 1 {name=lM14d sig_type=std_logic lab=NGATE2}
C {lab_pin.sym} 1020 1130 0 1 {name=lM14s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1100 0 1 {name=lM14b sig_type=std_logic lab=VSS}
T {plate nmos off at once} 1090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=M15 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1300 0 0 {name=lM15g sig_type=std_logic lab=PGATE2}
C {lab_pin.sym} 1020 1270 0 1 {name=lM15d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 1330 0 1 {name=lM15s sig_type=std_logic lab=P2}
C {lab_pin.sym} 1020 1300 0 1 {name=lM15b sig_type=std_logic lab=VDDA}
T {0.6 per unit, settles in 3.4 ns at ss against 10 ns to firing} 1090 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M16 L=0.15 W=2.04 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=lM16g sig_type=std_logic lab=NGATE2}
C {lab_pin.sym} 1020 1470 0 1 {name=lM16d sig_type=std_logic lab=P2}
C {lab_pin.sym} 1020 1530 0 1 {name=lM16s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1500 0 1 {name=lM16b sig_type=std_logic lab=VSS}
T {0.51 per unit, scaled with the PMOS, a lowered group settles as fast} 1090 1490 0 0 0.2 0.2 {}
T {2 units} 2000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=lM17g sig_type=std_logic lab=IN1}
C {lab_pin.sym} 2020 70 0 1 {name=lM17d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 130 0 1 {name=lM17s sig_type=std_logic lab=PGATE1}
C {lab_pin.sym} 2020 100 0 1 {name=lM17b sig_type=std_logic lab=VDDA}
T {plate pmos off at once} 2090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=lM18g sig_type=std_logic lab=IN1}
C {lab_pin.sym} 2020 270 0 1 {name=lM18d sig_type=std_logic lab=PGATE1}
C {lab_pin.sym} 2020 330 0 1 {name=lM18s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=lM18b sig_type=std_logic lab=VSS}
T {plate pmos on} 2090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=lM19g sig_type=std_logic lab=IN1}
C {lab_pin.sym} 2020 470 0 1 {name=lM19d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 530 0 1 {name=lM19s sig_type=std_logic lab=PULL1}
C {lab_pin.sym} 2020 500 0 1 {name=lM19b sig_type=std_logic lab=VDDA}
T {switch at the supply end} 2090 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=M20 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 700 0 0 {name=lM20g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 670 0 1 {name=lM20d sig_type=std_logic lab=PULL1}
C {lab_pin.sym} 2020 730 0 1 {name=lM20s sig_type=std_logic lab=NGATE1}
C {lab_pin.sym} 2020 700 0 1 {name=lM20b sig_type=std_logic lab=VDDA}
T {limiter, slow release} 2090 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=lM21g sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 2020 870 0 1 {name=lM21d sig_type=std_logic lab=PULL1}
C {lab_pin.sym} 2020 930 0 1 {name=lM21s sig_type=std_logic lab=NGATE1}
C {lab_pin.sym} 2020 900 0 1 {name=lM21b sig_type=std_logic lab=VDDA}
T {bypass in a conversion} 2090 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=lM22g sig_type=std_logic lab=IN1}
C {lab_pin.sym} 2020 1070 0 1 {name=lM22d sig_type=std_logic lab=NGATE1}
C {lab_pin.sym} 2020 1130 0 1 {name=lM22s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1100 0 1 {name=lM22b sig_type=std_logic lab=VSS}
T {plate nmos off at once} 2090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=M23 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=lM23g sig_type=std_logic lab=PGATE1}
C {lab_pin.sym} 2020 1270 0 1 {name=lM23d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 1330 0 1 {name=lM23s sig_type=std_logic lab=P1}
C {lab_pin.sym} 2020 1300 0 1 {name=lM23b sig_type=std_logic lab=VDDA}
T {0.6 per unit, settles in 3.4 ns at ss against 10 ns to firing} 2090 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M24 L=0.15 W=1.02 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=lM24g sig_type=std_logic lab=NGATE1}
C {lab_pin.sym} 2020 1470 0 1 {name=lM24d sig_type=std_logic lab=P1}
C {lab_pin.sym} 2020 1530 0 1 {name=lM24s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=lM24b sig_type=std_logic lab=VSS}
T {0.51 per unit, scaled with the PMOS, a lowered group settles as fast} 2090 1490 0 0 0.2 0.2 {}
T {1 unit} 3000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 100 0 0 {name=lM25g sig_type=std_logic lab=IN0}
C {lab_pin.sym} 3020 70 0 1 {name=lM25d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 130 0 1 {name=lM25s sig_type=std_logic lab=PGATE0}
C {lab_pin.sym} 3020 100 0 1 {name=lM25b sig_type=std_logic lab=VDDA}
T {plate pmos off at once} 3090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 300 0 0 {name=lM26g sig_type=std_logic lab=IN0}
C {lab_pin.sym} 3020 270 0 1 {name=lM26d sig_type=std_logic lab=PGATE0}
C {lab_pin.sym} 3020 330 0 1 {name=lM26s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=lM26b sig_type=std_logic lab=VSS}
T {plate pmos on} 3090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 500 0 0 {name=lM27g sig_type=std_logic lab=IN0}
C {lab_pin.sym} 3020 470 0 1 {name=lM27d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 530 0 1 {name=lM27s sig_type=std_logic lab=PULL0}
C {lab_pin.sym} 3020 500 0 1 {name=lM27b sig_type=std_logic lab=VDDA}
T {switch at the supply end} 3090 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=M28 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 700 0 0 {name=lM28g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 670 0 1 {name=lM28d sig_type=std_logic lab=PULL0}
C {lab_pin.sym} 3020 730 0 1 {name=lM28s sig_type=std_logic lab=NGATE0}
C {lab_pin.sym} 3020 700 0 1 {name=lM28b sig_type=std_logic lab=VDDA}
T {limiter, slow release} 3090 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 900 0 0 {name=lM29g sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 3020 870 0 1 {name=lM29d sig_type=std_logic lab=PULL0}
C {lab_pin.sym} 3020 930 0 1 {name=lM29s sig_type=std_logic lab=NGATE0}
C {lab_pin.sym} 3020 900 0 1 {name=lM29b sig_type=std_logic lab=VDDA}
T {bypass in a conversion} 3090 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1100 0 0 {name=lM30g sig_type=std_logic lab=IN0}
C {lab_pin.sym} 3020 1070 0 1 {name=lM30d sig_type=std_logic lab=NGATE0}
C {lab_pin.sym} 3020 1130 0 1 {name=lM30s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1100 0 1 {name=lM30b sig_type=std_logic lab=VSS}
T {plate nmos off at once} 3090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=M31 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1300 0 0 {name=lM31g sig_type=std_logic lab=PGATE0}
C {lab_pin.sym} 3020 1270 0 1 {name=lM31d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 1330 0 1 {name=lM31s sig_type=std_logic lab=P0}
C {lab_pin.sym} 3020 1300 0 1 {name=lM31b sig_type=std_logic lab=VDDA}
T {0.6 per unit, settles in 3.4 ns at ss against 10 ns to firing} 3090 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=M32 L=0.15 W=0.51 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1500 0 0 {name=lM32g sig_type=std_logic lab=NGATE0}
C {lab_pin.sym} 3020 1470 0 1 {name=lM32d sig_type=std_logic lab=P0}
C {lab_pin.sym} 3020 1530 0 1 {name=lM32s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1500 0 1 {name=lM32b sig_type=std_logic lab=VSS}
T {0.51 per unit, scaled with the PMOS, a lowered group settles as fast} 3090 1490 0 0 0.2 0.2 {}
T {1 unit} 4000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 100 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 100 0 0 {name=lM33g sig_type=std_logic lab=INX}
C {lab_pin.sym} 4020 70 0 1 {name=lM33d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4020 130 0 1 {name=lM33s sig_type=std_logic lab=PGATEX}
C {lab_pin.sym} 4020 100 0 1 {name=lM33b sig_type=std_logic lab=VDDA}
T {plate pmos off at once} 4090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 300 0 0 {name=lM34g sig_type=std_logic lab=INX}
C {lab_pin.sym} 4020 270 0 1 {name=lM34d sig_type=std_logic lab=PGATEX}
C {lab_pin.sym} 4020 330 0 1 {name=lM34s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 300 0 1 {name=lM34b sig_type=std_logic lab=VSS}
T {plate pmos on} 4090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 500 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 500 0 0 {name=lM35g sig_type=std_logic lab=INX}
C {lab_pin.sym} 4020 470 0 1 {name=lM35d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4020 530 0 1 {name=lM35s sig_type=std_logic lab=PULLX}
C {lab_pin.sym} 4020 500 0 1 {name=lM35b sig_type=std_logic lab=VDDA}
T {switch at the supply end} 4090 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 700 0 0 {name=M36 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=lM36g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 670 0 1 {name=lM36d sig_type=std_logic lab=PULLX}
C {lab_pin.sym} 4020 730 0 1 {name=lM36s sig_type=std_logic lab=NGATEX}
C {lab_pin.sym} 4020 700 0 1 {name=lM36b sig_type=std_logic lab=VDDA}
T {limiter, slow release} 4090 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 900 0 0 {name=lM37g sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 4020 870 0 1 {name=lM37d sig_type=std_logic lab=PULLX}
C {lab_pin.sym} 4020 930 0 1 {name=lM37s sig_type=std_logic lab=NGATEX}
C {lab_pin.sym} 4020 900 0 1 {name=lM37b sig_type=std_logic lab=VDDA}
T {bypass in a conversion} 4090 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1100 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1100 0 0 {name=lM38g sig_type=std_logic lab=INX}
C {lab_pin.sym} 4020 1070 0 1 {name=lM38d sig_type=std_logic lab=NGATEX}
C {lab_pin.sym} 4020 1130 0 1 {name=lM38s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1100 0 1 {name=lM38b sig_type=std_logic lab=VSS}
T {plate nmos off at once} 4090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1300 0 0 {name=M39 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1300 0 0 {name=lM39g sig_type=std_logic lab=PGATEX}
C {lab_pin.sym} 4020 1270 0 1 {name=lM39d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4020 1330 0 1 {name=lM39s sig_type=std_logic lab=PX}
C {lab_pin.sym} 4020 1300 0 1 {name=lM39b sig_type=std_logic lab=VDDA}
T {0.6 per unit, settles in 3.4 ns at ss against 10 ns to firing} 4090 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1500 0 0 {name=M40 L=0.15 W=0.51 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1500 0 0 {name=lM40g sig_type=std_logic lab=NGATEX}
C {lab_pin.sym} 4020 1470 0 1 {name=lM40d sig_type=std_logic lab=PX}
C {lab_pin.sym} 4020 1530 0 1 {name=lM40s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1500 0 1 {name=lM40b sig_type=std_logic lab=VSS}
T {0.51 per unit, scaled with the PMOS, a lowered group settles as fast} 4090 1490 0 0 0.2 0.2 {}
