bourdac bias and buffer start-up on a supply ramp

.param speed=1 ramp=10u threshold={min(vdd, 1.62) - 1m}
.csparam ramp={ramp}

vsupply VDD 0 pwl(0 0 {ramp} {vdd})
vsupply_bias VDD_BIAS 0 pwl(0 0 {ramp} {vdd})
vthreshold THRESHOLD 0 {threshold}
vbench VDD_BENCH 0 pwl(0 0 {ramp} {vdd})
vin INP 0 {64*vref/256}
vexpect EXPECT 0 {64*vref/256}
vspeed speed_src 0 pwl(0 0 {ramp} {speed*vdd})
xspeed speed_src 0 0 VDD_BENCH VDD_BENCH SPEED sky130_fd_sc_hd__buf_2

xbias VDD_BIAS 0 IREF bias
vsense IREF IREF_OTA 0
xota VDD 0 INP OUT OUT IREF_OTA SPEED ota
cload OUT 0 2p

.save v(vdd) v(threshold) v(out) v(expect) i(vsense) i(vsupply_bias)
.tran 10n {ramp+100u} 0 {ramp/200} uic

.control
run
let stop = ramp + 99u
meas tran supply_up when v(vdd)=v(threshold) rise=1
meas tran final find i(vsense) at=$&stop
meas tran bias_supply find i(vsupply_bias) at=$&stop
meas tran vout_end find v(out) at=$&stop
meas tran vout_expect find v(expect) at=$&stop
let error = abs(i(vsense) / final - 1)
meas tran settled when error=0.02 cross=last
* on a slow ramp the current can settle before VDD crosses the threshold, which counts as no delay
let signed_settle_us = (settled - supply_up) * 1e6
let settle_us = (signed_settle_us + abs(signed_settle_us)) / 2
let final_na = final * 1e9
let bias_supply_na = -bias_supply * 1e9
let vout_error_mv = (vout_end - vout_expect) * 1e3
let vout_offset_mv = abs(vout_error_mv)
print settle_us signed_settle_us final_na bias_supply_na vout_error_mv vout_offset_mv
.endc
