* ref_buf bench: 125 MHz from 50 ohm with 1 pF on the pin, enabled at 2 ns, and disabled
.include header.spice
.include $ROOT/spice/ref_buf.spice

* supplies
Vsup sup 0 {vdd}
Vnom vnom 0 {vdd}
Voff voff 0 {vdd}

* reference source and pad
Vsrc src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
Rsrc src pad 50
Cpad pad 0 1p
Vsense pad padx 0

* enabled after 2 ns
Ven en 0 pulse(0 {vdd} 2n 50p 50p 1 2)
Xnom vnom 0 en padx ref div2 ref_buf
Cref ref 0 20f
Cdiv2 div2 0 50f

* disabled
Xoff voff 0 0 pad refoff div2off ref_buf
Crefoff refoff 0 20f
Cdiv2off div2off 0 50f

.control
set num_threads=1
option method=trap
tran 5p 80n
let vs = v(sup)[0]
let half = vs/2
let low = 0.1*vs
let high = 0.9*vs

* delay from the pin
meas tran t_pin_rise when v(pad)=$&half rise=1 td=40n
meas tran t_ref_rise when v(ref)=$&half rise=1 td=40n
meas tran t_pin_fall when v(pad)=$&half fall=1 td=40n
meas tran t_ref_fall when v(ref)=$&half fall=1 td=40n
let delay_rise_ps = 1e12*(t_ref_rise - t_pin_rise)
let delay_fall_ps = 1e12*(t_ref_fall - t_pin_fall)

* ref edges
meas tran ref_rise trig v(ref) val=$&low rise=1 td=40n targ v(ref) val=$&high rise=1 td=40n
meas tran ref_fall trig v(ref) val=$&high fall=1 td=40n targ v(ref) val=$&low fall=1 td=40n
let ref_rise_ps = 1e12*ref_rise
let ref_fall_ps = 1e12*ref_fall

* ref_div2 period, duty and edges
meas tran t_div_rise when v(div2)=$&half rise=1 td=40n
meas tran t_div_fall when v(div2)=$&half fall=1 td=$&t_div_rise
meas tran t_div_next when v(div2)=$&half rise=1 td=$&t_div_fall
let div2_period_ns = 1e9*(t_div_next - t_div_rise)
let div2_duty_pct = 100*(t_div_fall - t_div_rise)/(t_div_next - t_div_rise)
meas tran div_rise trig v(div2) val=$&low rise=1 td=40n targ v(div2) val=$&high rise=1 td=40n
meas tran div_fall trig v(div2) val=$&high fall=1 td=40n targ v(div2) val=$&low fall=1 td=40n
let div2_rise_ps = 1e12*div_rise
let div2_fall_ps = 1e12*div_fall

* supply current and pin charge
meas tran i_nom avg i(vnom) from=40n to=72n
meas tran i_off avg i(voff) from=40n to=72n
meas tran q_pin integ i(vsense) from=40n to=45n
let nom_ua = -1e6*i_nom
let off_ua = -1e6*i_off
let cin_ff = 1e15*q_pin/vs

* held low while disabled
meas tran off_ref_max max v(refoff) from=2n to=80n
meas tran off_div2_max max v(div2off) from=2n to=80n
print delay_rise_ps delay_fall_ps ref_rise_ps ref_fall_ps div2_period_ns div2_duty_pct div2_rise_ps div2_fall_ps
print nom_ua off_ua cin_ff off_ref_max off_div2_max
.endc
.end
