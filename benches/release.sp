bourdac release charge of the driver

.include cells/core.spice

vdd vdd 0 {vdd}
vsource vsrc 0 {vref}
rsource vsrc vref 20

* frames of codes 255, 0, 127 and 128, fast mode from 0.2 us, slow mode from 10 us
vupf upf_wave 0 pwl(
+ 0 0 400n 0 400.1n {vdd} 2000n {vdd} 2000.1n 0 4400n 0 4400.1n {vdd} 5800n {vdd} 5800.1n 0
+ 7800n 0 7800.1n {vdd} 8000n {vdd} 8000.1n 0)
vdnf dnf_wave 0 pwl(
+ 0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 2200n 0 2200.1n {vdd} 4000n {vdd} 4000.1n 0 4200n 0
+ 4200.1n {vdd} 4400n {vdd} 4400.1n 0 5800n 0 5800.1n {vdd} 6000n {vdd} 6000.1n 0 6200n 0
+ 6200.1n {vdd} 7800n {vdd} 7800.1n 0)
vups ups_wave 0 pwl(
+ 0 0 12u 0 12.0001u {vdd} 28u {vdd} 28.0001u 0 52u 0 52.0001u {vdd} 66u {vdd}
+ 66.0001u 0 86u 0 86.0001u {vdd} 88u {vdd} 88.0001u 0)
vdns dns_wave 0 pwl(
+ 0 0 10u 0 10.0001u {vdd} 12u {vdd} 12.0001u 0 30u 0 30.0001u {vdd} 48u {vdd}
+ 48.0001u 0 50u 0 50.0001u {vdd} 52u {vdd} 52.0001u 0 66u 0 66.0001u {vdd} 68u {vdd}
+ 68.0001u 0 70u 0 70.0001u {vdd} 86u {vdd} 86.0001u 0)
vclr clr_wave 0 pwl(
+ 0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 2200n 0 2200.1n {vdd} 2400n {vdd} 2400.1n 0 4200n 0
+ 4200.1n {vdd} 4400n {vdd} 4400.1n 0 6200n 0 6200.1n {vdd} 6400n {vdd} 6400.1n 0 10u 0
+ 10.0001u {vdd} 12u {vdd} 12.0001u 0 30u 0 30.0001u {vdd} 32u {vdd} 32.0001u 0 50u 0
+ 50.0001u {vdd} 52u {vdd} 52.0001u 0 70u 0 70.0001u {vdd} 72u {vdd} 72.0001u 0)

* held high by the on-resistance runs after the transient
vupf_on upf_in upf_wave 0
vdnf_on dnf_in dnf_wave 0
vups_on ups_in ups_wave 0
vdns_on dns_in dns_wave 0

xbupf upf_in 0 0 vdd vdd up_f sky130_fd_sc_hd__buf_2
xbdnf dnf_in 0 0 vdd vdd dn_f sky130_fd_sc_hd__buf_2
xbups ups_in 0 0 vdd vdd up_s sky130_fd_sc_hd__buf_2
xbdns dns_in 0 0 vdd vdd dn_s sky130_fd_sc_hd__buf_2
xbclr clr_wave 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* trim code 128, every switch closed in the clear period as the sequencer does
xbtlo clr_wave 0 0 vdd vdd tq_low sky130_fd_sc_hd__buf_2
xbthi vdd 0 0 vdd vdd tq_high sky130_fd_sc_hd__buf_2

xcore vdd 0 vref up_f dn_f up_s dn_s clr tq_low tq_low tq_low tq_low tq_low tq_low tq_low tq_high rc core

* buffer input pair and its wiring
cload rc 0 50f

* open during the transient, closed for the leakage and on-resistance runs
rhold rc held 1e15
vhold held 0 {vref/2}

.save v(rc) v(vdd) v(vref) v(vsrc) v(xcore.leg_f) v(xcore.leg_s) i(vhold)
.save v(xcore.xdriver.gpf) v(xcore.xdriver.gnf) v(xcore.xdriver.gps) v(xcore.xdriver.gns)

* the release instant is where the released gate crosses mid-swing, and the jump is v(rc) half a
* period later against v(rc) at that instant, so the charging before the release does not count

