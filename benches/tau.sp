* core time constant at one trim code and speed

.param speed=1 trim=128
.param period={speed ? 200n : 2u}
.param start=100n
.param edge=100p

.include cells/core.spice

vdd vdd 0 {vdd}
vsource vsrc 0 {vref}
rsource vsrc vref 20

* clear until start, then drive the active leg high
vclr clr_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0)
vupf upf_in 0 pwl(0 0 {start} 0 {start+edge} {vdd*speed})
vdnf dnf_in 0 pwl(0 {vdd*speed} {start} {vdd*speed} {start+edge} 0)
vups ups_in 0 pwl(0 0 {start} 0 {start+edge} {vdd*(1-speed)})
vdns dns_in 0 pwl(0 {vdd*(1-speed)} {start} {vdd*(1-speed)} {start+edge} 0)
xbupf upf_in 0 0 vdd vdd up_f sky130_fd_sc_hd__buf_2
xbdnf dnf_in 0 0 vdd vdd dn_f sky130_fd_sc_hd__buf_2
xbups ups_in 0 0 vdd vdd up_s sky130_fd_sc_hd__buf_2
xbdns dns_in 0 0 vdd vdd dn_s sky130_fd_sc_hd__buf_2
xbclr clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* trim code bits
vt0 t0_in 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1_in 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2_in 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3_in 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 t4_in 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt5 t5_in 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vt6 t6_in 0 {vdd*(floor(trim/64)-2*floor(trim/128))}
vt7 t7_in 0 {vdd*(floor(trim/128)-2*floor(trim/256))}
xbt0 t0_in 0 0 vdd vdd tq0 sky130_fd_sc_hd__buf_2
xbt1 t1_in 0 0 vdd vdd tq1 sky130_fd_sc_hd__buf_2
xbt2 t2_in 0 0 vdd vdd tq2 sky130_fd_sc_hd__buf_2
xbt3 t3_in 0 0 vdd vdd tq3 sky130_fd_sc_hd__buf_2
xbt4 t4_in 0 0 vdd vdd tq4 sky130_fd_sc_hd__buf_2
xbt5 t5_in 0 0 vdd vdd tq5 sky130_fd_sc_hd__buf_2
xbt6 t6_in 0 0 vdd vdd tq6 sky130_fd_sc_hd__buf_2
xbt7 t7_in 0 0 vdd vdd tq7 sky130_fd_sc_hd__buf_2

xcore vdd 0 vref up_f dn_f up_s dn_s clr tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 held core

* the buffer as the core's load, in its unity-gain use
vspeed speed_in 0 {vdd*speed}
xbspeed speed_in 0 0 vdd vdd speed_q sky130_fd_sc_hd__buf_2
xbias vdd 0 iref bias
xota vdd 0 held vout vout iref speed_q ota
cload vout 0 2p

.tran 0.2n {start+2.5*period}

* the charge starts when the active leg crosses vref/2
.save v(held) v(xcore.leg_f) v(xcore.leg_s)
.meas tran t_fast when v(xcore.leg_f)={vref/2} rise=1
.meas tran t_slow when v(xcore.leg_s)={vref/2} rise=1
.meas tran t_leg param={speed*t_fast+(1-speed)*t_slow}
.meas tran t_held when v(held)={vref/2} rise=1
.meas tran t_half_ns param={(t_held-t_leg)*1e9}
.meas tran tau_ns param={t_half_ns/ln(2)}
.meas tran t_over_tau param={period*1e9/tau_ns}

.end
