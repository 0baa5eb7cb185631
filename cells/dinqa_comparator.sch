v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=CONN}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=CONNB}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=CLKC}
C {opin.sym} -600 -100 0 0 {name=p6 lab=DEC}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSWNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CONN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=GATEP}
T {lvt, small: conducts near vss at ss, about 2 fF on the line} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MSWPP L=0.7 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=CONNB}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=GATEP}
T {lvt: conducts near vdd at ss; 0.7 um long so that, open, it leaks 16 nA from a full line at ff 125 C (620 nA at 0.35 um)} 110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MHOLDP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=CONNB}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=GATEP}
C {lab_pin.sym} 20 320 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l12 lab=VSS}
T {minimum: only empties the input node} 110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MSWNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=CONN}
C {lab_pin.sym} 520 -30 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 30 0 1 {name=l16 lab=GATEN}
T {same as MSWNP} 610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=MSWPN L=0.7 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l17 lab=CONNB}
C {lab_pin.sym} 520 130 0 1 {name=l18 lab=INN}
C {lab_pin.sym} 520 160 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 520 190 0 1 {name=l20 lab=GATEN}
T {same as MSWPP} 610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MHOLDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 320 0 0 {name=l21 lab=CONNB}
C {lab_pin.sym} 520 290 0 1 {name=l22 lab=GATEN}
C {lab_pin.sym} 520 320 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 350 0 1 {name=l24 lab=VSS}
T {same as MHOLDP} 610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MCKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=CLKC}
C {lab_pin.sym} 1020 -30 0 1 {name=l26 lab=CLKB}
C {lab_pin.sym} 1020 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l28 lab=VSS}
T {minimum: one small load on clkc} 1110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MCKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 160 0 0 {name=l29 lab=CLKC}
C {lab_pin.sym} 1020 130 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 1020 160 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1020 190 0 1 {name=l32 lab=CLKB}
T {minimum} 1110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MCKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l33 lab=CLKB}
C {lab_pin.sym} 1020 290 0 1 {name=l34 lab=CLK}
C {lab_pin.sym} 1020 320 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 350 0 1 {name=l36 lab=VSS}
T {minimum: drives reset gates only} 1110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MCKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 480 0 0 {name=l37 lab=CLKB}
C {lab_pin.sym} 1020 450 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 1020 480 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1020 510 0 1 {name=l40 lab=CLK}
T {minimum} 1110 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MENN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 640 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 1020 610 0 1 {name=l42 lab=ENB}
C {lab_pin.sym} 1020 640 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 670 0 1 {name=l44 lab=ENA}
T {minimum: both tails stop at the decision} 1110 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MENN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l45 lab=IDLE}
C {lab_pin.sym} 1020 770 0 1 {name=l46 lab=ENA}
C {lab_pin.sym} 1020 800 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 830 0 1 {name=l48 lab=VSS}
T {minimum} 1110 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MENP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 960 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 1020 930 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1020 960 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1020 990 0 1 {name=l52 lab=ENB}
T {minimum} 1110 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=MENP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1120 0 0 {name=l53 lab=IDLE}
C {lab_pin.sym} 1020 1090 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1020 1120 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1020 1150 0 1 {name=l56 lab=ENB}
T {minimum} 1110 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1280 0 0 {name=MENN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1280 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 1020 1250 0 1 {name=l58 lab=EN}
C {lab_pin.sym} 1020 1280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 1310 0 1 {name=l60 lab=VSS}
T {minimum: drives the n tail gate} 1110 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=MENP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1440 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1020 1410 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 1020 1440 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1020 1470 0 1 {name=l64 lab=EN}
T {minimum} 1110 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MINP L=0.6 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l65 lab=GATEP}
C {lab_pin.sym} 1520 -30 0 1 {name=l66 lab=DRAINP}
C {lab_pin.sym} 1520 0 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l68 lab=TAILN}
T {standard vt keeps the pair saturated until the latch takes over at 31/32 vdd; 4.8 um2 for 2.2 mV sigma, less source charge to refill at each reset near full scale} 1610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MINN L=0.6 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 160 0 0 {name=l69 lab=GATEN}
C {lab_pin.sym} 1520 130 0 1 {name=l70 lab=DRAINN}
C {lab_pin.sym} 1520 160 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 190 0 1 {name=l72 lab=TAILN}
T {same as MINP} 1610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MTAILN L=0.5 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 320 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 1520 290 0 1 {name=l74 lab=TAILN}
C {lab_pin.sym} 1520 320 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 350 0 1 {name=l76 lab=VSS}
T {1.2 um: speeds the crossover at ss, and an exact tie at ss resolves before the SAR latch closes (0.84 um missed by up to 0.23 ns)} 1610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPINP L=1.4 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l77 lab=GATEP}
C {lab_pin.sym} 2020 -30 0 1 {name=l78 lab=TAILP}
C {lab_pin.sym} 2020 0 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 2020 30 0 1 {name=l80 lab=FOLDP}
T {lvt, 14 um2 for 4.1 mV sigma at the width over length of 14/2, so the same gm with half the load on each line; two fingers halve the drain} 2110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 160 0 0 {name=MPINN L=1.4 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=l81 lab=GATEN}
C {lab_pin.sym} 2020 130 0 1 {name=l82 lab=TAILP}
C {lab_pin.sym} 2020 160 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 2020 190 0 1 {name=l84 lab=FOLDN}
T {same as MPINP} 2110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MTAILP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 320 0 0 {name=l85 lab=ENB}
C {lab_pin.sym} 2020 290 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 2020 320 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 2020 350 0 1 {name=l88 lab=TAILP}
T {weak, yet resolves 1/8 lsb in 7 ns at ss} 2110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MCLRFP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 480 0 0 {name=l89 lab=CLKB}
C {lab_pin.sym} 2020 450 0 1 {name=l90 lab=FOLDP}
C {lab_pin.sym} 2020 480 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2020 510 0 1 {name=l92 lab=VSS}
T {minimum: empties the fold node} 2110 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 0 {name=MCLRFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 640 0 0 {name=l93 lab=CLKB}
C {lab_pin.sym} 2020 610 0 1 {name=l94 lab=FOLDN}
C {lab_pin.sym} 2020 640 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 670 0 1 {name=l96 lab=VSS}
T {same as MCLRFP} 2110 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=MFOLDP L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l97 lab=FOLDN}
C {lab_pin.sym} 2520 -30 0 1 {name=l98 lab=DRAINP}
C {lab_pin.sym} 2520 0 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2520 30 0 1 {name=l100 lab=TAILN}
T {lvt: on before the p pair saturates, 5.5 mV over a gain of 4} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 160 0 0 {name=MFOLDN L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 160 0 0 {name=l101 lab=FOLDP}
C {lab_pin.sym} 2520 130 0 1 {name=l102 lab=DRAINN}
C {lab_pin.sym} 2520 160 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2520 190 0 1 {name=l104 lab=TAILN}
T {same as MFOLDP} 2610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MLNP L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l105 lab=LATCHN}
C {lab_pin.sym} 3020 -30 0 1 {name=l106 lab=LATCHP}
C {lab_pin.sym} 3020 0 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3020 30 0 1 {name=l108 lab=DRAINP}
T {wide: the largest share at 31/32 vdd, about 0.55 of its mismatch reaches the input} 3110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MLNN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 160 0 0 {name=l109 lab=LATCHP}
C {lab_pin.sym} 3020 130 0 1 {name=l110 lab=LATCHN}
C {lab_pin.sym} 3020 160 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3020 190 0 1 {name=l112 lab=DRAINN}
T {same as MLNP} 3110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MLPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 320 0 0 {name=l113 lab=LATCHN}
C {lab_pin.sym} 3020 290 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 3020 320 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 3020 350 0 1 {name=l116 lab=LATCHP}
T {strong: regenerates from a tie where both latch nodes sag, its mismatch is divided by the pair gain} 3110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=MLPN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 480 0 0 {name=l117 lab=LATCHP}
C {lab_pin.sym} 3020 450 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 3020 480 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 3020 510 0 1 {name=l120 lab=LATCHN}
T {same as MLPP} 3110 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MRSTLP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 640 0 0 {name=l121 lab=CLK}
C {lab_pin.sym} 3020 610 0 1 {name=l122 lab=VDDA}
C {lab_pin.sym} 3020 640 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 3020 670 0 1 {name=l124 lab=LATCHP}
T {minimum: 10 ns to reset} 3110 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MRSTLN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 800 0 0 {name=l125 lab=CLK}
C {lab_pin.sym} 3020 770 0 1 {name=l126 lab=VDDA}
C {lab_pin.sym} 3020 800 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 3020 830 0 1 {name=l128 lab=LATCHN}
T {same as MRSTLP} 3110 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 960 0 0 {name=MRSTDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 960 0 0 {name=l129 lab=CLK}
C {lab_pin.sym} 3020 930 0 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 3020 960 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 3020 990 0 1 {name=l132 lab=DRAINP}
T {minimum: 10 ns to reset} 3110 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1120 0 0 {name=MRSTDN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1120 0 0 {name=l133 lab=CLK}
C {lab_pin.sym} 3020 1090 0 1 {name=l134 lab=VDDA}
C {lab_pin.sym} 3020 1120 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 3020 1150 0 1 {name=l136 lab=DRAINN}
T {same as MRSTDP} 3110 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MB1NP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l137 lab=LATCHP}
C {lab_pin.sym} 3520 -30 0 1 {name=l138 lab=SET}
C {lab_pin.sym} 3520 0 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3520 30 0 1 {name=l140 lab=VSS}
T {minimum: equal load on both latch nodes, whatever dec holds} 3610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 160 0 0 {name=MB1PP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 160 0 0 {name=l141 lab=LATCHP}
C {lab_pin.sym} 3520 130 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 3520 160 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 3520 190 0 1 {name=l144 lab=SET}
T {minimum} 3610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 320 0 0 {name=MB2NP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 320 0 0 {name=l145 lab=SET}
C {lab_pin.sym} 3520 290 0 1 {name=l146 lab=SETB}
C {lab_pin.sym} 3520 320 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3520 350 0 1 {name=l148 lab=VSS}
T {minimum} 3610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 480 0 0 {name=MB2PP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 480 0 0 {name=l149 lab=SET}
C {lab_pin.sym} 3520 450 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 3520 480 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 3520 510 0 1 {name=l152 lab=SETB}
T {minimum} 3610 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 640 0 0 {name=MB1NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 640 0 0 {name=l153 lab=LATCHN}
C {lab_pin.sym} 3520 610 0 1 {name=l154 lab=CLR}
C {lab_pin.sym} 3520 640 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3520 670 0 1 {name=l156 lab=VSS}
T {same as MB1NP} 3610 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 800 0 0 {name=MB1PN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 800 0 0 {name=l157 lab=LATCHN}
C {lab_pin.sym} 3520 770 0 1 {name=l158 lab=VDDA}
C {lab_pin.sym} 3520 800 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 3520 830 0 1 {name=l160 lab=CLR}
T {same as MB1PP} 3610 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 960 0 0 {name=MB2NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 960 0 0 {name=l161 lab=CLR}
C {lab_pin.sym} 3520 930 0 1 {name=l162 lab=CLRB}
C {lab_pin.sym} 3520 960 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3520 990 0 1 {name=l164 lab=VSS}
T {same as MB2NP} 3610 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1120 0 0 {name=MB2PN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1120 0 0 {name=l165 lab=CLR}
C {lab_pin.sym} 3520 1090 0 1 {name=l166 lab=VDDA}
C {lab_pin.sym} 3520 1120 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 3520 1150 0 1 {name=l168 lab=CLRB}
T {same as MB2PP} 3610 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MIDN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l169 lab=SET}
C {lab_pin.sym} 4020 -30 0 1 {name=l170 lab=IDLE}
C {lab_pin.sym} 4020 0 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 4020 30 0 1 {name=l172 lab=IDLEN1}
T {minimum, with MIDN3: set and not clr} 4110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 160 0 0 {name=MIDN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 160 0 0 {name=l173 lab=CLR}
C {lab_pin.sym} 4020 130 0 1 {name=l174 lab=IDLE}
C {lab_pin.sym} 4020 160 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 4020 190 0 1 {name=l176 lab=IDLEN2}
T {minimum, with MIDN4: clr and not set} 4110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 320 0 0 {name=MIDP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 320 0 0 {name=l177 lab=SET}
C {lab_pin.sym} 4020 290 0 1 {name=l178 lab=VDDA}
C {lab_pin.sym} 4020 320 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 4020 350 0 1 {name=l180 lab=IDLEA}
T {minimum; idle is xnor(set, clr), so a common-mode sag of both latch nodes keeps the tails on} 4110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 480 0 0 {name=MIDP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 480 0 0 {name=l181 lab=CLR}
C {lab_pin.sym} 4020 450 0 1 {name=l182 lab=IDLEA}
C {lab_pin.sym} 4020 480 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 4020 510 0 1 {name=l184 lab=IDLE}
T {minimum} 4110 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 640 0 0 {name=MIDP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 640 0 0 {name=l185 lab=CLRB}
C {lab_pin.sym} 4020 610 0 1 {name=l186 lab=VDDA}
C {lab_pin.sym} 4020 640 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 4020 670 0 1 {name=l188 lab=IDLEA}
T {minimum} 4110 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 800 0 0 {name=MIDP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 800 0 0 {name=l189 lab=SETB}
C {lab_pin.sym} 4020 770 0 1 {name=l190 lab=IDLEA}
C {lab_pin.sym} 4020 800 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 4020 830 0 1 {name=l192 lab=IDLE}
T {minimum} 4110 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 960 0 0 {name=MIDN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 960 0 0 {name=l361 lab=CLRB}
C {lab_pin.sym} 4020 930 0 1 {name=l362 lab=IDLEN1}
C {lab_pin.sym} 4020 960 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 4020 990 0 1 {name=l364 lab=VSS}
T {minimum} 4110 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1120 0 0 {name=MIDN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1120 0 0 {name=l365 lab=SETB}
C {lab_pin.sym} 4020 1090 0 1 {name=l366 lab=IDLEN2}
C {lab_pin.sym} 4020 1120 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 4020 1150 0 1 {name=l368 lab=VSS}
T {minimum} 4110 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MSRN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 0 0 0 {name=l193 lab=DECB}
C {lab_pin.sym} 4520 -30 0 1 {name=l194 lab=DEC}
C {lab_pin.sym} 4520 0 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 4520 30 0 1 {name=l196 lab=SRA}
T {minimum: drives the sar latch inputs} 4610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 160 0 0 {name=MSRN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 160 0 0 {name=l197 lab=SETG}
C {lab_pin.sym} 4520 130 0 1 {name=l198 lab=SRA}
C {lab_pin.sym} 4520 160 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 4520 190 0 1 {name=l200 lab=VSS}
T {minimum} 4610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 320 0 0 {name=MSRP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 320 0 0 {name=l201 lab=SETG}
C {lab_pin.sym} 4520 290 0 1 {name=l202 lab=VDDA}
C {lab_pin.sym} 4520 320 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 4520 350 0 1 {name=l204 lab=DEC}
T {minimum} 4610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 480 0 0 {name=MSRP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 480 0 0 {name=l205 lab=DECB}
C {lab_pin.sym} 4520 450 0 1 {name=l206 lab=VDDA}
C {lab_pin.sym} 4520 480 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 4520 510 0 1 {name=l208 lab=DEC}
T {minimum} 4610 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 640 0 0 {name=MSRN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 640 0 0 {name=l209 lab=DEC}
C {lab_pin.sym} 4520 610 0 1 {name=l210 lab=DECB}
C {lab_pin.sym} 4520 640 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 4520 670 0 1 {name=l212 lab=SRB}
T {same as MSRN1} 4610 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 800 0 0 {name=MSRN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 800 0 0 {name=l213 lab=CLRG}
C {lab_pin.sym} 4520 770 0 1 {name=l214 lab=SRB}
C {lab_pin.sym} 4520 800 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 4520 830 0 1 {name=l216 lab=VSS}
T {same as MSRN2} 4610 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 960 0 0 {name=MSRP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 960 0 0 {name=l217 lab=CLRG}
C {lab_pin.sym} 4520 930 0 1 {name=l218 lab=VDDA}
C {lab_pin.sym} 4520 960 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 4520 990 0 1 {name=l220 lab=DECB}
T {same as MSRP1} 4610 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1120 0 0 {name=MSRP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 1120 0 0 {name=l221 lab=DEC}
C {lab_pin.sym} 4520 1090 0 1 {name=l222 lab=VDDA}
C {lab_pin.sym} 4520 1120 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 4520 1150 0 1 {name=l224 lab=DECB}
T {same as MSRP2} 4610 1100 0 0 0.2 0.2 {}
T {input switch p} -60 -80 0 0 0.4 0.4 {}
T {input switch n} 440 -80 0 0 0.4 0.4 {}
T {clock and enable} 940 -80 0 0 0.4 0.4 {}
T {n input pair} 1440 -80 0 0 0.4 0.4 {}
T {p input pair} 1940 -80 0 0 0.4 0.4 {}
T {fold into the latch} 2440 -80 0 0 0.4 0.4 {}
T {latch} 2940 -80 0 0 0.4 0.4 {}
T {output buffers} 3440 -80 0 0 0.4 0.4 {}
T {decision detect} 3940 -80 0 0 0.4 0.4 {}
T {sr latch} 4440 -80 0 0 0.4 0.4 {}
T {sr latch inputs, gated by the clock} 4940 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=MGSN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 0 0 0 {name=l369 lab=SET}
C {lab_pin.sym} 5020 -30 0 1 {name=l370 lab=SETG}
C {lab_pin.sym} 5020 0 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 5020 30 0 1 {name=l372 lab=GSA}
T {minimum, with MGSN2: set only while clk is high} 5110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 160 0 0 {name=MGSN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 160 0 0 {name=l373 lab=CLK}
C {lab_pin.sym} 5020 130 0 1 {name=l374 lab=GSA}
C {lab_pin.sym} 5020 160 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 5020 190 0 1 {name=l376 lab=VSS}
T {minimum} 5110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 320 0 0 {name=MGSP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 320 0 0 {name=l377 lab=SET}
C {lab_pin.sym} 5020 290 0 1 {name=l378 lab=VDDA}
C {lab_pin.sym} 5020 320 0 1 {name=l379 lab=VDDA}
C {lab_pin.sym} 5020 350 0 1 {name=l380 lab=SETG}
T {long: setg is released after clrg, so a tie held to the reset leaves dec high} 5110 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 480 0 0 {name=MGSP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 480 0 0 {name=l381 lab=CLK}
C {lab_pin.sym} 5020 450 0 1 {name=l382 lab=VDDA}
C {lab_pin.sym} 5020 480 0 1 {name=l383 lab=VDDA}
C {lab_pin.sym} 5020 510 0 1 {name=l384 lab=SETG}
T {same as MGSP1} 5110 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 640 0 0 {name=MGCN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 640 0 0 {name=l385 lab=CLR}
C {lab_pin.sym} 5020 610 0 1 {name=l386 lab=CLRG}
C {lab_pin.sym} 5020 640 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 5020 670 0 1 {name=l388 lab=GCA}
T {minimum, with MGCN2: clear only while clkc is high, which falls first} 5110 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 800 0 0 {name=MGCN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 800 0 0 {name=l389 lab=CLKC}
C {lab_pin.sym} 5020 770 0 1 {name=l390 lab=GCA}
C {lab_pin.sym} 5020 800 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 5020 830 0 1 {name=l392 lab=VSS}
T {minimum} 5110 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 960 0 0 {name=MGCP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 960 0 0 {name=l393 lab=CLR}
C {lab_pin.sym} 5020 930 0 1 {name=l394 lab=VDDA}
C {lab_pin.sym} 5020 960 0 1 {name=l395 lab=VDDA}
C {lab_pin.sym} 5020 990 0 1 {name=l396 lab=CLRG}
T {minimum} 5110 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1120 0 0 {name=MGCP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 1120 0 0 {name=l397 lab=CLKC}
C {lab_pin.sym} 5020 1090 0 1 {name=l398 lab=VDDA}
C {lab_pin.sym} 5020 1120 0 1 {name=l399 lab=VDDA}
C {lab_pin.sym} 5020 1150 0 1 {name=l400 lab=CLRG}
T {minimum} 5110 1100 0 0 0.2 0.2 {}
