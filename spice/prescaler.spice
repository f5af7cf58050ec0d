* U-TSPC 2/3 prescaler, divides by 2 while mc is high and by 3 while it is low
.subckt prescaler vdd vss clk mc out

* DFF1 header and reservoir
Xheader vdd_dff1 mc vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fast wake-up of DFF1, and the mc pull-up of its NOR
Xdecap vss vdd_dff1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 33 fF, carries DFF1 through its last edge after mc rises

* DFF1 stage 1, NOR of q2 and mc
Xdff1_p1 dff1_a q2 vdd_dff1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ setup of the q2 path at ss_cold
Xdff1_p2 dff1_s1 clk dff1_a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wider than dff1_p1, third device of the stack
Xdff1_n1 dff1_s1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ small, keeps the load on q2 low
Xdff1_n2 dff1_s1 mc vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ holds dff1_s1 low while DFF1 is off

* DFF1 stage 2
Xdff1_p3 dff1_s2 clk vdd_dff1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ precharge within half a cycle at ss_cold
Xdff1_n3 dff1_s2 dff1_s1 dff1_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate stack for the stage-3 gates
Xdff1_n4 dff1_b clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as dff1_n3

* DFF1 stage 3
Xdff1_p4 q1 dff1_s2 vdd_dff1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives only the q1 inverter
Xdff1_n5 q1 clk dff1_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls q1 low within half a cycle at ss
Xdff1_n6 dff1_c dff1_s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as dff1_n5

* q1 inverter on the main supply
Xinv1_p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the DFF2 NAND
Xinv1_n q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of inv1_p, q1b must stay high while q1 floats low

* DFF2 stage 1, NAND of q1b and q2
Xdff2_p1 dff2_a q1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up for the divide-by-3 state
Xdff2_p2 dff2_a q2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ toggle path, sets fmax in divide-by-2
Xdff2_p3 dff2_s1 clk dff2_a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in series with the toggle path
Xdff2_n1 dff2_s1 q1b dff2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, dff2_s1 has a whole cycle to fall
Xdff2_n2 dff2_b q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the load on q2 low

* DFF2 stage 2
Xdff2_p4 dff2_s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ precharge within half a cycle at ss, wider slows evaluation
Xdff2_n3 dff2_s2 dff2_s1 dff2_c vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluate stack for the stage-3 gates
Xdff2_n4 dff2_c clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as dff2_n3

* DFF2 stage 3
Xdff2_p5 q2 dff2_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ q2 carries about 20 fF, wider loads dff2_s2 too much
Xdff2_n5 q2 clk dff2_d vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pulls q2 low within half a cycle at ss
Xdff2_n6 dff2_d dff2_s2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as dff2_n5

* output buffer
Xbuf1_p buf q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ skewed for a fast fall, light load on q2
Xbuf1_n buf q2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ skewed for a fast fall, the rising out edge is the timed one
Xbuf2_p out buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise into 26 fF of counter clock
Xbuf2_n out buf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ out must still fall within one clock cycle in divide-by-3

.ends prescaler