* fast mode
.meas tran f255_at find v(rc) when v(xcore.xdriver.gpf)={vdd/2} rise=1 td=2000n
.meas tran f255_after find v(rc) at=2100n
.meas tran f0_at find v(rc) when v(xcore.xdriver.gnf)={vref/2} fall=1 td=4000n
.meas tran f0_after find v(rc) at=4100n
.meas tran f127_at find v(rc) when v(xcore.xdriver.gnf)={vref/2} fall=1 td=6000n
.meas tran f127_after find v(rc) at=6100n
.meas tran f128_at find v(rc) when v(xcore.xdriver.gpf)={vdd/2} rise=1 td=8000n
.meas tran f128_after find v(rc) at=8100n
.meas tran fast_jump_one_signed_lsb param={(f255_after-f255_at)*256/vref}
.meas tran fast_jump_zero_signed_lsb param={(f0_after-f0_at)*256/vref}
.meas tran fast_step_signed_lsb param={fast_jump_one_signed_lsb-fast_jump_zero_signed_lsb}
.meas tran fast_jump_one_lsb param={abs(fast_jump_one_signed_lsb)}
.meas tran fast_jump_zero_lsb param={abs(fast_jump_zero_signed_lsb)}
.meas tran fast_step_lsb param={abs(fast_step_signed_lsb)}
.meas tran fast_jump_127_lsb param={(f127_after-f127_at)*256/vref}
.meas tran fast_jump_128_lsb param={(f128_after-f128_at)*256/vref}
.meas tran f127_on when v(xcore.xdriver.gnf)={vref/2} rise=1 td=5800n
.meas tran f127_off when v(xcore.xdriver.gnf)={vref/2} fall=1 td=6000n
.meas tran f128_on when v(xcore.xdriver.gpf)={vdd/2} fall=1 td=7800n
.meas tran f128_off when v(xcore.xdriver.gpf)={vdd/2} rise=1 td=8000n
.meas tran fast_msb_one_signed_ns param={(f128_off-f128_on-200n)*1e9}
.meas tran fast_msb_one_ns param={abs(fast_msb_one_signed_ns)}
.meas tran fast_msb_zero_signed_ns param={(f127_off-f127_on-200n)*1e9}
.meas tran fast_msb_zero_ns param={abs(fast_msb_zero_signed_ns)}

* slow mode
.meas tran s255_at find v(rc) when v(xcore.xdriver.gps)={vdd/2} rise=1 td=28u
.meas tran s255_after find v(rc) at=29u
.meas tran s0_at find v(rc) when v(xcore.xdriver.gns)={vref/2} fall=1 td=48u
.meas tran s0_after find v(rc) at=49u
.meas tran s127_at find v(rc) when v(xcore.xdriver.gns)={vref/2} fall=1 td=68u
.meas tran s127_after find v(rc) at=69u
.meas tran s128_at find v(rc) when v(xcore.xdriver.gps)={vdd/2} rise=1 td=88u
.meas tran s128_after find v(rc) at=89u
.meas tran slow_jump_one_signed_lsb param={(s255_after-s255_at)*256/vref}
.meas tran slow_jump_zero_signed_lsb param={(s0_after-s0_at)*256/vref}
.meas tran slow_step_signed_lsb param={slow_jump_one_signed_lsb-slow_jump_zero_signed_lsb}
.meas tran slow_jump_one_lsb param={abs(slow_jump_one_signed_lsb)}
.meas tran slow_jump_zero_lsb param={abs(slow_jump_zero_signed_lsb)}
.meas tran slow_step_lsb param={abs(slow_step_signed_lsb)}
.meas tran slow_jump_127_lsb param={(s127_after-s127_at)*256/vref}
.meas tran slow_jump_128_lsb param={(s128_after-s128_at)*256/vref}
.meas tran s127_on when v(xcore.xdriver.gns)={vref/2} rise=1 td=66u
.meas tran s127_off when v(xcore.xdriver.gns)={vref/2} fall=1 td=68u
.meas tran s128_on when v(xcore.xdriver.gps)={vdd/2} fall=1 td=86u
.meas tran s128_off when v(xcore.xdriver.gps)={vdd/2} rise=1 td=88u
.meas tran slow_msb_one_signed_ns param={(s128_off-s128_on-2u)*1e9}
.meas tran slow_msb_one_ns param={abs(slow_msb_one_signed_ns)}
.meas tran slow_msb_zero_signed_ns param={(s127_off-s127_on-2u)*1e9}
.meas tran slow_msb_zero_ns param={abs(slow_msb_zero_signed_ns)}

.control
tran 0.1n 90.5u 0 10n
let level = v(vdd)[0]
set supply = "$&level"
let level = v(vsrc)[0]
set reference = "$&level"
let level = v(vsrc)[0] / 2
set middle = "$&level"

* hold leakage into the rc node over its range, both legs off
alter rhold 1
dc vhold 0 $reference 0.3
let leak = vecmax(abs(i(vhold))) * 1e12
echo "hold_leak_pa = $&leak"

* on-resistance with the rc node held at mid-scale
alter vhold dc = $middle
alter vupf_on dc = $supply
op
let resistance = (v(vref) - v(xcore.leg_f)) / abs(i(vhold))
echo "fast_pullup_ohm = $&resistance"
alter vupf_on dc = 0
alter vdnf_on dc = $supply
op
let resistance = v(xcore.leg_f) / abs(i(vhold))
echo "fast_pulldown_ohm = $&resistance"
alter vdnf_on dc = 0
alter vups_on dc = $supply
op
let resistance = (v(vref) - v(xcore.leg_s)) / abs(i(vhold))
echo "slow_pullup_ohm = $&resistance"
alter vups_on dc = 0
alter vdns_on dc = $supply
op
let resistance = v(xcore.leg_s) / abs(i(vhold))
echo "slow_pulldown_ohm = $&resistance"
.endc
