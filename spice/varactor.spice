* Tuning varactor: three AC-coupled inversion-mode groups on offset gate bias, and a temperature group

.subckt varactor vss tankp tankn vtune vdd

* gate bias ladder
Xla vdd mid vss sky130_fd_pr__res_high_po_0p35 l=130.5 $ 133 k, 6 uA ladder
Xlb mid low vss sky130_fd_pr__res_high_po_0p35 l=40 $ 41 k, puts the middle group at 0.56 of vdd
Xlc low vss vss sky130_fd_pr__res_high_po_0p35 l=123.5 $ 126 k, puts the low group at 0.42 of vdd

* low group, tunes the lower half of the window
Xc1p tankp g1p sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ coupling 6 to 7 times the varactor, so the gate sees most of the swing
Xc1n tankn g1n sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ coupling 6 to 7 times the varactor, so the gate sees most of the swing
Xr1p g1p low vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, gate settles in 20 ns, the three groups cost the tank 4% of its Q
Xr1n g1n low vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, gate settles in 20 ns, the three groups cost the tank 4% of its Q
Xv1p vtune g1p vtune vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 40% of the tuning slope
Xv1n vtune g1n vtune vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 40% of the tuning slope

* middle group, fills the dip between the other two
Xc3p tankp g3p sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 $ coupling 6 to 7 times the varactor, so the gate sees most of the swing
Xc3n tankn g3n sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 $ coupling 6 to 7 times the varactor, so the gate sees most of the swing
Xr3p g3p mid vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, gate settles in 6 ns
Xr3n g3n mid vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, gate settles in 6 ns
Xv3p vtune g3p vtune vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ lifts the slope near 0.65 V by a third
Xv3n vtune g3n vtune vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ lifts the slope near 0.65 V by a third

* high group, gates at vdd, tunes the upper half
Xc2p tankp g2p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ coupling 6 to 7 times the varactor, so the gate sees most of the swing
Xc2n tankn g2n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ coupling 6 to 7 times the varactor, so the gate sees most of the swing
Xr2p g2p vdd vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, gate settles in 20 ns, the three groups cost the tank 4% of its Q
Xr2n g2n vdd vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, gate settles in 20 ns, the three groups cost the tank 4% of its Q
Xv2p vtune g2p vtune vss sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4 $ 45% of the tuning slope
Xv2n vtune g2n vtune vss sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4 $ 45% of the tuning slope

* temperature group
* Its gate bias falls and its channel bias rises as the die warms, so the group
* loses capacitance while the cross-coupled pair gains it. It does not see vtune.
Xtnm tbias tng vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ weak inversion, VGS 0.42 V at 27 C falling 0.7 mV/K
Xtnr1 tbias tng vss sky130_fd_pr__res_high_po_0p35 l=400 $ 408 k, with Xtnr2 holds tbias at three times VGS
Xtnr2 tng vss vss sky130_fd_pr__res_high_po_0p35 l=200 $ 204 k, 2 uA in the divider
Xtnrf vdd tbias vss sky130_fd_pr__res_high_po_0p35 l=150 $ 153 k feed, tbias 1.39 V at -40 C to 1.05 V at 125 C
Xtpm tsource tpg vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ weak inversion, |VGS| 0.82 V at 27 C falling 1.7 mV/K
Xtpr2 vdd tpg vss sky130_fd_pr__res_high_po_0p35 l=300 $ 306 k, with Xtpr1 holds tsource 1.5 times |VGS| below vdd
Xtpr1 tpg tsource vss sky130_fd_pr__res_high_po_0p35 l=150 $ 153 k, sets the factor 1.5
Xtprf tsource vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 102 k feed, tsource 0.42 V at -40 C to 0.83 V at 125 C
Xtdec tsource vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, returns the channel's second-harmonic current to vss
Xc4p tankp g4p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ coupling 7 times the varactor, as in the tuning groups
Xc4n tankn g4n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ coupling 7 times the varactor, as in the tuning groups
Xr4p g4p tbias vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, as in the tuning groups
Xr4n g4n tbias vss sky130_fd_pr__res_high_po_0p35 l=14.5 $ 15 k, as in the tuning groups
Xv4p tsource g4p tsource vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ sized on the drift bench, loses 22 fF differential from -40 to 125 C
Xv4n tsource g4n tsource vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ sized on the drift bench, loses 22 fF differential from -40 to 125 C

.ends varactor
