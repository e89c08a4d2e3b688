* Estimated wire loads of the bias, read only by simulation until the cell is drawn.
* Metal is taken at 0.05 fF/um on a guessed route length: 40 um for a local node, 100 um
* for the gate buses and for IREF, which runs to the buffer. The four degeneration lines
* get the perimeter part of their poly body capacitance (55 aF/um on each long edge),
* which the kit's model leaves out, half at each end.

.subckt bias_wires VSS IREF vn vp vr r1 r2 r3 kick hold pull0 pull1 pull2

* gate buses and the output
cvn vn VSS 5f
cvp vp VSS 5f
cIREF IREF VSS 5f

* start-up
ckick kick VSS 2f
chold hold VSS 2f
cpull0 pull0 VSS 1f
cpull1 pull1 VSS 1f
cpull2 pull2 VSS 1f

* degeneration line body, four sections of l = 250 um
.param edge = {2*(250+2.08)*0.055f*sw_fox_poly_cap/2}
cvr vr VSS {2f+edge}
cr1 r1 VSS {2*edge}
cr2 r2 VSS {2*edge}
cr3 r3 VSS {2*edge}

.ends bias_wires
