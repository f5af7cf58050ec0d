* Tuning varactor: three AC-coupled inversion-mode groups on offset gate bias, and a temperature group

.subckt varactor vss tankp tankn vtune vdd settle

* gate bias ladder
* The ladder is kept near 7 k, so that a tap moves little when a vtune step pushes charge
* out of the gates. It draws 250 uA.
Xla vdd top vss sky130_fd_pr__res_high_po_1p41 l=0.974 $ 0.5 k, top tap at 0.93 of vdd
Xlb top mid vss sky130_fd_pr__res_high_po_1p41 l=2.852 $ 0.94 k, middle tap at 0.80 of vdd
Xlc mid low vss sky130_fd_pr__res_high_po_1p41 l=11.93 $ 3.0 k, low tap at 0.38 of vdd
Xld low vss vss sky130_fd_pr__res_high_po_1p41 l=10.678 $ 2.7 k, the taps see 1.2 to 1.7 k

* low group, tunes the lower part of the window
Xc1p tankp g1p sky130_fd_pr__cap_mim_m3_1 w=23.03 l=23.03 $ coupling 6.5 times the varactor, so the gate sees most of the swing
Xc1n tankn g1n sky130_fd_pr__cap_mim_m3_1 w=23.03 l=23.03 $ coupling 6.5 times the varactor, so the gate sees most of the swing
Xr1p g1p low vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, gate settles in about 14 ns with the tap
Xr1n g1n low vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, gate settles in about 14 ns with the tap
Xv1p vtune g1p vtune vss sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=6 ad=4.93 as=6.573 pd=35.74 ps=47.65 $ 40% of the tuning slope, most of it below 0.8 V
Xv1n vtune g1n vtune vss sky130_fd_pr__nfet_01v8 w=34 l=0.5 nf=6 ad=4.93 as=6.573 pd=35.74 ps=47.65 $ 40% of the tuning slope, most of it below 0.8 V

* middle group, fills the slope between the other two
Xc3p tankp g3p sky130_fd_pr__cap_mim_m3_1 w=11.17 l=11.17 $ coupling 6.5 times the varactor, so the gate sees most of the swing
Xc3n tankn g3n sky130_fd_pr__cap_mim_m3_1 w=11.17 l=11.17 $ coupling 6.5 times the varactor, so the gate sees most of the swing
Xr3p g3p mid vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, gate settles in about 14 ns with the tap
Xr3n g3n mid vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, gate settles in about 14 ns with the tap
Xv3p vtune g3p vtune vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts the slope near 0.8 V
Xv3n vtune g3n vtune vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts the slope near 0.8 V

* top group, tunes the upper part
Xc2p tankp g2p sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ coupling 1.5 times the varactor, cuts the gate swing to 0.6 of the tank's
Xc2n tankn g2n sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ coupling 1.5 times the varactor, cuts the gate swing to 0.6 of the tank's
Xr2p g2p top vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, gate settles in about 14 ns with the tap
Xr2n g2n top vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, gate settles in about 14 ns with the tap
Xv2p vtune g2p vtune vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=8 ad=5.51 as=6.887 pd=40.32 ps=50.4 $ half of the tuning slope, most of it above 0.8 V
Xv2n vtune g2n vtune vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=8 ad=5.51 as=6.887 pd=40.32 ps=50.4 $ half of the tuning slope, most of it above 0.8 V

* temperature group
* Its gate bias falls and its channel bias rises as the die warms, so the group
* loses capacitance while the cross-coupled pair gains it. It does not see vtune.
* The gates take tbias from the VGS multiplier through a low-pass whose corner
* lies near 130 kHz, well inside the loop bandwidth. When the oscillator starts,
* the tank's common mode drops by about 0.1 V and pulls the gates and tbias down
* through the coupling capacitors, so settle bypasses the filter resistor and the
* multiplier restores tbias within the VCO state.
Xtnm1 tbias_unfiltered tng vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 $ weak inversion, VGS 0.42 V at 27 C falling 0.7 mV/K; four times the first cut's 200 um
Xtnm2 tbias_unfiltered tng vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 $ second half, the kit bins stop short of 1600 um in one device
Xtnr1 tbias_unfiltered tng vss sky130_fd_pr__res_high_po_0p35 l=49.1 $ 50 k, with Xtnr2 holds tbias at three times VGS
Xtnr2 tng vss vss sky130_fd_pr__res_high_po_0p35 l=24.08 $ 25 k, 17 uA in the divider
Xtnrf vdd tbias_unfiltered vss sky130_fd_pr__res_high_po_0p35 l=17.84 $ 19.6 k feed, tbias 1.39 V at -40 C to 1.05 V at 125 C; every part of the multiplier is scaled by 8 from the first cut, so its output sees about 8 k and not 61 k
Xtnfilter tbias_unfiltered tbias vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 k, corner near 130 kHz with Xtncap and the gates
Xtncap vss tbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=18 nf=8 $ 12 pF in inversion, four times denser than a MIM; cuts the start-up step on tbias to 11 to 14 mV
Xtnsettle tbias_unfiltered settleb tbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ about 1 k on, small beside the multiplier's 8 k, so tbias recovers in about 0.1 us
Xtninvp settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ drives only the switch gate
Xtninvn settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum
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
