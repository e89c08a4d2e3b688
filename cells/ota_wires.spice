* Estimated wire loads of the buffer, read only by simulation until the cell is drawn.
* Metal is taken at 0.05 fF/um (metal 1 over field, area and fringe) on a route length
* guessed from the device rows: 40 um for a local node, 100 to 250 um for a gate bus
* along a row of mirror units. The zero resistor gets the perimeter part of its poly
* body capacitance (55 aF/um on each long edge), which the kit's model leaves out,
* half at each end.

.subckt ota_wires VSS IREF tn tnx pb pbx pf pfx pfm gc tp fs fsm fo fom s1 o1 z1 cz INP INN OUT fp fn fpx fnx m3m1 m4m1

* gate buses
cIREF IREF VSS 16f
cpb pb VSS 5f
cpf pf VSS 3f
cgc gc VSS 4f
cs1 s1 VSS 2f

* switched source rows
ctnx tnx VSS 5f
cpbx pbx VSS 3f
cpfx pfx VSS 3f
cfpx fpx VSS 4f
cfnx fnx VSS 4f

* local nodes
ctn tn VSS 2f
ctp tp VSS 2f
cfs fs VSS 2f
cfo fo VSS 2f
cpfm pfm VSS 2f
cfsm fsm VSS 2f
cfom fom VSS 2f
cINP INP VSS 3f
cINN INN VSS 3f
cOUT OUT VSS 4f
cfp fp VSS 3f
cfn fn VSS 3f
cm3m1 m3m1 VSS 1f
cm4m1 m4m1 VSS 1f

* zero resistor body, l = 150 um and 360 um
.param fast_edge = {2*(150+2.08)*0.055f*sw_fox_poly_cap/2}
.param slow_edge = {2*(360+2.08)*0.055f*sw_fox_poly_cap/2}
co1 o1 VSS {2f+fast_edge}
cz1 z1 VSS {fast_edge+slow_edge}
ccz cz VSS {2f+slow_edge}

.ends ota_wires
