.subckt driver VDD VSS VREF UP_F DN_F UP_S DN_S CLR LEG_F LEG_S

* well supply, max(vdd, vref)
xpw1 vmax VDD VREF vmax sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pmos gates at vref while vdd is down
xpw2 vmax VREF VDD vmax sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only 0.42 v of drive at the slow corner
xcw vmax VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, so a fast-leg gate edge droops vmax by about 0.1 v

* fast leg
xpf LEG_F gpf VREF VREF sky130_fd_pr__pfet_01v8 w=26.4 l=0.18 nf=6 ad=3.828 as=5.104 pd=28.14 ps=37.52 $ about 1.1% of 32 kohm, as large as the pull-up and pull-down skew allows over the corners; l=0.18 cuts its off current at zero gate drive by 200 for the supply order
xnf LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.18 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ matched to the pmos between the slow and fast corners; l=0.18 for hold leakage

* fast leg release compensation, switched after the leg is off
xcpf LEG_F gpfm sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8 $ in series with xcpfa and stepped from vmax, so the leg carries less capacitance than one mim on vref for the same charge; l set on the extracted release bench
xcpfa gpfm gpfc sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xnfm gpfm CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the series node in every clear period

* fast pmos gate
xnfu0 upfb UP_F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfu0 upfb UP_F VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfu1 ponf upfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfu2 ponf DN_F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock with the nmos
xnfu3 ponf CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock with the clear switch
xpfu1 ponf1 upfb VDD VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ three in series, 1.89 so ponf and its 5.8 ff of wiring rise within the release timing
xpfu2 ponf2 DN_F ponf1 VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ as xpfu1
xpfu3 ponf CLR ponf2 VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ as xpfu1
xnfu4 ponfb ponf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpfu4 ponfb ponf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfu5 ponfs ponfb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of three into the last stage
xpfu5 ponfs ponfb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnfu6 gpf ponfs VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ last stage on vmax, so a 0 from an unpowered vdd side leaves the leg off
xpfu6 gpf ponfs vmax vmax sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sharp release edge, so the leg stops within 0.1 ns of its data edge
xnfu7 gpfc gpf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the compensation edge trails the release
xpfu7 gpfc gpf vmax vmax sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on vmax, so the compensation step follows vdd over the corners as the pmos gate swing does

* fast nmos gate
xnfd0 dnfb DN_F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfd0 dnfb DN_F VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfd1 nonf dnfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfd2 nonf UP_F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock with the pmos
xpfd1 nonf1 dnfb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xpfd2 nonf UP_F nonf1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xnfd3 nonfb nonf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two stages on vref, so a 0 from an unpowered vdd side gives 0
xpfd3 nonfb nonf VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only 1.2 v of drive, widened until the release timing met 0.1 ns
xnfd4 gnf nonfb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ release edge, sized with xpfd3
xpfd4 gnf nonfb VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* slow leg
xps LEG_S gps VREF VREF sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ about 1.1% of 320 kohm, small so its release charge needs no dummy; l=0.18 as in the fast leg
xns LEG_S gns VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, so it follows the pmos over the corners

* slow pmos gate
xnsu0 upsb UP_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsu0 upsb UP_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsu1 pons upsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsu2 pons DN_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsu3 pons CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsu1 pons1 upsb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xpsu2 pons2 DN_S pons1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xpsu3 pons CLR pons2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xnsu4 ponsb pons VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsu4 ponsb pons VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsu5 ponss ponsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsu5 ponss ponsb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsu6 gps ponss VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpsu6 gps ponss vmax vmax sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* slow nmos gate
xnsd0 dnsb DN_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsd0 dnsb DN_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsd1 nons dnsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsd2 nons UP_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsd1 nons1 dnsb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xpsd2 nons UP_S nons1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.16 ps=3.16
xnsd3 nonsb nons VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsd3 nonsb nons VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsd4 gns nonsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsd4 gns nonsb VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends driver
