.subckt ota VDD VSS INP INN OUT IREF SPEED

* bias input, seven diode units for the doubled reference
xnr0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven units of l=4 share twice the reference, about 20 nA a unit
xnr1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos pair tail, two units slow and twenty fast
xntn0 tn IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed units of the tail, as many as the pmos tail so that the top codes keep the GBW
xntn1 tn IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx0 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eighteen more units, switched in by SPEED
xntnx1 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx2 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx3 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx4 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx5 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx6 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx7 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx8 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx9 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx10 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx11 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx12 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx13 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx14 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx15 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx16 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntnx17 tnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstn tn SPEED tnx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ speed switch in series with the extra units, off in slow mode

* pmos tail and output load bias, x1 or x10
xnpb0 pb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx0 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx1 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx2 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx3 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx4 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx5 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx6 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx7 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpbx8 pbx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspb pb SPEED pbx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ speed switch

* folding source bias, x1 or x10
xnpf0 pf IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx0 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx1 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx2 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx3 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx4 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx5 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx6 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx7 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpfx8 pfx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspf pf SPEED pfx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ speed switch

* fixed output pull-up and cascode bias
xngc0 gc IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, not scaled, so slow mode keeps some output drive

* pmos mirrors
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=8 for output resistance of the tail and the load
xpt0 tp pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos pair tail, two units
xpt1 tp pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl0 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage load, eight units
xpl1 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl2 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl3 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl4 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl5 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl6 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl7 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf0 pf pf pfm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ folding sources as two l=20 in series, 67 um2 a unit, to keep their offset share small at code 8
xpf1 pfm pf VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfs00 fs pf fsm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two units each, the nmos tail current
xfs01 fs pf fsm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfs10 fsm pf VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfs11 fsm pf VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfo00 fo pf fom VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfo01 fo pf fom VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfo10 fom pf VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfo11 fom pf VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpg gc gc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the fixed branch
xpx0 OUT gc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed second-stage pull-up, five units
xpx1 OUT gc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx2 OUT gc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx3 OUT gc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx4 OUT gc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding cascodes
xcs s1 gc fs VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so the cascode keeps the folded nodes in saturation at 1.62 V
xco o1 gc fo VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input followers
* The pairs' gate charge moves with the loop's lag while the bits are driven, so each input goes through a follower
* that keeps it off the RC node. Both followers carry the same current at the same level, so their vgs cancels.
xfp0 VDD INP fp VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ native, so the source sits above the gate and the sink keeps its headroom at code 8; l=0.9 is the model's longest
xfp1 VDD INP fp VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ two devices, 144 um2 a side, for about 0.8 mV of offset between the followers
xfn0 VDD INN fn VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xfn1 VDD INN fn VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58

* follower sinks, four units slow and forty fast
xsp fp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units as one device, the slow-mode current
xspx fpx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ thirty-six units more in fast mode, about 1 uA in all at tt, which drives the pairs' 0.19 pF at 5 V/us against the RC node's 4 V/us
xssp fp SPEED fpx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ speed switch
xsn fn IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnx fnx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xssn fn SPEED fnx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos input pair, conducts for inputs above about 0.45 V
x1a fo fp tn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, w*l = 18 um2 for offset
x1b fs fn tn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pmos input pair, conducts for codes below about 1 V
x2a o1 fp tp VDD sky130_fd_pr__pfet_01v8 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w*l = 28 um2; its gate loads only the follower, which still pulls the pairs at about 5 V/us
x2b s1 fn tp VDD sky130_fd_pr__pfet_01v8 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos pair load mirror
* At code 8 the mirror carries the folding current as well as the pair's, three times the pair's current, so its
* share of the offset is the largest. Two l=20 in series at w=1 run it near strong inversion, where that share falls.
xm30 s1 s1 m3m1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=20 is the model's longest; w=0.42 stalled the transient at the slow corner
xm31 m3m1 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm40 o1 s1 m4m1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm41 m4m1 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xo0 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ common source, l=1 for gain at a few uA

* miller compensation with nulling resistor
xrzf o1 z1 VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ about 140 kohm, well above 1/gm of the second stage in fast mode; the zero in the left half-plane also offsets the lag of the slower load mirror
xrzs z1 cz VSS sky130_fd_pr__res_high_po w=0.35 l=360 $ about 340 kohm more in slow mode, where the second-stage gm is a sixth; the same poly as the bias resistor, so the zero tracks 1/gm over the corners
xsz z1 SPEED cz VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the slow-mode part of the resistor when SPEED is high
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ about 0.9 pF, the least that keeps the phase margin at the fast corner where both pairs conduct

xwires VSS IREF tn tnx pb pbx pf pfx pfm gc tp fs fsm fo fom s1 o1 z1 cz INP INN OUT fp fn fpx fnx m3m1 m4m1 ota_wires

.ends ota
