v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=FASTB}
C {opin.sym} -600 -320 0 0 {name=p3 lab=PLATE}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
T {input stage} 0 -160 0 0 0.2 0.2 {}
T {The limiter gate is tied to VSS so the IN edge cannot kick DRIVEB. FASTB low bypasses the limiter, so a plate lowered during the conversion falls as fast as a trial plate rises.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=DRIVEB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {minimum} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=6.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {long channel, slow plate fall at RESET} 90 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 20 370 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {bypass, minimum} 90 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 570 0 1 {name=l14 sig_type=std_logic lab=DRIVEB}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {fast plate rise} 90 590 0 0 0.2 0.2 {}
T {plate stage, one unit} 600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.25 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=DRIVEB}
C {lab_pin.sym} 620 -30 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {L 0.25 cuts crowbar} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=DRIVEB}
C {lab_pin.sym} 620 170 0 1 {name=l22 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {holds an idle plate} 690 190 0 0 0.2 0.2 {}
