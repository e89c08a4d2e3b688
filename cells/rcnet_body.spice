* The kit's res_high_po model carries the area part of the body capacitance
* (106 aF/um2 over weff x (l + 2.08 um), half at each device end) but no
* perimeter part. This file adds, at the same device ends, the perimeter part
* (55 aF/um on each long edge of the whole poly shape, l + 2.08 um) and the
* area between the drawn 0.35 um and the kit's weff of 0.326 um. Both follow
* the kit's poly-to-substrate corner factor.

.subckt rcnet_body VSS LEG_F l1a l1b l1c RC l2a l2b l2c t2 l3a l3b l3c t3 l4a l4b l4c t4 l5a l5b l5c
+ t5 l6a l6b l6c t6 l7a l7b l7c t7 l8a l8b l8c t8 l9a l9b l9c t9 l10a l10b l10c t10 l11a l11b l11c
+ LEG_S

* per device, l = 7.07 um
.param perimeter = {2*(7.07+2.08)*0.055f}
.param sliver = {(0.35-0.326)*(7.07+2.08)*0.106f}
.param full = {(perimeter+sliver)*sw_fox_poly_cap}
.param half = {full/2}

cLEG_F LEG_F VSS {half}
cl1a l1a VSS {full}
cl1b l1b VSS {full}
cl1c l1c VSS {full}
cRC RC VSS {full}
cl2a l2a VSS {full}
cl2b l2b VSS {full}
cl2c l2c VSS {full}
ct2 t2 VSS {full}
cl3a l3a VSS {full}
cl3b l3b VSS {full}
cl3c l3c VSS {full}
ct3 t3 VSS {full}
cl4a l4a VSS {full}
cl4b l4b VSS {full}
cl4c l4c VSS {full}
ct4 t4 VSS {full}
cl5a l5a VSS {full}
cl5b l5b VSS {full}
cl5c l5c VSS {full}
ct5 t5 VSS {full}
cl6a l6a VSS {full}
cl6b l6b VSS {full}
cl6c l6c VSS {full}
ct6 t6 VSS {full}
cl7a l7a VSS {full}
cl7b l7b VSS {full}
cl7c l7c VSS {full}
ct7 t7 VSS {full}
cl8a l8a VSS {full}
cl8b l8b VSS {full}
cl8c l8c VSS {full}
ct8 t8 VSS {full}
cl9a l9a VSS {full}
cl9b l9b VSS {full}
cl9c l9c VSS {full}
ct9 t9 VSS {full}
cl10a l10a VSS {full}
cl10b l10b VSS {full}
cl10c l10c VSS {full}
ct10 t10 VSS {full}
cl11a l11a VSS {full}
cl11b l11b VSS {full}
cl11c l11c VSS {full}
cLEG_S LEG_S VSS {half}
.ends rcnet_body
