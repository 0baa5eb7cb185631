Design notes
============

Failures met while building the first cut, each with its cause and fix. Figures come from
schematic simulations in ngspice with the kit's models, at the corner named.

Plates followed the activations in idle
---------------------------------------
The activation latches are open in the low half of the cycle before START. With the plates
held through DONE and idle, XB followed a new X half a cycle before RESET, so plates switched
on VDDA for nothing and CL moved while the lines floated. The plates are now released at the
rising edge of DONE. CODE and COUNT are held in the SAR latches, so nothing that the user reads
changes. RESET then only closes the precharge pair.

Precharge after RST_N
---------------------
The parked flag that keeps PRE and RSTD closed in idle is cleared while RST_N is low and set at
the first rising edge after RST_N rises. Every output is then known without a clock. Under a
long reset the lines float at about 0 V until release. If RST_N falls just before a rising edge,
PRE can close before the plates have finished their slow release; the sweep's RST_N case falls
in the middle of a cycle and does not cover that timing.

Synthesis glitched the DAC drivers
----------------------------------
abc's cover of the flattened logic glitched D3 and D1 low when a kept bit met the next state.
The DAC drivers, D = reached and (trial or sar), and the word-line decoder are each mapped in a
module of their own and flattened afterwards. Every latch gate ends in a gate with CLK as a
direct input, or the gated clock for the two bit-line latches, so no latch opens while CLK is
high. read_slang folded the latch resets into the enables, so the script reads the RTL with
read_verilog.

Gated long PMOS in the slow drivers
-----------------------------------
A single long PMOS gated by the input kicked XB to -0.39 V through its gate overlap, and in the
DAC's first inverter it drove the inner node to 2.5 V and -0.83 V and delayed the bit-4 rise by
about 2 ns. The slow pull-up is now a short PMOS switch at VDDA in series with a long PMOS whose
gate is tied to VSS.

A slow XB edge alone did not hold the inactive plate
----------------------------------------------------
At count 15 the active plates fall at the NOR's switching point, not along the XB ramp. With an
XB-gated pull-down of 0.84 um and a 5 ns XB edge, the held plate still fell to -0.40 V at ff,
125 C. The hold resistance sets the dip, so the XB-gated NMOS is 4 um and the QB-gated one 2 um.
The held plate then stays at -0.16 V in a column bench at ff, and at -0.13 V in the sweep at tt.
The column bench was a design-time deck that the project does not keep; the sweep now reports
-0.168 V at ff and -0.132 V at tt (signoff sim sweep, schematic).

A write of one failed at ss
---------------------------
In the sweep at ss, 1.62 V, -40 C (schematic), row 6 of the first weight word kept its zero,
and 14 of the seventeen counts came out wrong. BL and BLB came from one latch, BLB through an
inverter on the BL pin. The word line and the bit lines change at the same falling edge, so the
cell being written, still holding its zero, pulled BL through its access device against the
latch's output stage. In a copy of the ss sweep deck with more probes, BL stayed at 0.69 V for
the whole low half, below the inverter's threshold, so BLB never fell and no side of the cell
was pulled low. Each bit line now has a latch of its own, so the low line falls whatever the
high line does and the cell flips from that side within about 2 ns. The sweep at ss then
decodes every count.

A closed SAR latch flipped in one time step
-------------------------------------------
At fs, 1.62 V, -40 C, count 6 decoded as 4 (code 7). The bit-3 latch, closed, with its gate and
its input steady, fell from one to zero within a single 0.2 ns step, just as the comparator
went metastable on the equal inputs of the bit-2 trial, in the sweep and in a copy of its deck
with more probes. A latch cannot do that. The same deck with steps of at most 0.1 ns, or with
reltol=1e-4, holds the bit, and the comparator then sits with both latch outputs low until its
reset, with DEC holding its last level. The transient benches now step at most 0.1 ns, which
took 363 s against 195 s for the first 74 cycles of the sweep at fs; reltol=1e-4 took 519 s.
The whole sweep at fs then decodes every count.

Closed latches and the time step
--------------------------------
The 0.1 ns step cap of the note above doubled the time of every transient bench, so other
ways to keep the closed latch were tried on the case that needed the cap: the sweep's writes
and counts 0 to 6 at fs, 1.62 V, -40 C (1.54 us simulated, schematic, three or four runs
sharing the machine, so the times compare only roughly).

.. list-table::
   :header-rows: 1

   * - transient settings
     - count 6
     - time
   * - steps of at most 0.5 ns
     - wrong (code 7)
     - 201 s
   * - at most 0.1 ns
     - right
     - 343 s
   * - at most 0.25 ns
     - right
     - 275 s
   * - at most 0.5 ns, trtol=1
     - right
     - 397 s
   * - at most 0.5 ns, reltol=3e-4
     - right
     - 325 s
   * - at most 0.5 ns, chgtol=1e-15
     - right
     - 386 s
   * - at most 0.5 ns, chgtol=1e-16
     - right
     - 512 s

ngspice weighs a step's truncation error in charge against chgtol, 10 fC by default, while a
standard-cell node swings about 3 fC. That is the likely reason why the step control let a
latch node jump within one long step, where Newton's method settled on the latch's other
state. Tightening chgtol, trtol or reltol held the bit, but added time points everywhere, and
each cost about as much as the 0.1 ns cap or more. The transient benches now step at most
0.25 ns, the cheapest setting that held the bit on that case.

The 0.25 ns step did not hold at a crossing
-------------------------------------------
In the crossing run at ff, 1.98 V, 125 C with resistors and capacitors high (extracted column),
count 3 decoded as 1: the SAR latch of bit 2, closed and holding a one, fell from 1.98 V to
0.24 V within 0.21 ns, 3 ns into the bit-1 evaluation, just before DEC fell. A copy of that
deck with steps of at most 0.1 ns decodes every count (660 s of one core against about 10 min
at 0.25 ns with other runs sharing the machine). A flip of this kind can only spoil a bit that a
latch holds, so it can turn a right count wrong but not a wrong count right: a pass at 0.25 ns
stands, and a wrong count at 0.25 ns is rerun at 0.1 ns before it is taken as the circuit's.
The step stays 0.25 ns because 0.1 ns makes each sweep about 1.5 times longer (290 against
195 s per simulated microsecond with two runs sharing the machine), which by estimate would
take CI past its 45 min. The sign-off's sweeps (five corners, five samples at tt) decode every
count at 0.25 ns, in runs of the same decks (signoff sim sweep at each corner). The crossing
runs document gives both figures.

