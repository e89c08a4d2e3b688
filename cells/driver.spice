.subckt driver VDD VSS VREF UP_F DN_F UP_S DN_S LEG_F LEG_S

* fast leg
xpf LEG_F gpf VREF VREF sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnf0 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf1 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf2 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf3 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf4 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf5 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf6 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf7 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf8 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf9 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf10 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf11 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf12 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf13 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf14 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf15 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf16 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf17 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf18 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf19 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xnf20 LEG_F gnf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* pmos gate, vdd swing
xnfa upf1 UP_F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfa upf1 UP_F VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfb upf2 upf1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfb upf2 upf1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfc gpf upf2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpfc gpf upf2 VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* nmos gate, vref swing
xnfn1 dnf1 DN_F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfn1 dnf1 DN_F VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfn2 gnf dnf1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpfn2 gnf dnf1 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* slow leg
xps LEG_S gps VREF VREF sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xns0 LEG_S gns VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xns1 LEG_S gns VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* pmos gate, vdd swing
xnsa ups1 UP_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsa ups1 UP_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsb ups2 ups1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsb ups2 ups1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsc gps ups2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpsc gps ups2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* nmos gate, vref swing
xnsn1 dns1 DN_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsn1 dns1 DN_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsn2 gns dns1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsn2 gns dns1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends driver
