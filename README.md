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

First cut on the schematic: every leaf is netlisted from its xschem schematic and the logic is
simulated as the kit's standard cells on their transistors. Nothing is drawn yet, so no figure
comes from an extracted layout. Each figure comes from `signoff sim signoff/dinqa.toml BENCH
--corner C` on this version (schematic); `signoff run signoff/dinqa.toml` repeats every one of
them. Corners: tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.62 V 125 C, fs 1.62 V -40 C.

| row | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| count_typical, count_exact: counts 0 to 16 decoded wrongly at 50 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic; count_exact names the extracted column, not drawn yet |
| count_mismatch: counts wrong over 5 mismatch samples at tt | 0 | 0 in each of 5 | | | | | met |
| column_error: worst column error before conversion | 0.5 LSB | 0.223 | 0.197 | 0.363 | 0.224 | 0.226 | met |
| energy per evaluation, from every supply | 10 pJ at tt | 10.84 | 8.88 | 16.85 | 9.13 | 8.50 | open at tt: 7.96 pJ from VDDA, 2.88 pJ from VDDD |
| plate_floor: lowest plate, CL or VDAC voltage | -0.3 V | -0.132 | -0.104 | -0.168 | -0.116 | -0.101 | met |
| plate_floor_rst_n: the same after RST_N mid-evaluation | -0.3 V | -0.132 | -0.093 | -0.163 | -0.112 | -0.101 | met |
| comparator_offset: sigma of 50 samples at 1/32, 1/2, 31/32 of VDD | 5 mV | 3.93, 3.68, 8.38 mV | | | | | open at 31/32 |
| hold_snm: hold margin with compute active, 1.62 V | 200 mV | | 714 mV at -40 C, 659 mV at 125 C | | | | met |
| write_readback: rows read back wrongly after complementary writes, ff 1.98 V -40 C | 0 | | | 0 | | | met |
| count_100mhz (stretch): counts wrong at 100 MHz | 0 | 0 | 6 | 0 | 1 | 1 | not met at ss, sf, fs |
| energy_5pj (stretch) | 5 pJ | 10.84 | | | | | not met |

The model, the logic bench and flow, the layouts, the datasheet and the planted faults are not
built yet; `signoff/pending` lists them with every row above that is not met.

Simulation time: the sweep simulates 3.48 us (174 cycles: 24 writes, 17 evaluations and the
RST_N case) of about 2400 transistors, 1285 of them in the logic, with steps of at most 0.1 ns.
At tt each sweep, nominal and five mismatch samples, took 923 s to 974 s while eight runs
shared eight cores; at the other corners 1436 s to 1593 s while fourteen runs shared them.
That is over the 6 min aimed at: the standard-cell logic dominates the matrix, expanding the
kit's subcircuits takes about 37 s, and the 0.1 ns step that keeps closed latches from flipping
numerically doubles the time of a 0.5 ns step. `bash .ci/setup && make mac`, 16 writes and one
evaluation (0.6 us), took 127 s from a fresh clone on an idle machine, set-up and build
included. The whole `bash .ci/run` spent 2282 s in the sign-off's spec check on eight cores.

## Setting up and running

On a fresh machine, from a clone of this repository:

| purpose | command |
|---|---|
| main job: install, build and run one evaluation | `bash .ci/setup && make mac` |
| tests: install, build, unit tests and the whole sign-off | `bash .ci/run` |

`.ci/setup` installs make from Debian and numpy and pytest from PyPI, and checks for the tools
that come with the machine image: ngspice 45, xschem, Yosys, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists the xschem leaves into `build/xschem/`, synthesises `dinqa_ctrl` with Yosys to sky130_fd_sc_hd and writes its SPICE netlist of kit cells to `build/dinqa_ctrl.spice` |
| `make mac W=0xA5C3 X=0x0FF0 CORNER=tt VDD=1.8 T=27` | writes the weights through the bit lines, runs one evaluation in ngspice, and prints the true count, the code, the decoded count and the column voltage |
| `make sweep CORNER=ff` | runs counts 0 to 16 once each and prints a table with the column error and energy |
| `make test` | builds everything, runs the unit tests and `signoff run signoff/dinqa.toml`, and prints `signoff/pending` |
| `make decks` | writes the generated benches `benches/sweep.sp` and `benches/writes.sp` from `dinqa/stimulus.py` |
| `make budget`, `make model`, `make column`, `make datasheet` | not built yet; they stop with exit status 2 |

CORNER is one of tt, ss, ff, sf and fs. VDD and T default to the corner's own values and must
lie within 1.62 V to 1.98 V and -40 C to 125 C. A bad W or X, an unknown corner, or an
out-of-range VDD or T stops with exit status 2 before anything is simulated.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | xschem leaf schematics: dinqa_bitcell, dinqa_precharge, dinqa_rowdriver, dinqa_cdac, dinqa_comparator |
| `spice/` | hand-written levels above them: dinqa_column and dinqa_top |
| `rtl/` | dinqa_ctrl in SystemVerilog and its self-checking testbench |
| `synth/` | the Yosys script |
| `benches/` | ngspice decks run by signoff: sweep, writes (generated), comparator, bitcell |
| `dinqa/` | Python: stimulus plans and deck writer, measurements, the SPICE writer for the logic, and `make mac` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
