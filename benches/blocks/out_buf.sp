* out_buf bench: duty loop settled by held runs, low and nominal tank swing into 200 fF, disabled, input capacitance
.include header.spice
.include $ROOT/spice/out_buf.spice

* supplies
Vsup sup 0 {vdd}
Vweak vweak 0 {vdd}
Vnom vnom 0 {vdd}
Voff voff 0 {vdd}
Vac vac 0 {vdd}

* tank swing 20% under its low end, at the top of the lock range
Vsweak sweak 0 sin({vdd/2} 0.4 4.03g)
Rsweak sweak tweak 250
Xweak vweak 0 sup tweak outweak out_buf
Cweak outweak 0 200f
Vhweak xweak.trim 0 1.0

* tank swing at 4 GHz
Vsnom snom 0 sin({vdd/2} 0.5 4g)
Rsnom snom tnom 250
Vsense tnom tnomx 0
Xnom vnom 0 sup tnomx outnom out_buf
Cnom outnom 0 200f
Vhnom xnom.trim 0 1.0

* disabled
Vsoff soff 0 sin({vdd/2} 0.5 4g)
Rsoff soff toff 250
Xoff voff 0 0 toff outoff out_buf
Coff outoff 0 200f

* small-signal input
Vin tac 0 dc {vdd/2} ac 1
Xac vac 0 sup tac outac out_buf
Cac outac 0 200f
Vhac xac.trim 0 1.0

.control
set num_threads=1
option method=trap

* settled trim of each drive
* The trim nodes are held and bisected on the loop's own error, clk_out's mean over whole cycles
* less ref, which rises with the trim. A settling run at 4 GHz would take microseconds.
* Every vector the steps share is made before the first analysis, so it stays in the const plot.
let lo_weak = 0.3
let hi_weak = 1.7
let lo_nom = 0.3
let hi_nom = 1.7
let mid_weak = 0
let mid_nom = 0
let trim_weak = 0
let trim_nom = 0
let duty_trim_low_pct = 0
let duty_trim_high_pct = 0
let step = 0
while step < 11
  let mid_weak = (lo_weak + hi_weak)/2
  let mid_nom = (lo_nom + hi_nom)/2
  alter vhweak dc = $&mid_weak
  alter vhnom dc = $&mid_nom
  tran 1p 8n
  meas tran e_weak_out avg v(outweak) from=4.0298n to=8n
  meas tran e_weak_ref avg v(xweak.ref) from=4.0298n to=8n
  meas tran e_nom_out avg v(outnom) from=4n to=8n
  meas tran e_nom_ref avg v(xnom.ref) from=4n to=8n
  if e_weak_out gt e_weak_ref
    let hi_weak = mid_weak
  else
    let lo_weak = mid_weak
  end
  if e_nom_out gt e_nom_ref
    let hi_nom = mid_nom
  else
    let lo_nom = mid_nom
  end
  let step = step + 1
end
let trim_weak = (lo_weak + hi_weak)/2
let trim_nom = (lo_nom + hi_nom)/2
print trim_weak trim_nom

* duty at the ends of the trim range, nominal drive, from the mean as the loop senses it
alter vhnom dc = 0.3
tran 1p 8n
meas tran bot_duty_avg avg v(outnom) from=4n to=8n
let vs = v(sup)[0]
let duty_trim_low_pct = 100*bot_duty_avg/vs
alter vhnom dc = 1.7
tran 1p 8n
meas tran top_duty_avg avg v(outnom) from=4n to=8n
let vs = v(sup)[0]
let duty_trim_high_pct = 100*top_duty_avg/vs
print duty_trim_low_pct duty_trim_high_pct

alter vhweak dc = $&trim_weak
alter vhnom dc = $&trim_nom
alter vhac dc = $&trim_nom
tran 1p 8n
let vs = v(sup)[0]
let half = vs/2
let low = 0.1*vs
let high = 0.9*vs
let low2 = 0.2*vs
let high2 = 0.8*vs

* swing over the last 16 input cycles
meas tran weak_max max v(outweak) from=4.0298n to=8n
meas tran weak_min min v(outweak) from=4.0298n to=8n
meas tran nom_max max v(outnom) from=4n to=8n
meas tran nom_min min v(outnom) from=4n to=8n

