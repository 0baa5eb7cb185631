Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second reading
added one case. Each row gives the failing case, its severity, the fix and the test or run that
covers it. Runs marked "not run yet" come with the corner work; they are listed in
signoff/pending under review_runs_corners.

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
     - Resolution at ss, 1.62 V, -40 C at all 31 levels with +-VDD/256 of each sign, within
       8 ns: run once outside CI on the schematic, in a deck the project does not keep, worst
       6.83 ns at 13/32. The sweep at ss
       runs in signoff. A 5 ns window (100 MHz) is not met at ss between about 1/4 and 13/32.
   * - 2
     - Kickback of about 55 fF of P-pair gate charge onto a 4.8 pF CL and a 0.8 pF VDAC moves
       the two lines by different amounts (15 mV to 33 mV apart at count 1), with a sign that
       reverses near full scale.
     - serious
     - VDAC is a replica of CL (32 units, the same precharge pair, a matched 10 fF wire), and
       the comparator is switched onto both lines only for the conversion.
     - Kickback with floating real lines at 1/32, 1/2, 31/32 at ff and ss: not run yet. The
       sweep decodes through the real floating lines at every corner in signoff.
   * - 3
     - With 12 um units at ff (capacitors low) and the comparator's input on the column, Cp
       nears 50 fF and attenuation at count 16 takes 0.38 LSB of the VDD/64 row.
     - serious
     - Comparator off the column during compute, Cp budgeted at 20 fF, at least 1.7 pF per
       line at capacitors low (32 units of 5.5 um).
     - column_error of the sweep at every corner in signoff; a column bench reporting Cp at
       ff: not run yet.
   * - 4
     - A trimmed termination unit cannot follow the MIM corners while the VDAC parasitic does
       not, moving the threshold at 31 by -0.13 to +0.10 LSB.
     - serious
     - No trimmed unit: every ratio is a count of identical units, and the replica line
       makes the DAC's attenuation follow the column's.
     - DAC thresholds against the column's attenuation at ss and ff: not run yet.
   * - 5
     - 42 flip-flops clocked in every cycle draw about 15.8 pJ per evaluation, over the whole
       10 pJ row.
     - serious
     - The 3-bit sequencer is the only register clocked in every cycle; SAR bits and
       activations are latches; the write port and the parked flag sit behind a clock gate;
       VDDD is a pin of its own.
     - The sweep reports VDDA and VDDD energy apart. At tt, 10.84 pJ per evaluation, 7.96 pJ
       from VDDA and 2.88 pJ from VDDD (signoff sim sweep at tt, schematic). The energy row
       stays open.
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
       at least -0.3 V) at every corner. Lowest -0.168 V, at ff, and -0.161 V over five
       mismatch samples at tt (signoff sim sweep at each corner, schematic).
   * - 8
     - Back-to-back writes at ff, -40 C: the edge that ended one word line also launched the
       next data onto the shared bit lines, 0.1 ns to 0.2 ns apart.
     - serious
     - WL is high in the low half of the write cycle; BL and BLB change at the falling edge
       and hold to the next falling edge. Each bit line has a latch of its own, so the low
       line falls even while the cell being written holds the high one down.
     - Row write_readback of the project's configuration: 0x5555 then 0xAAAA written back to
       back, each row read alone with a one-hot activation, at ff, 1.98 V, -40 C: 0 rows wrong
       (signoff sim writes, schematic).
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
