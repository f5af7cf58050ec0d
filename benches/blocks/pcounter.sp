* pcounter: count, fdiv and terminal count from a prescaler-like clock
.include header.spice
.include $ROOT/spice/pcounter.spice
.include $ROOT/spice/scounter.spice

.param tclk=416.7p
.param tedge=40p

* supplies, the P counter on its own
Vddp vddp 0 {vdd}
Vdd vdd 0 {vdd}
Vs1 s1 0 {vdd}
Vs0 s0 0 0

* clock through 50 ohm and an inverter pair like the prescaler output
Vclk src 0 pulse(0 {vdd} 100p {tedge} {tedge} {tclk/2-tedge} {tclk})
Rsrc src in 50
Xi1n a in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1p a in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2n clk a 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xi2p clk a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwclk clk 0 10f

* counters, P = 15, with the S counter as the tc load
Xp vddp 0 clk vddp vddp vddp vddp tc fdiv pcounter
Xs vdd 0 clk tc s1 s0 mc scounter
Cwtc tc 0 3f
Cmc mc 0 18f

* PFD fb input and macro pin with their wires
Cfdiv fdiv 0 70f

.control
set num_threads=1
option method=trap
foreach period 416.7p 333.3p
  alterparam tclk=$period
  reset
  tran 4p 30n 0 4p
  meas tran tck trig v(clk) val=0.9 rise=20 targ v(clk) val=0.9 rise=40
  meas tran tfd trig v(fdiv) val=0.9 rise=2 targ v(fdiv) val=0.9 rise=4
  let ratio = 20*tfd/tck/2
  meas tran tr2 when v(fdiv)=0.9 rise=2
  meas tran tf when v(fdiv)=0.9 fall=1 td=$&tr2
  let thigh = tf-tr2
  let duty = 2*thigh/tfd
  meas tran ttr when v(tc)=0.9 rise=2
  meas tran ttf when v(tc)=0.9 fall=1 td=$&ttr
  let ttc = ttf-ttr
  meas tran trise trig v(fdiv) val=0.18 rise=3 targ v(fdiv) val=1.62 rise=3
  meas tran tfall trig v(fdiv) val=1.62 fall=3 targ v(fdiv) val=0.18 fall=3
  meas tran idd avg i(Vddp) from=8n to=28n
  echo "clock $period: fdiv period $&ratio clocks, high $&thigh s, duty $&duty, tc $&ttc s, rise $&trise s, fall $&tfall s, current $&idd A"
  destroy all
end
.endc
.end
