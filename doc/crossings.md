# Review and crossing runs

The tables below are the output of `python3 -m dinqa.review review` and `python3 -m dinqa.review
crossings` (dinqa/review.py) over the logs of `make -j 3 review` and `make -j 4 crossings`, run
outside CI with one core a run on the design that CI signed off (commit bbcaf49; the commits
after it change no circuit and no deck). The output folders are shown as make's defaults under
`build/`. In every run the column is the extracted one; signoff names the cells that it simulated
as schematics beside each command. Each figure is judged against its row where the project has
one, and the kickback and DAC-level figures against their shares of the error budget (1/8 LSB
each).

At ff with the passives high, count 3 decoded as 1: after the bit-1 trial tied at level 6, the
SAR latch of bit 2, closed and holding a one, fell within one 0.25 ns step just before DEC fell, the
closed-latch flip that the design notes describe at the same crossing before. A copy of that run's deck with steps of at most 0.1 ns, run by hand, decodes every count (decode margin 0.952 LSB, lowest plate -0.265 V), so the step stays 0.25 ns for CI time and a wrong count at 0.25 ns is rerun at 0.1 ns before it is taken as the circuit's. The flip is numerical: the latch fell within one step while its gate, input and supply held still (design notes). `make closed_latch` runs the case, the sweep's writes and counts 0 to 3 at this crossing, at the sweep's settings (count 3 wrong) and with reltol=7e-4 (right).

## Design review runs at ss and ff

Comparator offset on floating real lines against driven lines (input difference at the turn)

| corner | level x VDD | floating lines mV | driven lines mV | kickback mV | line drift by the fifth firing mV | 1/8 LSB mV | share | runs |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, R and C high | 0.03125 | +0.026 | -0.116 | +0.142 | -0.000 | 6.33 | met | 1, 2 |
| ss, 1.62 V, -40 C, R and C high | 0.5 | -0.044 | -0.105 | +0.060 | +0.006 | 6.33 | met | 1, 2 |
| ss, 1.62 V, -40 C, R and C high | 0.96875 | -0.195 | -0.112 | -0.082 | +0.017 | 6.33 | met | 1, 2 |
| ff, 1.98 V, 125 C, R and C low | 0.03125 | +0.236 | -0.090 | +0.326 | -0.006 | 7.73 | met | 4, 5 |
| ff, 1.98 V, 125 C, R and C low | 0.5 | -0.251 | -0.090 | -0.161 | +0.018 | 7.73 | met | 4, 5 |
| ff, 1.98 V, 125 C, R and C low | 0.96875 | -0.188 | -0.089 | -0.099 | -0.694 | 7.73 | met | 4, 5 |

DAC levels against the column, comparator switched onto both lines

| LSB of VDD/32 | ss, 1.62 V, -40 C, R and C high | ff, 1.98 V, 125 C, R and C low |
|---|---|---|
| VDAC at code 29 | 28.211 | 27.924 |
| VDAC at code 30 | 29.174 | 28.878 |
| VDAC at code 31 | 30.138 | 29.835 |
| CL at count 14 | 27.235 | 26.957 |
| CL at count 15 | 29.163 | 28.870 |
| CL at count 16 | 31.087 | 30.773 |
| code 29 from the midpoint of counts 14 and 15 | 0.012 | 0.009 |
| code 30 from count 15 | 0.012 | 0.009 |
| code 31 from the midpoint of counts 15 and 16 | 0.012 | 0.012 |
| worst even code 2n from count n | 0.012 | 0.009 |
| at code | 30 | 30 |
| worst odd code from its counts' midpoint | 0.012 | 0.012 |
| at code | 31 | 31 |
| smallest distance of an odd code from either of its counts | 0.948 | 0.937 |
| DEC wrong at odd codes | 0 | 0 |
| against the line-mismatch share | met (0.125 LSB) | met (0.125 LSB) |
| run | 3 | 6 |

Runs, each with what signoff says it simulated; cells it does not name as schematics are extracted:

1. `signoff sim benches/crossings.toml kickback --corner ss --at level=0.03125,0.5,0.96875 --out build/review/kickback_ss -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
2. `signoff sim benches/crossings.toml comparator --corner ss --samples 0 --at level=0.03125,0.5,0.96875 --out build/review/comparator_ss -j 1` (Schematic of dinqa_comparator)
3. `signoff sim benches/crossings.toml dac_levels --corner ss --out build/review/dac_levels_ss -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
4. `signoff sim benches/crossings.toml kickback --corner ff --at level=0.03125,0.5,0.96875 --out build/review/kickback_ff -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
5. `signoff sim benches/crossings.toml comparator --corner ff --samples 0 --at level=0.03125,0.5,0.96875 --out build/review/comparator_ff -j 1` (Schematic of dinqa_comparator)
6. `signoff sim benches/crossings.toml dac_levels --corner ff --out build/review/dac_levels_ff -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)

## Crossings

