* bourdac macro

.subckt bourdac VDD VSS VREF CLK RST_N START CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SPEED
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 BUSY VOUT

xctrl CLK RST_N START CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SPEED
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 BUSY UP_F DN_F UP_S DN_S CLR
+ TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 BIAS_FAST VDD VSS ctrl

xcore VDD VSS VREF UP_F DN_F UP_S DN_S CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 RC core

xbias VDD VSS IREF bias

* unity-gain buffer, its bias mode latched with the frame
xota VDD VSS RC VOUT VOUT IREF BIAS_FAST ota

.ends bourdac
