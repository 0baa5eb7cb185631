| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| worst \|column voltage - count x VDD/16\| before conversion | at most 0.5 | 0.23879 | LSB | ss | met |
