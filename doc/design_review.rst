Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second reading
added one case (rows 1 to 10). The first cut was then reviewed from its netlists, its sign-off
figures and the sweep's waveforms at ss, and the revised plan by one more reader by hand
calculation (rows 11 to 20). The split DAC and its timing were reviewed by one more reader
from its netlists and the sweeps' waveforms (rows 21 to 24), and the smaller MIM unit and the
comparator's input pairs by another (rows 25 to 28). The plan for the drawn converter was read
against the drawn column by one more reader, by hand calculation and the kit's Magic rules
(rows 29 and 30), and rows 31 and 32 record faults found in the main job and in the view
that the energy row simulated. Each row gives the failing case, its severity, the fix and the
test or run that covers it. "make review" and "make crossings" run the review's block benches
outside CI; their tables, with each run's command, are in the crossing runs document
(doc/crossings.md). Unless a row says otherwise, the column in these runs is the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At ss, 1.62 V, -40 C the standard devices' Vtn + abs(Vtp) exceeds VDD, so neither
       input pair of a standard complementary StrongARM conducts for a common mode of about
       0.45 V to 0.77 V, and counts 4 to 7 miss the 10 ns decision window.
     - serious
     - LVT input pairs and LVT input switches in dinqa_comparator.
     - Row resolution of the project's configuration: the slowest decision for 1/8 LSB at
       each of the 31 levels at ss, 1.62 V, -40 C, at most 8 ns: 7.32 ns (signoff sim
       resolution at ss, schematic). The N pair is now standard-vt for the offset (row 11);
       the resolution bench shows no dead band. The sweep at ss decodes every count. A 5 ns
       window (100 MHz) is the stretch row count_100mhz.
   * - 2
     - Kickback of about 55 fF of P-pair gate charge onto a 4.8 pF CL and a 0.8 pF VDAC moves
       the two lines by different amounts (15 mV to 33 mV apart at count 1), with a sign that
       reverses near full scale.
     - serious
     - VDAC is a replica of CL (32 units, the same precharge pair, a matched 10 fF wire), and
       the comparator is switched onto both lines only for the conversion.
     - Kickback with the real floating lines, extracted column and DAC, at 1/32, 1/2 and
       31/32 at ss and ff (make review, kickback bench): kickback, the offset on the floating lines less that on driven
       lines, is at most 0.38 mV (ff, 1/32), and the lines drift apart by at most 0.56 mV by
       the fifth firing (ff, 31/32), against 1/8 LSB, 6.33 mV at ss and 7.73 mV at ff. The sweep decodes
       through the real floating lines at every corner in signoff.
   * - 3
     - With 12 um units at ff (capacitors low) and the comparator's input on the column, Cp
       nears 50 fF and attenuation at count 16 takes 0.38 LSB of the VDD/64 row.
     - serious
     - Comparator off the column during compute, Cp budgeted at 20 fF, at least 1.7 pF per
       line at capacitors low (32 units of 5.5 um). The energy row later took the unit to
       5.0 um, 1.49 pF at capacitors low (row 25).
     - The column bench of the drawn column's configuration (signoff sim column at ff,
       extracted, CL loaded by the comparator's open switches): CL 1490.0 fF, one unit
       45.5 fF, Cp 34.5 fF, column error 0.287 LSB against 0.5 LSB. Cp is over the 20 fF
       budget line; the row holds. column_error of the sweep at every corner in signoff.
   * - 4
     - A trimmed termination unit cannot follow the MIM corners while the VDAC parasitic does
       not, moving the threshold at 31 by -0.13 to +0.10 LSB.
     - serious
     - No trimmed unit: every ratio is a count of identical units, and the replica line
       makes the DAC's attenuation follow the column's.
     - DAC levels of codes 1 to 31 against the column at counts 0 to 16, ss and ff
       (make review, dac_levels bench): worst even code 0.009 LSB from its count at ss and 0.014 LSB
       at ff (code 30), worst odd code 0.009 and 0.016 LSB from its counts' midpoint (code
       31), smallest distance of an odd code from either count 0.943 and 0.924 LSB; no wrong
       decision. An earlier run that still carried a 10 fF VDAC wire twice gave 0.14 LSB at
       ff (design notes).
   * - 5
     - 42 flip-flops clocked in every cycle draw about 15.8 pJ per evaluation, over the whole
       10 pJ row.
     - serious
     - The 3-bit sequencer is the only register clocked in every cycle; SAR bits and
       activations are latches; the write port and the parked flag sit behind a clock gate;
       VDDD is a pin of its own.
     - The sweep reports VDDA and VDDD energy apart. At tt, 11.55 pJ per evaluation, 8.54 pJ
       from VDDA and 3.01 pJ from VDDD (signoff sim sweep at tt, extracted column); the first
       cut gave 10.84 pJ on the schematic. The energy row stays open.
   * - 6
     - A whole-circuit sweep of about 2400 transistors takes about 9 min on one core, and CI
       would need about 44 min on 8 cores.
     - serious
     - A 1285-transistor controller, 24 write cycles in the sweep, five mismatch samples, a
       comparator run of a few seconds, KLU and a 0.5 ns step.
     - One evaluation first: make mac (16 writes and one evaluation, 0.6 us simulated) took
       66 s at tt with 0.5 ns steps, about 37 s of it expanding the netlist, and 162 s with
       0.1 ns steps while seven other runs shared the machine; from a fresh clone on an idle
       machine, set-up and build included, 127 s. With 0.1 ns steps
       each sweep (3.48 us) took 923 s to 974 s at tt while eight runs shared eight cores,
       about 270 s per simulated microsecond, and 1436 s to 1593 s at the four outer corners
       while fourteen runs shared them; the writes bench took 1173 s
       and each comparator sample about 10 s. The README gives the times.
   * - 7
     - At count 15 at ff the active plates fall fast at RESET and pull CL, and CL pulls the
       one inactive plate to about -1.86 V, forward-biasing its drain junction. RST_N in the
       middle of an evaluation does the same.
     - serious
     - Slow XB release through dinqa_rowdriver and slow DAC plate release inside dinqa_cdac;
       PRE and RSTD close half a cycle after the release; low hold resistance in the bitcell.
     - Rows plate_floor and plate_floor_rst_n of the project's configuration (lowest plate,
       CL and VDAC voltage over the sweep and after RST_N falls mid-evaluation at count 15,
       at least -0.3 V) at every corner. Lowest -0.167 V, at ff, and -0.167 V over five
       mismatch samples at tt (signoff sim sweep at each corner, extracted column).
   * - 8
     - Back-to-back writes at ff, -40 C: the edge that ended one word line also launched the
       next data onto the shared bit lines, 0.1 ns to 0.2 ns apart.
     - serious
     - WL is high in the low half of the write cycle; BL and BLB change at the falling edge
       and hold to the next falling edge. Each bit line has a latch of its own, so the low
       line falls even while the cell being written holds the high one down.
     - Row write_readback of the project's configuration: 0x5555 then 0xAAAA written back to
       back, then read as a count of the rows written with one (8) and one of the rows written
       with zero (0), at ff, 1.98 V, -40 C: 0 rows wrong (signoff sim writes at ff, column and
       DAC extracted). Each row was first read alone with a one-hot activation, with the same
       result.
   * - 9
     - The DAC switching energy factor of 0.56 x Ctot x VDD^2 was recounted as 0.55 to 0.65.
     - minor
     - The budget gives 0.40 to 0.55 by switching scheme; the measured DAC energy decides.
     - The sweep's VDDA energy at tt; a DAC-only run, in a deck the project does not keep,
       gave 4.31 pJ per conversion (0.634 with ideal switches), above the 3.5 pJ line.
   * - 10
     - A standard cell drives XB with a 0.1 ns edge, so fifteen plates fall together at
       RESET at ff, 1.98 V and the sixteenth goes far below -0.3 V. ngspice does not model the
       injection, so every count still passes.
     - serious
     - A current-limited driver leaf, dinqa_rowdriver, for each row inside dinqa_column.
     - Rows plate_floor and plate_floor_rst_n, measured inside dinqa_top with the real
       drivers, at every corner.
   * - 11
     - Comparator offset near full scale: 8.38 mV sigma at 31/32 of VDD over 50 samples at
       tt against 5 mV; the N pair leaves saturation before the latch engages.
     - serious
     - Shares of each matched pair measured from a threshold step (command bench shares);
       the latch NMOS carried 7.6 mV. Standard-vt N pair 12/0.6, N tail wider, latch PMOS
       2/0.15.
     - Row comparator_offset at tt, 50 samples: 3.68, 2.74 and 3.53 mV at 1/32, 1/2 and
       31/32 (signoff sim comparator at tt, schematic). Attempts and share tables in the
       design notes.
   * - 12
     - VDAC overshoots after a rejected bit and settles about 7 ns after the edge at fs; six
       counts fail at 100 MHz at ss, and the overlap costs about 0.54 pJ.
     - serious
     - A split DAC: the MSB's sixteen units are groups of 8, 4, 2, 1 and a spare, so a
       rejected bit lowers a split group and a kept bit raises a main group, one group a
       trial. Each group's driver drives its plate gates apart and releases slowly only while
       FASTB is high (DONE and RST_N).
     - The sweep prints vdac_settling_ns, from the rising edge to within 1/8 LSB of the level
       at firing: 1.67 ns at tt, 1.32 ns at ff, 2.74 ns at ss (signoff sim sweep at 50 MHz,
       extracted column), so at ss it is over the 2.5 ns quarter cycle of 100 MHz. The
       count_100mhz stretch row is printed by CI.
   * - 13
     - A tie in every conversion: one decision hung at fs until the comparator's reset.
     - serious
     - Clock-gated SR inputs; the N tail at 1.2 um; each SAR latch open for its whole trial,
       closing as the state leaves it, so DEC has the reset half and a flop delay after the
       edge to settle.
     - Rows tie_slack and tie_setup at every corner, exact ties at 1/16, 3/8, 7/16, 1/2 and
       15/16 of VDD: DEC settles 1.57 ns before the latch closes at ss against the cell's 0.57 ns
       Liberty setup, 3.8 ns or more at the other corners (signoff sim tie, schematic); the
       logic bench checks that a latch is open in its trial's high half and the lower ones
       closed.
   * - 14
     - The decode margin was inferred, not measured.
     - serious
     - The sweep prints decode_margin_lsb and a trial table of CL - VDAC at every firing
       edge.
     - Rows decode_margin at every corner and decode_margin_mismatch over five samples, at
       least 3/8 LSB: 0.922 LSB at ff to 0.940 LSB at ss (signoff sim sweep at each corner),
       0.933 to 0.936 LSB over the five samples at tt.
   * - 15
     - CI time: about 17.5 sweep lengths at about 14 core-min each.
     - serious
     - Steps of at most 0.25 ns in place of 0.1 ns; tighter chgtol, trtol or reltol each
       cost as much as the 0.1 ns cap. The RST_N case stays in the sweep: the writes bench
       runs only at ff, -40 C, so moving it would narrow plate_floor_rst_n to one corner or
       run the writes at five corners, which costs more than the case's 5 % of the sweep.
     - 290 to 195 s per simulated microsecond with two runs sharing the machine; 155 s per
       simulated microsecond (540.6 s for the sweep) on a quiet machine, extracted column.
       CI's time is in the README. At one crossing the 0.25 ns step let a closed latch flip;
       that run decodes every count at 0.1 ns (design notes).
   * - 16
     - dinqa_cdac redraws the precharge pair of dinqa_precharge.
     - minor
     - The DAC is a hand-written level (spice/dinqa_cdac.spice) over its drivers
       (dinqa_dacdriver), dinqa_precharge and the units.
     - The sweep at every corner; the DAC linearity row (dac_linearity, at most 1/8 LSB from
       the line through levels 1 and 31: 0.004 LSB at tt), with a planted unit of the wrong
       size that it catches.
   * - 17
     - Lumping CL's wiring to ground on VDAC attenuates VDAC by about 0.094 n LSB, because
       met4 over the units couples CL to the row plates.
     - serious
     - CL as a narrow met4 strap over the top-plate contacts only; dinqa.loads splits CL's
       extracted capacitance in the build: 20.61 fF to the row plates goes onto the DAC
       units as top-to-bottom capacitance (0.644 fF a unit), 7.93 fF to VSS.
     - DAC levels 29 to 31 against counts 14 to 16 at ss and ff (make review): codes 29 to 31 within 0.009 LSB (ss) and 0.016 LSB (ff) of
       counts 14 to 16 and their midpoints.
       decode_margin met at every corner on the extracted column.
   * - 18
     - Dummies with floating top plates and the MIM generator's bottom-plate bar break LVS
       and CL's path.
     - serious
     - MIM units as plain geometry, bottom plates on via2 in the gap, the dummies' top plates
       to VSS on their own met4.
     - LVS of the column in signoff run signoff/column.toml: matched uniquely, 297 devices and 151
       nets in netgen's count; the planted fault that leaves out one plate's via is caught by LVS.
   * - 19
     - MIM mismatch is 0.50 % a unit in the kit's model, not 0.08 %.
     - serious
     - The error budget takes the model's figure (with the error and noise model).
     - count_mismatch and decode_margin_mismatch over five samples at tt on the extracted
       column: no count wrong in any of the five samples, decode margin 0.933 LSB at
       the least (signoff sim sweep at tt). The model bench reads the kit's sw_mm_cmim,
       0.47 % um, which draws 0.085 % a unit, so the finding's figure does not hold
       (design notes, error and noise model); make budget counts the line mismatch at the
       kit's figure, and the yield at ss stays 100 % with 0.50 % a unit.
   * - 20
     - Mending the DAC overlap gives about 10.3 pJ, still over 10 pJ.
     - serious
     - The split DAC, its release in DONE, smaller comparator input pairs and a 5.0 um MIM
       unit on both lines (rows 21 to 27).
     - Row energy at tt: 9.47 pJ on the extracted column (6.45 pJ from VDDA, 3.02 pJ from
       VDDD; signoff sim sweep at tt), from 11.55 pJ. The steps and the breakdown by block are
       in the design notes (DAC energy above its budget line).
   * - 21
     - With the DAC held through DONE, VDAC floats near full scale until the next START. At
       ff, 1.98 V, 125 C after count 16 the comparator's open input switch leaks it down
       81 mV over 19 us, and when the plates fall at RESET VDAC lands at -0.288 V after
       200 us in DONE and -0.679 V after 1 ms (a DAC and comparator deck of the review).
     - serious
     - The DAC is released in the low half of DONE, when FASTB is already high, so VDAC
       floats near 0 V however long DONE lasts.
     - The logic bench checks every idle low half for a released DAC; plate_floor at every
       corner. The 1 ms deck was not rerun on the fix.
   * - 22
     - At ss the release at RESET still ran when RSTD closed at 100 MHz, so VDAC started
       0.27 LSB to 1.03 LSB below CL and count 10 kept 0.124 LSB of decode margin.
     - serious for count_100mhz, minor at 50 MHz
     - The same release in DONE, a cycle and a half before RSTD closes.
     - decode_margin at 100 MHz, printed by the sweep in CI (README).
   * - 23
     - VDAC settling at ss is 2.66 ns against the 2.5 ns quarter cycle of 100 MHz; the
       slowest step lowers the 2-unit split group.
     - minor
     - Not taken: the drive that would make it faster costs energy on every conversion, and
       only the stretch row depends on it.
     - vdac_settling_ns, printed by the sweep at each corner.
   * - 24
     - The energy figures quoted for the review were stale, and the DAC drew 3.40 pJ against
       2.9 pJ ideal with the comparator on the line.
     - minor
     - The breakdown bench measures each block on its own supply branch; smaller pre-drivers
       and limiters took 0.15 pJ.
     - signoff sim breakdown at tt (design notes).
   * - 25
     - With the 5.0 um unit a line holds 1.49 pF at capacitors low, under the 1.7 pF of the
       plan. The attenuation share holds only because Cp is 13.4 fF, not the budgeted 20 fF:
       at 20 fF count 16 at ff would lose 0.43 LSB, and with leakage scaled to the smaller
       line (0.08 LSB) the column would pass the VDD/64 row.
     - minor
     - Cp of CL is budgeted at 17 fF or less, which the drawn column meets (13.4 fF); a change
       to the column's wiring must be held to it.
     - column_error at every corner, 0.287 LSB at ff at the worst (signoff run
       signoff/column.toml); the model's Cp at each corner (make budget).
   * - 26
     - The column bench's reference unit was still 5.5 um in the first copy with the new
       unit, so the model would have fitted a 20 % larger line.
     - serious
     - The column deck is generated with the rest (make decks), and the test of the
       committed decks covers it and the breakdown deck.
     - tests/test_stimulus.py; the column bench prints one unit of 53.0 fF at tt in the
       sign-off run.
   * - 27
     - The P pair at 10/1.4 saves 0.017 pJ (9.474 against 9.491 pJ at tt) but takes the
       offset sigma at 1/32 from 3.51 mV to 4.69 mV against 5 mV; two other seeds gave 4.47
       and 4.79 mV.
     - minor
     - Kept for the ss timing that it buys: after a tie at ss DEC settles 1.57 ns before the SAR latch closes, against 0.77 ns
       and the slowest decision 6.38 ns against 7.38 ns. The comparator's 4 sigma offset
       (0.37 LSB at 1.62 V) is over its 1/4 LSB share, which the decode margin of 0.935 LSB
       or more covers.
     - comparator_offset at tt; tie_setup and resolution at ss; decode_margin at every corner.
   * - 28
     - The design notes credited the P pair's shrink with energy that it does not save.
     - minor
     - The notes give each pair's effect from its own run.
     - Design notes (comparator input pairs for energy).
   * - 29
     - The column's two units share one met3 bottom plate 0.84 um apart. Split for the DAC's
       1-unit groups, each half's met3 would lie at most 0.70 um from the other unit's MIM,
       against the kit's 1.34 um (capm.11), with no room for two via2.
     - serious
     - In the two shared rows the units stand 1.56 um apart and 0.25 um higher, each half's
       plate 1.34 um clear of the other unit's MIM, with its via2 under its own unit.
     - DRC of the DAC in signoff run signoff/dac.toml (KLayout and Magic's full rules). The
       shared rows couple 0.99 fF to VDAC against 1.29 fF for a column row, a level error
       of 0.0025 LSB (the replica table, make dac).
   * - 30
     - CI took 229 core-min on eight cores, 28.6 min even with perfect packing, and ran the
       configurations one after another, so the column's mostly single-core run came first and
       the whole circuit's longest sweeps started late.
     - serious
     - The configurations run side by side, each whole. The comparator's ramp spans
       +-25 mV at 1 mV a decision in place of +-40 mV at 0.5 mV, the model bench's transistor
       codes come from two sweeps of 85 cycles run side by side in place of the sweep's 174,
       the writes bench reads its 16 rows as two counts in place of 16 one-hot evaluations
       (53 cycles against 165), and the column bench steps at most 0.25 ns. make test prints
       the run time of every bench.
     - CI's wall time, its CPU and the run time by bench in the README. The read-back keeps its power:
       within each count every row expects the same bit, so each wrong row moves that count
       by one and none can hide another.
   * - 31
     - make mac and make sweep stopped on a fresh clone with "unknown subckt" for dinqa_cdac,
       because their runner wrote a deck without the DAC, and no test ran the main command.
     - serious
     - The runner includes the extraction of every drawn block, and each run has a folder
       of its own.
     - make test runs make mac once with its defaults and checks its decoded count, and an
       unknown corner's exit status 2 (make main-job).
   * - 32
     - The energy row simulated the synthesised logic; routed and wired, it drew 14.55 pJ at tt.
     - serious
     - Benches simulate the routed logic; user pins alone buffered, one clock buffer: 11.84 pJ,
       pending.
     - Sweep at tt; flow bench checks the view.
