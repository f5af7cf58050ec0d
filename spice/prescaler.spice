* U-TSPC 2/3 prescaler, divides by 2 while mc is high and by 3 while it is low
.subckt prescaler vdd vss clk mc out

* Junction areas and perimeters are those of the folded drawing: ceil(W / 2 um) equal fingers,
* 0.265 um strips, inner strips on the drain where a device has a choice, and the inner strips
* of a series stack split evenly between its two devices. The wire loads beside the drivers were
* sized at half of what the first drawing's extraction put on each node, and are given as the
* folded drawing's extraction confirmed them (capacitance only, every coupling on the node).
* clk carries 6.0 fF of wire and mc 2.3 fF.

* DFF1 header and reservoir
Xheader vdd_dff1 mc vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=1.431 as=1.431 pd=12.39 ps=12.39 $ fast wake-up of DFF1 and the mc pull-up of its NOR, vdd_dff1 wire 4.2 fF
Xdecap vss vdd_dff1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 33 fF, carries DFF1 through its last edge after mc rises

* DFF1 stage 1, NOR of q2 and mc
Xdff1_p1 dff1_a q2 vdd_dff1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.8833 as=0.8833 pd=7.727 ps=7.727 $ third of a three-pfet pull-up, dff1_a wire 1.3 fF
Xdff1_p2 dff1_s1 clk dff1_a vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=0.9717 as=0.9717 pd=8.393 ps=8.393 $ dff1_s1 must rise within the clock-low phase at 6 GHz at ss, dff1_s1 wire 2.9 fF
Xdff1_n1 dff1_s1 q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53 $ low threshold, clears dff1_s1 within the (1,1) cycle
Xdff1_n2 dff1_s1 mc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.1855 as=0.1855 pd=1.93 ps=1.93 $ holds dff1_s1 low while DFF1 is off

* DFF1 stage 2, clock device at the output so the stack node is already low when clk rises
Xdff1_p3 dff1_s2 clk vdd_dff1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.8833 as=0.8833 pd=7.727 ps=7.727 $ precharge within half a cycle at ss_cold, dff1_s2 wire 3.6 fF
Xdff1_n3 dff1_b dff1_s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.3975 as=0.795 pd=3.53 ps=7.06 $ low threshold, pulls dff1_s2 down early enough for q1
Xdff1_n4 dff1_s2 clk dff1_b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.3975 as=0.3975 pd=3.53 ps=3.53 $ same as dff1_n3

* DFF1 stage 3
Xdff1_p4 q1 dff1_s2 vdd_dff1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.53 as=1.06 pd=4.53 ps=9.06 $ q1 must rise within the clock-high phase, q1 wire 2.8 fF
Xdff1_n5 q1 clk dff1_c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.53 as=0.265 pd=4.53 ps=2.265 $ pulls q1 low within half a cycle at ss
Xdff1_n6 dff1_c dff1_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.265 as=0.53 pd=2.265 ps=4.53 $ same as dff1_n5

* q1 inverter on the main supply
Xinv1_p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.53 as=0.53 pd=4.53 ps=4.53 $ keeps the load on q1 small, q1b wire 2.1 fF
Xinv1_n q1b q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3313 as=0.3313 pd=3.03 ps=3.03 $ low threshold, q1b falls while q1 is still rising

* DFF2 stage 1, NAND of q1b and q2
Xdff2_p1 dff2_a q1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.3975 as=0.795 pd=3.53 ps=7.06 $ pull-up for the divide-by-3 state
Xdff2_p2 dff2_a q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.53 as=1.06 pd=4.53 ps=9.06 $ toggle path, narrower than before to lighten q2, dff2_a wire 1.6 fF
Xdff2_p3 dff2_s1 clk dff2_a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.8833 as=0.8833 pd=7.727 ps=7.727 $ in series with the toggle path, dff2_s1 wire 2.4 fF
Xdff2_n1 dff2_s1 q1b dff2_b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.265 as=0.1325 pd=2.53 ps=1.265 $ small, dff2_s1 has a whole cycle to fall
Xdff2_n2 dff2_b q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.1325 as=0.265 pd=1.265 ps=2.53 $ small, keeps the load on q2 low

* DFF2 stage 2, clock device at the output as in DFF1
Xdff2_p4 dff2_s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=0.4637 as=0.9275 pd=4.03 ps=8.06 $ precharge of the wider dff2_p5 gate within half a cycle at ss, dff2_s2 wire 3.5 fF
Xdff2_n3 dff2_c dff2_s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=0.4637 as=0.9275 pd=4.03 ps=8.06 $ low threshold, pulls dff2_s2 down early in the clock-high phase
Xdff2_n4 dff2_s2 clk dff2_c vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=0.4637 as=0.4637 pd=4.03 ps=4.03 $ same as dff2_n3

* DFF2 stage 3
Xdff2_p5 q2 dff2_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.06 as=1.06 pd=9.06 ps=9.06 $ q2 carries about 32 fF with its wire, q2 wire 5.9 fF
Xdff2_n5 q2 clk dff2_d vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.3975 as=0.3975 pd=3.53 ps=3.53 $ low threshold, pulls q2 low within half a cycle at ss
Xdff2_n6 dff2_d dff2_s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.3975 as=0.795 pd=3.53 ps=7.06 $ same as dff2_n5

* output buffer
Xbuf1_p buf q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.3313 as=0.6625 pd=3.03 ps=6.06 $ raises buf within a cycle so that out falls in its one-cycle low phase, buf wire 2.2 fF
Xbuf1_n buf q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.3975 as=0.3975 pd=3.53 ps=3.53 $ low threshold, fast fall of buf for the timed rising out edge
Xbuf2_p out buf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.06 as=1.06 pd=9.06 ps=9.06 $ fast rise into 26 fF of counter clock, out wire 1.5 fF
Xbuf2_n out buf vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=0.4637 as=0.9275 pd=4.03 ps=8.06 $ out must fall within its one-cycle low phase in divide-by-3

.ends prescaler
