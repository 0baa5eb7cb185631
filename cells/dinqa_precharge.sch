v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=LINE}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=PRE}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=PREB}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
T {switch and dummy} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {settles 2 pF in 10 ns at ss} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {half size, cancels injection} 90 190 0 0 0.2 0.2 {}
