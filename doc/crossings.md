# Review and crossing runs

The tables below are the output of `python3 -m dinqa.review review` and `python3 -m dinqa.review
crossings` (dinqa/review.py) over the logs of `make -j 3 review crossings`, run outside CI on
this version of the design, with one core a run. The output folders are shown as make's
defaults under `build/`; these runs wrote theirs to a folder outside the clone. In every run
the column is the extracted one; signoff names the cells that it simulated as schematics
beside each command. Each figure is judged against its row where the project has one, and the
kickback and DAC-level figures against their shares of the error budget (1/8 LSB each).

## Design review runs at ss and ff

Comparator offset on floating real lines against driven lines (input difference at the turn)

| corner | level x VDD | floating lines mV | driven lines mV | kickback mV | line drift by the fifth firing mV | 1/8 LSB mV | share | runs |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, R and C high | 0.03125 | +0.023 | -0.117 | +0.140 | +0.000 | 6.33 | met | 1, 2 |
| ss, 1.62 V, -40 C, R and C high | 0.5 | -0.044 | -0.098 | +0.054 | +0.007 | 6.33 | met | 1, 2 |
| ss, 1.62 V, -40 C, R and C high | 0.96875 | -0.144 | -0.112 | -0.032 | +0.019 | 6.33 | met | 1, 2 |
| ff, 1.98 V, 125 C, R and C low | 0.03125 | +0.291 | -0.089 | +0.379 | -0.008 | 7.73 | met | 4, 5 |
| ff, 1.98 V, 125 C, R and C low | 0.5 | -0.365 | -0.091 | -0.274 | +0.027 | 7.73 | met | 4, 5 |
| ff, 1.98 V, 125 C, R and C low | 0.96875 | -0.123 | -0.088 | -0.035 | -0.558 | 7.73 | met | 4, 5 |

DAC levels against the column, comparator switched onto both lines

| LSB of VDD/32 | ss, 1.62 V, -40 C, R and C high | ff, 1.98 V, 125 C, R and C low |
|---|---|---|
| VDAC at code 29 | 28.012 | 27.745 |
| VDAC at code 30 | 28.965 | 28.690 |
| VDAC at code 31 | 29.921 | 29.640 |
| CL at count 14 | 27.046 | 26.780 |
| CL at count 15 | 28.957 | 28.678 |
| CL at count 16 | 30.864 | 30.564 |
| code 29 from the midpoint of counts 14 and 15 | 0.009 | 0.014 |
| code 30 from count 15 | 0.009 | 0.014 |
| code 31 from the midpoint of counts 15 and 16 | 0.009 | 0.016 |
| worst even code 2n from count n | 0.009 | 0.014 |
| at code | 30 | 30 |
| worst odd code from its counts' midpoint | 0.009 | 0.016 |
| at code | 31 | 31 |
| smallest distance of an odd code from either of its counts | 0.943 | 0.924 |
| DEC wrong at odd codes | 0 | 0 |
| against the line-mismatch share | met (0.125 LSB) | met (0.125 LSB) |
| run | 3 | 6 |

Runs, each with what signoff says it simulated; cells it does not name as schematics are extracted:

1. `signoff sim benches/crossings.toml kickback --corner ss --at level=0.03125,0.5,0.96875 --out build/review/kickback_ss -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
2. `signoff sim benches/crossings.toml comparator --corner ss --samples 0 --at level=0.03125,0.5,0.96875 --out build/review/comparator_ss -j 1` (Schematic of dinqa_comparator)
3. `signoff sim benches/crossings.toml dac_levels --corner ss --out build/review/dac_levels_ss -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
4. `signoff sim benches/crossings.toml kickback --corner ff --at level=0.03125,0.5,0.96875 --out build/review/kickback_ff -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
5. `signoff sim benches/crossings.toml comparator --corner ff --samples 0 --at level=0.03125,0.5,0.96875 --out build/review/comparator_ff -j 1` (Schematic of dinqa_comparator)
6. `signoff sim benches/crossings.toml dac_levels --corner ff --out build/review/dac_levels_ff -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)

## Crossings

