.subckt core VDD VSS VREF UP_F DN_F UP_S DN_S CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 RC
xdriver VDD VSS VREF UP_F DN_F UP_S DN_S CLR leg_f leg_s driver
xrcnet VSS leg_f leg_s RC CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 rcnet
.ends core