Shortest benches at the crossings:

| figure | ss, 1.62 V, 125 C | ff, 1.62 V, 125 C | fs, 1.98 V, -40 C | sf, 1.98 V, -40 C | ss, 1.62 V, -40 C, R and C low | ff, 1.98 V, 125 C, R and C high |
|---|---|---|---|---|---|---|
| bitcell.snm_mv | 659.400 | 591.900 | 826.630 | 702.810 | 713.630 | 657.750 |
| bitcell run | 1 | 5 | 9 | 13 | 17 | 21 |
| comparator.offset_mv at 0.03125 | -0.113 | -0.088 | -0.103 | -0.104 | -0.092 | -0.113 |
| comparator.offset_mv at 0.5 | -0.105 | -0.087 | -0.102 | -0.103 | -0.084 | -0.112 |
| comparator.offset_mv at 0.96875 | -0.111 | -0.089 | -0.101 | -0.101 | -0.089 | -0.112 |
| comparator run | 2 | 6 | 10 | 14 | 18 | 22 |
| dac_levels.even_worst_lsb | 0.010 | 0.010 | 0.014 | 0.010 | 0.016 | 0.006 |
| dac_levels.odd_worst_lsb | 0.010 | 0.013 | 0.014 | 0.010 | 0.017 | 0.008 |
| dac_levels.distance_31_lsb | 0.010 | 0.013 | 0.014 | 0.010 | 0.017 | 0.008 |
| dac_levels.margin_lsb | 0.952 | 0.936 | 0.942 | 0.945 | 0.931 | 0.953 |
| dac_levels.decision_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_levels run | 3 | 7 | 11 | 15 | 19 | 23 |
| sweep.count_errors | 0 | 0 | 0 | 0 | 0 | 1 fails (max 0) |
| sweep.column_error_lsb | 0.227 | 0.290 | 0.252 | 0.236 | 0.295 | 0.215 |
| sweep.lowest_plate_v | -0.167 | -0.139 | -0.196 | -0.192 | -0.097 | -0.267 |
| sweep.lowest_plate_rst_n_v | -0.099 | -0.082 | -0.113 | -0.083 | -0.045 | -0.172 |
| sweep.energy_pj | 8.187 | 8.894 | 11.488 | 11.660 | 6.858 | 16.273 |
| sweep run | 4 | 8 | 12 | 16 | 20 | 24 |

Runs, each with what signoff says it simulated; cells it does not name as schematics are extracted:

