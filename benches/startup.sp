bourdac bias and buffer start-up on a supply ramp

.param speed=1 ramp=10u threshold={min(vdd, 1.62) - 1m}

vsupply VDD 0 pwl(0 0 {ramp} {vdd})
vthreshold THRESHOLD 0 {threshold}
vbench VDD_BENCH 0 pwl(0 0 {ramp} {vdd})
vin INP 0 {64*vref/256}
vexpect EXPECT 0 {64*vref/256}
vspeed speed_src 0 pwl(0 0 {ramp} {speed*vdd})
xspeed speed_src 0 0 VDD_BENCH VDD_BENCH SPEED sky130_fd_sc_hd__buf_2

xbias VDD 0 IREF bias
vsense IREF IREF_OTA 0
xota VDD 0 INP OUT OUT IREF_OTA SPEED ota
cload OUT 0 2p

.tran 10n 100u 0 50n uic

.control
run
meas tran supply_up when v(vdd)=v(threshold) rise=1
meas tran final find i(vsense) at=99u
meas tran vout_end find v(out) at=99u
meas tran vout_expect find v(expect) at=99u
let error = abs(i(vsense) / final - 1)
meas tran settled when error=0.02 cross=last
let settle_us = (settled - supply_up) * 1e6
let final_na = final * 1e9
let vout_error_mv = (vout_end - vout_expect) * 1e3
print settle_us final_na vout_error_mv
.endc
