* Resistor-referenced 20 uA sinks and the vmid buffer

.subckt bias vdd vss en iref_cp iref_vco vmid

* enable
Xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, static control
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control

* dividers for 0.75 VDD and 4/9 VDD
Xrref_1 vdd vref vss sky130_fd_pr__res_high_po w=1 l=100 $ unit of every divider, 32.9 kohm
Xrref_2 vref ref_2 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrref_3 ref_2 ref_3 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrref_4 ref_3 divider_low vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_1 vdd mid_1 vss sky130_fd_pr__res_high_po w=1 l=100 $ five units above mid_ref and four below
Xrmid_2 mid_1 mid_2 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_3 mid_2 mid_3 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_4 mid_3 mid_4 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_5 mid_4 mid_ref vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_6 mid_ref mid_6 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_7 mid_6 mid_7 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_8 mid_7 mid_8 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrmid_9 mid_8 divider_low vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xdivider_switch divider_low en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 100 ohm, its drop is under 0.1% of the ratio
Xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF, 4 MHz pole with the divider against supply and resistor noise

* start bias
Xstart_switch start_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, well below the 131 kohm in series
Xrstart_1 start_top start_1 vss sky130_fd_pr__res_high_po w=1 l=100 $ four units give 8.5 uA at tt, 7 to 11 uA over corners
Xrstart_2 start_1 start_2 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrstart_3 start_2 start_3 vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xrstart_4 start_3 start vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xstart_diode start start vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 uA/um, the density of every copy below
Xstart_park start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
Xpbias_sink pbias start vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 uA
Xrpbias vdd pbias_source vss sky130_fd_pr__res_high_po w=1 l=50 $ 0.2 V of degeneration, like the top sources
Xpbias_diode pbias pbias pbias_source vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 uA/um like the top sources
Xpbias_park pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
Xpcascode_sink pcascode start vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA
Xrpcascode_1 vdd pcascode_1 vss sky130_fd_pr__res_high_po w=1 l=100 $ 0.2 V at 3 uA, the drop of the top degeneration
Xrpcascode_2 pcascode_1 pcascode_source vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xpcascode_diode pcascode_diode pcascode_diode pcascode_source vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA/um like the top sources
Xrpcascode_3 pcascode_diode pcascode_mid vss sky130_fd_pr__res_high_po w=1 l=100 $ with rpcascode_4 leaves about 0.15 V across the top sources
Xrpcascode_4 pcascode_mid pcascode vss sky130_fd_pr__res_high_po w=1 l=100 $ unit

* cascode bias
Xrcascode_source_1 vdd cascode_1 vss sky130_fd_pr__res_high_po w=1 l=100 $ 0.2 V at 3 uA, so the source copies pbias at a quarter
Xrcascode_source_2 cascode_1 cascode_source vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xcascode_source cascode pbias cascode_source vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA, a quarter of pbias_diode
Xrcascode_1 cascode cascode_mid vss sky130_fd_pr__res_high_po w=1 l=100 $ 0.15 to 0.17 V across the mirror devices
Xrcascode_2 cascode_mid cascode_base vss sky130_fd_pr__res_high_po w=1 l=100 $ unit
Xcascode_diode cascode_base cascode_base vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1.25 uA/um, the density of the cascodes
Xcascode_park cascode en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park

* reference amplifier
Xpair_a fold_a x degen_a vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.25 uA/um at L 2, large for offset
Xpair_b fold_b vref degen_b vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches pair_a
Xrdegen_a degen_a tail vss sky130_fd_pr__res_high_po w=1 l=100 $ cuts the pair gm to about 24 uS, so a 10 uA tail slews cmirror fast and the loop stays stable
Xrdegen_b degen_b tail vss sky130_fd_pr__res_high_po w=1 l=100 $ matches rdegen_a
Xtail tail start vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
Xrtop_a vdd top_source_a vss sky130_fd_pr__res_high_po w=1 l=50 $ 0.2 V, cuts the mismatch of top_a about three times
Xrtop_b vdd top_source_b vss sky130_fd_pr__res_high_po w=1 l=50 $ matches rtop_a
Xtop_a fold_a pbias top_source_a vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 uA, 7 uA left for the fold at balance
Xtop_b fold_b pbias top_source_b vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches top_a
Xfold_cascode_a fold_mirror pcascode fold_a fold_a sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ own well on its source, no body effect
Xfold_cascode_b mirror pcascode fold_b fold_b sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches fold_cascode_a
Xfold_diode fold_mirror fold_mirror fold_source_a vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1 uA/um at L 2
Xfold_out mirror fold_mirror fold_source_b vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches fold_diode
Xrfold_a fold_source_a vss vss sky130_fd_pr__res_high_po w=1 l=100 $ 0.23 V, cuts the mismatch of the fold mirror about four times
Xrfold_b fold_source_b vss vss sky130_fd_pr__res_high_po w=1 l=100 $ matches rfold_a
Xcmirror mirror vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF, dominant pole, over 70 degrees of margin
Xmirror_park mirror en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park

* Rb and the master
Xrb_1 vdd rb_mid vss sky130_fd_pr__res_high_po w=1 l=33.46 $ half of Rb, 11.25 kohm, same width as R1
Xrb_2 rb_mid x vss sky130_fd_pr__res_high_po w=1 l=33.46 $ half of Rb
Xmaster_cascode x cascode master_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.25 uA/um, L 1 for output resistance
Xmaster master_source mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 13 at 20 uA, L 2 for matching and flicker

* outputs
Xcp_cascode iref_cp cascode cp_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches master_cascode
Xcp_mirror cp_source mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches master
Xvco_cascode iref_vco cascode vco_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches master_cascode
Xvco_mirror vco_source mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches master

* vmid buffer
Xbuffer_a buffer_load vmid buffer_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, weak inversion leaves the tail 80 mV at ss_cold
Xbuffer_b buffer_stage mid_ref buffer_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches buffer_a
Xbuffer_load_a buffer_load buffer_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA/um, strong inversion so buffer_out copies it 12 times
Xbuffer_load_b buffer_stage buffer_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches buffer_load_a
Xbuffer_tail buffer_tail start vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA
Xbuffer_out vmid buffer_stage vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 100 uA at rest, about 0.5 mA peak into C1
Xbuffer_sink vmid start vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 100 uA, pulls C1 down from the top of the window within 1 us
Xrmiller buffer_stage miller vss sky130_fd_pr__res_high_po w=1 l=16 $ 5.6 kohm, puts the zero in the left half plane
Xcmiller miller vmid sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, over 75 degrees of margin with 2 pF alone or with C1 behind 1 kohm
Xstage_park buffer_stage en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
Xvmid_park vmid en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park

* wiring
Cwcp iref_cp vss 20f $ wire, estimate
Cwvco iref_vco vss 20f $ wire, estimate
Cwmid vmid vss 20f $ wire, estimate
Cwmirror mirror vss 10f $ wire, estimate

.ends bias
