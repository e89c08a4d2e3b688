.subckt rcnet VSS LEG_F LEG_S RC CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7

* line: eleven sections of four devices, rc tapped after the first
xr1a LEG_F l1a VSS sky130_fd_pr__res_high_po_0p35 l=7.07 $ narrowest poly (0.35 um); four of these make a section of about 90 squares and 32 kohm
xr1b l1a l1b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr1c l1b l1c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr1d l1c RC VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr2a RC l2a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr2b l2a l2b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr2c l2b l2c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr2d l2c t2 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr3a t2 l3a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr3b l3a l3b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr3c l3b l3c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr3d l3c t3 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr4a t3 l4a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr4b l4a l4b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr4c l4b l4c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr4d l4c t4 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr5a t4 l5a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr5b l5a l5b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr5c l5b l5c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr5d l5c t5 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr6a t5 l6a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr6b l6a l6b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr6c l6b l6c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr6d l6c t6 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr7a t6 l7a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr7b l7a l7b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr7c l7b l7c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr7d l7c t7 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr8a t7 l8a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr8b l8a l8b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr8c l8b l8c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr8d l8c t8 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr9a t8 l9a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr9b l9a l9b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr9c l9b l9c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr9d l9c t9 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr10a t9 l10a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr10b l10a l10b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr10c l10b l10c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr10d l10c t10 VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr11a t10 l11a VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr11b l11a l11b VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr11c l11b l11c VSS sky130_fd_pr__res_high_po_0p35 l=7.07
xr11d l11c LEG_S VSS sky130_fd_pr__res_high_po_0p35 l=7.07


* base capacitor, top plate on rc
xcb0 RC VSS sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ four squares of about 1.57 pf; with the wiring of the drawn core, trim code 0 stays 5% under the slow-corner tau and code 255 5% over the fast-corner one
xcb1 RC VSS sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcb2 RC VSS sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xcb3 RC VSS sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8

* trim switches
xs0 b0 TQ0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so its off-state junction adds little voltage-dependent capacitance
xs1 b1 TQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 b2 TQ2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 b3 TQ3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 b4 TQ4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 b5 TQ5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 b6 TQ6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 b7 TQ7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 0
xu0_0 RC b0 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 $ larger than the 3.05 um unit of the upper groups, as its switch and sheet hold more of it off
* trim bit 1
xu1_0 RC b1 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
xu1_1 RC b1 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
* trim bit 2
xu2_0 RC b2 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
xu2_1 RC b2 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
xu2_2 RC b2 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
xu2_3 RC b2 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
* trim bit 3
xu3_0 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
xu3_1 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
xu3_2 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
xu3_3 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
xu3_4 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
xu3_5 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
xu3_6 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
xu3_7 RC b3 sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
* trim bit 4
xu4_0 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_1 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_2 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_3 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_4 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_5 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_6 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_7 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_8 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_9 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_10 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_11 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_12 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_13 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_14 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
xu4_15 RC b4 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
* trim bit 5
xu5_0 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_1 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_2 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_3 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_4 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_5 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_6 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_7 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_8 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_9 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_10 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_11 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_12 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_13 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_14 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_15 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_16 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_17 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_18 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_19 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_20 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_21 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_22 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_23 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_24 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_25 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_26 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_27 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_28 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_29 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_30 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu5_31 RC b5 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
* trim bit 6
xu6_0 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_1 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_2 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_3 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_4 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_5 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_6 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_7 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_8 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_9 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_10 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_11 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_12 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_13 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_14 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_15 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_16 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_17 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_18 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_19 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_20 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_21 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_22 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_23 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_24 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_25 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_26 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_27 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_28 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_29 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_30 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_31 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_32 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_33 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_34 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_35 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_36 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_37 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_38 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_39 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_40 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_41 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_42 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_43 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_44 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_45 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_46 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_47 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_48 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_49 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_50 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_51 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_52 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_53 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_54 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_55 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_56 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_57 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_58 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_59 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_60 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_61 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_62 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu6_63 RC b6 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
* trim bit 7
xu7_0 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_1 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_2 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_3 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_4 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_5 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_6 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_7 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_8 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_9 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_10 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_11 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_12 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_13 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_14 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_15 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_16 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_17 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_18 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_19 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_20 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_21 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_22 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_23 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_24 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_25 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_26 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_27 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_28 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_29 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_30 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_31 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_32 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_33 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_34 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_35 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_36 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_37 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_38 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_39 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_40 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_41 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_42 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_43 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_44 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_45 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_46 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_47 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_48 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_49 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_50 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_51 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_52 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_53 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_54 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_55 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_56 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_57 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_58 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_59 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_60 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_61 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_62 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_63 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_64 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_65 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_66 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_67 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_68 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_69 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_70 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_71 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_72 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_73 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_74 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_75 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_76 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_77 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_78 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_79 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_80 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_81 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_82 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_83 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_84 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_85 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_86 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_87 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_88 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_89 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_90 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_91 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_92 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_93 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_94 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_95 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_96 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_97 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_98 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_99 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_100 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_101 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_102 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_103 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_104 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_105 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_106 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_107 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_108 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_109 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_110 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_111 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_112 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_113 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_114 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_115 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_116 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_117 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_118 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_119 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_120 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_121 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_122 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_123 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_124 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_125 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_126 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xu7_127 RC b7 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05

* clear switch
xclr RC CLR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.8 kohm at tt against 1.5 kohm allowed, so the 200 ns clear period is about 26 time constants on 9 pF
.ends rcnet
