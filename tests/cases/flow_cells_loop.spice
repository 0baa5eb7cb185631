* includes itself
.include "flow_cells_loop.spice"
