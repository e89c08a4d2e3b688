* one line device as Magic writes it
.subckt one A B VSS
X0 A B VSS sky130_fd_pr__res_high_po_0p35 l=7.07
Cw0 A VSS 5.9e-16
.ends one
