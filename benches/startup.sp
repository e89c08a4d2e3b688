bias start-up on a supply ramp from 0 V

.param vdd=1.8 vref=1.2 code=128 speed=1

vdd vdd 0 pwl(0 0 10u {vdd})

* speed through a kit buffer
vspeed speed_in 0 pwl(0 0 10u {speed*vdd})
xspeed speed_in 0 0 vdd vdd speed sky130_fd_sc_hd__buf_2

* reference current sensed on its way to the buffer
xbias vdd 0 iref bias
vsense iref iref_ota 0
xota vdd 0 in out out iref_ota speed ota
cload out 0 2p
vin in 0 {code*vref/256}

.control
save v(vdd) i(vsense)
tran 20n 200u

* time from VDD crossing 1.62 V to the current staying within 2% of its final value
meas tran t_cross when v(vdd)=1.6199 rise=1
meas tran i_final avg i(vsense) from=180u to=200u
let outside = abs(i(vsense) - i_final) gt 0.02*abs(i_final)
let last_out = vecmax(time*outside)
let late = last_out - t_cross
let settle_us = 1e6*late*(late gt 0)
let iref_na = 1e9*i_final
print settle_us iref_na
.endc

.end
