.subckt ota VDD VSS INP INN OUT IREF SPEED

* reference diode
* IREF is sunk here. Every nmos source below is a 2/4 unit of this diode, about 20 nA in slow mode.
xref1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven units for the 140 nA from the bias cell
xref2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref7 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos tail
xtail tail_n IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, weak inversion keeps vdsat near 0.1 V
* fast mode adds nine units through the switch, for ten times the slow current
xtailx1 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx2 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx3 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx4 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx5 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx6 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx7 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx8 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailx9 tail_n_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailsw tail_n SPEED tail_n_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops under 1 mV at 180 nA

* pmos bias line
xbiasn bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xbiasnx1 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx2 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx3 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx4 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx5 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx6 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx7 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx8 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasnx9 bias_p_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiassw bias_p SPEED bias_p_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasp bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/8 unit, vov about 0.2 V in fast mode leaves room at OUT

* fold bias line
xfoldn fold_bias IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
xfoldnx1 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx2 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx3 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx4 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx5 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx6 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx7 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx8 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldnx9 fold_bias_fast IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoldsw fold_bias SPEED fold_bias_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoldp1 fold_bias_mid fold_bias VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two 1.2/20 in series, strongly inverted so that the
xfoldp2 fold_bias fold_bias fold_bias_mid VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fold sources add little offset

* cascode bias, fixed current
xcasn cascode_bias IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit in both modes
xcasp cascode_bias cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, also the gate line of the fixed output devices

* pmos tail
xtailp1 tail_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three units, the pmos pair carries the low codes alone
xtailp2 tail_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailp3 tail_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos input pair
xinn1 fold_a INP tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt to turn on below 0.5 V at ss, 18 um2 for 1.3 mV sigma
xinn2 fold_b INN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xinn1

* pmos input pair, n-well at VDD
* The well stays at VDD so that the gate capacitance on INP changes less as the pair turns off,
* and body effect gives the mirror more headroom at code 8.
xinp1 stage1 INP tail_p VDD sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 24 um2 for 1.2 mV sigma, w/l 2.7 keeps it in weak inversion
xinp2 mirror INN tail_p VDD sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xinp1

* folded cascode for the nmos pair
xsrca1 fold_a_mid fold_bias VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the fold bias stack, one unit
xsrca2 fold_a fold_bias fold_a_mid VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsrcb1 fold_b_mid fold_bias VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsrcb2 fold_b fold_bias fold_b_mid VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcasa stage1 cascode_bias fold_a VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt holds fold_a near 1.2 V, above the pair's need at code 255
xcasb mirror cascode_bias fold_b VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcasa

* nmos mirror
xmir1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/20 keeps gm low for its area; at w 0.42 the ss model finds no zero-bias point
xmir2 stage1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmir1

* output stage
xdrive OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ w/l 6 for gm near 6 uS at 260 nA in slow mode
* eight units follow SPEED and five stay fixed, so that slow mode keeps its second pole
xload1 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos units
xload2 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload8 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadx1 OUT cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadx2 OUT cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadx3 OUT cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadx4 OUT cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadx5 OUT cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller compensation
* The zero resistor is about 1/gm of xdrive in slow mode. In fast mode it is
* ten times 1/gm, and the left-half-plane zero it then gives adds phase margin.
xzero1 stage1 zero_mid VSS sky130_fd_pr__res_high_po w=0.35 l=74 $ two 74 kohm segments
xzero2 zero_mid zero_cap VSS sky130_fd_pr__res_high_po w=0.35 l=74
xmiller zero_cap OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, GBW near 1 MHz in fast mode

.ends
