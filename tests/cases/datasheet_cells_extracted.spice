* The cells of bench sweep
.include "build/routed/extracted/tt/dinqa_ctrl.spice"
* dinqa_column, extracted by Magic
.subckt dinqa_column CL VDDA VSS
.ends
* dinqa_cdac
.subckt dinqa_cdac VDAC VDDA VSS
.ends
