* Divider: 2/3 prescaler with pulse-swallow P and S counters, N = 2P + S
.subckt divider vdd vss clk s1 s0 fdiv

* P = 15, p3..p0 tied straight to vdd
Xpre vdd vss clk mc pclk prescaler
Xp vdd vss pclk vdd vdd vdd vdd tc fdiv pcounter
Xs vdd vss pclk tc s1 s0 mc scounter

* wires between the leaves
Cwpclk pclk vss 10f $ wire, estimate
Cwmc mc vss 3f $ wire, estimate
Cwtc tc vss 3f $ wire, estimate

.ends divider
