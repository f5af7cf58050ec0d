* divider: vco_buf and divider at 4.8 GHz from a tank-like source, N = 31 and 32
.include header.spice
.include $ROOT/spice/vco_buf.spice
.include $ROOT/spice/prescaler.spice
.include $ROOT/spice/pcounter.spice
.include $ROOT/spice/scounter.spice
.include $ROOT/spice/divider.spice

.param fin=4.8g
.param nsel=1

* supplies, the divider on its own
Vdiv vdiv 0 {vdd}
Vbuf vbuf 0 {vdd}
Vs1 s1 0 {vdd*nsel}
Vs0 s0 0 {vdd*(1-nsel)}

* tank node, 0.3 V peak through the tank impedance
Vtank tank 0 sin(0.9 0.3 {fin})
Rtank tank tankp 250
Xbuf vbuf 0 vbuf tankp clk vco_buf
Xdiv vdiv 0 clk s1 s0 fdiv divider

* PFD fb input and macro pin with their wires
Cfdiv fdiv 0 70f

.control
set num_threads=1
option method=trap
foreach s 1 0
  alterparam nsel=$s
  reset
  tran 4p 28n 0 4p
  meas tran tfd trig v(fdiv) val=0.9 rise=2 targ v(fdiv) val=0.9 rise=4
  let ratio = tfd*4.8e9/2
  meas tran tr2 when v(fdiv)=0.9 rise=2
  meas tran tr4 when v(fdiv)=0.9 rise=4
  meas tran tf when v(fdiv)=0.9 fall=1 td=$&tr2
  let thigh = tf-tr2
  let duty = 2*thigh/tfd
  meas tran idd avg i(Vdiv) from=8n to=28n
  echo "nsel $s: ratio $&ratio, fdiv high $&thigh s, duty $&duty, divider current $&idd A"
  destroy all
end
.endc
.end
