buffer loop gain into 2 pF

.param vdd=1.8 vref=1.2 code=128 speed=1

* supplies, with the buffer and bias currents apart
vdd vdd 0 {vdd}
vbuffer vdd vdd_ota 0
vbias vdd vdd_bias 0

* speed through a kit buffer
vspeed speed_in 0 {speed*vdd}
xspeed speed_in 0 0 vdd vdd speed sky130_fd_sc_hd__buf_2

xbias vdd_bias 0 iref bias
xota vdd_ota 0 in inn out iref speed ota
cload out 0 2p
vin in 0 {code*vref/256}

* loop opened for ac only
* The inductor closes the loop at dc and the capacitor drives INN at ac, so the
* bench reads the loop gain at the real operating point and output load.
lbreak out inn 1e6
cinject inn inject 1
vinject inject 0 dc 0 ac 1

.control
save v(out) v(inn) i(vbuffer) i(vbias)
op
let buffer_ua = 1e6*i(vbuffer)
let bias_ua = 1e6*i(vbias)
let supply_ua = buffer_ua + bias_ua
print supply_ua buffer_ua bias_ua

ac dec 50 10 100meg
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
meas ac unity when gain_db=0 fall=1
meas ac phase_unity find gain_deg when gain_db=0 fall=1
meas ac dc_gain_db find gain_db at=10
let phase_margin_deg = 180 + phase_unity
let gbw_mhz = unity/1e6

print phase_margin_deg gbw_mhz dc_gain_db
.endc

.end
