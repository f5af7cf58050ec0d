* Passive third-order loop filter with preset to vmid

.subckt lf vss cp_out vtune vmid preset

* zero
xr1 cp_out zero vss sky130_fd_pr__res_high_po w=1 l=38.45 $ 12.87 kohm, keeps N = 31 at 1.25 V, where Kvco is lowest, above 1.9 MHz; same type and unit width as the bias resistor Rb

* C1, 50 units
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_33 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_34 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_35 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_36 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_37 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_38 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_39 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_40 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_41 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_42 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_43 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_44 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_45 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_46 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_47 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_48 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_49 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xc1_50 zero vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square

* ripple poles
xc2 cp_out vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.6 pF, plus 50 fF of wire here and 60 to 150 fF of pump output
xr3 cp_out vtune vss sky130_fd_pr__res_high_po w=1 l=6.0 $ 2.33 kohm, small so that C3 also loads cp_out near crossover; third pole above 12 times crossover
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ 1.76 pF, its lag near crossover trims the bandwidth of the high-Kvco lock points; plus 50 fF of wire and 0.17 to 0.66 pF of oscillator

* preset switches
xmzero vmid preset zero vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm at ss, charges C1 within 0.8 us and keeps the vmid buffer stable
xmout vmid preset cp_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the C1 switch, only C2 behind it
xmtune vmid preset vtune vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the C1 switch, only C3 behind it

* wiring
cwout cp_out vss 50f $ wire, estimate
cwtune vtune vss 50f $ wire, estimate

.ends lf
