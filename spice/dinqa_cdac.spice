* dinqa_cdac: the DAC line, a replica of the column line
.subckt dinqa_cdac VDAC DS3 DS2 DS1 DS0 DSX DM3 DM2 DM1 DM0 CONNB RSTD RSTDB VDDA VSS

* split half, raised together at BIT4 and lowered a group at a time when a bit is rejected
* The spare unit completes the 16 of the first trial and falls only at RESET.
xdrive_ds3_0 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xdrive_ds3_1 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xdrive_ds3_2 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xdrive_ds3_3 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xdrive_ds3_4 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xdrive_ds3_5 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xdrive_ds3_6 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xdrive_ds3_7 DS3 CONNB p_ds3 VDDA VSS dinqa_dacdriver
xunit_ds3_0 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds3_1 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds3_2 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds3_3 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds3_4 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds3_5 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds3_6 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds3_7 VDAC p_ds3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_ds3 VDAC p_ds3 '8*dac_unit_coupling'
xdrive_ds2_0 DS2 CONNB p_ds2 VDDA VSS dinqa_dacdriver
xdrive_ds2_1 DS2 CONNB p_ds2 VDDA VSS dinqa_dacdriver
xdrive_ds2_2 DS2 CONNB p_ds2 VDDA VSS dinqa_dacdriver
xdrive_ds2_3 DS2 CONNB p_ds2 VDDA VSS dinqa_dacdriver
xunit_ds2_0 VDAC p_ds2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds2_1 VDAC p_ds2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds2_2 VDAC p_ds2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds2_3 VDAC p_ds2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_ds2 VDAC p_ds2 '4*dac_unit_coupling'
xdrive_ds1_0 DS1 CONNB p_ds1 VDDA VSS dinqa_dacdriver
xdrive_ds1_1 DS1 CONNB p_ds1 VDDA VSS dinqa_dacdriver
xunit_ds1_0 VDAC p_ds1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_ds1_1 VDAC p_ds1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_ds1 VDAC p_ds1 '2*dac_unit_coupling'
xdrive_ds0_0 DS0 CONNB p_ds0 VDDA VSS dinqa_dacdriver
xunit_ds0_0 VDAC p_ds0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_ds0 VDAC p_ds0 '1*dac_unit_coupling'
xdrive_dsx_0 DSX VDDA p_dsx VDDA VSS dinqa_dacdriver
xunit_dsx_0 VDAC p_dsx sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_dsx VDAC p_dsx '1*dac_unit_coupling'

* main half, a group raised when a bit is kept
* Its drivers never lower a plate during a conversion, so their bypass stays off.
xdrive_dm3_0 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xdrive_dm3_1 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xdrive_dm3_2 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xdrive_dm3_3 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xdrive_dm3_4 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xdrive_dm3_5 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xdrive_dm3_6 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xdrive_dm3_7 DM3 VDDA p_dm3 VDDA VSS dinqa_dacdriver
xunit_dm3_0 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm3_1 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm3_2 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm3_3 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm3_4 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm3_5 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm3_6 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm3_7 VDAC p_dm3 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_dm3 VDAC p_dm3 '8*dac_unit_coupling'
xdrive_dm2_0 DM2 VDDA p_dm2 VDDA VSS dinqa_dacdriver
xdrive_dm2_1 DM2 VDDA p_dm2 VDDA VSS dinqa_dacdriver
xdrive_dm2_2 DM2 VDDA p_dm2 VDDA VSS dinqa_dacdriver
xdrive_dm2_3 DM2 VDDA p_dm2 VDDA VSS dinqa_dacdriver
xunit_dm2_0 VDAC p_dm2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm2_1 VDAC p_dm2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm2_2 VDAC p_dm2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm2_3 VDAC p_dm2 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_dm2 VDAC p_dm2 '4*dac_unit_coupling'
xdrive_dm1_0 DM1 VDDA p_dm1 VDDA VSS dinqa_dacdriver
xdrive_dm1_1 DM1 VDDA p_dm1 VDDA VSS dinqa_dacdriver
xunit_dm1_0 VDAC p_dm1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
xunit_dm1_1 VDAC p_dm1 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_dm1 VDAC p_dm1 '2*dac_unit_coupling'
xdrive_dm0_0 DM0 VDDA p_dm0 VDDA VSS dinqa_dacdriver
xunit_dm0_0 VDAC p_dm0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_dm0 VDAC p_dm0 '1*dac_unit_coupling'

* termination
xunit_end VDAC VSS sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
cwire_end VDAC VSS 'dac_unit_coupling+dac_static_wiring'

* reset pair, the column's own leaf
xreset VDAC RSTD RSTDB VSS dinqa_precharge
.ends dinqa_cdac
