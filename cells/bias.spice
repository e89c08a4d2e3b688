.subckt bias VDD VSS IREF

* pmos mirror
xp1 core vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l 2 keeps vsg near 1 V at 1.62 V, ss
xp2 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xp1

* reference output
* IREF sources the current into the buffer's nmos diode.
xout1 IREF vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of xp1, 140 nA at tt
xout2 IREF vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair, ratio 8
xn1 core core VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l 2 stays in weak inversion at 70 nA
xn2a vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units of xn1
xn2b vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2e vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2f vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2g vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2h vp core rtop VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 Mohm in four segments
xr1 rtop r1 VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ n UT ln8 across 1 Mohm gives about 70 nA
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=250
xr4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250

* start-up
* The diode conducts only in the dead state, with vp near VDD and core near VSS, so it
* restarts the core at a steady supply. It is slow (about 150 us at ss), and its n-well is tied to vp.
xdiode core core vp vp sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, under 1 nA when running
* On a supply ramp xcap lifts kick, and xclear pulls it back once the core runs,
* so this fast path draws no current in operation.
xkick vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull on vp while kick is high
xclear kick core VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of xn1, sinks more than the ramp couples in
xcap kick VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF against a few fF of gate on kick

.ends
