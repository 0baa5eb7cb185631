v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=WL}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=XB}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=CL}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=Q}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=QB}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=VDDA}
T {weak pull-up, access wins the write} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {minimum, no read port} 90 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 30 0 1 {name=l20 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 0 0 1 {name=l21 sig_type=std_logic lab=VDDA}
T {weak pull-up, access wins the write} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 170 0 1 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {minimum, no read port} 590 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 430 0 1 {name=l28 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {stronger than the pull-up} 90 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=WL}
C {lab_pin.sym} 520 370 0 1 {name=l31 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 430 0 1 {name=l32 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 400 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {stronger than the pull-up} 590 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 -30 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 30 0 1 {name=l36 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 1020 0 0 1 {name=l37 sig_type=std_logic lab=VDDA}
T {series pair settles the plate in 8 ns} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1020 170 0 1 {name=l39 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 1020 230 0 1 {name=l40 sig_type=std_logic lab=U}
C {lab_pin.sym} 1020 200 0 1 {name=l41 sig_type=std_logic lab=VDDA}
T {series pair settles the plate in 8 ns} 1090 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 370 0 1 {name=l43 sig_type=std_logic lab=U}
C {lab_pin.sym} 1020 430 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {holds an inactive plate at reset} 1090 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M10 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l46 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1020 570 0 1 {name=l47 sig_type=std_logic lab=U}
C {lab_pin.sym} 1020 630 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {reset switch, low hold resistance} 1090 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C1 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l50 sig_type=std_logic lab=CL}
C {lab_pin.sym} 1500 230 0 1 {name=l51 sig_type=std_logic lab=U}
T {one unit} 1570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C2 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l52 sig_type=std_logic lab=CL}
C {lab_pin.sym} 1500 430 0 1 {name=l53 sig_type=std_logic lab=U}
T {one unit} 1570 390 0 0 0.2 0.2 {}
T {latch} 0 -120 0 0 0.2 0.2 {}
T {plate driver} 1000 -120 0 0 0.2 0.2 {}
T {QB gates the pmos at the supply end, so the plate swing stays off the storage node.} 1000 -80 0 0 0.2 0.2 {}
T {units} 1500 80 0 0 0.2 0.2 {}
