| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst \|column voltage - count x VDD/16\| before conversion | at most 0.5 | 0.23879 | LSB | ss | 0.18416 | 0.23879 | met on the schematic |
| counts decoded wrongly in the fixed-seed mismatch run | at most 0 | 1 | counts | tt sample 2 | 0 | 1 | missed on the schematic |
| input-referred offset sigma at VDD/2 | at most 5 | 2.7365 | mV | tt level=0.5, sigma of 3 samples | 2.7365 | 2.7365 | met on the schematic |
| worst \|model code - transistor code\| over counts 0 to 16 | at most 1 |  | LSB |  |  |  | not measured |
| smallest \|CL - VDAC\| at a firing edge | at least 0.375 | 0.92247 | LSB | ss | 0.92247 | 0.93546 | met on the schematic |
