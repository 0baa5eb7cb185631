| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst |column voltage - count x VDD/16| before conversion | at most 0.5 | 0.23879 | LSB | ss | 0.18416 | 0.23879 | met |
