* Tuning varactor: three AC-coupled inversion-mode groups on offset gate bias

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

.ends varactor
