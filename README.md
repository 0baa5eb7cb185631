# Dinqa

Dinqa is a 16-row charge-domain compute-in-memory column for SKY130. It stores sixteen binary
weights in 6T bitcells, takes sixteen binary activations, and returns their exact dot-product
count, 0 to 16, through a 5-bit successive-approximation read-out at a 50 MHz clock, from 1.62 V
to 1.98 V and -40 C to 125 C.

Each row drives the bottom plates of two MIM units on a shared column line (CL) when its weight
and its activation are both one, so CL settles to n x VDD x 2 Cu / (32 Cu + Cp). A replica DAC
line of 32 identical units, a StrongARM comparator and a SAR in the control logic digitise CL in
steps of VDD/32. Counts sit on even codes, COUNT = (CODE + 1) >> 1, and the whole chain is
ratiometric to VDD, so any total error under VDD/32 still decodes correctly.

```
  CLK RST_N START X[15:0] WE WADDR[3:0] WD
              |
  +-----------v-----------------------------+   CODE[4:0] COUNT[4:0]
  |  dinqa_ctrl: sequencer, SAR latches,    |---------------------->
  |  X latches, write port (VDDD)           |   DONE BUSY
  +---+------------+----------+--------+----+
      | WL, XB,    | PRE,     | DS, DSX,| CONN, CLKC   ^ DEC
      | BL, BLB    | PREB     | DM,     |              |
      |            |          | FASTB,  |              |
      |            |          | RSTD    |              |
  +---v------------v---+  +---v-------+ |  +-----------+------+
  |  dinqa_column      |  | dinqa_cdac| +->| dinqa_comparator |
  |  16 row drivers,   |  | split     |    | input switches,  |
  |  16 bitcells,      |  | array of  |    | StrongARM, SR    |
  |  precharge pair    |  | 32 units  |    | latch            |
  +---------+----------+  +-----+-----+    +--+----------+----+
            | CL                | VDAC        ^ INP      ^ INN
            +-------------------|-------------+          |
                                +------------------------+
```

The DAC is a split array. The MSB's sixteen units are groups of 8, 4, 2 and 1 units and a spare
(DS[3:0], DSX), the main array is groups of 8, 4, 2 and 1 units (DM[3:0]), and a termination
unit sits on a plate held at VSS. The split half rises in the low half of COMPUTE. At the trial
of bit k a decision of one on bit k + 1 raises main group k and a decision of zero lowers split
group k, so each trial moves one group. The DAC is released in the low half of DONE, slowly,
with FASTB high. Every unit on both lines is a 5.0 um x 5.0 um cap_mim_m3_1.

## Results

The sign-off run of this version (`bash .ci/run` on a clean clone of 3131aa8 with an empty HOME)
ends SIGNOFF PASS dac, SIGNOFF PASS column and SIGNOFF OPEN dinqa. Every row of the
specification and of the design review is met but the energy row, which reads 11.84 pJ at tt
against 10 pJ and stands in signoff/pending after three recorded attempts (design notes, energy
with the logic as routed). The compute column and the DAC are drawn, checked and extracted, and
every sweep simulates both extractions inside dinqa_top. The logic is simulated as the flow routes
it: the final netlist of the kit's OpenROAD flow on the standard cells' transistors, with each
net's extracted capacitance at the corner's RC setting. The comparator and the leaves of the
converter are schematics netlisted from xschem. signoff calls a row "met on the schematic"
wherever any block of its bench is a schematic, here the comparator. `doc/datasheet.md` is
written by `make datasheet` from this sign-off run and names the runs that it reads.

![dinqa_column as drawn](doc/dinqa_column.png)
![dinqa_cdac as drawn](doc/dinqa_cdac.png)

The drawn blocks, each from its own configuration (`signoff run signoff/column.toml` and
`signoff/dac.toml`, extracted layout):

| block | size | DRC (KLayout, Magic full rules) | LVS | line wiring | own row, five corners |
|---|---|---|---|---|---|
| dinqa_column | 13.04 um x 127.95 um, 1668.5 um2 | 0 errors | matched | CL 28.55 fF, 20.61 fF to the row plates | column_error 0.220 (ss) to 0.287 LSB (ff), limit 0.5 |
| dinqa_cdac | 13.04 um x 127.955 um, 1668.5 um2 | 0 errors | matched (signoff: 114 devices, 15 ports) | VDAC 28.37 fF, 20.10 fF to the group plates | dac_level_error 0.217 (ss) to 0.283 LSB (ff), limit 0.5 |

