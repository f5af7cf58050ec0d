* FUKAL oscillator bench: one band and one tuning voltage
.include header.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/varactor.spice
.include $ROOT/spice/cap_bank.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/vco_buf.spice
.include $ROOT/spice/out_buf.spice
.include $ROOT/benches/coil.spice

.param band3=1 band2=0 band1=0 band0=0
.param vtune=0.8

* supply, bias and controls
Vdd vdd 0 {vdd}
Vddbuf vddbuf 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 20u
Vtune vtune 0 {vtune}
Vb3 band3 0 {band3*vdd}
Vb2 band2 0 {band2*vdd}
Vb1 band1 0 {band1*vdd}
Vb0 band0 0 {band0*vdd}

* oscillator, coil and loads
Xvco vdd 0 en iref vtune band3 band2 band1 band0 tankp tankn 0 vco
Xcoil tankp tankn 0 coil
Xvbuf vddbuf 0 en tankp clk_div vco_buf
Cdiv clk_div 0 20f
Xobuf vddbuf 0 en tankn clk_out out_buf
Cout clk_out 0 200f

* A small differential offset starts the tank from its operating point.
.ic v(tankp)=0.95 v(tankn)=0.85

.control
set num_threads=1
set settle=50n
set stop=60n
option method=trap
tran 1p $stop 0 4p
let diff = v(tankp)-v(tankn)
meas tran t_first when diff=0 rise=1 td=$settle
meas tran t_last when diff=0 rise=31 td=$settle
let f_ghz = 30/(t_last-t_first)/1e9
meas tran swing_max max diff from=$settle to=$stop
meas tran swing_min min diff from=$settle to=$stop
meas tran tank_max max v(tankp) from=$settle to=$stop
meas tran tank_min min v(tankp) from=$settle to=$stop
meas tran i_vdd avg i(vdd) from=$settle to=$stop
print f_ghz
.endc
.end
