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

.ends dinqa_column
