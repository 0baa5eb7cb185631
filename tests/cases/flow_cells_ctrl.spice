* dinqa_ctrl, kit cells
.subckt other A Y VDDD VSS
X0 A VSS VSS VDDD VDDD Y sky130_fd_sc_hd__inv_1
.ends
.subckt dinqa_ctrl A B Y Z ZERO VDDD VSS
Xtie VSS VSS VDDD VDDD tie_high tie_low sky130_fd_sc_hd__conb_1
X0 A B VSS VSS VDDD VDDD n000 sky130_fd_sc_hd__nand2_1
X1 n000 VSS VSS VDDD VDDD
+ Y sky130_fd_sc_hd__inv_1
Xbuffer_Z Y VSS VSS VDDD VDDD Z sky130_fd_sc_hd__buf_1
Xbuffer_ZERO tie_low VSS VSS VDDD VDDD ZERO sky130_fd_sc_hd__buf_1
.ends
