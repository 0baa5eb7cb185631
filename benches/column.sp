Dinqa column alone: counts 0 to 16 with the comparator's open switch as load
* written by python3 -m dinqa.stimulus; edit the plan there, not this file
.param tclk=20n
.param tedge=0.2n
.param rsource=200
.include ../build/xschem/dinqa_comparator.spice

* supply
vvdda vdda_in 0 {vdd}
rvdda vdda_in vdda 0.5

* pins, driven as by the logic's standard cells
vbl bl_in 0 pwl(0 0 {0.6*tclk} 0 {0.6*tclk+tedge} {vdd})
rbl bl_in bl {rsource}
vblb blb_in 0 pwl(0 0)
rblb blb_in blb {rsource}
vwl15 wl15_in 0 pwl(0 0 {17*tclk} 0 {17*tclk+tedge} {vdd} {17.5*tclk} {vdd} {17.5*tclk+tedge} 0)
rwl15 wl15_in wl15 {rsource}
vwl14 wl14_in 0 pwl(0 0 {16*tclk} 0 {16*tclk+tedge} {vdd} {16.5*tclk} {vdd} {16.5*tclk+tedge} 0)
rwl14 wl14_in wl14 {rsource}
vwl13 wl13_in 0 pwl(0 0 {15*tclk} 0 {15*tclk+tedge} {vdd} {15.5*tclk} {vdd} {15.5*tclk+tedge} 0)
rwl13 wl13_in wl13 {rsource}
vwl12 wl12_in 0 pwl(0 0 {14*tclk} 0 {14*tclk+tedge} {vdd} {14.5*tclk} {vdd} {14.5*tclk+tedge} 0)
rwl12 wl12_in wl12 {rsource}
vwl11 wl11_in 0 pwl(0 0 {13*tclk} 0 {13*tclk+tedge} {vdd} {13.5*tclk} {vdd} {13.5*tclk+tedge} 0)
rwl11 wl11_in wl11 {rsource}
vwl10 wl10_in 0 pwl(0 0 {12*tclk} 0 {12*tclk+tedge} {vdd} {12.5*tclk} {vdd} {12.5*tclk+tedge} 0)
rwl10 wl10_in wl10 {rsource}
vwl9 wl9_in 0 pwl(0 0 {11*tclk} 0 {11*tclk+tedge} {vdd} {11.5*tclk} {vdd} {11.5*tclk+tedge} 0)
rwl9 wl9_in wl9 {rsource}
vwl8 wl8_in 0 pwl(0 0 {10*tclk} 0 {10*tclk+tedge} {vdd} {10.5*tclk} {vdd} {10.5*tclk+tedge} 0)
rwl8 wl8_in wl8 {rsource}
vwl7 wl7_in 0 pwl(0 0 {9*tclk} 0 {9*tclk+tedge} {vdd} {9.5*tclk} {vdd} {9.5*tclk+tedge} 0)
rwl7 wl7_in wl7 {rsource}
vwl6 wl6_in 0 pwl(0 0 {8*tclk} 0 {8*tclk+tedge} {vdd} {8.5*tclk} {vdd} {8.5*tclk+tedge} 0)
rwl6 wl6_in wl6 {rsource}
vwl5 wl5_in 0 pwl(0 0 {7*tclk} 0 {7*tclk+tedge} {vdd} {7.5*tclk} {vdd} {7.5*tclk+tedge} 0)
rwl5 wl5_in wl5 {rsource}
vwl4 wl4_in 0 pwl(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {6.5*tclk} {vdd} {6.5*tclk+tedge} 0)
rwl4 wl4_in wl4 {rsource}
vwl3 wl3_in 0 pwl(0 0 {5*tclk} 0 {5*tclk+tedge} {vdd} {5.5*tclk} {vdd} {5.5*tclk+tedge} 0)
rwl3 wl3_in wl3 {rsource}
vwl2 wl2_in 0 pwl(0 0 {4*tclk} 0 {4*tclk+tedge} {vdd} {4.5*tclk} {vdd} {4.5*tclk+tedge} 0)
rwl2 wl2_in wl2 {rsource}
vwl1 wl1_in 0 pwl(0 0 {3*tclk} 0 {3*tclk+tedge} {vdd} {3.5*tclk} {vdd} {3.5*tclk+tedge} 0)
rwl1 wl1_in wl1 {rsource}
vwl0 wl0_in 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd} {2.5*tclk} {vdd} {2.5*tclk+tedge} 0)
rwl0 wl0_in wl0 {rsource}
vxb15 xb15_in 0 pwl(0 {vdd} {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb15 xb15_in xb15 {rsource}
vxb14 xb14_in 0 pwl(0 {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd}
+ {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb14 xb14_in xb14 {rsource}
vxb13 xb13_in 0 pwl(0 {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd}
+ {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd}
+ {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb13 xb13_in xb13 {rsource}
vxb12 xb12_in 0 pwl(0 {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0 {129.5*tclk+tedge} {vdd}
+ {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd} {140*tclk} {vdd}
+ {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd} {148*tclk+tedge} 0
+ {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb12 xb12_in xb12 {rsource}
vxb11 xb11_in 0 pwl(0 {vdd} {116*tclk} {vdd} {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd}
+ {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd}
+ {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0
+ {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0
+ {153.5*tclk+tedge} {vdd})
rxb11 xb11_in xb11 {rsource}
vxb10 xb10_in 0 pwl(0 {vdd} {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd}
+ {116*tclk} {vdd} {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd}
+ {124*tclk+tedge} 0 {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0
+ {137.5*tclk} 0 {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0
+ {145.5*tclk+tedge} {vdd} {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb10 xb10_in xb10 {rsource}
vxb9 xb9_in 0 pwl(0 {vdd} {100*tclk} {vdd} {100*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd}
+ {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd} {116*tclk} {vdd}
+ {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0
+ {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0
+ {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd}
+ {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb9 xb9_in xb9 {rsource}
vxb8 xb8_in 0 pwl(0 {vdd} {92*tclk} {vdd} {92*tclk+tedge} 0 {97.5*tclk} 0 {97.5*tclk+tedge} {vdd}
+ {100*tclk} {vdd} {100*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd} {108*tclk} {vdd}
+ {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd} {116*tclk} {vdd} {116*tclk+tedge} 0
+ {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0
+ {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd}
+ {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd}
+ {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb8 xb8_in xb8 {rsource}
vxb7 xb7_in 0 pwl(0 {vdd} {84*tclk} {vdd} {84*tclk+tedge} 0 {89.5*tclk} 0 {89.5*tclk+tedge} {vdd}
+ {92*tclk} {vdd} {92*tclk+tedge} 0 {97.5*tclk} 0 {97.5*tclk+tedge} {vdd} {100*tclk} {vdd} {100*tclk+tedge} 0
+ {105.5*tclk} 0 {105.5*tclk+tedge} {vdd} {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0
+ {113.5*tclk+tedge} {vdd} {116*tclk} {vdd} {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd}
+ {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd}
+ {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0
+ {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0
+ {153.5*tclk+tedge} {vdd})
rxb7 xb7_in xb7 {rsource}
vxb6 xb6_in 0 pwl(0 {vdd} {76*tclk} {vdd} {76*tclk+tedge} 0 {81.5*tclk} 0 {81.5*tclk+tedge} {vdd}
+ {84*tclk} {vdd} {84*tclk+tedge} 0 {89.5*tclk} 0 {89.5*tclk+tedge} {vdd} {92*tclk} {vdd} {92*tclk+tedge} 0
+ {97.5*tclk} 0 {97.5*tclk+tedge} {vdd} {100*tclk} {vdd} {100*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd}
+ {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd} {116*tclk} {vdd}
+ {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0
+ {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0
+ {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd}
+ {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb6 xb6_in xb6 {rsource}
vxb5 xb5_in 0 pwl(0 {vdd} {68*tclk} {vdd} {68*tclk+tedge} 0 {73.5*tclk} 0 {73.5*tclk+tedge} {vdd}
+ {76*tclk} {vdd} {76*tclk+tedge} 0 {81.5*tclk} 0 {81.5*tclk+tedge} {vdd} {84*tclk} {vdd} {84*tclk+tedge} 0
+ {89.5*tclk} 0 {89.5*tclk+tedge} {vdd} {92*tclk} {vdd} {92*tclk+tedge} 0 {97.5*tclk} 0 {97.5*tclk+tedge} {vdd}
+ {100*tclk} {vdd} {100*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd} {108*tclk} {vdd}
+ {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd} {116*tclk} {vdd} {116*tclk+tedge} 0
+ {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0
+ {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd}
+ {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd}
+ {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb5 xb5_in xb5 {rsource}
vxb4 xb4_in 0 pwl(0 {vdd} {60*tclk} {vdd} {60*tclk+tedge} 0 {65.5*tclk} 0 {65.5*tclk+tedge} {vdd}
+ {68*tclk} {vdd} {68*tclk+tedge} 0 {73.5*tclk} 0 {73.5*tclk+tedge} {vdd} {76*tclk} {vdd} {76*tclk+tedge} 0
+ {81.5*tclk} 0 {81.5*tclk+tedge} {vdd} {84*tclk} {vdd} {84*tclk+tedge} 0 {89.5*tclk} 0 {89.5*tclk+tedge} {vdd}
+ {92*tclk} {vdd} {92*tclk+tedge} 0 {97.5*tclk} 0 {97.5*tclk+tedge} {vdd} {100*tclk} {vdd} {100*tclk+tedge} 0
+ {105.5*tclk} 0 {105.5*tclk+tedge} {vdd} {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0
+ {113.5*tclk+tedge} {vdd} {116*tclk} {vdd} {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd}
+ {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd}
+ {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0
+ {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0
+ {153.5*tclk+tedge} {vdd})
rxb4 xb4_in xb4 {rsource}
vxb3 xb3_in 0 pwl(0 {vdd} {52*tclk} {vdd} {52*tclk+tedge} 0 {57.5*tclk} 0 {57.5*tclk+tedge} {vdd}
+ {60*tclk} {vdd} {60*tclk+tedge} 0 {65.5*tclk} 0 {65.5*tclk+tedge} {vdd} {68*tclk} {vdd} {68*tclk+tedge} 0
+ {73.5*tclk} 0 {73.5*tclk+tedge} {vdd} {76*tclk} {vdd} {76*tclk+tedge} 0 {81.5*tclk} 0 {81.5*tclk+tedge} {vdd}
+ {84*tclk} {vdd} {84*tclk+tedge} 0 {89.5*tclk} 0 {89.5*tclk+tedge} {vdd} {92*tclk} {vdd} {92*tclk+tedge} 0
+ {97.5*tclk} 0 {97.5*tclk+tedge} {vdd} {100*tclk} {vdd} {100*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd}
+ {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd} {116*tclk} {vdd}
+ {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0
+ {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0
+ {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd}
+ {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb3 xb3_in xb3 {rsource}
vxb2 xb2_in 0 pwl(0 {vdd} {44*tclk} {vdd} {44*tclk+tedge} 0 {49.5*tclk} 0 {49.5*tclk+tedge} {vdd}
+ {52*tclk} {vdd} {52*tclk+tedge} 0 {57.5*tclk} 0 {57.5*tclk+tedge} {vdd} {60*tclk} {vdd} {60*tclk+tedge} 0
+ {65.5*tclk} 0 {65.5*tclk+tedge} {vdd} {68*tclk} {vdd} {68*tclk+tedge} 0 {73.5*tclk} 0 {73.5*tclk+tedge} {vdd}
+ {76*tclk} {vdd} {76*tclk+tedge} 0 {81.5*tclk} 0 {81.5*tclk+tedge} {vdd} {84*tclk} {vdd} {84*tclk+tedge} 0
+ {89.5*tclk} 0 {89.5*tclk+tedge} {vdd} {92*tclk} {vdd} {92*tclk+tedge} 0 {97.5*tclk} 0 {97.5*tclk+tedge} {vdd}
+ {100*tclk} {vdd} {100*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd} {108*tclk} {vdd}
+ {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd} {116*tclk} {vdd} {116*tclk+tedge} 0
+ {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0
+ {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd}
+ {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd}
+ {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb2 xb2_in xb2 {rsource}
vxb1 xb1_in 0 pwl(0 {vdd} {36*tclk} {vdd} {36*tclk+tedge} 0 {41.5*tclk} 0 {41.5*tclk+tedge} {vdd}
+ {44*tclk} {vdd} {44*tclk+tedge} 0 {49.5*tclk} 0 {49.5*tclk+tedge} {vdd} {52*tclk} {vdd} {52*tclk+tedge} 0
+ {57.5*tclk} 0 {57.5*tclk+tedge} {vdd} {60*tclk} {vdd} {60*tclk+tedge} 0 {65.5*tclk} 0 {65.5*tclk+tedge} {vdd}
+ {68*tclk} {vdd} {68*tclk+tedge} 0 {73.5*tclk} 0 {73.5*tclk+tedge} {vdd} {76*tclk} {vdd} {76*tclk+tedge} 0
+ {81.5*tclk} 0 {81.5*tclk+tedge} {vdd} {84*tclk} {vdd} {84*tclk+tedge} 0 {89.5*tclk} 0 {89.5*tclk+tedge} {vdd}
+ {92*tclk} {vdd} {92*tclk+tedge} 0 {97.5*tclk} 0 {97.5*tclk+tedge} {vdd} {100*tclk} {vdd} {100*tclk+tedge} 0
+ {105.5*tclk} 0 {105.5*tclk+tedge} {vdd} {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0
+ {113.5*tclk+tedge} {vdd} {116*tclk} {vdd} {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd}
+ {124*tclk} {vdd} {124*tclk+tedge} 0 {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd}
+ {132*tclk+tedge} 0 {137.5*tclk} 0 {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0
+ {145.5*tclk} 0 {145.5*tclk+tedge} {vdd} {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0
+ {153.5*tclk+tedge} {vdd})
rxb1 xb1_in xb1 {rsource}
vxb0 xb0_in 0 pwl(0 {vdd} {28*tclk} {vdd} {28*tclk+tedge} 0 {33.5*tclk} 0 {33.5*tclk+tedge} {vdd}
+ {36*tclk} {vdd} {36*tclk+tedge} 0 {41.5*tclk} 0 {41.5*tclk+tedge} {vdd} {44*tclk} {vdd} {44*tclk+tedge} 0
+ {49.5*tclk} 0 {49.5*tclk+tedge} {vdd} {52*tclk} {vdd} {52*tclk+tedge} 0 {57.5*tclk} 0 {57.5*tclk+tedge} {vdd}
+ {60*tclk} {vdd} {60*tclk+tedge} 0 {65.5*tclk} 0 {65.5*tclk+tedge} {vdd} {68*tclk} {vdd} {68*tclk+tedge} 0
+ {73.5*tclk} 0 {73.5*tclk+tedge} {vdd} {76*tclk} {vdd} {76*tclk+tedge} 0 {81.5*tclk} 0 {81.5*tclk+tedge} {vdd}
+ {84*tclk} {vdd} {84*tclk+tedge} 0 {89.5*tclk} 0 {89.5*tclk+tedge} {vdd} {92*tclk} {vdd} {92*tclk+tedge} 0
+ {97.5*tclk} 0 {97.5*tclk+tedge} {vdd} {100*tclk} {vdd} {100*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd}
+ {108*tclk} {vdd} {108*tclk+tedge} 0 {113.5*tclk} 0 {113.5*tclk+tedge} {vdd} {116*tclk} {vdd}
+ {116*tclk+tedge} 0 {121.5*tclk} 0 {121.5*tclk+tedge} {vdd} {124*tclk} {vdd} {124*tclk+tedge} 0
+ {129.5*tclk} 0 {129.5*tclk+tedge} {vdd} {132*tclk} {vdd} {132*tclk+tedge} 0 {137.5*tclk} 0
+ {137.5*tclk+tedge} {vdd} {140*tclk} {vdd} {140*tclk+tedge} 0 {145.5*tclk} 0 {145.5*tclk+tedge} {vdd}
+ {148*tclk} {vdd} {148*tclk+tedge} 0 {153.5*tclk} 0 {153.5*tclk+tedge} {vdd})
rxb0 xb0_in xb0 {rsource}
vpre pre_in 0 pwl(0 {vdd} {19.5*tclk} {vdd} {19.5*tclk+tedge} 0 {27*tclk} 0 {27*tclk+tedge} {vdd}
+ {27.5*tclk} {vdd} {27.5*tclk+tedge} 0 {35*tclk} 0 {35*tclk+tedge} {vdd} {35.5*tclk} {vdd}
+ {35.5*tclk+tedge} 0 {43*tclk} 0 {43*tclk+tedge} {vdd} {43.5*tclk} {vdd} {43.5*tclk+tedge} 0
+ {51*tclk} 0 {51*tclk+tedge} {vdd} {51.5*tclk} {vdd} {51.5*tclk+tedge} 0 {59*tclk} 0 {59*tclk+tedge} {vdd}
+ {59.5*tclk} {vdd} {59.5*tclk+tedge} 0 {67*tclk} 0 {67*tclk+tedge} {vdd} {67.5*tclk} {vdd}
+ {67.5*tclk+tedge} 0 {75*tclk} 0 {75*tclk+tedge} {vdd} {75.5*tclk} {vdd} {75.5*tclk+tedge} 0
+ {83*tclk} 0 {83*tclk+tedge} {vdd} {83.5*tclk} {vdd} {83.5*tclk+tedge} 0 {91*tclk} 0 {91*tclk+tedge} {vdd}
+ {91.5*tclk} {vdd} {91.5*tclk+tedge} 0 {99*tclk} 0 {99*tclk+tedge} {vdd} {99.5*tclk} {vdd}
+ {99.5*tclk+tedge} 0 {107*tclk} 0 {107*tclk+tedge} {vdd} {107.5*tclk} {vdd} {107.5*tclk+tedge} 0
+ {115*tclk} 0 {115*tclk+tedge} {vdd} {115.5*tclk} {vdd} {115.5*tclk+tedge} 0 {123*tclk} 0 {123*tclk+tedge} {vdd}
+ {123.5*tclk} {vdd} {123.5*tclk+tedge} 0 {131*tclk} 0 {131*tclk+tedge} {vdd} {131.5*tclk} {vdd}
+ {131.5*tclk+tedge} 0 {139*tclk} 0 {139*tclk+tedge} {vdd} {139.5*tclk} {vdd} {139.5*tclk+tedge} 0
+ {147*tclk} 0 {147*tclk+tedge} {vdd} {147.5*tclk} {vdd} {147.5*tclk+tedge} 0)
rpre pre_in pre {rsource}
vpreb preb_in 0 pwl(0 0 {19.5*tclk} 0 {19.5*tclk+tedge} {vdd} {27*tclk} {vdd} {27*tclk+tedge} 0
+ {27.5*tclk} 0 {27.5*tclk+tedge} {vdd} {35*tclk} {vdd} {35*tclk+tedge} 0 {35.5*tclk} 0 {35.5*tclk+tedge} {vdd}
+ {43*tclk} {vdd} {43*tclk+tedge} 0 {43.5*tclk} 0 {43.5*tclk+tedge} {vdd} {51*tclk} {vdd} {51*tclk+tedge} 0
+ {51.5*tclk} 0 {51.5*tclk+tedge} {vdd} {59*tclk} {vdd} {59*tclk+tedge} 0 {59.5*tclk} 0 {59.5*tclk+tedge} {vdd}
+ {67*tclk} {vdd} {67*tclk+tedge} 0 {67.5*tclk} 0 {67.5*tclk+tedge} {vdd} {75*tclk} {vdd} {75*tclk+tedge} 0
+ {75.5*tclk} 0 {75.5*tclk+tedge} {vdd} {83*tclk} {vdd} {83*tclk+tedge} 0 {83.5*tclk} 0 {83.5*tclk+tedge} {vdd}
+ {91*tclk} {vdd} {91*tclk+tedge} 0 {91.5*tclk} 0 {91.5*tclk+tedge} {vdd} {99*tclk} {vdd} {99*tclk+tedge} 0
+ {99.5*tclk} 0 {99.5*tclk+tedge} {vdd} {107*tclk} {vdd} {107*tclk+tedge} 0 {107.5*tclk} 0 {107.5*tclk+tedge} {vdd}
+ {115*tclk} {vdd} {115*tclk+tedge} 0 {115.5*tclk} 0 {115.5*tclk+tedge} {vdd} {123*tclk} {vdd}
+ {123*tclk+tedge} 0 {123.5*tclk} 0 {123.5*tclk+tedge} {vdd} {131*tclk} {vdd} {131*tclk+tedge} 0
+ {131.5*tclk} 0 {131.5*tclk+tedge} {vdd} {139*tclk} {vdd} {139*tclk+tedge} 0 {139.5*tclk} 0
+ {139.5*tclk+tedge} {vdd} {147*tclk} {vdd} {147*tclk+tedge} 0 {147.5*tclk} 0 {147.5*tclk+tedge} {vdd})
rpreb preb_in preb {rsource}

* device under test
xcolumn bl blb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 xb15 xb14 xb13 xb12 xb11 xb10 xb9 xb8 xb7 xb6 xb5 xb4 xb3 xb2 xb1 xb0 pre preb cl vdda 0 dinqa_column

* next stage: the comparator with its input switches open
vconnb connb_in 0 {vdd}
rconnb connb_in connb {rsource}
rconn conn 0 {rsource}
rclkc clkc 0 {rsource}
rother other 0 {rsource}
xload cl other conn connb clkc dec vdda 0 dinqa_comparator
cdec dec 0 10f

* line capacitance: a unit current at 1 MHz into CL, and into one unit alone
icl 0 cl dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 m=1
runit unit 0 1G
iunit 0 unit dc 0 ac 1

.save v(cl) v(vdda) v(vdda_in) v(unit)
.options klu method=gear
.control
set num_threads=1
set filetype=binary
tran 0.25n 3100n
write column.raw
ac lin 1 1meg 1meg
let cl_total_ff = imag(1/v(cl))/(2*pi*1e6)*1e15
let unit_ff = imag(1/v(unit))/(2*pi*1e6)*1e15
let cl_parasitic_ff = cl_total_ff - 32*unit_ff
print cl_total_ff unit_ff cl_parasitic_ff
.endc
.end
