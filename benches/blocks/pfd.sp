FUKAL pfd block bench: phase sweep, reset pulse, output skew and inwin
.include header.spice
.include $ROOT/spice/pfd.spice

* fb drifts by one drift step each reference cycle from start
.param tref=3n period=8n start=-2.1n drift=100p

* Reference buffer and P counter, through 1 kohm with 50 ps edges
Vref ref_source vss pulse(0 {vdd} {tref} 50p 50p {period/2-50p} {period})
Rref ref_source ref 1k
Vfb fb_source vss pulse(0 {vdd} {tref+start} 50p 50p {(period+drift)/2-50p} {period+drift})
Rfb fb_source fb 1k

Vdd vdd 0 {vdd}
Vss vss 0 0
Xpfd vdd vss ref fb up upb dn dnb inwin vss pfd

* Start with both flip-flops clear, so the first cycle lands on the branch the sweep measures
.ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0

* The pump itself loads up, upb, dn and dnb, at code 00 with out held at vmid
.include $ROOT/spice/cp.spice
Vddcp vddcp 0 {vdd}
Ibias iref 0 dc 20u
Rbias iref 0 5meg
Vout out 0 dc 0.8
Xcp vddcp vss vddcp iref vss vss up upb dn dnb out cp

* Controller input (20 fF) and wire (30 fF)
Cinwin inwin vss 50f

.control
set num_threads=1
option method=trap

* Coarse sweep, -2.1 to +2.0 ns
tran 1p 341n 0 20p
wrdata pfd_coarse.txt v(ref) v(fb) v(up) v(dn) v(inwin)

* Fine sweep around lock, -0.11 to +0.1 ns
alterparam start=-0.11n
alterparam drift=10p
reset
tran 1p 181n 0 20p
wrdata pfd_fine.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(inwin) i(vdd) i(vref) i(vfb)

* Window edge, 0.185 to 0.8 ns
alterparam start=0.185n
alterparam drift=15p
reset
tran 1p 341n 0 20p
wrdata pfd_window.txt v(ref) v(fb) v(up) v(dn) v(inwin)
.endc
.end