The DAC is the column's layout mirrored, as it will stand beside the column in the macro: the
same 7.0 um row pitch, 5.0 um units with the same plate joins, the same met4 strap, dummy rows
and precharge pair, and two met2 lines on VSS where the column runs BL and BLB. The two rows that
hold the 1-unit groups stand their units 1.56 um apart (the kit's capm.11). The drive inputs
enter on met1 at the outer edge as the column's row lines do, and VDAC leaves on met4 at the
foot. The two lines side by side, from the two extractions (`make dac`, which runs
`python3 -m dinqa.replica`; units from the kit's typical MIM figures, a model, not a simulation):

| figure | CL | VDAC | VDAC - CL |
|---|---|---|---|
| units, fF | 1721.6 | 1721.6 | 0 |
| wiring to bottom plates, fF | 20.614 | 20.104 | -0.510 |
| wiring to static nets, fF | 7.936 | 8.262 | +0.326 |
| plate coupling per unit, fF | 0.644 | 0.628 | -0.016 |
| static difference at counts 1, 8 and 15, LSB | | | -0.0004, -0.0030, -0.0056 |

The two shared rows couple 0.99 fF to VDAC against 1.29 fF for a row of the column, so each of
their units carries 0.15 fF less; that moves a level by 0.0025 LSB at most. The 8-unit and 4-unit
groups' plate buses add 0.002 to 0.004 fF a unit. VDAC's static nets include 0.14 fF of the
drivers' gate nets, which the column has no counterpart for.

The whole circuit with the column and the DAC extracted and the logic as routed, from the
sign-off run (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.62 V 125 C, fs 1.62 V -40 C):

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| count_typical, count_exact: counts decoded wrongly at 50 MHz | 0 | 0 | 0 | 0 | 0 | 0 |
| count_mismatch: the same in each of 5 samples at tt | 0 | 0 | | | | |
| column_error | 0.5 LSB | 0.248 | 0.221 | 0.288 | 0.243 | 0.254 |
| decode_margin | 0.375 LSB | 0.904 | 0.910 | 0.883 | 0.900 | 0.915 |
| decode_margin_mismatch, 5 samples at tt | 0.375 LSB | 0.901 to 0.929 | | | | |
| energy per evaluation, pJ | 10 pJ at tt | 11.84, not met (VDDA 6.90, VDDD 4.94) | 9.60 | 17.57 | 9.76 | 9.07 |
| plate_floor | -0.3 V | -0.158 | -0.132 | -0.202 | -0.130 | -0.126 |
| plate_floor_rst_n | -0.3 V | -0.098 | -0.071 | -0.128 | -0.081 | -0.073 |
| VDAC settling, printed | | 2.39 ns | 4.01 ns | 1.82 ns | 2.97 ns | 2.84 ns |
| count_100mhz (stretch) | 0 | 0 | 1 | 0 | 0 | 0 |
| energy_5pj (stretch) | 5 pJ | 11.84 | | | | |

The energy is the charge drawn from VDDA and VDDD over the eight cycles of each evaluation, times
the supply, averaged over the seventeen counts, with the logic as routed and wired. The sweep
loads each of CODE, COUNT, DONE and BUSY with 5 fF. It runs counts 0 to 8 on the weight word
0xA5C3 and 9 to 16 on 0xFFFF, and each count activates its lowest rows of weight one and every
row of weight zero, whose XB line switches although its plate does not. The sweep also puts each
group of the logic's cells on a supply branch of its own. At tt the cells placed by
synthesis draw 3.49 pJ of VDDD, the clock buffer 0.81 pJ, the port buffers of the user's outputs
and inputs 0.30 pJ and 0.05 pJ, the buffers of the flow's timing repair 0.27 pJ and its hold
buffers 0.03 pJ. Of the 4.94 pJ, 0.85 pJ charges the one net of CLK (32 fF, ten sinks) and about
0.96 pJ is the three state flops' own clock energy by the kit's Liberty, so the row would need
1.84 pJ out of the rest of the logic's switching (design notes, energy with the logic as routed). Only the user's pins have port buffers, and CLK reaches its sinks through
one clkbuf_2 with no tree. The port buffers on every pin and the eleven clock trees that the stock
flow builds took the row to 14.55 pJ.

Block and logic rows:

| row | limit | figure |
|---|---|---|
| comparator_offset, 50 samples at tt, 1/32, 1/2, 31/32 of VDD (schematic) | 5 mV | 4.65, 3.07, 3.97 mV |
| resolution, ss (schematic) | 8 ns | 6.38 ns |
| tie_slack, tie_setup, exact ties at every corner (schematic) | 0 ns, 0.57 ns | 1.20 ns, 1.57 ns at ss |
| hold_snm, ss 1.62 V (schematic) | 200 mV | 714 mV at -40 C, 659 mV at 125 C |
| write_readback, ff 1.98 V -40 C | 0 | 0 rows |
| dac_linearity, every corner (DAC extracted) | 0.125 LSB | 0.009 LSB at worst (fs) |
| model_agreement, tt and ss | 1 LSB | 0 and 0 |
| logic_bench, logic_reset | 0 | 0, 0 |
| logic_setup_slack, logic_hold_slack, logic_route_violations | 0 ns, 0 ns, 0 | 0.000 ns, 0.094 ns, 0 |

The setup slack of the routed logic reads 0 because the SAR latches borrow within their limit
(design notes). The flow bench fails unless the dinqa_ctrl that the whole-circuit benches
simulate is line for line the netlist and wiring of its own run. LVS of the routed logic is not
run, because the flow's own `make lvs` fails as installed. Five planted faults are caught: a
bitcell wiring slip by hold_snm, a missing plate via by the column's LVS, a DAC group's plate bus
run into the next group by the DAC's LVS, a DAC unit drawn and typed at half its size by
dac_linearity, and an index slip in the DAC drive by the logic bench.

`signoff/pending` holds two rows: the energy row with its best figure, and ci_time, CI's wall
time against the specification's 30 min aim (below). The design review's findings and the runs
that cover them are in `doc/design_review.rst`; the runs at the crossings of process, supply,
temperature and passives are in `doc/crossings.md`; failures met on the way are in
`doc/design_notes.rst`.

## CI time

`bash .ci/run` sets up the machine, builds everything, runs the unit tests, then `make test`
runs the three configurations and the main job side by side. Each figure below is from a clean
clone with an empty HOME on this machine's eight cores, with nothing else running; CPU is the
user and system time of all that `.ci/run` started, from the shell's `times`.

| run | logic simulated | wall time | CPU | verdicts |
|---|---|---|---|---|
| 62bf4ab, configurations one after another, DAC not drawn | synthesised | 33.5 min | 222 core-min | PASS column, PASS dinqa |
| attempt 1 (abf330a) | synthesised | 31 min 56 s | 223.6 core-min | PASS dac, PASS column, FAIL dinqa (flow) |
| attempt 2 (aa4153f) | synthesised | 32 min 9 s | 210.4 core-min | PASS dac, PASS column, PASS dinqa |
| attempt 3 (8a2c6ab) | synthesised | 32 min 40 s | 236.5 core-min | PASS dac, PASS column, PASS dinqa |
| 2204974, as attempt 2 | synthesised | 34 min 24 s | 224.1 core-min | PASS dac, PASS column, PASS dinqa |
| this version (3131aa8) | as routed | 63 min 31 s | 409.6 core-min | PASS dac, PASS column, OPEN dinqa (energy) |

The three attempts brought the configurations side by side, the comparator's ramp to +-25 mV at
1 mV a decision, the writes bench's read-back to two counts, the model bench's transistor codes
to two short sweeps run side by side and the column bench's step to 0.25 ns. Under the parallel
make the ORFS flow had inherited make's job server and raced its own Makefile (attempt 1, design
notes). Half as many runs again as cores (attempt 3) made the runs contend from the start and
cost 26 more core-min, so the whole circuit runs one run a core.

Every whole-circuit bench now simulates the logic as routed, 203 cells with 464 fF of wiring
against the 136 synthesised cells on ideal wires, and each sweep takes about twice as long. The
whole circuit's rows ask for about 435 run-min, and they queue in the order of the locked rows,
so the last 100 MHz sweep starts 45 min into the run and ends it. The specification aims CI at 30 min,
and the miss stands as a row of signoff/pending.

Run time by bench in the run of this version:

| configuration | bench | runs | run-min | longest run, min |
|---|---|---|---|---|
| dinqa | sweep | 15 | 349.9 | 28.1 |
| dinqa | model | 2 | 56.3 | 30.1 |
| dinqa | comparator | 150 | 9.1 | 0.1 |
| dinqa | writes | 1 | 8.9 | 8.9 |
| dinqa | tie | 25 | 5.5 | 0.3 |
| column | column | 5 | 5.0 | 1.4 |
| dac | dac | 5 | 2.8 | 0.7 |
| dinqa | flow | 1 | 2.5 | 2.5 |
| dinqa | faults | 12 | 1.7 | 0.5 |
| dinqa | resolution | 1 | 0.7 | 0.7 |
| dinqa | logic | 1 | 0.7 | 0.7 |
| dinqa | dac_linearity | 5 | 0.3 | 0.1 |
| dac | drc | 1 | 0.1 | 0.1 |
| column | drc | 1 | 0.1 | 0.1 |
| dac | faults | 2 | 0.1 | 0.0 |
| column | faults | 2 | 0.1 | 0.0 |
| dinqa | bitcell | 2 | 0.0 | 0.0 |
| dinqa | cells | 2 | 0.0 | 0.0 |
| column | cells | 1 | 0.0 | 0.0 |
| dac | cells | 1 | 0.0 | 0.0 |
| all | | 235 | 443.8 | |

Each run's time is read from its log, from its creation to its last change
(`python3 -m dinqa.cputime`, printed by `make test`). Every run is one thread, but the runs share
the cores, so a run's time is more than its CPU time and the sum exceeds the CPU above. The model
bench prints its ngspice CPU time itself.

The sweep's time per simulated microsecond and per clock cycle. The first rows are `signoff sim`
runs on one thread with two to six other runs sharing the machine, and the last rows come from
the sign-off runs with every core busy, so the times compare only roughly:

| sweep | simulated | time | s per us | s per cycle |
|---|---|---|---|---|
| synthesised logic, tt, 50 MHz | 3.48 us, 174 cycles | 548 s | 157 | 3.15 |
| the same at ss | 3.48 us, 174 cycles | 621 s | 178 | 3.57 |
| the model's two sweeps, synthesised logic, tt (ngspice CPU) | 2 x 1.70 us, 2 x 85 cycles | 257 s, 253 s | 150 | 3.00 |
| the writes bench, synthesised logic, ff, 1.98 V, -40 C | 1.06 us, 53 cycles | 195 s | 184 | 3.69 |
| synthesised logic, tt, sign-off run of attempt 2 | 3.48 us, 174 cycles | 661 s | 190 | 3.80 |
| logic as routed, tt, sign-off run of this version | 3.48 us, 174 cycles | 1429 s | 411 | 8.21 |
| logic as routed, ss, the same run | 3.48 us, 174 cycles | 1687 s | 485 | 9.70 |
| the model's two sweeps, logic as routed, tt (ngspice CPU) | 2 x 1.70 us, 2 x 85 cycles | 625 s, 621 s | 366 | 7.33 |
| the writes bench, logic as routed, ff, 1.98 V, -40 C | 1.06 us, 53 cycles | 535 s | 505 | 10.09 |

The time depends on the routed netlist itself: the flow's first attempt (198 cells) took 46 min
at tt against 21 min for this version's, with about three times the Newton iterations a time
point (design notes). The sweep's step of at most 0.25 ns stays: the closed-latch case
(`make closed_latch`) shows that reltol=7e-4 holds the latch for about 9 % more Newton iterations,
and the 0.1 ns cap for 44 % more, while a flip of this kind can only turn a right count wrong.

## Setting up and running

On a fresh machine, from a clone of this repository:

| purpose | command |
|---|---|
| main job: install, build and run one evaluation | `bash .ci/setup && make mac` |
| tests: install, build, unit tests and the whole sign-off | `bash .ci/run` |

`.ci/setup` installs make from Debian and numpy, scipy, pytest and matplotlib from PyPI, and checks for the tools
that come with the machine image: ngspice 45, xschem, Yosys, Magic, netgen, KLayout, OpenROAD
with the ORFS flow under `$FLOW_HOME`, the SKY130
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists the xschem leaves into `build/xschem/`, synthesises `dinqa_ctrl` with Yosys to sky130_fd_sc_hd and writes its SPICE netlist of kit cells to `build/dinqa_ctrl.spice`, takes it through the kit's stock OpenROAD flow into `build/flow/` and writes the routed netlist with each net's extracted capacitance for every corner into `build/routed/`, and draws, netlists and extracts the column and the DAC into `build/layout/`, `build/lvs/` and `build/extracted/` |
| `make mac W=0xA5C3 X=0x0FF0 CORNER=tt VDD=1.8 T=27` | writes the weights through the bit lines, runs one evaluation in ngspice on the extracted column and DAC and the logic as routed, and prints the true count, the code, the decoded count and the column voltage; each run has a folder of its own under `build/mac/` |
| `make sweep CORNER=ff` | runs counts 0 to 16 once each and prints a table with the column error and energy, in a folder of its own under `build/sweep/` |
| `make logic` | runs the logic's self-checking testbench in Icarus and Verilator and its reset test in Icarus, with the run folders in `build/logic/`, and prints the failed checks and the unknown outputs |
| `make test` | builds everything, runs the unit tests, then side by side `signoff run` on signoff/column.toml, signoff/dac.toml and signoff/dinqa.toml, each whole with its own verdict, and one `make mac` with its defaults whose count is checked, with a bad argument refused with exit status 2 (`make main-job`); then prints the run time of every bench and `signoff/pending` |
| `make flow` | prints the worst setup and hold slack over the slow and fast corners and the violations left by the router, from the build's run of the kit's stock OpenROAD flow on sky130hd in `build/flow/` |
| `make column` | draws dinqa_column with Magic into `build/layout/`, runs `signoff run signoff/column.toml` (KLayout and Magic DRC, netgen LVS, capacitance extraction, the column bench at every corner) and prints the column's area and CL's wiring capacitance |
| `make dac` | draws dinqa_cdac the same way, runs `signoff run signoff/dac.toml` (DRC, LVS against `spice/dinqa_cdac.spice`, extraction, the DAC's own bench at every corner, the planted plate-bus fault) and prints VDAC beside CL from the two extractions |
| `make -j 2 review`, `make -j 2 crossings` | the design review's runs at ss and ff and the crossing runs, outside CI, one log a run under `build/review/` and `build/crossings/` (or REVIEW_OUT, CROSSINGS_OUT), then their tables |
| `make closed_latch` | the sweep's writes and counts 0 to 3 at ff, 1.98 V, 125 C with the passives high, where a closed SAR latch flips numerically, at the sweep's transient settings and with reltol=7e-4; any new step or tolerance setting is checked on it |
| `make decks` | writes the generated benches (sweep, writes, model_low, model_high, closed_latch, breakdown, column, dac_levels, dac_linearity, dac) from `dinqa/stimulus.py` and `dinqa/levels.py` |
| `make model CORNER=ss` | runs the model bench at the corner into `build/model/CORNER/` (block runs of about 6 min of one core beside the transistor sweep of about 9 min that the model is compared with, two threads) and prints the model against the transistors per count, each count's yield over 10,000 mismatch draws, and the model's figures |
| `make -j 5 budget` | runs the model bench at the five corners on one thread each (about 14 min of one core a corner, and 42.5 min with `make -j 2 budget`; a corner whose run is newer than its inputs is kept), prints the error budget with each corner's figure beside each share, then the energy breakdown from the breakdown bench's output (BREAKDOWN, default `build/breakdown/tt`), running the breakdown bench there first when it is missing or stale |
| `make datasheet` | writes `doc/datasheet.md` and its plots from finished sign-off, breakdown and model runs, which it names in its first line; it starts no simulation, MODEL_RUNS=none leaves the model out, and a missing, garbled or stale run stops it with exit status 1 |

CORNER is one of tt, ss, ff, sf and fs. VDD and T default to the corner's own values and must
lie within 1.62 V to 1.98 V and -40 C to 125 C. A bad W or X, an unknown corner, or an
out-of-range VDD or T stops with exit status 2 before anything is simulated.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | xschem leaf schematics: dinqa_bitcell, dinqa_precharge, dinqa_rowdriver, dinqa_dacdriver (typed out by `cells/dinqa_dacdriver.py`), dinqa_comparator |
| `spice/` | hand-written levels above them: dinqa_column, dinqa_cdac and dinqa_top |
| `layout/` | the Magic Tcl scripts that draw dinqa_column and dinqa_cdac, over the procs that both share (`dinqa_rows.tcl`) |
| `rtl/` | dinqa_ctrl in SystemVerilog, its self-checking testbench and its reset test |
| `synth/` | the Yosys script |
| `flow/` | the ORFS configuration, the SDC and the Tcl steps that the flow runs for dinqa_ctrl: port buffers on the user's pins alone, the one clock buffer, timing repair after the clock, and the corners' extractions |
| `benches/` | ngspice decks run by signoff: sweep, writes, model_low, model_high, closed_latch, breakdown, column, dac_levels, dac_linearity and dac (generated), comparator, resolution, tie, kickback, bitcell; `breakdown_top.spice`, dinqa_top with each block on a supply branch of its own; `crossings.toml`, the configuration of the review and crossing runs |
| `dinqa/` | Python: stimulus plans and deck writers, measurements, the two lines side by side from their extractions, the comparator's offset shares, the review tables, the SPICE writer for the logic, the OpenROAD flow's runner and the routed views that it feeds, `make mac`, the run time of each bench of a sign-off run, the error and noise model, and the datasheet with its plots |
| `signoff/` | the three sign-off configurations (the whole circuit, the drawn column and the drawn DAC), the locked limits, the drawn blocks' own limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the crossing runs, the design notes, and the layouts' pictures with the script that draws them |