The flip at the ff crossing is numerical
---------------------------------------
Count 3 ties at level 6 in its bit-1 trial. The comparator fires at 1000 ns, stays near its
trip point for about 2.5 ns and then resolves to zero, so DEC falls at about 1003.3 ns. A copy
of the crossing deck that ends after count 3, with the bit-2 SAR latch's internal nodes saved,
took the sweep's own time points and flipped the same latch. One step of 0.171 ns, from
1002.857 ns to 1003.028 ns, spans the comparator's regeneration. At its end the latch's storage
node (a_560_425# in sky130_fd_sc_hd__dlrtp_1) stood at 0.72 V in place of 1.98 V and CODE2 at
1.28 V, and the next step completed the flip. Over that step GATE stayed at 0 V, the cell's
internal clocks within 20 mV of their rails, D (DEC) at 1.980 V, RESET_B at 1.980 V and VDDD
within 0.1 mV of 1.980 V. The logic's VSS is the deck's ground node. DEC began to fall 0.15 ns
after the latch had flipped. A closed latch whose gate, input and supply hold still cannot
change state, so the flip is numerical. The implicit step across
the regeneration converged on the latch's other stable state. With steps of at most 0.1 ns the
tie resolves the same way, DEC falls at 1003.2 ns and the storage node stays within 7 mV of
1.98 V.

The settings below were run on that copy (1.06 us simulated, extracted column, one core a run,
with other runs on the eight-core machine). Runs of identical work differed by up to 40 % in
CPU time, so the count of Newton iterations is given as the steadier measure of cost.

.. list-table::
   :header-rows: 1

   * - transient settings
     - count 3
     - bit-1 tie
     - iterations
     - CPU s per simulated us
   * - steps of at most 0.25 ns (the sweep's)
     - wrong (code 1)
     - zero
     - 27 879
     - 166
   * - at most 0.2 ns
     - right (code 6)
     - one
     - 29 910
     - 170
   * - at most 0.15 ns
     - right (code 5)
     - zero
     - 33 501
     - 179
   * - at most 0.1 ns
     - right (code 5)
     - zero
     - 40 157
     - 255
   * - at most 0.25 ns, reltol=7e-4
     - right (code 5)
     - zero
     - 30 467
     - 177
   * - at most 0.25 ns, reltol=5e-4
     - right (code 5)
     - zero
     - 33 733
     - 175
   * - at most 0.25 ns, reltol=3e-4
     - right (code 5)
     - zero
     - 39 494
     - 232
   * - at most 0.25 ns, chgtol=5e-15
     - right (code 5)
     - zero
     - 32 058
     - 187
   * - at most 0.25 ns, chgtol=1e-15
     - right (code 6)
     - one
     - 45 738
     - 262
   * - at most 0.25 ns, trtol=1
     - right (code 5)
     - zero
     - 46 530
     - 275
   * - at most 0.25 ns, itl4=5
     - wrong (code 1)
     - zero
     - 27 879
     - 146
   * - at most 0.25 ns, trapezoidal rule
     - right (code 6)
     - one
     - 24 256
     - 131

When the tie resolves to one, DEC stays high and the closed latch is not put to the test. The
0.2 ns cap, chgtol=1e-15 and the trapezoidal rule decode right only in that way, and the 0.2 ns
cap still allows the 0.171 ns step that flipped the latch. itl4=5 left every time point as it
was, so the flipping step had converged within five iterations. The cheapest setting that took
the tie to zero and held the latch is reltol=7e-4, for about 9 % more iterations against 44 %
for the 0.1 ns cap. The whole sweep at this crossing with reltol=7e-4 decodes every count
(decode margin 0.951 LSB, 583 s of CPU against 560 s at the sweep's settings). That is one case
and one sweep, so the margin of reltol=7e-4 is not known. The closed-latch bench
(benches/closed_latch.sp, make closed_latch) plays the sweep's writes and counts 0 to 3 at
this crossing, 1.06 us in all. Run alone, one run at a time, it took 143 s and 150 s of CPU in
two runs at the sweep's settings (count 3 wrong, 6376 time points), 145 s and 205 s with
reltol=7e-4 (right, 6765), 167 s with chgtol=5e-15 (right, 7075) and 240 s with steps of at
most 0.1 ns (right, 12083). It takes its step cap and tolerances as
parameters for signoff sim --at (max_step, charge_tolerance, relative_tolerance,
truncation_tolerance), applied from its control section. Written as parameter expressions in
its .options and .tran lines, the sweep's own settings gave other time points from the first
clock edge on, and the latch held at 0.25 ns. The flip also needs the whole history, since
counts 1 to 3, counts 2 and 3, or count 3 alone decode right at 0.25 ns.

Comparator stopped its tails on a common-mode sag
-------------------------------------------------
The comparator switches its tails off once a decision is made, to save energy. The first cut
took the decision from NOR(SET, CLR). At an even code the inputs are equal, both latch nodes
sagged together to about 0.77 V, SET and CLR both asserted, and the tails stopped before the
latch had regenerated. DEC then hung at a middle level for several nanoseconds, and in the tt
sweep two SAR latches lost a kept bit during such a decision (counts 5 and 12 decoded as 2 and
6). The decision is now XNOR(SET, CLR), built from SET, CLR and their buffered complements, so
the tails run until one side alone has fallen. With exactly equal inputs at tt every one of 81
decisions reached a rail before the end of its evaluation, in a design-time deck that the
project does not keep. Those lost bits were seen with 0.5 ns steps and may have been the
numerical flip described under the closed SAR latch below; that was not checked. At fs one
decision on equal inputs did not reach a rail at all (see that note).

Comparator offset at 31/32 of the supply
----------------------------------------
With the common mode near VDD the N pair enters triode before the latch regenerates, and the
latch NMOS mismatch reaches the input almost unscaled. Each attempt below is a row of the offset
sigma over the fifty locked samples at tt, schematic (signoff sim signoff/dinqa.toml comparator
--corner tt), at 1/32, 1/2 and 31/32 of VDD.

=============================================================== ======== ======== =================
attempt                                                         1/32     1/2      31/32
=============================================================== ======== ======== =================
first cut: lvt N pair 6/1.2, latch NMOS 1 um                    not kept not kept 8.6 mV (20 seeds)
1: latch NMOS 1 um to 8 um                                      3.93 mV  3.68 mV  8.38 mV
2: standard-vt N pair 12/0.6, N tail 0.84 um, latch PMOS 2/0.15 3.91 mV  2.39 mV  3.52 mV
tie fix below: N tail 1.2 um, input switch PMOS 3/0.7           3.68 mV  2.74 mV  3.53 mV
=============================================================== ======== ======== =================

The first cut's figure at 31/32 came from twenty seeds on a +-20 mV ramp (8.6 mV, to 5.8 mV
after attempt 1, in runs whose record the project does not keep); fifty samples on the +-40 mV
ramp gave 8.38 mV after attempt 1, with one sample at 22.8 mV.

Which pairs carry it is measured with the command bench shares (signoff sim signoff/dinqa.toml
shares --corner tt --samples 0), on the schematic of attempt 1 from the project's history and
on the design as it stands: each matched pair's INP-side device takes
a threshold step of one pair sigma, the comparator bench reads the shift of the input-referred
offset, and the shift per volt times the pair's sigma is its share. The kit's nfet_01v8 draws
its mismatch inside the geometry scaling of delvto, so its sigma is taken as the model draws
it: 6.40 mV for the 8/0.15 latch NMOS pair against 4.33 mV from the matching constant. The
ramp resolves 0.5 mV, so a share below 0.3 mV is at its grain. Shares in mV, after attempt 1 (then) and in the design as it stands (now):

=================== ==================== ========= ======== ========== ======== ======= =========
pair                W/L um, then and now 1/32 then 1/2 then 31/32 then 1/32 now 1/2 now 31/32 now
=================== ==================== ========= ======== ========== ======== ======= =========
input switch n      1/0.15               0.00      0.75     0.00       0.15     1.65    0.00
input switch p      2/0.35, 3/0.7        0.00      0.00     0.45       0.00     0.15    0.00
n input pair        lvt 6/1.2, 12/0.6    0.00      3.28     2.68       0.00     2.24    1.94
p input pair        14/2                 2.38      0.30     0.00       2.38     0.30    0.15
fold clear          0.42/0.15            0.15      0.00     0.30       0.15     0.00    0.30
fold                2/1                  3.01      0.00     0.00       2.10     0.00    0.00
latch n             8/0.15               0.60      0.75     7.62       0.45     0.60    3.59
latch p             1/0.3, 2/0.15        0.15      0.15     0.15       0.30     0.30    0.15
latch reset         0.42/0.15            0.00      0.00     0.15       0.00     0.00    0.30
drain reset         0.42/0.15            0.00      0.00     0.00       0.00     0.00    0.15
buffer n and p      0.42/0.15            0.00      0.00     0.15       0.00     0.00    0.30
root sum of squares                      3.89      3.47     8.10       3.23     2.88    4.12
=================== ==================== ========= ======== ========== ======== ======= =========

At 31/32 the latch NMOS carried 7.6 mV with a sensitivity of 1.19: the lvt N pair had left
saturation, and the latch's mismatch reached the input unscaled. A standard-vt pair, with its
higher threshold, stays in saturation further up in common mode and keeps gain ahead of the
latch, which halved the latch share (sensitivity 0.56). This goes against finding 1 of the design review, which asked
for lvt pairs to cover the dead band at ss; the resolution bench at ss, 1.62 V, -40 C decides
1/8 LSB at every level from 1/32 to 31/32 within 7.32 ns, so no level is left without a
conducting pair. The root
sums of the shares stay within 0.7 mV of the sigmas over fifty samples; the rest is the ramp's
grain and the pairs' interaction.

Exact ties at ss
----------------
The tie bench (signoff sim signoff/dinqa.toml tie) fires the comparator on inputs equal to the
last microvolt and times DEC, the SR latch and the SAR latch output to a rail. With the N tail at
0.84 um the tie at ss resolved too late at the even levels of counts 6 and 7: the SAR latch
output reached its rail 0.10 ns and 0.23 ns after the latch closed. A wider latch PMOS (3 um)
changed little and a wider latch NMOS (10 um) made it worse, in copies of the tie deck. A 1.2 um
tail gives 0.18 ns and 0.53 ns of slack there and 3.1 ns or more at every other corner and
level; 1.68 um gives 0.35 ns and 1.13 ns, but draws about 15 % more energy per decision at
31/32 of VDD, so 1.2 um stands, at up to 33 fJ more per decision (signoff sim comparator at
tt). An exact tie resolves from the simulator's own
imbalance, so its time shifts by tenths of a nanosecond from one copy of the deck to another
(0.17 ns against 0.23 ns at 0.84 um). The tie_slack row holds it at zero or more, as the
architecture asks. That alone does not keep the SAR latch cell within its setup time: the
kit's slow Liberty file (ss, 1.60 V, -40 C) gives sky130_fd_sc_hd__dlrtp_1 0.57 ns of setup for
a rising D at its smallest slews, and the tie_setup row asks DEC and its complement to reach
their rails that long before the latch closes. At ss, 3/8 of VDD, they do so 0.55 ns before
(0.27 ns with the 0.84 um tail), so that row stays open. The 1.68 um tail would give 0.73 ns at
15 % more energy per decision; the fix at the right depth is a sequence that keeps each SAR
latch open until the next firing edge, so that a tie has the reset half as well. Neither is
built yet.

The fix is in the sequence. Each SAR latch is now open for its whole trial and closes as the
state leaves it, a flop delay after the rising edge (0.59 ns or more at ss, 1.60 V, -40 C, in the
kit's Liberty for dfrtp_1), so DEC has that long after the edge as well as the reset half. In
the trial's high half the latch takes the previous bit's decision, which nothing reads until the
next state: the DAC's groups for that trial are masked by the state decodes, and CODE is valid
only with DONE. The tie bench closes its latch 0.6 ns after the edge, ahead of the real closing
at ss. With the N tail at 1.2 um, DEC then led the closing by 0.947 ns at ss, 3/8 of VDD, and by
3.8 ns or more at tt, ff, sf and fs (signoff sim tie at each corner, schematic). With the
comparator's smaller input pairs (below) DEC settles 1.57 ns before the closing at ss, at 7/16 of VDD.

Comparator input pairs for energy
---------------------------------
At the energy row's corner the comparator drew about 330 fJ a decision, 1.65 pJ an evaluation,
against its 1.0 pJ line. Near full scale most of that refills the N pair's common source at each
reset: with the tail off, the reset PMOS charge the drains and the pair carries them onto the
source node, which its gate capacitance makes about 100 fF. The N pair went from 12/0.6 to 8/0.6
and the lvt P pair from 14/2 to 10/1.4, which keeps the P pair's width over length and so its
gm, and halves its load on each line. In a deck of the comparator between two driven lines
(kept in no bench), two decisions at tt took 658, 556 and 714 fJ at 1/32, 1/2 and 31/32 of VDD,
against 738, 605 and 819 fJ before, most of it from the N pair. In the whole circuit the P
pair's part is small: with the P pair back at 14/2 and the N pair at 8/0.6, the tt sweep drew
9.491 pJ against 9.474 pJ (a run of the review, 5.0 um unit). The P pair's shrink buys ss timing
instead, DEC settling 1.57 ns before the SAR latch closes after a tie at ss against 0.77 ns and the slowest decision 6.38 ns against
7.38 ns, at a cost in offset: the sigma over fifty samples is 3.04 mV to 4.69 mV at the three
levels, the largest at 1/32 where the P pair decides alone, against 3.51 mV there with 14/2
(signoff sim comparator at tt). A smaller fold pair saved under 10 fJ a decision in the same
deck, and the latch NMOS was kept because the share table above puts its mismatch at the input
near full scale.

The open input switch leaked a full line at ff
----------------------------------------------
In the column bench at ff, 1.98 V, 125 C (extracted column), the column error was 0.341 LSB with
the comparator's open input switches as CL's load and 0.200 LSB without them. Count 16 lost
about 0.14 LSB: with CL near VDD and the comparator's input node held at VSS, the open lvt PMOS
of the switch, 2/0.35 with its gate at VDD, leaked about 0.62 uA at 1.98 V and 125 C (an op
deck at ff). At 3/0.7 it leaks 16 nA, and a standard-vt PMOS would leak picoamperes but no
longer closes near 1 V at ss, 1.62 V, -40 C: 8.8 ns after CONN, the input node of a 2 pF line at
1.0 V had moved only 7 % of a 10 mV step with a standard 2/0.35 PMOS, against 98.3 % to
102.1 % with the lvt 3/0.7 one at ten levels from 0.1 V to 1.55 V (a settling deck of the
comparator netlist on two ideal 2 pF lines, kept in no bench). The column error at ff is now
0.239 LSB (signoff sim signoff/column.toml column --corner ff).

Comparator bench needs a tight tolerance
----------------------------------------
With ngspice's default reltol and a 0.2 ns to 1 ns step, decisions within a millivolt of the
offset flipped 11 to 19 times on one ramp. The comparator bench sets reltol=1e-4.

Comparator offset outside the ramp
----------------------------------
The first ramp spanned +-20 mV. At 31/32 of the supply one of the fifty mismatch samples never
changed its decision, so the row had no value. The ramp then spanned +-40 mV at the same 0.5 mV a
decision, and that sample's offset was 22.8 mV; the sigma at 31/32 over fifty samples was
8.4 mV (signoff sim comparator at tt, schematic). Once the comparator met its row, every one of
the 150 samples lay within 10.5 mV (the datasheet's offset plot, sign-off run of bbcaf49), and
the 150 runs were about a tenth of CI's core time. The ramp now spans +-25 mV, five times the
row's 5 mV, at 1 mV a decision: 51 decisions in place of 161, 3.3 s a run against 12 s (nominal
sample at tt). The 1 mV steps add about 0.29 mV rms to each sample's offset, which raises a
sigma of 4.7 mV by 0.01 mV. A sample beyond the ramp still fails the run.

DAC energy above its budget line
--------------------------------
Up-switching from a grounded top plate, with a rejected bit falling at the next rising edge,
costs 0.634 x 32 Cu x VDD^2 with ideal switches, 4.20 pJ at tt. The first cut's DAC drew
4.31 pJ per conversion, and its rejected plate fell through a long-channel path while the next
trial rose, so VDAC overshot and settled about 7 ns after the edge. Lowering the rejected plate
first would still cost 0.546 x 32 Cu x VDD^2, and raising both at the same instant costs as
much as the overlap, 0.630 (ideal switches, averaged over the codes of the seventeen counts,
with both codes of a tie).

The DAC is now a split array. The sixteen units of the MSB are four groups of 8, 4, 2 and 1
units and a spare unit (DS[3:0], DSX), and the main array is four groups of 8, 4, 2 and 1 units
(DM[3:0]), with the termination unit on a plate held at VSS. The split half is the trial of
BIT4. After that a decision of one on bit k + 1 raises main group k and a decision of zero
lowers split group k, so each later trial moves one group and a rejected bit never has a rising
plate beside it. With ideal switches this costs 0.396 x 32 Cu x VDD^2 (2.63 pJ at Cu = 64 fF),
and about 0.434 with the comparator's inputs on the line after BIT4.

Each unit group has one driver in dinqa_dacdriver, with its P and N plate gates driven apart,
so the plate stage never conducts through. The N gate rises through a long-channel limiter when
a group is released, so the plates fall slowly, as finding 7 of the design review asks. The
limiter is bypassed while FASTB is low, so a split group lowered in a conversion falls as fast
as a main group rises. FASTB is NAND(CONN, RST_N), so RST_N turns the bypass off through one
gate, 190 ps ahead of DS at ff and 400 ps at ss in a transistor run of the logic. A first try
with one small driver per unit put each limiter's channel on a node that the input switch
charged, so the release was as fast as the rise, and the idle plates dipped to -0.68 V at RST_N
(signoff sim sweep at tt, extracted column, a version the project does not keep). With the
limiter beside the N gate and one driver per group, a copy of the DAC with 30 units released
together left the idle unit at -0.14 V at tt (a DAC deck kept in no bench).

The split half rises in the low half of COMPUTE, while the comparator is still off both lines,
and the DAC is released in the low half of DONE, with FASTB already high. VDAC then floats near
0 V however long DONE lasts, which the comparator's open switch would otherwise leak from a
full DAC at ff, and the release has a cycle and a half before RSTD closes.

Measured energy at tt, 1.8 V, 27 C, extracted column (signoff sim sweep at tt, one run of each
version):

============================================================== ======== ======== =========
version                                                        VDDA pJ  VDDD pJ  total pJ
============================================================== ======== ======== =========
first cut's comparator and DAC, as signed off before           8.54     3.01     11.55
split DAC, one driver a unit with its limiter at VDDA           7.17     3.23     10.40
split DAC, one driver a group, the N gate apart                 7.15     3.27     10.43
the same, SAR latches open for their whole trial                7.25     3.08     10.34
the DAC released in DONE, activation latch written only when    7.29     3.14     10.43
it changes
smaller pre-drivers, 1.0 um of plate PMOS a unit                7.22     3.11     10.33
shorter limiters on the 2-unit and 1-unit groups                7.16     3.11     10.28
the split half raised in COMPUTE, before CONN closes            7.26     3.04     10.30
comparator input pairs N 8/0.6 and P 10/1.4                     7.11     3.02     10.13
MIM unit 5.0 um square on both lines                            6.45     3.02      9.47
============================================================== ======== ======== =========

Moving the release into DONE also moves the release of each evaluation's own DAC into its own
window, where it used to fall into the next evaluation's RESET, so the last two rows include
the release of count 16's full DAC, which the rows above did not.

The last step changes the unit that the error budget sized. A 5.0 um unit is about 54 fF at
tt and 48 fF with capacitors low, so a line holds about 1.5 pF of units there, under the 1.7 pF
that the architecture derived from a 20 fF Cp. The column's fitted Cp is 13 fF (error and noise
model), and the column error stays within its row: 0.220 LSB to 0.287 LSB over the five corners
(signoff run signoff/column.toml), against 0.184 LSB to 0.239 LSB with the 5.5 um unit. The
drawn units keep their inner edges, where the top plates meet CL's strap, and their vertical
centre; DRC and LVS are clean and the extraction puts the same 20.6 fF of CL's wiring on the
row plates. The sweeps at tt, ss and ff decode every count with a decode margin of 0.935 LSB
or more (signoff sim sweep at 50 MHz). The energy saving is charge that no longer moves:
about 17 % of the DAC's and the plates' switching.

The breakdown bench (signoff sim signoff/dinqa.toml breakdown) runs the sweep's counts with each
analog block on a supply branch of its own and the column drawn out from its schematic. With one
driver a group, before the last two trims: column 1.42 pJ, row drivers 0.53 pJ, DAC 3.40 pJ,
comparator 1.65 pJ, logic 2.94 pJ, 9.93 pJ in all, against 10.34 pJ with the extracted column.
A logic-only deck of dinqa_ctrl with its output loads (kept in no bench) puts 0.42 pJ of an
evaluation into the clock with the state steady, and the rest into the state flops' fanout,
the decodes, the SAR latches and COUNT, the X latches and the outputs.

Simulation time of the sweep
----------------------------
The logic is 1285 of the circuit's transistors. Expanding the kit's device subcircuits takes
about 37 s before the transient starts, and the transient runs at about 104 CPU seconds per
simulated microsecond at tt with KLU and a 0.5 ns step. Tightening reltol to 1e-4, or the step
to 0.1 ns, each doubled the time. With the 0.1 ns step that the benches now need, a sweep of
3.48 us took 1436 s to 1593 s at ss, ff, sf and fs while fourteen runs shared eight cores, and
four tt runs that shared the machine in the same way passed the sign-off's default limit of
30 min a run and were stopped. The sweep and the writes benches now allow 60 min a run.

Trapezoidal integration rang at the logic edges
-----------------------------------------------
With ngspice's default trapezoidal integration the transient rang from one time point to the
next after the fast edges of the standard cells. The transient benches use Gear integration
(method=gear), which damps that ringing and costs about 15 % more time.

Standard cells need HSPICE compatibility mode
---------------------------------------------
The kit's standard-cell netlists give device sizes in units of their .option scale, which
ngspice only applies in HSPICE compatibility mode. make mac writes the same start-up file as
the sign-off runs (ngbehavior=hsa, one thread), so both simulate the same logic.

Plate probes vanished on the extracted column
---------------------------------------------
With the column's layout key in place, the sweep simulates the extracted column, which is
flat: a row's plate is the net xrowN_u, not xrowN.u. The sweep still saved the plates by their
schematic names, and ngspice dropped those saves without an error, so plate_floor would have
measured only CL and VDAC. The sweep now saves the extracted names, and its measurement fails
when any of the sixteen row plates or five DAC plates is missing.

Row 15 saw less of CL's strap
-----------------------------
In the first draw of the column, CL's met4 strap ended at row 15's contact bar. Row 15's plate
then coupled 0.87 fF to CL against 1.29 fF for the other rows, in Magic's extraction. The strap
now runs to the top of row 15's pitch, and row 15 couples 1.28 fF.

Poly contacts near P diffusion
------------------------------
Magic's full rules flagged two poly contacts per row at 0.195 um from P diffusion, which passes
licon.14 but not licon.9 with psdm.5a (0.235 um). That row of poly contacts now sits
lower, 0.235 um or more from the P band.

Magic renamed the cell on save
------------------------------
Magic's save with a path gave the cell that path as its name, so the GDS held a cell called
build/layout/dinqa_column. The layout script changes into build/layout before it saves.

A weak planted bitcell fault
----------------------------
The first planted bitcell fault put the gate of the QB inverter's pull-up on its own drain.
The latch still held 391 mV of hold margin at ss, 1.62 V, 125 C (signoff sim bitcell at ss on
the faulted copy), above the 200 mV row, so the fault was not caught. The planted fault now
wires that PMOS's drain to Q, which leaves nothing to pull QB up, and the margin is 0 mV.

VDAC's wiring counted twice in the review decks
-----------------------------------------------
The kickback and DAC-levels decks were first written against the schematic column, when
dinqa_top still put an estimated 10 fF wire on VDAC. On the extracted column, whose CL wiring
the DAC's loads already copy from the extraction, the same 10 fF stayed in both decks, and the
DAC-levels run at ff put code 31 0.140 LSB below the midpoint of counts 15 and 16 and code 30
0.137 LSB below count 15 (0.110 and 0.107 LSB at ss), over the 1/8 LSB share of the lines'
mismatch. The wire is gone from both decks; the figures in the review table come from the
reruns.

The main job lost the DAC
------------------------
make mac and make sweep stopped on a fresh clone with ngspice's "unknown subckt" for
dinqa_cdac. They write their own deck, and since the DAC became a hand-written level that deck
had never included it. The sign-off benches were not affected, because signoff supplies the
cells, and no test ran the README's main command. The runner now includes the extraction of
every drawn block, make test runs make mac once with its defaults and checks the decoded count
and the exit status of a bad argument, and each run gets a folder of its own under build/mac or
build/sweep, so two runs at the same corner, supply and temperature no longer share one.

Drawing the DAC
---------------
The DAC is the column's layout mirrored, with the drivers in place of the latches and row
drivers. Three things failed on the way. The termination driver's input, tied to VSS in li,
kept an mcon with no met1 over it (met1.4 in Magic's rules), so the mcon is now drawn with its
met1 track. In the two shared rows the plate line's met2 ended 0.03 um past its via2, where
Magic needs 0.045 um in one direction (via2.4a), so the met2 now runs to y 0.64. The spare's
input first jogged through the gap under VDAC's strap and coupled 0.028 fF to it. It now drops
before the gap and crosses the strap at right angles (0.017 fF), and the spare driver moved
0.24 um outward so that its PGATE track leaves the strap's footprint.

The DAC unit-size fault on the drawn DAC
----------------------------------------
The planted unit-size fault typed one unit of main group 3 short in the DAC's schematic. With
the DAC drawn, the schematic is only the LVS reference, so that patch alone fails LVS and the
extraction, and dac_linearity would crash rather than fail. The fault now carries the slip into
both views (the schematic and the layout's unit), so LVS matches and the extracted DAC moves
dac_linearity to 0.238 LSB at tt against 0.125 LSB (signoff sim dac_linearity at tt on the
patched copy; 0.008 LSB without it).

Run time from signoff's run folders
-----------------------------------
signoff writes a tool's command file when it queues the run, not when the run starts. Timing a
run from that file counted its wait in the queue, which at eight runs at a time is most of a
sign-off. The bench table now takes a run's start from the creation of its log, which ngspice
opens as it starts, and its end from the log's last change. Runs share the cores, so these
times add up to more than the CPU time of the sign-off, which the shell's own count gives.

Energy of the logic
-------------------
The logic drew 2.99 pJ of VDDD an evaluation at tt in a copy of the breakdown deck with each of
its cells on a supply branch of its own, DAC extracted and column from its schematic (kept in no
bench):

.. list-table::
   :header-rows: 1

   * - group
     - pJ
   * - state flops
     - 0.744
   * - state decodes, next state and latch enables
     - 0.714
   * - SAR latches
     - 0.273
   * - DAC drives
     - 0.249
   * - X latches
     - 0.225
   * - activation latch and XB drivers
     - 0.199
   * - comparator controls
     - 0.199
   * - write port clock gate and registers
     - 0.122
   * - precharge controls
     - 0.093
   * - BUSY and DONE
     - 0.084
   * - COUNT
     - 0.084

A state flop draws about 16 fJ in a cycle in which its data holds and about 57 fJ in one in
which it toggles and drives the decodes, so the steady clocks are about 0.26 pJ of an evaluation
and the rest follows the data. CLK is driven from outside VDDD, and a gate that passes it on
brings its load onto VDDD. Clocking each state bit only in the states that it leaves, through
an OR of CLK and a hold term decoded from the state, drew 3.120 pJ of VDDD against 3.088 pJ
(sweep at tt), so it was not kept.

The top state bit is stored inverted, so all three state flops reset low and map to dfrtp_1
rather than dfstp_1. The state flops then draw 0.046 pJ less and the gates that abc finds
around them 0.04 pJ less. The sweep at tt draws 10.097 pJ (VDDA 7.101 pJ, VDDD 2.997 pJ)
against 10.197 pJ, with no count error and a decode margin of 0.924 LSB, and the sweep at ss
decodes every count with 0.926 LSB. The flow's slacks are 0.000 ns setup at both corners and
0.469 ns and 0.116 ns hold at slow and fast, make logic passes in Icarus and Verilator, and
the tie bench at ss gives 1.201 ns of slack and 1.567 ns of setup. The remaining VDDD is the
switching of the X and activation latches, the SAR latches and the controls of the analog blocks
into their fixed loads, which neither the clock tree nor the cell sizes reach.

Energy with the DAC drawn
-------------------------
Drawing the DAC took the energy row from 9.474 pJ to 10.197 pJ at tt (signoff sim sweep at tt,
column extracted, DAC schematic and then extracted), over the 10 pJ limit: VDDA rose by 0.66 pJ
and VDDD by 0.06 pJ. On its own supply branch the DAC went from 2.82 pJ to 3.29 pJ (breakdown
bench at tt, schematic column), still under its 3.5 pJ line. A copy of the DAC's own bench with
each conversion's VDDA charge integrated, run on edited copies of the DAC's extraction, gives
the share of each part of the wiring (pJ a conversion, comparator load on a branch of its own):

.. list-table::
   :header-rows: 1

   * - DAC extraction
     - pJ
   * - as drawn
     - 3.204
   * - without the bottom plates' coupling to every net but VDAC
     - 2.811
   * - without the plate drivers' gate wiring
     - 2.980
   * - without the gate wiring's coupling to the plates alone
     - 3.047
   * - plate stage at 0.75 of its width
     - 3.128
   * - plate stage at 0.6 of its width
     - 3.082
   * - plate stage at 0.5 of its width
     - 3.054

The plates' coupling to the supplies below them matches the column's (about 5.5 fF a row) and is
part of the replica, and the gate lines of the 8-unit and 4-unit groups cross four and two rows
under the plates. Neither has a short fix. The plate stage was sized at 1.0 um of PMOS and
0.85 um of NMOS a unit for speed, and VDAC settled in 2.74 ns at ss against the 10 ns before the
comparator fires at 50 MHz. Two levers were taken, each measured by the sweep at tt:

.. list-table::
   :header-rows: 1

   * - step
     - energy, pJ
     - VDDA, pJ
     - VDDD, pJ
   * - DAC drawn
     - 10.197
     - 7.109
     - 3.088
   * - top state bit stored inverted (logic, above)
     - 10.097
     - 7.101
     - 2.997
   * - plate stage at 0.6 um of PMOS and 0.51 um of NMOS a unit
     - 9.813
     - 6.752
     - 3.061

With the smaller plate stage VDAC settles in 2.12 ns at tt and 3.43 ns at ss (sweep at ss:
every count right, decode margin 0.926 LSB), the DAC's own row is unchanged (0.217 LSB at ss to
0.283 LSB at ff), and the sweep at tt decodes every count with 0.924 LSB of margin. The stretch
row at 100 MHz loses speed at ss, where VDAC now settles after more than a quarter cycle.

Energy with the logic as routed
-------------------------------
The energy row read 9.81 pJ at tt while the sweep simulated the synthesised netlist of
dinqa_ctrl with ideal wires, and no bench simulated the block that the flow builds. The flow
added 147 cells to the 136 synthesised ones (88 port buffers, 33 clkbuf_4 in eleven clock
trees, 23 hold buffers, 3 repair buffers, and resized cells) and 668 fF of wiring, all on
VDDD. In the synthesised netlist CLK and every input also reached their sinks straight from the
bench's sources, so those pins were charged from outside VDDD. With the routed view in every
bench (``signoff sim signoff/dinqa.toml sweep --corner tt``, as every figure of this note) the
row read 14.55 pJ.

Each step below was simulated on the routed netlist with its extracted wiring. The first four
rows lead to the first attempt, the flow's settings as now configured, and the second attempt
moves the write port's clock-low gate onto the gated clock.

.. list-table::
   :header-rows: 1

   * - dinqa_ctrl
     - energy, pJ
     - VDDA, pJ
     - VDDD, pJ
     - VDDD by group, pJ
   * - synthesised netlist, ideal wires
     - 9.81
     - 6.75
     - 3.06
     -
   * - routed by the stock settings (283 cells)
     - 14.55
     - 6.76
     - 7.79
     - synthesised 3.10, clock 2.66, output buffers 1.61, repair 0.26, input buffers 0.12,
       hold buffers 0.03
   * - port buffers on the user's pins alone, a CLK-only tree of three clkbuf_4
     - 12.79
     - 6.74
     - 6.05
     - synthesised 3.65, clock 1.75, output buffers 0.32, repair 0.24
   * - the same at 50 % utilisation in place of 20 %
     - 12.60
     - 6.80
     - 5.80
     - synthesised 3.56, clock 1.64, output buffers 0.30, repair 0.22
   * - the same with ideal wires
     - 11.65
     - 6.77
     - 4.89
     - synthesised 3.03, clock 1.31, output buffers 0.30, repair 0.18
   * - the tree of clkbuf_2
     - 12.33
     - 6.80
     - 5.53
     - synthesised 3.59, clock 1.30
   * - attempt 1: one clkbuf_2 on CLK and no tree (198 cells)
     - 11.92
     - 6.87
     - 5.04
     - synthesised 3.57, clock 0.85, output buffers 0.32, repair 0.23, input buffers 0.05,
       hold buffers 0.03
   * - attempt 2: word line and bit-line latches on the gated clock (203 cells)
     - 11.84
     - 6.90
     - 4.94
     - synthesised 3.49, clock 0.81, output buffers 0.30, repair 0.27, input buffers 0.05,
       hold buffers 0.03

The third attempt went after cell sizes and wiring through the flow's settings, and each
candidate was judged by its slacks and its extracted wiring before any sweep. buf_1 port buffers
with a clkbuf_1 on CLK at 60 % utilisation missed setup at slow by 0.78 ns, and by 0.33 ns
with the clkbuf_2 back, because the RST_N input buffer was then too weak for the path from
RST_N to FASTB. buf_1 on the outputs alone, placed by a hook before global placement, was
undone by the flow's own remove_buffers. The pins placed by side, the analog blocks' pins on the
top and right and the user's on the bottom and left, took the wiring from 464 fF to 651 fF and
missed setup by 0.022 ns. 55 % utilisation at a placement density of 0.8 gave 617 fF and
-0.117 ns, 35 % at 0.9 gave 441 fF and -0.004 ns, and placement without its timing and
routability modes 530 fF and -0.224 ns. None met the slack rows, so none was simulated.

A copy of the second attempt's sweep deck that saves every net of the logic (kept in no bench)
shows where its 4.94 pJ of VDDD goes. CLK's one net carries 32.3 fF, 20.5 fF of pins on its ten
sinks and 11.7 fF of wire, and takes 0.85 pJ in the eight cycles. The three state flops draw
about 40 fJ each in a cycle with their data held (the kit's Liberty at tt), 0.96 pJ. Charging
the other nets of the logic, pins and wires, takes 1.85 pJ, 0.63 pJ of it wire, and the cells'
internal nodes and the analog blocks' inputs the remaining 1.28 pJ. With VDDA at 6.90 pJ the
row allows 3.10 pJ of VDDD. The clock net and the state flops alone take 1.81 pJ, and the three
registers that step in every cycle and the ten sinks of CLK are the structure that the
architecture names. Meeting the row would take 1.84 pJ, 59 %, out of all the rest of the
logic's switching, where the levers above reach a few tenths of a pJ. The row therefore stands
unmet at 11.84 pJ, with its three attempts, in signoff/pending.

The routed view also slows the sweep. With 283 cells it took 30 min of one core at tt against
13 min for the synthesised netlist, on a machine shared by four or five runs, and 21 min with
the 203 cells of the second attempt. The 198 cells of the first attempt took 46 min. A copy of
its deck over the first 60 cycles needed 11.9 Newton iterations a time point against 4.2 for the
second attempt's netlist, with 22 % more time points, so the time depends on the routed netlist
and is measured again whenever the flow changes it.

The flow raced under a parallel make
-----------------------------------
With the configurations side by side, make test runs signoff under make -j, and the ORFS flow
that the flow bench starts inherited that make's job server. Its Makefile is not safe in
parallel, and the first CI run stopped at the floorplan with "No rule to make target" for
2_1_floorplan.sdc, so the three logic rows had no value. The flow runner now removes the parent
make's flags from the flow's environment, and make test starts signoff without them.

The logic in the OpenROAD flow
------------------------------
The build runs ``python3 -m dinqa.flow``, which takes ``build/dinqa_ctrl.v`` through the kit's
stock ORFS flow on sky130hd with ``flow/config.mk`` and ``flow/dinqa_ctrl.sdc``.
``python3 -m dinqa.routed`` then writes the final netlist (``6_final.v``) on the kit cells'
transistors for every corner of the configurations, each net's extracted capacitance lumped at
the net to VSS. The SPEF follows the corner's capacitor setting: the kit's nominal calibre RC
rules at tt, sf and fs, max where capacitors are high and min where they are low. Two output
pins that the router joins (PRE and RSTD, PREB and RSTDB) are joined by a 1 ohm wire. Every
whole-circuit bench simulates this view, and ``-D logic_wires=ideal`` gives the same cells
without wires. The sign-off's command bench flow runs the flow again in its own folder and fails
unless the dinqa_ctrl that it is handed is line for line the netlist and wiring of its own run.
The flow gives the same netlist on one thread and on eight.

Yosys's own synthesis in the flow is skipped, so the DAC drivers and the word-line decoder keep
the cover of the project's script. The flow times two Liberty corners, slow (ss, 1.60 V, -40 C)
with the kit's max RC rules and fast (ff, 1.95 V, 100 C) with its min RC rules, with a 5 %
derate early and late on cells and nets. Port budgets count from the mean clock arrival at the
registers.

============================================= ====================================
ports                                         constraint
============================================= ==================================================
START, X, WE, WADDR, WD, RST_N                arrive 0 ns to 4 ns after the clock edge
CODE, COUNT, DONE, BUSY                       leave 4 ns of the cycle to the user's logic; CODE
                                              and COUNT have two cycles, since they are read
                                              with DONE
DEC                                           0 ns to 8 ns after CLKC rises (the resolution
                                              row), at the SAR latches before they close
DAC drives (outputs that the SAR latches      settle within 5 ns of the rising edge, before the
reach, other than CODE and COUNT)             comparator fires
the other column controls                     settle within 5 ns of either edge, no hold check
============================================= ==================================================

The latches are timed with borrowing. DEC arrives while its SAR latch is open, so each SAR latch
borrows, and OpenSTA gives a latch that borrows within its limit zero slack. The setup figure
therefore reads 0 while DEC meets the latches and turns negative when it does not. OpenSTA
infers a clock-gating check at the and2 of the clock gate and at each gate that opens a latch
with CLK.

Three settings differ from the stock flow, each for the energy of the routed block (the failure
note below). Only the user's pins are buffered, with buf_2: a hook holds the other nets
dont-touch while the flow buffers its ports, so the controls of the analog blocks are driven by
their own gates. The resizer's own choice of port buffer would have been the delay cell
clkdlybuf4s15_1. A second hook puts one clkbuf_2 on CLK at the middle of its ten sinks before
clock tree synthesis, which CTS, given CLK alone, then leaves as it is; the stock flow builds a
tree behind every gate with CLK at an input. The core is at 50 % utilisation.

====================================================== ============= ============= ==========
figure                                                 slow          fast          limit
====================================================== ============= ============= ==========
worst setup slack                                      0.000 ns      0.000 ns      0 ns
worst hold slack                                       0.336 ns      0.094 ns      0 ns
violations left by the router (DRC and antenna nets)   0                           0
====================================================== ============= ============= ==========

These come from the routed layout, extracted with OpenRCX, in the build's run of the flow on
eight threads. The block is 49.8 um square with 1700 um2 of 203 cells: 24 input and 12 output
buffers, one clock buffer, 22 hold buffers on the user's inputs and six repair buffers. Its
wiring totals 464 fF at the nominal RC rules. The flow took 1 min 17 s of one core in the
sign-off's bench (``signoff sim signoff/dinqa.toml flow``) with other runs sharing the machine.

LVS of the routed logic is not run. The flow's own ``make lvs`` fails as installed on sky130hd,
because its KLayout deck cannot read a resistor of the cells' CDL. The simulated view is written
from the flow's own final netlist and extraction, not from the layout.

Logic bench
-----------
The command bench logic (``python3 -m dinqa.logic``, or ``make logic``) runs the self-checking
testbench ``rtl/dinqa_ctrl_tb.sv`` on the RTL of dinqa_ctrl in Icarus Verilog 13.0 and in
Verilator 5.046 (``--binary --timing``), and the reset test ``rtl/dinqa_ctrl_reset_tb.sv`` in
Icarus. Its figure failures is the sum of the failed checks of both simulators, and
reset_unknowns is the reset test's count. A simulator that cannot be built or run, or a run
whose output lacks its final count, makes the command fail, and no count is printed for it.

The testbench models the column and the comparator around the logic. A row takes BL while its
word line is high and BL differs from BLB. At each rising edge of CLKC the line stands at 2n
units for a count of n, against the DAC level of 8 DS[3] + 4 DS[2] + 2 DS[1] + DS[0] + DSX +
8 DM[3] + 4 DM[2] + 2 DM[1] + DM[0] units. DEC starts at the wrong level and settles 1 ns to
7 ns after the firing edge, and it takes a random level in every high phase, so a SAR latch
open outside its window is caught. An exact tie is kept in the first part of the run and
decided at random after that.

================ =============================================================================
where            checks
================ =============================================================================
each trial       DAC level equal to the decided bits plus the trial bit; the split half (DS and
                 DSX) rises alone in the low half of COMPUTE and nothing moves at BIT4; after a
                 kept bit only DM[k] rises, after a rejected bit only DS[k] falls; the drive
                 holds through the low phase; the trial's own SAR latch is open in the high
                 phase and the lower ones closed
DONE and idle    CODE from the decisions and COUNT equal to n (CODE 2n, 31 at n = 16, or 2n - 1
                 with a random tie); nothing moves at the DONE edge; the DAC holds the last
                 trial, whose level is CODE with bit 0 set, through the high half and is
                 released in every idle low half; plates released; PRE and RSTD high
                 only before the first result after RST_N
all the time     a DAC group moves only within 4 ns after a rising edge, and only one split
                 group down or one main group up, except at RESET (all down) and BIT4; no pulse
                 shorter than 3 ns on any output; one state bit moves per edge; word lines and
                 bit lines change only at their edges, one word line at most, none while busy
RST_N            at once: plates released, conversion stopped, DSX alone high in the DAC,
                 precharge open, write port closed; PRE parks at the first rising edge after
                 the release; every weight survives, except the row being written
================ =============================================================================

The run writes all rows and evaluates counts 0 to 16 with exact ties kept, then complementary
writes, START and WE held while busy, three rounds of counts 0 to 16 with random ties, RST_N in
the high phase of BIT2 and from the low phase of BIT3, and START at the first rising edge after
RST_N. 400 random operations follow: evaluations with random weights and activations, back to
back or with idle cycles between them, writes, and RST_N at random times in an evaluation, a
write or idle. Every edge of RST_N stays at least 1 ns from a rising edge of CLK, since recovery
and removal are timing checks of the flow. The seed is fixed (``+seed=N`` changes it).
Verilator has two states, so the check that every output is known runs in Icarus only.

The reset test powers up two copies of dinqa_ctrl with X, WADDR, WD and DEC unknown and START
and WE low. RST_N falls at 1 ns with CLK low in one copy and high in the other, and rises at
8 ns, before any clock edge. The outputs of both copies are sampled while RST_N is low, after
its release, and 4 ns after each of the first four clock edges. That takes each copy through
two rising edges, past the first edge of the gated clock, which sets the parked flag, and past
the low phases in which the latches open. reset_unknowns counts the output bits that are X or Z,
summed over the six samples and both copies.

``signoff sim signoff/dinqa.toml logic --corner tt`` on the RTL gave failures = 0 (35634 checks
passed in Icarus, 34544 in Verilator) and reset_unknowns = 0, in 24 s of wall time and 44 s of
CPU, nearly all of it Verilator's build on two jobs. The same command on a copy with the planted
fault ``tests/faults/logic_main_group_index.patch`` gave failures = 13655. The bench simulates
the RTL only, so a hazard of the mapped gates, such as DS falling for an instant at the edge
after a kept bit, is outside it.

Error and noise model
---------------------
The model (dinqa/model.py) follows one conversion on both lines as charge. Before CONN
closes, CL and the DAC line sit at

.. code-block:: text

   V_CL(n)      = n x 2 Cu x VDD / (32 Cu + Cp) + V_inj
   VDAC(level)  = level x Cu' x VDD / (32 Cu' + Cp_dac) + V_inj,dac

where Cu is the kit's MIM unit with its half of CL's extracted coupling to the row's plate
(the plate drives that coupling, so it is signal), and Cu' the DAC's unit with the coupling
that its loads copy from the extraction. When CONN closes, each line of total capacitance C
shares its charge Q with the comparator's input node, C V + Q_in(V) = Q, and each firing adds
a charge to each line that depends on the decision. Both are measured on the joined DAC line
over the same intervals as in a conversion, so they hold its leakage too. The
comparator keeps a bit when V_CL - VDAC - V_os(V_cm) > 0, with V_os linear in the common mode
between 1/32, 1/2 and 31/32 of VDD. The SAR tries the decided bits plus the trial bit in steps
of VDD/32, and the count is (code + 1) >> 1. With ideal lines the model gives code 2n or
2n - 1 for every count, the last trial being a tie. For the yield, each MIM unit of both lines,
each matched pair's threshold of the comparator, the kT/C charge of each line and the
comparator's noise at each trial are drawn with fixed seeds.

Every parameter comes from a block run of the command bench at the same corner (signoff sim
signoff/dinqa.toml model --corner C --samples 0), or from the kit's files:

.. list-table::
   :header-rows: 1

   * - parameter
     - source
     - tt
     - ss
   * - Cu
     - AC of one unit in the column bench (benches/column.sp)
     - 63.85 fF
     - 73.60 fF
   * - CL's coupling to a row's plate
     - capacitors of the extracted column in the netlist
     - 1.29 fF
     - 1.29 fF
   * - Cp, V_inj
     - slope and intercept of CL over the column bench's seventeen counts
     - 13.3 fF, -0.002 LSB
     - 13.7 fF, -0.002 LSB
   * - Cp_dac, V_inj,dac
     - slope and intercept of VDAC over levels 0 to 31 in the DAC block
     - 12.7 fF, -0.002 LSB
     - 13.0 fF, -0.002 LSB
   * - Q_in(V), kickback
     - the DAC block: VDAC before and after CONN closes, and across a firing of each decision
     - table
     - table
   * - CL's leakage (budget only)
     - droop of CL in the column bench while the plates are held and the switches are open
     - 0.0001 LSB in 120 ns
     - 0.00004 LSB in 120 ns
   * - V_os
     - the comparator bench's ramp at three levels (BIT3 to BIT0); single decisions from reset
       (BIT4, under 0.01 mV at both corners)
     - -0.10 mV
     - -0.10 to -0.12 mV
   * - sigma of V_os
     - offset search on single decisions with one device of each of the 13 matched pairs raised
       by the pair's sigma, times the kit's matching constants (as the shares bench)
     - 3.25, 2.86, 3.90 mV
     - 2.69, 3.89, 4.51 mV
   * - MIM unit sigma
     - the kit's sw_mm_cmim (0.47 % um) over the square root of the unit's area
     - 0.085 %
     - 0.085 %
   * - noise at 1/2 of VDD
     - estimate from kT/C of each line's total capacitance and from .noise of the comparator's
       input pairs at the start of an evaluation, weighted by the integration window that the
       ramp shows (the N pair's drains falling to half the supply)
     - 251 uV
     - 195 uV

The bench also runs the committed sweep (benches/sweep.sp, dinqa_top with the extracted
column) and compares codes count by count. A tie is the one place where the model gives two
codes: a trial whose residual lies within 1/8 LSB of zero, the budget's share for the lines'
mismatch, may go either way, and the model's codes are those of both branches. At a count's own
even level that allows exactly 2n and 2n - 1. A model that misplaced either line by more than
1/8 LSB would keep a single code and show 1 LSB wherever the transistors decided the other way,
and any other code would differ by more. code_diff_lsb is the worst difference from the
nearest allowed code over counts 0 to 16. The bench also prints residual_error_lsb, the worst
difference between the model's CL - VDAC and the sweep's at every firing along the transistors'
own path.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - code_diff_lsb (model_agreement, limit 1 LSB)
     - 0
     - 0
   * - residual_error_lsb
     - 0.023 LSB
     - 0.021 LSB
   * - decode margin, model and transistors
     - 0.945, 0.935 LSB
     - 0.944, 0.940 LSB
   * - attenuation at count 16
     - 0.205 LSB
     - 0.183 LSB
   * - 4 sigma offset at 31/32 of VDD
     - 0.28 LSB
     - 0.36 LSB
   * - noise at 6 sigma, at worst
     - 0.027 LSB
     - 0.023 LSB
   * - yield over 10,000 draws, every count
     - 100 %
     - 100 %
   * - ngspice CPU, one thread (the sweep)
     - 14.2 min (9.2 min)
     - 14.8 min (9.9 min)

Figures come from the tt and ss runs of make -j 2 budget on this version (column extracted,
DAC and comparator schematic, noise an estimate). The largest residual errors, about 0.02 LSB,
are at BIT4, where VDAC depends by about 0.01 LSB on CL through the comparator's input pairs
when CONN closes; the model takes Q_in from the DAC line alone.

The same bench at the five corners gives the error budget (make -j 2 budget, which ran the
five model runs two at a time in 42.5 min on two cores, 70.5 min of CPU). Figures are in LSB
of VDD/32; the column's come from the extracted column, the offset and kickback from the
schematic comparator and DAC, the MIM part from the kit's matching through the model, and the
noise is an estimate from .noise and kT/C. code_diff_lsb is 0 at all five corners.

.. list-table::
   :header-rows: 1

   * - contributor
     - share
     - tt
     - ss
     - ff
     - sf
     - fs
   * - parasitic attenuation at count 16
     - 0.375
     - 0.205
     - 0.183
     - 0.235
     - 0.202
     - 0.210
   * - injection and feedthrough at precharge release
     - 0.0625
     - 0.002
     - 0.002
     - 0.002
     - 0.002
     - 0.003
   * - leakage of CL over 120 ns, switches open
     - 0.0625
     - 0.000
     - 0.000
     - 0.069
     - 0.003
     - 0.000
   * - column total
     - 0.5
     - 0.206
     - 0.184
     - 0.239
     - 0.202
     - 0.211
   * - comparator offset, 4 sigma (BIT3 to BIT0)
     - 0.25
     - 0.278
     - 0.356
     - 0.352
     - 0.306
     - 0.375
   * - the lines' mismatch and MIM mismatch, 4 sigma
     - 0.125
     - 0.024
     - 0.023
     - 0.024
     - 0.019
     - 0.026
   * - kickback and noise at 6 sigma
     - 0.125
     - 0.041
     - 0.035
     - 0.047
     - 0.056
     - 0.044

Two rows exceed their shares. The comparator's 4 sigma offset is 0.28 to 0.38 LSB against
1/4 LSB at every corner, while the decode margin on the transistors stays 0.922 LSB or more,
so the column's unused share covers it. CL's droop at ff, 125 C, with the comparator's
switches open, is 0.069 LSB over 120 ns at count 16 (4.3 mV) and 0.007 LSB at count 15. The
likely path is the open switch's lvt PMOS, whose gate sits only about 17 mV above CL at count
16; no device-by-device run checked it. In a conversion CONN closes 20 ns into the float, so
this row overstates what a conversion sees.

Two figures differ from the plan. The kit's model draws a MIM capacitance sigma of 0.47 % /
sqrt(area in um2), 0.085 % for a unit (sw_mm_cmim in models_global.spice; a deck of 200 units
with the kit's mismatch switched on gave 0.084 % at ss, kept in no bench), not 2.8 % /
sqrt(area). With 0.50 % a unit the yield at ss is still 100 % over 10,000 draws (python3 -m
dinqa.model report build/model/ss --mim-sigma 0.5). The first decision of a conversion
follows a long reset, and the offset search shows it drawing on the input switch's NMOS far
more than later decisions do: at ss, 1/2 of VDD, a one-sigma threshold step (19.9 mV) on that
device moves the offset of a single decision by 14.4 mV, against 3.0 mV for the second of two
decisions and in the ramp. With CONN closing 10 ns before the decision, as in a conversion, the
step moved it by 12.6 mV (a copy of the search deck, kept in no bench). BIT4's offset sigma at
ss, 1/2 of VDD, is therefore 14.9 mV. BIT4's only close call is count 8's tie, and
its nearest trial that is no tie lies 1.9 LSB away, so its 4 sigma of 1.18 LSB decodes.
