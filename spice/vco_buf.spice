* Self-biased clock buffer from tankp into the prescaler

.subckt vco_buf vdd vss en in out

* enable
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* nfet gate bias
* The gain stages take their nfet current from this replica instead of their own trip point, because a
* self-biased inverter at ss, 1.71 V and -40 C runs near threshold and has no gain at 4.8 GHz.
Xrs rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small beside the 64 k resistor
Xrr rtop vbn vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 64 k, sets 14 uA in the replica at tt, for gain margin under mismatch at ss
Xrep vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit of the gain-stage nfets, same length
Xrpark vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the gain stages off

* first gain stage
Xccn1 in gn1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, passes 85% of the swing to the nfet gate
Xccp1 in gp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 fF, passes 85% of the swing to the pfet gate
Xrb1 vbn gn1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 170 MHz
Xrf1 first gp1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 130 MHz
Xpark1 gp1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pfet off
X1n first gn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three replica units, 51 uA at tt
X1p first gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the nfet current with the output near 0.8 V
Cwgn1 gn1 vss 1f $ wire, estimate
Cwgp1 gp1 vss 1f $ wire, estimate
Cwfirst first vss 1f $ wire, estimate

* second gain stage
Xccn2 first gn2 sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ about 25 fF, scaled with X2n to pass 85% of the swing
Xccp2 first gp2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ about 33 fF, scaled with X2p to pass 85% of the swing
Xrb2 vbn gn2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 140 MHz
Xrf2 mid gp2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 110 MHz
Xpark2 gp2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pfet off
X2n mid gn2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 $ five replica units, 79 uA at tt, for gain into the larger third stage at 5.5 GHz at ss
X2p mid gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice the nfet, as the first stage
Cwgn2 gn2 vss 1f $ wire, estimate
Cwgp2 gp2 vss 1f $ wire, estimate
Cwmid mid vss 1f $ wire, estimate

* self-biased inverter
* This stage sits at the trip point of the chain that follows it, which the replica-biased stages do not.
* Its feedback resistor goes straight to the gate: a switch in that path rectifies the swing at ss_cold
* and shifts the bias by more than 100 mV, so the stage is disabled at its source instead.
Xcc3 mid g3 sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25 $ about 40 fF, scaled with X3 to pass 80% of the swing
Xrf3 second g3 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 90 MHz
Xpark3 g3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pfet off
Xfoot3 foot3 en vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=8 ad=2.175 as=2.719 pd=17.32 ps=21.65 $ five times the nfet it feeds, so it moves the trip point by about 3 mV
X3n second g3 foot3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ fanout 0.8 into X4, gain at 5.5 GHz at ss
X3p second g3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the nfet
Cwg3 g3 vss 1f $ wire, estimate
Cwsecond second vss 1f $ wire, estimate

* squaring chain
X4n s4 second vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the load on the third stage light
X4p s4 second vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 times the nfet, centres s4 on the trip point of X5 at ss
Cws4 s4 vss 1f $ wire, estimate
X5n s5 s4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ fanout 1.7 from X4 and 2.3 into X6
X5p s5 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ three times the nfet, duty within 47 to 53% at ss and ss_cold
Cws5 s5 vss 1f $ wire, estimate
X6n out s5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ edges near 50 ps into 45 fF of prescaler clock at ss
X6p out s5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.5 times the nfet to even the edges

.ends vco_buf
