* a line device with its length cut off
.subckt one A B VSS
X0 A B VSS sky130_fd_pr__res_high_po_0p35
.ends one
