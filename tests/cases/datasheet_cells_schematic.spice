* The cells of bench comparator
* dinqa_comparator
.subckt dinqa_comparator INP INN CONN CONNB CLKC DEC VDDA VSS
.ends
