dinqa comparator offset against a slow differential ramp

.param vdd=1.8 level=0.5
* A differential ramp of +-25 mV at 1 mV a decision, five times the 5 mV sigma limit. A
* sample whose offset lies beyond it fails the run.
.param span=50m
.param tfirst=30n tlast=1030n
.param vcm={level*vdd}

vsupply vdda 0 {vdd}

* lines and their source impedance
vlinep sourcep 0 pwl(0 {vcm-span/4} {tfirst} {vcm-span/4} {tlast} {vcm+span/4})
vlinen sourcen 0 pwl(0 {vcm+span/4} {tfirst} {vcm+span/4} {tlast} {vcm-span/4})
rlinep sourcep inp 2k
rlinen sourcen inn 2k
xlinep inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xlinen inn 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
cwirep inp 0 20f
cwiren inn 0 20f

* switches closed from 20 ns to the end
vconn conndrive 0 pulse(0 {vdd} 20n 0.2n 0.2n 10u 20u)
vconnb connbdrive 0 pulse({vdd} 0 20n 0.2n 0.2n 10u 20u)
rconn conndrive conn 1k
rconnb connbdrive connb 1k

* evaluation in the low half of the 50 MHz clock
vclkc clkcdrive 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n 9.8n 20n)
rclkc clkcdrive clkc 1k

xcomparator inp inn conn connb clkc dec vdda 0 dinqa_comparator

* sar latch inputs
cdec dec 0 10f

* decisions near the offset flip at random with the default tolerance, so it is tightened
.option reltol=1e-4

.save v(inp) v(inn) v(clkc) v(dec) v(vdda) i(vsupply)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1030n
wrdata comparator.dat v(inp) v(inn) v(clkc) v(dec)

* supply energy of one decision, over the 51 clock periods that start at the first firing
meas tran supply_charge integ i(vsupply) from=30n to=1030n
meas tran supply_volts avg v(vdda) from=30n to=1030n
let decision_energy_fj = -supply_charge * supply_volts / 51 * 1e15
print decision_energy_fj
.endc

.end