* delay, duty and edges at 4 GHz
* The delay exceeds half a period, so it is followed stage by stage through the internal nodes, each
* crossing its own mean, to keep it unambiguous.
meas tran t_in when v(tnom)=$&half rise=1 td=5n
meas tran m_first avg v(xnom.first) from=4n to=8n
meas tran t_first when v(xnom.first)=$&m_first fall=1 td=$&t_in
meas tran m_mid avg v(xnom.mid) from=4n to=8n
meas tran t_mid when v(xnom.mid)=$&m_mid rise=1 td=$&t_first
meas tran m_second avg v(xnom.second) from=4n to=8n
meas tran t_second when v(xnom.second)=$&m_second fall=1 td=$&t_mid
meas tran m_s4 avg v(xnom.s4) from=4n to=8n
meas tran t_s4 when v(xnom.s4)=$&m_s4 rise=1 td=$&t_second
meas tran m_s5 avg v(xnom.s5) from=4n to=8n
meas tran t_s5 when v(xnom.s5)=$&m_s5 fall=1 td=$&t_s4
meas tran m_s6 avg v(xnom.s6) from=4n to=8n
meas tran t_s6 when v(xnom.s6)=$&m_s6 rise=1 td=$&t_s5
meas tran m_out avg v(outnom) from=4n to=8n
meas tran t_out when v(outnom)=$&m_out fall=1 td=$&t_s6
let delay_ps = 1e12*(t_out - t_in)
meas tran t_rise when v(outnom)=$&half rise=1 td=$&t_out
meas tran t_fall when v(outnom)=$&half fall=1 td=$&t_rise
meas tran t_next when v(outnom)=$&half rise=1 td=$&t_fall
meas tran rise_1090 trig v(outnom) val=$&low rise=1 td=$&t_fall targ v(outnom) val=$&high rise=1 td=$&t_fall
meas tran fall_1090 trig v(outnom) val=$&high fall=1 td=$&t_rise targ v(outnom) val=$&low fall=1 td=$&t_rise
meas tran rise_2080 trig v(outnom) val=$&low2 rise=1 td=$&t_fall targ v(outnom) val=$&high2 rise=1 td=$&t_fall
meas tran fall_2080 trig v(outnom) val=$&high2 fall=1 td=$&t_rise targ v(outnom) val=$&low2 fall=1 td=$&t_rise
let duty_pct = 100*(t_fall - t_rise)/(t_next - t_rise)
let rise_1090_ps = 1e12*rise_1090
let fall_1090_ps = 1e12*fall_1090
let rise_2080_ps = 1e12*rise_2080
let fall_2080_ps = 1e12*fall_2080

* supply current
meas tran i_nom avg i(vnom) from=4n to=8n
meas tran i_weak avg i(vweak) from=4.0298n to=8n
meas tran i_off avg i(voff) from=4n to=8n
let nom_ma = -1000*i_nom
let weak_ma = -1000*i_weak
let off_ua = -1e6*i_off
print weak_max weak_min nom_max nom_min delay_ps duty_pct
print rise_1090_ps fall_1090_ps rise_2080_ps fall_2080_ps nom_ma weak_ma off_ua

* large-signal input capacitance from the fundamental at 4 GHz
linearize v(tnom) i(vsense)
let w = 2*pi*4e9
let window = time ge 4n
let vc = mean(window*v(tnom)*cos(w*time))/mean(window)
let vq = mean(window*v(tnom)*sin(w*time))/mean(window)
let ic = mean(window*i(vsense)*cos(w*time))/mean(window)
let iq = mean(window*i(vsense)*sin(w*time))/mean(window)
let cin_tran_ff = 1e15*(ic*vq - iq*vc)/(vc*vc + vq*vq)/w
print cin_tran_ff

* small-signal input capacitance and parallel resistance
ac lin 3 3.5g 4.8g
let cin_ac_ff = 1e15*imag(-i(vin))/(2*pi*frequency)
let rin_ac_kohm = 1e-3/real(-i(vin))
print frequency cin_ac_ff rin_ac_kohm
.endc
.end
