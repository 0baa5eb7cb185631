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

Every row of the specification and of the design review is met in the sign-off run of this
version (`bash .ci/run` on a clean clone with an empty HOME: SIGNOFF PASS column, SIGNOFF PASS
dinqa). The compute column is drawn (`layout/dinqa_column.tcl`), checked and extracted, and every
sweep simulates its extracted netlist inside dinqa_top. The DAC, the comparator and the leaves
of the converter are schematics netlisted from xschem; the DAC's wiring load is split from the
column's extraction in the build. The logic is simulated as the kit's standard cells on their
transistors. `doc/datasheet.md`, written by `make datasheet` from that run, holds every row at
every corner, the error and energy budgets and the plots.

![dinqa_column as drawn](doc/dinqa_column.png)

The drawn column (`signoff run signoff/column.toml`): 13.04 um x 127.95 um, 1668.5 um2; zero
errors in the kit's KLayout rules and in Magic's full rules; netgen LVS matched; CL's extracted
wiring 28.55 fF, of which 20.61 fF couples to the rows' plates; column error of the extracted
column alone 0.220 LSB (ss) to 0.287 LSB (ff) against 0.5 LSB.

The whole circuit, extracted column, from the sign-off run (signoff sim sweep at the corner
gives the same figures; tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.62 V 125 C,
fs 1.62 V -40 C):

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| count_typical, count_exact: counts decoded wrongly at 50 MHz | 0 | 0 | 0 | 0 | 0 | 0 |
| count_mismatch: the same in each of 5 samples at tt | 0 | 0 | | | | |
| column_error | 0.5 LSB | 0.247 | 0.220 | 0.287 | 0.243 | 0.254 |
| decode_margin | 0.375 LSB | 0.942 | 0.946 | 0.935 | 0.945 | 0.939 |
| decode_margin_mismatch, 5 samples at tt | 0.375 LSB | 0.940 to 0.943 | | | | |
| energy per evaluation | 10 pJ at tt | 9.47 (VDDA 6.45, VDDD 3.02) | 7.63 | 15.23 | 7.92 | 7.31 |
| plate_floor | -0.3 V | -0.171 | -0.129 | -0.220 | -0.149 | -0.116 |
| plate_floor_rst_n | -0.3 V | -0.095 | -0.059 | -0.130 | -0.082 | -0.067 |
| VDAC settling, printed | | 1.67 ns | 2.74 ns | 1.32 ns | 1.97 ns | 1.94 ns |
| count_100mhz (stretch) | 0 | 0 | 1 | 0 | 0 | 0 |
| energy_5pj (stretch) | 5 pJ | 9.47 | | | | |

The stretch rows are not met: one count decodes wrongly at 100 MHz at ss, and the energy is
9.47 pJ against 5 pJ. VDAC settles within the 2.5 ns quarter cycle of 100 MHz at tt, ff, sf and
fs, and in 2.74 ns at ss.

Block and logic rows:

| row | limit | figure |
|---|---|---|
| comparator_offset, 50 samples at tt, 1/32, 1/2, 31/32 of VDD (schematic) | 5 mV | 4.69, 3.04, 4.02 mV |
| resolution, ss (schematic) | 8 ns | 6.38 ns |
| tie_slack, tie_setup, exact ties at every corner (schematic) | 0 ns, 0.57 ns | 1.20 ns, 1.57 ns at ss |
| hold_snm, ss 1.62 V (schematic) | 200 mV | 714 mV at -40 C, 659 mV at 125 C |
| write_readback, ff 1.98 V -40 C | 0 | 0 rows |
| dac_linearity, every corner (schematic DAC) | 0.125 LSB | 0.005 LSB at worst |
| model_agreement, tt and ss | 1 LSB | 0 and 0 |
| logic_bench, logic_reset | 0 | 0, 0 |
| logic_setup_slack, logic_hold_slack, logic_route_violations | 0 ns, 0 ns, 0 | 0.000 ns, 0.114 ns, 0 |

The setup slack of the routed logic reads 0 because the SAR latches borrow within their limit
(design notes). LVS of the routed logic is not run, because the flow's own `make lvs` fails as
installed. Four planted faults are caught: a bitcell wiring slip by hold_snm, a missing plate via
by the column's LVS, a DAC unit of the wrong size by dac_linearity, and an index slip in the DAC
drive by the logic bench.

`signoff/pending` lists what is not built: the DAC's layout. The design review's findings and
the runs that cover them are in `doc/design_review.rst`; the runs at the crossings of process,
supply, temperature and passives are in `doc/crossings.md` (rerun on this design; at ff with the
passives high one count decodes wrongly at the 0.25 ns step and right at 0.1 ns); failures met on
the way are in `doc/design_notes.rst`.

CI time: `bash .ci/run` on a clean clone of this version with an empty HOME took 41 min 33 s on
eight cores (229 min of CPU): set-up, build, 319 unit tests, `signoff run signoff/column.toml`
and `signoff run signoff/dinqa.toml`, with the model at tt and ss, the flow and four planted
faults. A second run, on the version with the generated datasheet and 322 unit tests, took
44 min 11 s while other runs shared the machine, with the same verdicts.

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
| `make` | netlists the xschem leaves into `build/xschem/`, synthesises `dinqa_ctrl` with Yosys to sky130_fd_sc_hd and writes its SPICE netlist of kit cells to `build/dinqa_ctrl.spice`, and draws, netlists and extracts the column and the DAC into `build/layout/`, `build/lvs/` and `build/extracted/` |
| `make mac W=0xA5C3 X=0x0FF0 CORNER=tt VDD=1.8 T=27` | writes the weights through the bit lines, runs one evaluation in ngspice on the extracted column and DAC, and prints the true count, the code, the decoded count and the column voltage; each run has a folder of its own under `build/mac/` |
| `make sweep CORNER=ff` | runs counts 0 to 16 once each and prints a table with the column error and energy, in a folder of its own under `build/sweep/` |
| `make logic` | runs the logic's self-checking testbench in Icarus and Verilator and its reset test in Icarus, with the run folders in `build/logic/`, and prints the failed checks and the unknown outputs |
| `make test` | builds everything, runs the unit tests, then side by side `signoff run` on signoff/column.toml, signoff/dac.toml and signoff/dinqa.toml, each whole with its own verdict, and one `make mac` with its defaults whose count is checked, with a bad argument refused with exit status 2 (`make main-job`); then prints the run time of every bench and `signoff/pending` |
| `make flow` | takes dinqa_ctrl through the kit's stock OpenROAD flow on sky130hd in `build/flow/` and prints the worst setup and hold slack over the slow and fast corners and the violations left by the router |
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
| `flow/` | the ORFS configuration, the SDC and the two Tcl steps that the flow runs for dinqa_ctrl |
| `benches/` | ngspice decks run by signoff: sweep, writes, model_low, model_high, closed_latch, breakdown, column, dac_levels, dac_linearity and dac (generated), comparator, resolution, tie, kickback, bitcell; `breakdown_top.spice`, dinqa_top with each block on a supply branch of its own; `crossings.toml`, the configuration of the review and crossing runs |
| `dinqa/` | Python: stimulus plans and deck writers, measurements, the two lines side by side from their extractions, the comparator's offset shares, the review tables, the SPICE writer for the logic, the OpenROAD flow's runner, `make mac`, the core time of a sign-off run, the error and noise model, and the datasheet with its plots |
| `signoff/` | the three sign-off configurations (the whole circuit, the drawn column and the drawn DAC), the locked limits, the drawn blocks' own limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the crossing runs, the design notes, and the layouts' pictures with the script that draws them |
