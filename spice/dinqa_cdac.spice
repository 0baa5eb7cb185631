* dinqa_cdac: the DAC line, a replica of the column line
.subckt dinqa_cdac VDAC DS3 DS2 DS1 DS0 DSX DM3 DM2 DM1 DM0 FASTB RSTD RSTDB VDDA VSS

* split half: raised together at BIT4, a group lowered when its bit is rejected; the spare
* unit completes the 16 units of the first trial and falls only at RESET
xsplit DS3 DS2 DS1 DS0 DSX FASTB ps3 ps2 ps1 ps0 psx VDDA VSS dinqa_dacdriver
xunit_s3_0 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s3_1 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s3_2 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s3_3 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s3_4 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s3_5 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s3_6 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s3_7 VDAC ps3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s2_0 VDAC ps2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s2_1 VDAC ps2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s2_2 VDAC ps2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s2_3 VDAC ps2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s1_0 VDAC ps1 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s1_1 VDAC ps1 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_s0_0 VDAC ps0 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_sx_0 VDAC psx sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1

* main half: a group raised when its bit is kept; it lowers nothing in a conversion, so its
* bypass stays off, and its spare driver holds the termination unit at VSS
xmain DM3 DM2 DM1 DM0 VSS VDDA pm3 pm2 pm1 pm0 pmx VDDA VSS dinqa_dacdriver
xunit_m3_0 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m3_1 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m3_2 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m3_3 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m3_4 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m3_5 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m3_6 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m3_7 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m2_0 VDAC pm2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m2_1 VDAC pm2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m2_2 VDAC pm2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m2_3 VDAC pm2 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m1_0 VDAC pm1 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m1_1 VDAC pm1 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_m0_0 VDAC pm0 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1
xunit_end VDAC pmx sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1

* reset pair, the column's own leaf
xreset VDAC RSTD RSTDB VSS dinqa_precharge
.ends dinqa_cdac
