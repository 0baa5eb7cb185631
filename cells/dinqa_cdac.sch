v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDAC}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=D4}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=D3}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=D2}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=D1}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=D0}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=RSTD}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=RSTDB}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=D4}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=PULL4}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {switch at the supply end} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=PULL4}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {long channel, slow plate fall} 90 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=D4}
C {lab_pin.sym} 20 370 0 1 {name=l20 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {fast plate rise} 90 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.25 W=12.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l23 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 20 570 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=P4}
C {lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {0.8 per unit, L 0.25 cuts crowbar} 90 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=13.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l27 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 20 770 0 1 {name=l28 sig_type=std_logic lab=P4}
C {lab_pin.sym} 20 830 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {0.85 per unit, holds a plate} 90 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l31 sig_type=std_logic lab=D3}
C {lab_pin.sym} 920 -30 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 30 0 1 {name=l33 sig_type=std_logic lab=PULL3}
C {lab_pin.sym} 920 0 0 1 {name=l34 sig_type=std_logic lab=VDDA}
T {switch at the supply end} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M7 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 170 0 1 {name=l36 sig_type=std_logic lab=PULL3}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 920 200 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {long channel, slow plate fall} 990 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l39 sig_type=std_logic lab=D3}
C {lab_pin.sym} 920 370 0 1 {name=l40 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 920 430 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {fast plate rise} 990 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M9 L=0.25 W=6.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l43 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 920 570 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 630 0 1 {name=l45 sig_type=std_logic lab=P3}
C {lab_pin.sym} 920 600 0 1 {name=l46 sig_type=std_logic lab=VDDA}
T {0.8 per unit, L 0.25 cuts crowbar} 990 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M10 L=0.15 W=6.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l47 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 920 770 0 1 {name=l48 sig_type=std_logic lab=P3}
C {lab_pin.sym} 920 830 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {0.85 per unit, holds a plate} 990 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l51 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1820 -30 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 30 0 1 {name=l53 sig_type=std_logic lab=PULL2}
C {lab_pin.sym} 1820 0 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {switch at the supply end} 1890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M12 L=2.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 170 0 1 {name=l56 sig_type=std_logic lab=PULL2}
C {lab_pin.sym} 1820 230 0 1 {name=l57 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1820 200 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {long channel, slow plate fall} 1890 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l59 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1820 370 0 1 {name=l60 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1820 430 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {fast plate rise} 1890 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M14 L=0.25 W=3.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l63 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1820 570 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 630 0 1 {name=l65 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 600 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {0.8 per unit, L 0.25 cuts crowbar} 1890 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M15 L=0.15 W=3.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l67 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1820 770 0 1 {name=l68 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1820 830 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {0.85 per unit, holds a plate} 1890 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l71 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2720 -30 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2720 30 0 1 {name=l73 sig_type=std_logic lab=PULL1}
C {lab_pin.sym} 2720 0 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {switch at the supply end} 2790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=M17 L=3.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 200 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 170 0 1 {name=l76 sig_type=std_logic lab=PULL1}
C {lab_pin.sym} 2720 230 0 1 {name=l77 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2720 200 0 1 {name=l78 sig_type=std_logic lab=VDDA}
T {long channel, slow plate fall} 2790 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l79 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2720 370 0 1 {name=l80 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2720 430 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 400 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {fast plate rise} 2790 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=M19 L=0.25 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 600 0 0 {name=l83 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2720 570 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2720 630 0 1 {name=l85 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2720 600 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {0.8 per unit, L 0.25 cuts crowbar} 2790 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=M20 L=0.15 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 800 0 0 {name=l87 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2720 770 0 1 {name=l88 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2720 830 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 800 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {0.85 per unit, holds a plate} 2790 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l91 sig_type=std_logic lab=D0}
C {lab_pin.sym} 3620 -30 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3620 30 0 1 {name=l93 sig_type=std_logic lab=PULL0}
C {lab_pin.sym} 3620 0 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {switch at the supply end} 3690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=M22 L=6.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 200 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 170 0 1 {name=l96 sig_type=std_logic lab=PULL0}
C {lab_pin.sym} 3620 230 0 1 {name=l97 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 3620 200 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {long channel, slow plate fall} 3690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 400 0 0 {name=l99 sig_type=std_logic lab=D0}
C {lab_pin.sym} 3620 370 0 1 {name=l100 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 3620 430 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 400 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {fast plate rise} 3690 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=M24 L=0.25 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 600 0 0 {name=l103 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 3620 570 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3620 630 0 1 {name=l105 sig_type=std_logic lab=P0}
C {lab_pin.sym} 3620 600 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {0.8 per unit, L 0.25 cuts crowbar} 3690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=M25 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 800 0 0 {name=l107 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 3620 770 0 1 {name=l108 sig_type=std_logic lab=P0}
C {lab_pin.sym} 3620 830 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 800 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {0.85 per unit, holds a plate} 3690 790 0 0 0.2 0.2 {}
T {bit drivers, bit 4 to bit 0} 0 -160 0 0 0.2 0.2 {}
T {Limiter gates are tied to VSS so the D edge cannot kick DB. Limiter length is set per bit for an even plate fall.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=l111 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5000 30 0 1 {name=l112 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5150 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5150 -30 0 1 {name=l113 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5150 30 0 1 {name=l114 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 0 0 0 {name=C3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5300 -30 0 1 {name=l115 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5300 30 0 1 {name=l116 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5450 0 0 0 {name=C4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5450 -30 0 1 {name=l117 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5450 30 0 1 {name=l118 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 0 0 0 {name=C5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 -30 0 1 {name=l119 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5600 30 0 1 {name=l120 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5750 0 0 0 {name=C6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5750 -30 0 1 {name=l121 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5750 30 0 1 {name=l122 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 0 0 0 {name=C7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5900 -30 0 1 {name=l123 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5900 30 0 1 {name=l124 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6050 0 0 0 {name=C8 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6050 -30 0 1 {name=l125 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6050 30 0 1 {name=l126 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 0 0 0 {name=C9 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6200 -30 0 1 {name=l127 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6200 30 0 1 {name=l128 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6350 0 0 0 {name=C10 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6350 -30 0 1 {name=l129 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6350 30 0 1 {name=l130 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 0 0 0 {name=C11 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6500 -30 0 1 {name=l131 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6500 30 0 1 {name=l132 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6650 0 0 0 {name=C12 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6650 -30 0 1 {name=l133 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6650 30 0 1 {name=l134 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6800 0 0 0 {name=C13 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6800 -30 0 1 {name=l135 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6800 30 0 1 {name=l136 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6950 0 0 0 {name=C14 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6950 -30 0 1 {name=l137 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6950 30 0 1 {name=l138 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7100 0 0 0 {name=C15 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 7100 -30 0 1 {name=l139 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 7100 30 0 1 {name=l140 sig_type=std_logic lab=P4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7250 0 0 0 {name=C16 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 7250 -30 0 1 {name=l141 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 7250 30 0 1 {name=l142 sig_type=std_logic lab=P4}
T {bit 4} 4700 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 200 0 0 {name=C17 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 170 0 1 {name=l143 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5000 230 0 1 {name=l144 sig_type=std_logic lab=P3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5150 200 0 0 {name=C18 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5150 170 0 1 {name=l145 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5150 230 0 1 {name=l146 sig_type=std_logic lab=P3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 200 0 0 {name=C19 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5300 170 0 1 {name=l147 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5300 230 0 1 {name=l148 sig_type=std_logic lab=P3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5450 200 0 0 {name=C20 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5450 170 0 1 {name=l149 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5450 230 0 1 {name=l150 sig_type=std_logic lab=P3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 200 0 0 {name=C21 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 170 0 1 {name=l151 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5600 230 0 1 {name=l152 sig_type=std_logic lab=P3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5750 200 0 0 {name=C22 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5750 170 0 1 {name=l153 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5750 230 0 1 {name=l154 sig_type=std_logic lab=P3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 200 0 0 {name=C23 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5900 170 0 1 {name=l155 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5900 230 0 1 {name=l156 sig_type=std_logic lab=P3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6050 200 0 0 {name=C24 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6050 170 0 1 {name=l157 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 6050 230 0 1 {name=l158 sig_type=std_logic lab=P3}
T {bit 3} 4700 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 400 0 0 {name=C25 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 370 0 1 {name=l159 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5000 430 0 1 {name=l160 sig_type=std_logic lab=P2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5150 400 0 0 {name=C26 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5150 370 0 1 {name=l161 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5150 430 0 1 {name=l162 sig_type=std_logic lab=P2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 400 0 0 {name=C27 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5300 370 0 1 {name=l163 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5300 430 0 1 {name=l164 sig_type=std_logic lab=P2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5450 400 0 0 {name=C28 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5450 370 0 1 {name=l165 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5450 430 0 1 {name=l166 sig_type=std_logic lab=P2}
T {bit 2} 4700 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 600 0 0 {name=C29 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 570 0 1 {name=l167 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5000 630 0 1 {name=l168 sig_type=std_logic lab=P1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5150 600 0 0 {name=C30 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5150 570 0 1 {name=l169 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5150 630 0 1 {name=l170 sig_type=std_logic lab=P1}
T {bit 1} 4700 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 800 0 0 {name=C31 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 770 0 1 {name=l171 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5000 830 0 1 {name=l172 sig_type=std_logic lab=P0}
T {bit 0} 4700 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 1000 0 0 {name=C32 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 970 0 1 {name=l173 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5000 1030 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {termination} 4700 990 0 0 0.2 0.2 {}
T {reset pair, drawn again with the devices and sizes of dinqa_precharge} 0 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l175 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 20 1170 0 1 {name=l176 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 20 1230 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {as dinqa_precharge} 90 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M27 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l179 sig_type=std_logic lab=RSTDB}
C {lab_pin.sym} 20 1370 0 1 {name=l180 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 20 1430 0 1 {name=l181 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 20 1400 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {as dinqa_precharge} 90 1390 0 0 0.2 0.2 {}
C {capa.sym} 5400 0 0 0 {name=CW1 value='16*dac_unit_coupling' m=1}
C {lab_pin.sym} 5400 -30 0 1 {name=l183 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5400 30 0 1 {name=l184 sig_type=std_logic lab=P4}
C {capa.sym} 5400 200 0 0 {name=CW2 value='8*dac_unit_coupling' m=1}
C {lab_pin.sym} 5400 170 0 1 {name=l185 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5400 230 0 1 {name=l186 sig_type=std_logic lab=P3}
C {capa.sym} 5400 400 0 0 {name=CW3 value='4*dac_unit_coupling' m=1}
C {lab_pin.sym} 5400 370 0 1 {name=l187 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5400 430 0 1 {name=l188 sig_type=std_logic lab=P2}
C {capa.sym} 5400 600 0 0 {name=CW4 value='2*dac_unit_coupling' m=1}
C {lab_pin.sym} 5400 570 0 1 {name=l189 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5400 630 0 1 {name=l190 sig_type=std_logic lab=P1}
C {capa.sym} 5400 800 0 0 {name=CW5 value='1*dac_unit_coupling' m=1}
C {lab_pin.sym} 5400 770 0 1 {name=l191 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5400 830 0 1 {name=l192 sig_type=std_logic lab=P0}
C {capa.sym} 5400 1000 0 0 {name=CW6 value='dac_unit_coupling+dac_static_wiring' m=1}
C {lab_pin.sym} 5400 970 0 1 {name=l193 sig_type=std_logic lab=VDAC}
C {lab_pin.sym} 5400 1030 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {wiring of the line, from the column's extraction: each unit couples to its own plate as a column unit does} 5500 -60 0 0 0.2 0.2 {}