Each block's shortest bench at ss 1.62 V 125 C, ff 1.62 V 125 C, fs 1.98 V -40 C, sf 1.98 V
-40 C, and with the passives against the transistors (ss with resistors and capacitors low, ff
with them high; `benches/crossings.toml` adds those two corners). The comparator's offsets are
nominal runs, without mismatch.

Shortest benches at the crossings

| figure | ss, 1.62 V, 125 C | ff, 1.62 V, 125 C | fs, 1.98 V, -40 C | sf, 1.98 V, -40 C | ss, 1.62 V, -40 C, R and C low | ff, 1.98 V, 125 C, R and C high |
|---|---|---|---|---|---|---|
| bitcell.snm_mv | 659.400 | 591.900 | 826.630 | 702.810 | 713.630 | 657.750 |
| bitcell run | 1 | 5 | 9 | 13 | 17 | 21 |
| comparator.offset_mv at 0.03125 | -0.111 | -0.083 | -0.105 | -0.106 | -0.093 | -0.111 |
| comparator.offset_mv at 0.5 | -0.107 | -0.088 | -0.103 | -0.103 | -0.077 | -0.113 |
| comparator.offset_mv at 0.96875 | 0.389 | -0.088 | -0.101 | -0.101 | -0.088 | -0.112 |
| comparator run | 2 | 6 | 10 | 14 | 18 | 22 |
| dac_levels.even_worst_lsb | 0.004 | 0.011 | 0.012 | 0.010 | 0.013 | 0.009 |
| dac_levels.odd_worst_lsb | 0.004 | 0.013 | 0.012 | 0.011 | 0.014 | 0.011 |
| dac_levels.distance_31_lsb | 0.003 | 0.013 | 0.012 | 0.011 | 0.014 | 0.011 |
| dac_levels.margin_lsb | 0.951 | 0.926 | 0.936 | 0.935 | 0.923 | 0.943 |
| dac_levels.decision_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_levels run | 3 | 7 | 11 | 15 | 19 | 23 |
| sweep.count_errors | 0 | 0 | 0 | 0 | 0 | 1 fails (max 0) |
| sweep.column_error_lsb | 0.198 | 0.242 | 0.209 | 0.196 | 0.245 | 0.180 |
| sweep.lowest_plate_v | -0.163 | -0.126 | -0.170 | -0.123 | -0.075 | -0.218 |
| sweep.lowest_plate_rst_n_v | -0.161 | -0.108 | -0.170 | -0.123 | -0.072 | -0.209 |
| sweep.energy_pj | 10.041 | 10.117 | 13.869 | 13.945 | 8.233 | 19.185 |
| sweep run | 4 | 8 | 12 | 16 | 20 | 24 |

Runs, each with what signoff says it simulated; cells it does not name as schematics are extracted:

