dinqa comparator ties with the SAR latches

.param vdd=1.62 level=0.5
.param vcm={level*vdd} lsb={vdd/32}

vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd}

* clock, falling at 10 ns and every 20 ns after
vclk clkdrive 0 pulse({vdd} 0 10n 0.2n 0.2n 9.8n 20n)
rclk clkdrive clkin 1k
xclock clkin 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_1

* conversion from the rising edge at 20 ns to DONE at 100 ns, as the sequencer's flops switch
vconnb connbdrive 0 pwl(0 {vdd} 20.5n {vdd} 20.7n 0 100.5n 0 100.7n {vdd})
rconnb connbdrive connb 1k
xconn connb 0 0 vddd vddd conn sky130_fd_sc_hd__clkinv_1
xclkc clk connb 0 0 vddd vddd clkc sky130_fd_sc_hd__nor2_1

* trials: +1 LSB, tie, -1 LSB, tie, firing at 30, 50, 70 and 90 ns
vcommon common 0 {vcm}
vdiffp sourcep common pwl(0 0 20.5n 0 20.7n {lsb/2} 40.5n {lsb/2} 40.7n 0 60.5n 0 60.7n {-lsb/2} 80.5n {-lsb/2} 80.7n 0)
vdiffn sourcen common pwl(0 0 20.5n 0 20.7n {-lsb/2} 40.5n {-lsb/2} 40.7n 0 60.5n 0 60.7n {lsb/2} 80.5n {lsb/2} 80.7n 0)

* lines, driven hard enough to be equal to the last microvolt at each tie
rlinep sourcep inp 200
rlinen sourcen inn 200
xlinep inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xlinen inn 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
cwirep inp 0 20f
cwiren inn 0 20f

xcomparator inp inn conn connb clkc dec vdda 0 dinqa_comparator

* SAR latches: one open for each tie's whole trial until the state's flops move, three more closed
* as the other bits, all cleared by RST_N first
vreset resetdrive 0 pwl(0 0 5n 0 5.2n {vdd})
rreset resetdrive rst_n 1k
vselecta selectadrive 0 pwl(0 {vdd} 40.5n {vdd} 40.7n 0 60.5n 0 60.7n {vdd})
vselectb selectbdrive 0 pwl(0 {vdd} 80.5n {vdd} 80.7n 0 100.5n 0 100.7n {vdd})
rselecta selectadrive selecta 1k
rselectb selectbdrive selectb 1k
xgatea selecta 0 0 vddd vddd gatea sky130_fd_sc_hd__inv_1
xgateb selectb 0 0 vddd vddd gateb sky130_fd_sc_hd__inv_1
xsara dec gatea rst_n 0 0 vddd vddd codea sky130_fd_sc_hd__dlrtp_1
xsarb dec gateb rst_n 0 0 vddd vddd codeb sky130_fd_sc_hd__dlrtp_1
xsar2 dec 0 rst_n 0 0 vddd vddd code2 sky130_fd_sc_hd__dlrtp_1
xsar3 dec 0 rst_n 0 0 vddd vddd code3 sky130_fd_sc_hd__dlrtp_1
xsar4 dec 0 rst_n 0 0 vddd vddd code4 sky130_fd_sc_hd__dlrtp_1
xloada codea 0 0 vddd vddd codeaload sky130_fd_sc_hd__inv_1
xloadb codeb 0 0 vddd vddd codebload sky130_fd_sc_hd__inv_1

.option reltol=1e-4

.save v(clk) v(inp) v(inn) v(clkc) v(dec) v(xcomparator.decb) v(codea) v(codeb) v(gatea) v(gateb)
+ v(xcomparator.latchp) v(xcomparator.latchn) v(xcomparator.set) v(xcomparator.clr) v(xcomparator.idle)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.01n 130n
wrdata tie.dat v(clk) v(inp) v(inn) v(clkc) v(dec) v(xcomparator.decb) v(codea) v(codeb) v(gatea) v(gateb) v(xcomparator.latchp) v(xcomparator.latchn) v(xcomparator.set) v(xcomparator.clr) v(xcomparator.idle)
.endc

.end
