bourdac buffer offset in unity gain

.param code=128 speed=1

vsupply VDD 0 {vdd}
vbench VDD_BENCH 0 {vdd}
vin INP 0 {code*vref/256}
vspeed speed_src 0 {speed*vdd}
xspeed speed_src 0 0 VDD_BENCH VDD_BENCH SPEED sky130_fd_sc_hd__buf_2

xbias VDD 0 IREF bias
xota VDD 0 INP OUT OUT IREF SPEED ota
cload OUT 0 2p

* guides the operating point to the follower state, which the startup bench reaches in transient
.nodeset v(out)={code*vref/256}

.control
op
let offset_mv = (v(out) - v(inp)) * 1e3
print offset_mv
.endc
