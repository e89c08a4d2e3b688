bourdac buffer loop gain into 2 pF

.param code=128 speed=1

vsupply VDD 0 {vdd}
vbench VDD_BENCH 0 {vdd}
vin INP 0 {code*vref/256}
vspeed speed_src 0 {speed*vdd}
xspeed speed_src 0 0 VDD_BENCH VDD_BENCH SPEED sky130_fd_sc_hd__buf_2

xbias VDD 0 IREF bias
xota VDD 0 INP INN OUT IREF SPEED ota
cload OUT 0 2p

* guides the operating point to the follower state, which the startup bench reaches in transient
.nodeset v(out)={code*vref/256}

* loop broken for ac only
lbreak OUT INN 1T
cinject INN drive 1T
vdrive drive 0 dc 0 ac 1

.control
op
let supply_ua = -i(vsupply) * 1e6
print supply_ua
ac dec 40 10 100meg
let loop = -v(out) / v(inn)
let magnitude = db(loop)
let phase = cph(loop) * 180 / pi
meas ac ugf when magnitude=0
meas ac phase_ugf find phase when magnitude=0
meas ac dc_gain_db find magnitude at=10
let gbw_mhz = ugf / 1e6
let phase_margin_deg = 180 + phase_ugf
print phase_margin_deg gbw_mhz dc_gain_db
.endc
