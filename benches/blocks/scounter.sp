* scounter: swallow length, mc timing and mc ripple, with the P counter as ld source
.include header.spice
.include $ROOT/spice/pcounter.spice
.include $ROOT/spice/scounter.spice

.param tclk=416.7p
.param tedge=40p
.param nsel=1

* supplies, the S counter on its own
Vdds vdds 0 {vdd}
Vdd vdd 0 {vdd}
Vs1 s1 0 {vdd*nsel}
Vs0 s0 0 {vdd*(1-nsel)}

* clock through 50 ohm and an inverter pair like the prescaler output
Vclk src 0 pulse(0 {vdd} 100p {tedge} {tedge} {tclk/2-tedge} {tclk})
Rsrc src in 50
Xi1n a in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1p a in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2n clk a 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xi2p clk a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwclk clk 0 10f

* counters, P = 15
Xp vdd 0 clk vdd vdd vdd vdd tc fdiv pcounter
Xs vdds 0 clk tc s1 s0 mc scounter
Cwtc tc 0 3f
Cfdiv fdiv 0 70f

* prescaler mc input (header gate and DFF1 NOR), estimate, and its wire
Cmc mc 0 15f
Cwmc mc 0 3f

.control
set num_threads=1
option method=trap
foreach s 1 0
  alterparam nsel=$s
  reset
  tran 4p 30n 0 4p
  meas tran tck trig v(clk) val=0.9 rise=20 targ v(clk) val=0.9 rise=40
  meas tran tdown when v(mc)=0.9 fall=2
  meas tran tup when v(mc)=0.9 rise=1 td=$&tdown
  let cycles = 20*(tup-tdown)/tck
  meas tran tedge when v(clk)=0.9 rise=20
  meas tran tfall when v(mc)=0.9 fall=2
  meas tran trise when v(mc)=0.9 rise=2
  let tper = tck/20
  let tmc = (tfall-tedge) - floor((tfall-tedge)/tper)*tper
  let tend = (trise-tedge) - floor((trise-tedge)/tper)*tper
  let t1 = tup+1n
  let t2 = tup+4n
  meas tran mcmin min v(mc) from=$&t1 to=$&t2
  meas tran idd avg i(Vdds) from=8n to=28n
  echo "nsel $s: mc low $&cycles clocks, mc fall after clk $&tmc s, mc rise after clk $&tend s, mc minimum while high $&mcmin V, current $&idd A"
  destroy all
end
.endc
.end
