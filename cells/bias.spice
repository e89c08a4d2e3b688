.subckt bias VDD VSS IREF

* pmos mirror, l=2 for output resistance at 140 nA
xp1 vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror into the diode side
xp2 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the resistor side
xp3a IREF vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output, two units: twice the reference into the buffer
xp3b IREF vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* beta multiplier, k = 8
xn1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode
xn2a vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units against one set the weak-inversion gm ratio
xn2b vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2e vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2f vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2g vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2h vp vn vr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, about 0.9 Mohm in four sections
xr1 vr r1 VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ narrowest poly for the smallest area per ohm
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xr4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250

* start-up
* The kick node and the hold node form a latch. The capacitor on the hold node starts it with the pull-up on, so the kick
* device pulls vp into vn. Once the core runs, the sense device pulls the kick node low and a mirror copy of the
* core current turns the pull-up off, so the branch then draws no current.
xsu_gate pull2 hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, so the hold node couples little to VDD
xsu_pull2 pull1 VSS pull2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three of the longest in series, weak enough for the sense device to win
xsu_pull1 pull0 VSS pull1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pull0 kick VSS pull0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_sense kick vn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong against the pull-up once vn is up
xsu_kick vp kick vn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current from the pmos diode into the nmos diode
xsu_hold hold kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the pull-up on while the kick node is high
xsu_release hold vp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a tenth of a mirror unit, so its leakage in the zero state stays below the hold device
xsu_cap hold VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, holds the node low while VDD ramps

xwires VSS IREF vn vp vr r1 r2 r3 kick hold pull0 pull1 pull2 bias_wires

.ends bias
