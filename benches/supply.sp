bourdac driver supply order: vdd ramped with vref present and the sequencer flops woken in the crowbar state

.param rise=20u stay=10u fall=20u
.param top={rise+stay}
.param down={top+fall}

.include cells/core.spice
.include build/ctrl/ctrl.spice

vdd vdd 0 pwl(0 0 {rise} {vdd} {top} {vdd} {down} 0)
vsource vsrc 0 {vref}
rsource vsrc vref 20

* clock stopped, reset released, every input low
xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbreset vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

xctrl low rst_n low low low low low low low low low low low low low low low low low low
+ busy up_f dn_f up_s dn_s clr tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 bias_fast vdd 0 ctrl
xcore vdd 0 vref up_f dn_f up_s dn_s clr tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 rc core
xbias vdd 0 iref bias
xota vdd 0 rc vout vout iref bias_fast ota
cload vout 0 2p

* slave latches of the leg and clear flops charged towards q high, so they wake in the crowbar state
.ic v(xctrl.x_80_.a_1108_47)=0.3 v(xctrl.x_80_.a_1283_21)=0
.ic v(xctrl.x_84_.a_1108_47)=0.3 v(xctrl.x_84_.a_1283_21)=0
.ic v(xctrl.x_73_.a_1108_47)=0.3 v(xctrl.x_73_.a_1283_21)=0
.ic v(xctrl.x_75_.a_1108_47)=0.3 v(xctrl.x_75_.a_1283_21)=0
.ic v(xctrl.x_88_.a_1108_47)=0.3 v(xctrl.x_88_.a_1283_21)=0

.save i(vsource) v(vdd) v(up_f) v(dn_f) v(up_s) v(dn_s) v(clr) v(xcore.xdriver.vmax)

.tran 10n {down+5u} 0 50n

.meas tran up_f_woke find v(up_f) at={top}
.meas tran dn_f_woke find v(dn_f) at={top}
.meas tran up_s_woke find v(up_s) at={top}
.meas tran dn_s_woke find v(dn_s) at={top}
.meas tran clr_woke find v(clr) at={top}
.meas tran woke_state param={16*(up_f_woke>vdd/2)+8*(dn_f_woke>vdd/2)+4*(up_s_woke>vdd/2)+2*(dn_s_woke>vdd/2)+(clr_woke>vdd/2)}

* fails unless all five woke high, and voids the current figure with it
.meas tran crowbar_at when par('min(min(min(v(up_f), v(dn_f)), min(v(up_s), v(dn_s))), v(clr))')={vdd/2} rise=1

.meas tran absorbed max i(vsource) from=10n to={down+5u}
.meas tran delivered min i(vsource) from=10n to={down+5u}
.meas tran vref_peak_ua param={1e6*max(abs(absorbed), abs(delivered))+0*crowbar_at}
.end
