* Self-biased clock buffer from tankn into clk_out

.subckt out_buf vdd vss en in out

* enable
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* nfet gate bias
* The gain stages take their nfet current from this replica instead of their own trip point, because a
* self-biased inverter at ss, 1.71 V and -40 C runs near threshold and has no gain at 4 GHz.
Xrs rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small beside the 115 k resistor
Xrr rtop vbn vss sky130_fd_pr__res_high_po w=0.35 l=110 $ about 115 k, sets 8 uA in the replica at tt
Xrep vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit of the gain-stage nfets, same length
Xrpark vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the gain stages off

* first gain stage
Xccn1 in gn1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, passes 85% of the swing to the nfet gate
Xccp1 in gp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 fF, passes 85% of the swing to the pfet gate
Xrb1 vbn gn1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 170 MHz
Xrf1 first gp1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 130 MHz
Xpark1 gp1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pfet off
X1n first gn1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three replica units, 30 uA at tt
X1p first gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the nfet current with the output near 0.8 V
Cwgn1 gn1 vss 1f $ wire, estimate
Cwgp1 gp1 vss 1f $ wire, estimate
Cwfirst first vss 1f $ wire, estimate

* second gain stage
Xccn2 first gn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, as the first stage
Xccp2 first gp2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 fF, as the first stage
Xrb2 vbn gn2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ as the first stage
Xrf2 mid gp2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ as the first stage
Xpark2 gp2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pfet off
X2n mid gn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four replica units, 43 uA at tt
X2p mid gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet, as the first stage
Cwgn2 gn2 vss 1f $ wire, estimate
Cwgp2 gp2 vss 1f $ wire, estimate
Cwmid mid vss 1f $ wire, estimate

* self-biased inverter
* This stage sits at the trip point of the chain that follows it, which the replica-biased stages do not.
* Its feedback resistor goes straight to the gate: a switch in that path rectifies the swing at ss_cold
* and shifts the bias by more than 100 mV, so the stage is disabled at its source instead.
Xcc3 mid g3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 fF, passes 80% of the swing
Xrf3 second g3 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 k, bias pole near 130 MHz
Xpark3 g3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pfet off
Xfoot3 foot3 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ over twice the nfet it feeds, so it moves the trip point by a few mV
X3n second g3 foot3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain stage into the chain, light load on mid
X3p second g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet, as the chain
Cwg3 g3 vss 1f $ wire, estimate
Cwsecond second vss 1f $ wire, estimate

* duty loop
* clk_out's mean against vdd/2 sets the trim node through an integrator, and a resistor from the
* trim node into g3 moves the third stage's output bias and so the taper's duty cycle. The loop
* is slow beside every other pole of the buffer, so the bias poles see the trim as a DC level.
Xrsense out avg vss sky130_fd_pr__res_high_po w=0.35 l=190 $ about 200 k, small load on out
Xcsense avg vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, a 16 ns pole, fast beside the loop at ss_cold
Xrhs rhalf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, drops under 1 mV at 2 uA
Xrh1 rhalf ref vss sky130_fd_pr__res_high_po w=0.35 l=380 $ about 400 k, half of the vdd/2 divider
Xrh2 ref vss vss sky130_fd_pr__res_high_po w=0.35 l=380 $ the other half, same size to match
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, takes a fraction of a uA from the replica gate
Xip oa ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, gm/ID about 20 at 0.35 uA
Xim trim avg tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xip, a high clk_out mean pulls the trim down
Xlp oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror for a low offset
Xlm trim oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xlp
Xcint trim vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ about 4 pF, time constant under 2 us at ff, where the trim is weakest
Xtrim g3 trim tdeg vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower onto the degeneration, so the integrator drives only a gate
Xrdeg tdeg cent vss sky130_fd_pr__res_high_po w=0.35 l=28.5 $ about 30 k, near 25 uA of trim current per V, so ff and ff_hot_low keep +-8 points
Xrup vdd g3 vss sky130_fd_pr__res_high_po w=0.35 l=104.5 $ about 110 k, balances the trim current near 0.95 V, so the settled trims sit mid-range
Xcsw cent en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, opens the trim path from the parked g3, small beside 30 k

* tapered driver
X4n s4 second vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 1.3, squares the edges before the taper
X4p s4 second vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet
Cws4 s4 vss 1f $ wire, estimate
X5n s5 s4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87 $ taper of 2.6, 2 um fingers
X5p s5 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 $ twice the nfet, 4 um fingers
Cws5 s5 vss 2f $ wire, estimate
X6n s6 s5 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=6 ad=1.45 as=1.933 pd=11.99 ps=15.98 $ taper of 2.5, 1.7 um fingers
X6p s6 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=2.9 as=3.48 pd=21.45 ps=25.74 $ twice the nfet, 4 um fingers
Cws6 s6 vss 3f $ wire, estimate
X7n out s6 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ full swing into 200 fF at ss_cold within 4 mA at tt, 2 um fingers
X7p out s6 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=8.12 pd=60.32 ps=60.32 $ 2.3 times the nfet for even edges, 4 um fingers

.ends out_buf
