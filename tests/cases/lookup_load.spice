* Load of the lookup test cell, a sub-subcircuit
.subckt lookload a b vdd
XMA a mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XMB b mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XMC mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends lookload
