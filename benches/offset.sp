buffer offset in unity gain

.param vdd=1.8 vref=1.2 code=128 speed=1

vdd vdd 0 {vdd}

* speed through a kit buffer
vspeed speed_in 0 {speed*vdd}
xspeed speed_in 0 0 vdd vdd speed sky130_fd_sc_hd__buf_2

xbias vdd 0 iref bias
xota vdd 0 in out out iref speed ota
cload out 0 2p
vin in 0 {code*vref/256}

.control
save v(out) v(in)
op
let offset_mv = 1e3*(v(out) - v(in))
print offset_mv
.endc

.end
