* out_buf duty loop settling from the disabled trim, 0.4 V a side at the top of the lock range, into 200 fF
* About 35 minutes of wall time for 10 us at one corner, so it runs by hand and not among the crossings.
.include header.spice
.include $ROOT/spice/out_buf.spice

Vsup sup 0 {vdd}
Vbuf vbuf 0 {vdd}

* tank swing 20% under its low end, as the block bench's weak drive
Vs s 0 sin({vdd/2} 0.4 4.03g)
Rs s t 250
Xs vbuf 0 sup t out out_buf
Cout out 0 200f

* With en low the trim node drifts to vdd, so the loop starts from there
.ic v(xs.trim)={vdd}

.control
set num_threads=1
option method=trap
option interp
save v(xs.trim) v(out) v(xs.ref) v(sup)
tran 5p 10u 0 1p
let vs = v(sup)[0]
meas tran trim_end find v(xs.trim) at=10u
* last exit from 5 mV about the final trim
let dev = abs(v(xs.trim) - trim_end)
meas tran t_in when dev=0.005 fall=last
let settle_us = 1e6*t_in
meas tran trim_9u find v(xs.trim) at=9u
let drift_last_us_mv = 1000*abs(trim_end - trim_9u)
meas tran out_mean avg v(out) from=9.9u to=10u
meas tran ref_mean avg v(xs.ref) from=9.9u to=10u
let offset_mv = 1000*(out_mean - ref_mean)
meas tran out_max max v(out) from=9.9u to=10u
meas tran out_min min v(out) from=9.9u to=10u
print trim_end settle_us drift_last_us_mv offset_mv out_max out_min
.endc
.end
