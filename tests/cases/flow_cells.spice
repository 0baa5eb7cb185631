* The cells of bench flow
.include "flow_cells_ctrl.spice"