1. `signoff sim benches/crossings.toml bitcell --corner ss --at vdd=1.62 --at temp=125 --out build/crossings/bitcell_ss_hot -j 1` (Schematic of dinqa_bitcell)
2. `signoff sim benches/crossings.toml comparator --corner ss --at vdd=1.62 --at temp=125 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ss_hot -j 1` (Schematic of dinqa_comparator)
3. `signoff sim benches/crossings.toml dac_levels --corner ss --at vdd=1.62 --at temp=125 --out build/crossings/dac_levels_ss_hot -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
4. `signoff sim benches/crossings.toml sweep --corner ss --at vdd=1.62 --at temp=125 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ss_hot -j 1` (Schematic of dinqa_comparator, dinqa_dacdriver, dinqa_precharge)
5. `signoff sim benches/crossings.toml bitcell --corner ff --at vdd=1.62 --at temp=125 --out build/crossings/bitcell_ff_low_supply -j 1` (Schematic of dinqa_bitcell)
6. `signoff sim benches/crossings.toml comparator --corner ff --at vdd=1.62 --at temp=125 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ff_low_supply -j 1` (Schematic of dinqa_comparator)
7. `signoff sim benches/crossings.toml dac_levels --corner ff --at vdd=1.62 --at temp=125 --out build/crossings/dac_levels_ff_low_supply -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
8. `signoff sim benches/crossings.toml sweep --corner ff --at vdd=1.62 --at temp=125 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ff_low_supply -j 1` (Schematic of dinqa_comparator, dinqa_dacdriver, dinqa_precharge)
9. `signoff sim benches/crossings.toml bitcell --corner fs --at vdd=1.98 --at temp=-40 --out build/crossings/bitcell_fs_high_supply -j 1` (Schematic of dinqa_bitcell)
10. `signoff sim benches/crossings.toml comparator --corner fs --at vdd=1.98 --at temp=-40 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_fs_high_supply -j 1` (Schematic of dinqa_comparator)
11. `signoff sim benches/crossings.toml dac_levels --corner fs --at vdd=1.98 --at temp=-40 --out build/crossings/dac_levels_fs_high_supply -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
12. `signoff sim benches/crossings.toml sweep --corner fs --at vdd=1.98 --at temp=-40 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_fs_high_supply -j 1` (Schematic of dinqa_comparator, dinqa_dacdriver, dinqa_precharge)
13. `signoff sim benches/crossings.toml bitcell --corner sf --at vdd=1.98 --at temp=-40 --out build/crossings/bitcell_sf_high_supply -j 1` (Schematic of dinqa_bitcell)
14. `signoff sim benches/crossings.toml comparator --corner sf --at vdd=1.98 --at temp=-40 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_sf_high_supply -j 1` (Schematic of dinqa_comparator)
15. `signoff sim benches/crossings.toml dac_levels --corner sf --at vdd=1.98 --at temp=-40 --out build/crossings/dac_levels_sf_high_supply -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
16. `signoff sim benches/crossings.toml sweep --corner sf --at vdd=1.98 --at temp=-40 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_sf_high_supply -j 1` (Schematic of dinqa_comparator, dinqa_dacdriver, dinqa_precharge)
17. `signoff sim benches/crossings.toml bitcell --corner ss_passives_low --at vdd=1.62 --at temp=-40 --out build/crossings/bitcell_ss_passives_low -j 1` (Schematic of dinqa_bitcell)
18. `signoff sim benches/crossings.toml comparator --corner ss_passives_low --at vdd=1.62 --at temp=-40 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ss_passives_low -j 1` (Schematic of dinqa_comparator)
19. `signoff sim benches/crossings.toml dac_levels --corner ss_passives_low --at vdd=1.62 --at temp=-40 --out build/crossings/dac_levels_ss_passives_low -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
20. `signoff sim benches/crossings.toml sweep --corner ss_passives_low --at vdd=1.62 --at temp=-40 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ss_passives_low -j 1` (Schematic of dinqa_comparator, dinqa_dacdriver, dinqa_precharge)
21. `signoff sim benches/crossings.toml bitcell --corner ff_passives_high --at vdd=1.98 --at temp=125 --out build/crossings/bitcell_ff_passives_high -j 1` (Schematic of dinqa_bitcell)
22. `signoff sim benches/crossings.toml comparator --corner ff_passives_high --at vdd=1.98 --at temp=125 --samples 0 --at level=0.03125,0.5,0.96875 --out build/crossings/comparator_ff_passives_high -j 1` (Schematic of dinqa_comparator)
23. `signoff sim benches/crossings.toml dac_levels --corner ff_passives_high --at vdd=1.98 --at temp=125 --out build/crossings/dac_levels_ff_passives_high -j 1` (Schematic of dinqa_comparator, sky130_fd_sc_hd__dlrtp_1, dinqa_dacdriver, dinqa_precharge)
24. `signoff sim benches/crossings.toml sweep --corner ff_passives_high --at vdd=1.98 --at temp=125 --samples 0 --at fclk_mhz=50 --out build/crossings/sweep_ff_passives_high -j 1` (Schematic of dinqa_comparator, dinqa_dacdriver, dinqa_precharge)

## The drawn DAC at the crossings

The DAC's own bench (`make -j 3 build/crossings/dac_CASE.log` for the six crossings, then `python3 -m dinqa.review crossings` over their logs) ran on the extracted DAC after it was drawn, with the comparator's open input switch as load. Its row, dac_level_error, holds the worst level at 0.5 LSB; every crossing is within it, the worst level being 31 each time.

| figure | ff, 1.62 V, 125 C | ff, 1.98 V, 125 C, R and C high | fs, 1.98 V, -40 C | sf, 1.98 V, -40 C | ss, 1.62 V, 125 C | ss, 1.62 V, -40 C, R and C low |
|---|---|---|---|---|---|---|
| dac.level_error_lsb | 0.287 | 0.212 | 0.248 | 0.233 | 0.222 | 0.291 |
| dac run | 1 | 2 | 3 | 4 | 5 | 6 |

Runs, each with what signoff says it simulated; cells it does not name as schematics are extracted:

1. `signoff sim benches/crossings.toml dac --corner ff --at vdd=1.62 --at temp=125 --out build/crossings/dac_ff_low_supply -j 1` (Schematic of dinqa_comparator)
2. `signoff sim benches/crossings.toml dac --corner ff_passives_high --at vdd=1.98 --at temp=125 --out build/crossings/dac_ff_passives_high -j 1` (Schematic of dinqa_comparator)
3. `signoff sim benches/crossings.toml dac --corner fs --at vdd=1.98 --at temp=-40 --out build/crossings/dac_fs_high_supply -j 1` (Schematic of dinqa_comparator)
4. `signoff sim benches/crossings.toml dac --corner sf --at vdd=1.98 --at temp=-40 --out build/crossings/dac_sf_high_supply -j 1` (Schematic of dinqa_comparator)
5. `signoff sim benches/crossings.toml dac --corner ss --at vdd=1.62 --at temp=125 --out build/crossings/dac_ss_hot -j 1` (Schematic of dinqa_comparator)
6. `signoff sim benches/crossings.toml dac --corner ss_passives_low --at vdd=1.62 --at temp=-40 --out build/crossings/dac_ss_passives_low -j 1` (Schematic of dinqa_comparator)
