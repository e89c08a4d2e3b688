* two lines from RC, as the extraction and its body step write them
.subckt core VDD VSS VREF UP_F DN_F UP_S DN_S CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 RC
X1 leg_f net_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
X2 RC net_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
X3 RC net_2 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
X4 net_2 net_3 VSS sky130_fd_pr__res_high_po_0p35
+ l=7.07
X5 leg_s net_3 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
X6 RC VSS sky130_fd_pr__cap_mim_m3_1 l=27.8 w=27.8
X7 leg_f gpf VREF VREF sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
Cw1 net_1 VSS 1.2e-16
* poly line body capacitance, added by layout/body.py
cbody_X1_a leg_f VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X1_b net_1 VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X2_a RC VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X2_b net_1 VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X3_a RC VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X3_b net_2 VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X4_a net_2 VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X4_b net_3 VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X5_a leg_s VSS 5.14815e-16 m={sw_fox_poly_cap}
cbody_X5_b net_3 VSS 5.14815e-16 m={sw_fox_poly_cap}
.ends core
