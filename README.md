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
      | WL, XB,    | PRE,     | D[4:0], | CONN, CLKC   ^ DEC
      | BL, BLB    | PREB     | RSTD    |              |
  +---v------------v---+  +---v-------+ |  +-----------+------+
  |  dinqa_column      |  | dinqa_cdac| +->| dinqa_comparator |
  |  16 row drivers,   |  | 32 units, |    | input switches,  |
  |  16 bitcells,      |  | slow-fall |    | StrongARM, SR    |
  |  precharge pair    |  | drivers   |    | latch            |
  +---------+----------+  +-----+-----+    +--+----------+----+
            | CL                | VDAC        ^ INP      ^ INN
            +-------------------|-------------+          |
                                +------------------------+
```

## Results

The compute column is drawn (`layout/dinqa_column.tcl`), checked and extracted, and every
sweep simulates its extracted netlist inside dinqa_top. The DAC, the comparator and the row
and precharge leaves of the converter are schematics netlisted from xschem; the DAC's wiring
load is split from the column's extraction in the build (`build/dinqa_cdac_loads.spice`). The
logic is simulated as the kit's standard cells on their transistors.

![dinqa_column as drawn](doc/dinqa_column.png)

The drawn column, `make column` (`signoff run signoff/column.toml`): 13.04 um x 127.95 um,
1668.5 um2; zero errors in the kit's KLayout rules and in Magic's full rules; netgen LVS
matched uniquely (297 devices, 151 nets in netgen's count); CL's extracted wiring 28.54 fF, of which 20.61 fF couples to
the sixteen rows' plates (1.29 fF a row) and 7.93 fF goes to static nets. The column bench
(`signoff sim signoff/column.toml column --corner C`, extracted column, CL loaded by the
comparator's open input switches):

| corner | column_error (limit 0.5 LSB) | CL total | one unit | CL's parasitic |
|---|---|---|---|---|
| tt | 0.206 LSB | 2078.0 fF | 63.8 fF | 34.9 fF |
| ss | 0.184 LSB | 2390.6 fF | 73.6 fF | 35.4 fF |
| ff | 0.239 LSB | 1792.2 fF | 54.9 fF | 34.5 fF |
| sf | 0.202 LSB | 2077.6 fF | 63.8 fF | 34.5 fF |
| fs | 0.211 LSB | 2078.5 fF | 63.8 fF | 35.4 fF |

The whole circuit: each extracted figure comes from `signoff sim signoff/dinqa.toml sweep
--corner C` on this version, and each schematic figure from the same command with
`--schematic --samples 0` (the schematic column with its estimated loads removed, so its CL
carries no wiring). Corners: tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.62 V 125 C,
fs 1.62 V -40 C. Cells give extracted / schematic.

| row | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| count_typical, count_exact: counts 0 to 16 decoded wrongly at 50 MHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| count_mismatch: counts wrong in each of 5 mismatch samples at tt | 0 | 0 in each of 5 | | | | | met, extracted |
| column_error: worst column error before conversion | 0.5 LSB | 0.206 / 0.074 | 0.184 / 0.069 | 0.239 / 0.089 | 0.204 / 0.075 | 0.211 / 0.077 | met |
| decode_margin: smallest CL - VDAC at a firing edge away from the count's own level | 0.375 LSB | 0.935 / 0.851 | 0.940 / 0.865 | 0.922 / 0.832 | 0.939 / 0.850 | 0.933 / 0.851 | met |
| decode_margin_mismatch: the same over 5 samples at tt | 0.375 LSB | 0.933 to 0.936 | | | | | met, extracted |
| energy per evaluation, from every supply | 10 pJ at tt | 11.55 / 10.90 | 9.45 / 9.06 | 17.18 / 16.37 | 9.60 / 9.15 | 8.94 / 8.53 | open at tt: 8.54 pJ from VDDA, 3.01 pJ from VDDD (extracted); 11.34 to 11.40 pJ over the 5 samples |
| plate_floor: lowest plate, CL or VDAC voltage | -0.3 V | -0.136 / -0.162 | -0.094 / -0.116 | -0.167 / -0.196 | -0.134 / -0.134 | -0.103 / -0.118 | met; -0.167 V over the 5 samples |
| plate_floor_rst_n: the same after RST_N mid-evaluation | -0.3 V | -0.134 / -0.154 | -0.094 / -0.103 | -0.161 / -0.191 | -0.114 / -0.124 | -0.103 / -0.109 | met |
| count_100mhz (stretch): counts wrong at 100 MHz | 0 | 0 | 6 | 0 | 2 | 0 | not met at ss and sf (extracted, from the sign-off run in CI) |
| energy_5pj (stretch) | 5 pJ | 11.55 | | | | | not met |

On the schematic the column carries no wiring, while the DAC keeps the loads split from the
extraction, so the schematic's column error is smaller and its decode margin lower; the
extracted figures are the ones that sign off. The schematic energy is 0.4 pJ to 0.8 pJ lower.
The nominal energy at tt reads about 0.2 pJ above every mismatch sample; a likely cause is that
the nominal runs decide exact ties from the simulator's own imbalance, which keeps the
comparator's tails on longer, but this was not checked.

Block rows (the comparator and the bitcell are schematics; the writes run the whole circuit):

| row | limit | figure | run |
|---|---|---|---|
| comparator_offset: sigma of 50 samples at 1/32, 1/2, 31/32 of VDD, tt | 5 mV | 3.68, 2.74, 3.53 mV | `signoff sim signoff/dinqa.toml comparator --corner tt` |
| resolution: slowest decision for 1/8 LSB over every level, ss 1.62 V -40 C | 8 ns | 7.32 ns | `signoff sim signoff/dinqa.toml resolution --corner ss` |
| tie_slack: time left after an exact tie at 1/16, 3/8, 7/16, 1/2, 15/16 of VDD | 0 ns | 0.18 ns (ss, 3/8); 3.1 ns or more at tt, ff, sf, fs | `signoff sim signoff/dinqa.toml tie --corner C` |
| tie_setup: DEC at its rail before the SAR latch closes, same ties | 0.57 ns, the latch cell's Liberty setup | 0.55 ns (ss, 3/8), open | `signoff sim signoff/dinqa.toml tie --corner C` |
| hold_snm: hold margin with compute active, ss 1.62 V | 200 mV | 714 mV at -40 C, 659 mV at 125 C | `signoff sim signoff/dinqa.toml bitcell --corner ss` |
| write_readback: rows read back wrongly after complementary writes, ff 1.98 V -40 C | 0 | 0 rows, extracted column | `signoff sim signoff/dinqa.toml writes --corner ff` |
| model_agreement: worst \|model code - transistor code\| over counts 0 to 16, tt and ss | 1 LSB | 0 at tt and at ss (model from block runs with the extracted column; the sweep on the extracted column) | `signoff sim signoff/dinqa.toml model --corner C --samples 0` |

The model follows both lines as charge, with every parameter from a block run at the same
corner; its CL - VDAC at every firing is within 0.023 LSB of the sweep's at tt and ss (0.035 LSB
at the worst of the other three corners), and each
count decodes right in all of 10,000 mismatch draws at both corners (`make model CORNER=ss`).
Its equations, parameters and figures are in the design notes.

Logic rows, from dinqa_ctrl routed by the kit's stock OpenROAD flow and extracted with OpenRCX,
worst over the slow (ss 1.60 V -40 C) and fast (ff 1.95 V 100 C) Liberty corners with a 5 %
derate (`signoff sim signoff/dinqa.toml flow --corner tt`, 2 min 56 s of one core):

| row | limit | figure |
|---|---|---|
| logic_setup_slack | 0 ns | 0.000 ns, the SAR latches borrowing within their limit (design notes) |
| logic_hold_slack | 0 ns | 0.112 ns, at fast |
| logic_route_violations | 0 | 0 |

LVS of the routed logic is not run, because the flow's own `make lvs` fails as installed.

`signoff/pending` lists every row that is not met and every part that is not built yet: the
energy row, the DAC's layout, the datasheet and one of the four planted faults. The
design review's findings and the runs that
cover them are in `doc/design_review.rst`; the runs at the crossings of process, supply,
temperature and passives are in `doc/crossings.md`; failures met on the way are in
`doc/design_notes.rst`.

Simulation time: the sweep simulates 3.48 us (174 cycles: 24 writes, 17 evaluations and the
RST_N case) of about 2400 transistors, 1285 of them in the logic, with steps of at most
0.25 ns. On a quiet machine the tt sweep on the extracted column took 540.6 s of one core,
155 s per simulated microsecond (measured before the comparator's last change); with two runs
sharing the machine it ran at 195 s per simulated microsecond, against 290 s with the earlier
0.1 ns step. With ten runs sharing eight cores each corner's sweep took about 10 min. At one
crossing the 0.25 ns step let a closed latch flip, and that run decodes every count at 0.1 ns
(design notes).

CI time: `bash .ci/run` on a clean clone with an empty HOME took 21 min 36 s on eight cores
(147 min of CPU): set-up, build, 182 unit tests, `signoff run signoff/column.toml` (DRC, LVS,
extraction and the column bench at five corners, with its planted fault; SIGNOFF PASS) and
`signoff run signoff/dinqa.toml`, whose spec check took 1235 s (SIGNOFF OPEN, every open item
in `signoff/pending`). The figures in the tables above are the same as that run's, which
simulates the same decks with the same seeds. That run came before the model bench, which adds
a run at tt and one at ss of about 15 min of one core each (9.2 min and 9.9 min of it the
sweep); CI has not been timed with it.

## Setting up and running

On a fresh machine, from a clone of this repository:

| purpose | command |
|---|---|
| main job: install, build and run one evaluation | `bash .ci/setup && make mac` |
| tests: install, build, unit tests and the whole sign-off | `bash .ci/run` |

`.ci/setup` installs make from Debian and numpy, scipy and pytest from PyPI, and checks for the tools
that come with the machine image: ngspice 45, xschem, Yosys, Magic, netgen, KLayout, OpenROAD
with the ORFS flow under `$FLOW_HOME`, the SKY130
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists the xschem leaves into `build/xschem/`, synthesises `dinqa_ctrl` with Yosys to sky130_fd_sc_hd and writes its SPICE netlist of kit cells to `build/dinqa_ctrl.spice` |
| `make mac W=0xA5C3 X=0x0FF0 CORNER=tt VDD=1.8 T=27` | writes the weights through the bit lines, runs one evaluation in ngspice, and prints the true count, the code, the decoded count and the column voltage |
| `make sweep CORNER=ff` | runs counts 0 to 16 once each and prints a table with the column error and energy |
| `make logic` | runs the logic's self-checking testbench in Icarus and Verilator and its reset test in Icarus, with the run folders in `build/logic/`, and prints the failed checks and the unknown outputs |
| `make test` | builds everything, runs the unit tests, `signoff run signoff/column.toml` and `signoff run signoff/dinqa.toml`, and prints `signoff/pending` |
| `make flow` | takes dinqa_ctrl through the kit's stock OpenROAD flow on sky130hd in `build/flow/` and prints the worst setup and hold slack over the slow and fast corners and the violations left by the router |
| `make column` | draws dinqa_column with Magic into `build/layout/`, runs `signoff run signoff/column.toml` (KLayout and Magic DRC, netgen LVS, capacitance extraction, the column bench at every corner) and prints the column's area and CL's wiring capacitance |
| `make -j 2 review`, `make -j 2 crossings` | the design review's runs at ss and ff and the crossing runs, outside CI, one log a run under `build/review/` and `build/crossings/` (or REVIEW_OUT, CROSSINGS_OUT), then their tables |
| `make decks` | writes the generated benches `benches/sweep.sp`, `benches/writes.sp` and `benches/dac_levels.sp` from `dinqa/stimulus.py` and `dinqa/levels.py` |
| `make model CORNER=ss` | runs the model bench at the corner into `build/model/CORNER/` (block runs of about 6 min of one core beside the transistor sweep of about 9 min that the model is compared with, two threads) and prints the model against the transistors per count, each count's yield over 10,000 mismatch draws, and the model's figures |
| `make -j 5 budget` | runs the model bench at the five corners on one thread each (about 14 min of one core a corner, and 42.5 min with `make -j 2 budget`; a corner whose run is newer than its inputs is kept), prints the error budget with each corner's figure beside each share, then the energy breakdown from the breakdown bench's output (BREAKDOWN, default `build/breakdown/tt`), running the breakdown bench there first when it is missing or stale |
| `make datasheet` | writes `doc/datasheet.md` and its plots from finished sign-off, breakdown and model runs, which it names in its first line; it starts no simulation, MODEL_RUNS=none leaves the model out, and a missing, garbled or stale run stops it with exit status 1 |

CORNER is one of tt, ss, ff, sf and fs. VDD and T default to the corner's own values and must
lie within 1.62 V to 1.98 V and -40 C to 125 C. A bad W or X, an unknown corner, or an
out-of-range VDD or T stops with exit status 2 before anything is simulated.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | xschem leaf schematics: dinqa_bitcell, dinqa_precharge, dinqa_rowdriver, dinqa_cdac, dinqa_comparator |
| `spice/` | hand-written levels above them: dinqa_column and dinqa_top |
| `layout/` | the Magic Tcl script that draws dinqa_column |
| `rtl/` | dinqa_ctrl in SystemVerilog, its self-checking testbench and its reset test |
| `synth/` | the Yosys script |
| `flow/` | the ORFS configuration, the SDC and the two Tcl steps that the flow runs for dinqa_ctrl |
| `benches/` | ngspice decks run by signoff: sweep, writes, column and dac_levels (generated), comparator, resolution, tie, kickback, bitcell; `crossings.toml`, the configuration of the review and crossing runs |
| `dinqa/` | Python: stimulus plans and deck writers, measurements, the DAC's loads from the column's extraction, the comparator's offset shares, the review tables, the SPICE writer for the logic, the OpenROAD flow's runner, `make mac`, and the error and noise model |
| `signoff/` | the two sign-off configurations (the whole circuit and the drawn column), the locked limits and the pending list |
| `doc/` | the design review table, the crossing runs, the design notes, and the layout's picture with the script that draws it |
