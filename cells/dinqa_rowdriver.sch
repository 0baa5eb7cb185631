v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
T {input inverter} 0 -120 0 0 0.2 0.2 {}
T {output stage} 600 -120 0 0 0.2 0.2 {}
T {The limiter gate is tied to VSS so the input edge cannot kick OUT below VSS.} 600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {minimum} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum} 90 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {switch at the supply end} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M5 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 170 0 1 {name=l18 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 620 230 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {long channel, 3 ns rise} 690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l21 sig_type=std_logic lab=INB}
C {lab_pin.sym} 620 370 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {fast fall starts compute} 690 390 0 0 0.2 0.2 {}