1. `signoff sim benches/crossings.toml bitcell --corner ss --at vdd=1.62 --at temp=125 --out build/crossings/bitcell_ss_hot -j 1` (Schematic of dinqa_bitcell)
2. `signoff sim benches/crossings.toml comparator --corner ss --at vdd=1.62 --at temp=125 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ss_hot -j 1` (Schematic of dinqa_comparator)
3. `signoff sim benches/crossings.toml dac_levels --corner ss --at vdd=1.62 --at temp=125 --out build/crossings/dac_levels_ss_hot -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
4. `signoff sim benches/crossings.toml sweep --corner ss --at vdd=1.62 --at temp=125 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ss_hot -j 1` (Schematic of dinqa_cdac, dinqa_comparator)
5. `signoff sim benches/crossings.toml bitcell --corner ff --at vdd=1.62 --at temp=125 --out build/crossings/bitcell_ff_low_supply -j 1` (Schematic of dinqa_bitcell)
6. `signoff sim benches/crossings.toml comparator --corner ff --at vdd=1.62 --at temp=125 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ff_low_supply -j 1` (Schematic of dinqa_comparator)
7. `signoff sim benches/crossings.toml dac_levels --corner ff --at vdd=1.62 --at temp=125 --out build/crossings/dac_levels_ff_low_supply -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
8. `signoff sim benches/crossings.toml sweep --corner ff --at vdd=1.62 --at temp=125 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ff_low_supply -j 1` (Schematic of dinqa_cdac, dinqa_comparator)
9. `signoff sim benches/crossings.toml bitcell --corner fs --at vdd=1.98 --at temp=-40 --out build/crossings/bitcell_fs_high_supply -j 1` (Schematic of dinqa_bitcell)
10. `signoff sim benches/crossings.toml comparator --corner fs --at vdd=1.98 --at temp=-40 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_fs_high_supply -j 1` (Schematic of dinqa_comparator)
11. `signoff sim benches/crossings.toml dac_levels --corner fs --at vdd=1.98 --at temp=-40 --out build/crossings/dac_levels_fs_high_supply -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
12. `signoff sim benches/crossings.toml sweep --corner fs --at vdd=1.98 --at temp=-40 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_fs_high_supply -j 1` (Schematic of dinqa_cdac, dinqa_comparator)
13. `signoff sim benches/crossings.toml bitcell --corner sf --at vdd=1.98 --at temp=-40 --out build/crossings/bitcell_sf_high_supply -j 1` (Schematic of dinqa_bitcell)
14. `signoff sim benches/crossings.toml comparator --corner sf --at vdd=1.98 --at temp=-40 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_sf_high_supply -j 1` (Schematic of dinqa_comparator)
15. `signoff sim benches/crossings.toml dac_levels --corner sf --at vdd=1.98 --at temp=-40 --out build/crossings/dac_levels_sf_high_supply -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
16. `signoff sim benches/crossings.toml sweep --corner sf --at vdd=1.98 --at temp=-40 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_sf_high_supply -j 1` (Schematic of dinqa_cdac, dinqa_comparator)
17. `signoff sim benches/crossings.toml bitcell --corner ss_passives_low --at vdd=1.62 --at temp=-40 --out build/crossings/bitcell_ss_passives_low -j 1` (Schematic of dinqa_bitcell)
18. `signoff sim benches/crossings.toml comparator --corner ss_passives_low --at vdd=1.62 --at temp=-40 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ss_passives_low -j 1` (Schematic of dinqa_comparator)
19. `signoff sim benches/crossings.toml dac_levels --corner ss_passives_low --at vdd=1.62 --at temp=-40 --out build/crossings/dac_levels_ss_passives_low -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
20. `signoff sim benches/crossings.toml sweep --corner ss_passives_low --at vdd=1.62 --at temp=-40 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ss_passives_low -j 1` (Schematic of dinqa_cdac, dinqa_comparator)
21. `signoff sim benches/crossings.toml bitcell --corner ff_passives_high --at vdd=1.98 --at temp=125 --out build/crossings/bitcell_ff_passives_high -j 1` (Schematic of dinqa_bitcell)
22. `signoff sim benches/crossings.toml comparator --corner ff_passives_high --at vdd=1.98 --at temp=125 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ff_passives_high -j 1` (Schematic of dinqa_comparator)
23. `signoff sim benches/crossings.toml dac_levels --corner ff_passives_high --at vdd=1.98 --at temp=125 --out build/crossings/dac_levels_ff_passives_high -j 1` (Schematic of dinqa_cdac, dinqa_comparator, sky130_fd_sc_hd__dlrtp_1)
24. `signoff sim benches/crossings.toml sweep --corner ff_passives_high --at vdd=1.98 --at temp=125 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ff_passives_high -j 1` (Schematic of dinqa_cdac, dinqa_comparator)

### The count wrong at ff, 1.98 V, 125 C, passives high

Run 24 decoded count 3 as 1 (code 1 in place of 5). Its waveforms show the SAR latch of bit 2,
closed and holding a one, falling from 1.98 V to 0.24 V within 0.21 ns, 3 ns into the bit-0
evaluation while DEC moved: the numerical flip of a closed latch described in the design notes.
The same deck with steps of at most 0.1 ns in place of 0.25 ns (a copy of run 24's deck, run by
hand with ngspice, 660 s of one core) decodes every count: count_errors 0, column error
0.180 LSB, decode margin 0.941 LSB, lowest plate -0.217 V and -0.207 V after RST_N, energy
18.75 pJ. No row fails at the crossings on the circuit; the energy row, which the
specification states at tt alone, is printed as measured.
