* dinqa_column: sixteen rows of dinqa_bitcell on one column line, with their row drivers and the precharge pair
.subckt dinqa_column BL BLB WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ XB15 XB14 XB13 XB12 XB11 XB10 XB9 XB8 XB7 XB6 XB5 XB4 XB3 XB2 XB1 XB0 PRE PREB CL VDDA VSS

* rows
xdriver0 XB0 xbrow0 VDDA VSS dinqa_rowdriver
xrow0 BL BLB WL0 xbrow0 CL q0 qb0 VDDA VSS dinqa_bitcell
xdriver1 XB1 xbrow1 VDDA VSS dinqa_rowdriver
xrow1 BL BLB WL1 xbrow1 CL q1 qb1 VDDA VSS dinqa_bitcell
xdriver2 XB2 xbrow2 VDDA VSS dinqa_rowdriver
xrow2 BL BLB WL2 xbrow2 CL q2 qb2 VDDA VSS dinqa_bitcell
xdriver3 XB3 xbrow3 VDDA VSS dinqa_rowdriver
xrow3 BL BLB WL3 xbrow3 CL q3 qb3 VDDA VSS dinqa_bitcell
xdriver4 XB4 xbrow4 VDDA VSS dinqa_rowdriver
xrow4 BL BLB WL4 xbrow4 CL q4 qb4 VDDA VSS dinqa_bitcell
xdriver5 XB5 xbrow5 VDDA VSS dinqa_rowdriver
xrow5 BL BLB WL5 xbrow5 CL q5 qb5 VDDA VSS dinqa_bitcell
xdriver6 XB6 xbrow6 VDDA VSS dinqa_rowdriver
xrow6 BL BLB WL6 xbrow6 CL q6 qb6 VDDA VSS dinqa_bitcell
xdriver7 XB7 xbrow7 VDDA VSS dinqa_rowdriver
xrow7 BL BLB WL7 xbrow7 CL q7 qb7 VDDA VSS dinqa_bitcell
xdriver8 XB8 xbrow8 VDDA VSS dinqa_rowdriver
xrow8 BL BLB WL8 xbrow8 CL q8 qb8 VDDA VSS dinqa_bitcell
xdriver9 XB9 xbrow9 VDDA VSS dinqa_rowdriver
xrow9 BL BLB WL9 xbrow9 CL q9 qb9 VDDA VSS dinqa_bitcell
xdriver10 XB10 xbrow10 VDDA VSS dinqa_rowdriver
xrow10 BL BLB WL10 xbrow10 CL q10 qb10 VDDA VSS dinqa_bitcell
xdriver11 XB11 xbrow11 VDDA VSS dinqa_rowdriver
xrow11 BL BLB WL11 xbrow11 CL q11 qb11 VDDA VSS dinqa_bitcell
xdriver12 XB12 xbrow12 VDDA VSS dinqa_rowdriver
xrow12 BL BLB WL12 xbrow12 CL q12 qb12 VDDA VSS dinqa_bitcell
xdriver13 XB13 xbrow13 VDDA VSS dinqa_rowdriver
xrow13 BL BLB WL13 xbrow13 CL q13 qb13 VDDA VSS dinqa_bitcell
xdriver14 XB14 xbrow14 VDDA VSS dinqa_rowdriver
xrow14 BL BLB WL14 xbrow14 CL q14 qb14 VDDA VSS dinqa_bitcell
xdriver15 XB15 xbrow15 VDDA VSS dinqa_rowdriver
xrow15 BL BLB WL15 xbrow15 CL q15 qb15 VDDA VSS dinqa_bitcell

* precharge at the foot of the column
xprecharge CL PRE PREB VSS dinqa_precharge

* estimated wire loads
* a 16-row column about 125 um tall on a 7.5 um row pitch
cwire_cl CL VSS 10f
cwire_bl BL VSS 20f
cwire_blb BLB VSS 20f
* each row: a word line across the cell and the driver's output to it
cwire_wl0 WL0 VSS 2f
cwire_wl1 WL1 VSS 2f
cwire_wl2 WL2 VSS 2f
cwire_wl3 WL3 VSS 2f
cwire_wl4 WL4 VSS 2f
cwire_wl5 WL5 VSS 2f
cwire_wl6 WL6 VSS 2f
cwire_wl7 WL7 VSS 2f
cwire_wl8 WL8 VSS 2f
cwire_wl9 WL9 VSS 2f
cwire_wl10 WL10 VSS 2f
cwire_wl11 WL11 VSS 2f
cwire_wl12 WL12 VSS 2f
cwire_wl13 WL13 VSS 2f
cwire_wl14 WL14 VSS 2f
cwire_wl15 WL15 VSS 2f
cwire_xb0 xbrow0 VSS 3f
cwire_xb1 xbrow1 VSS 3f
cwire_xb2 xbrow2 VSS 3f
cwire_xb3 xbrow3 VSS 3f
cwire_xb4 xbrow4 VSS 3f
cwire_xb5 xbrow5 VSS 3f
cwire_xb6 xbrow6 VSS 3f
cwire_xb7 xbrow7 VSS 3f
cwire_xb8 xbrow8 VSS 3f
cwire_xb9 xbrow9 VSS 3f
cwire_xb10 xbrow10 VSS 3f
cwire_xb11 xbrow11 VSS 3f
cwire_xb12 xbrow12 VSS 3f
cwire_xb13 xbrow13 VSS 3f
cwire_xb14 xbrow14 VSS 3f
cwire_xb15 xbrow15 VSS 3f
.ends dinqa_column
