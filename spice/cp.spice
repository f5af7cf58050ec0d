* Current-steering charge pump with a replica amplifier

.subckt cp vdd vss en iref icp1 icp0 up upb dn dnb out

* code decode
xinv_enb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, static control
xinv_enb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xinv_icp0b_p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, static control
xinv_icp0b_n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xnor_b_pa nor_b_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, speed does not matter
xnor_b_pb on_b icp1 nor_b_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xnor_b_na on_b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor_b_nb on_b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor_c_pa nor_c_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, speed does not matter
xnor_c_pb on_c icp0b nor_c_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xnor_c_na on_c enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor_c_nb on_c icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor_d_pa nor_d_m1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, speed does not matter
xnor_d_pb nor_d_m2 icp0b nor_d_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xnor_d_pc on_d icp1 nor_d_m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xnor_d_na on_d enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor_d_nb on_d icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor_d_nc on_d icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv_offb_p off_b on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, static control
xinv_offb_n off_b on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xinv_offc_p off_c on_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, static control
xinv_offc_n off_c on_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xinv_offd_p off_d on_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, static control
xinv_offd_n off_d on_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control

* reference diode
xref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 $ two fingers of the source unit, 20 uA from the bias

* source gate lines
xpga_pass iref en pgate_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass, carries only gate charge
xpga_park pgate_a en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VDD when off
xpgb_pass iref on_b pgate_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass, carries only gate charge
xpgb_park pgate_b on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VDD when off
xpgc_pass iref on_c pgate_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass, carries only gate charge
xpgc_park pgate_c on_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VDD when off
xpgd_pass iref on_d pgate_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass, carries only gate charge
xpgd_park pgate_d on_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VDD when off

* bias legs
xleg_n vbn pgate_a vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 $ 20 uA, plain copy of the reference
xnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ half the main sink of a unit
xleg_t trim pgate_a vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ half finger, 5 uA into the trim diode
xtdiode trim trim vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of a unit's trim device, so each unit trims at twice its current

* sink gate lines
* Group a uses vbn and trim directly, because both collapse when en is low.
xngb_pass vbn on_b ngate_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass
xngb_park ngate_b off_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VSS when off
xtgb_pass trim on_b tgate_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass
xtgb_park tgate_b off_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VSS when off
xngc_pass vbn on_c ngate_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass
xngc_park ngate_c off_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VSS when off
xtgc_pass trim on_c tgate_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass
xtgc_park tgate_c off_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VSS when off
xngd_pass vbn on_d ngate_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass
xngd_park ngate_d off_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VSS when off
xtgd_pass trim on_d tgate_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pass
xtgd_park tgate_d off_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the gates at VSS when off

* 50 uA units, three always on
xsrc_a1 psrc pgate_a vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74 $ 50 uA at 0.4 uA/um, L 1 for matching and flicker
xsnk_a1 nsink vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 uA at 1 uA/um, L 1 for matching and flicker
xtrm_a1 nsink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA at 1 uA/um, low threshold keeps the trim node below the amplifier pair
xsrc_a2 psrc pgate_a vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74 $ unit
xsnk_a2 nsink vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit
xtrm_a2 nsink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit
xsrc_a3 psrc pgate_a vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74 $ unit
xsnk_a3 nsink vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit
xtrm_a3 nsink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit
xsrc_b1 psrc pgate_b vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74 $ unit
xsnk_b1 nsink ngate_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit
xtrm_b1 nsink tgate_b vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit
xsrc_b2 psrc pgate_b vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74 $ unit
xsnk_b2 nsink ngate_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit
xtrm_b2 nsink tgate_b vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit
xsrc_c1 psrc pgate_c vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74 $ unit
xsnk_c1 nsink ngate_c vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit
xtrm_c1 nsink tgate_c vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit
xsrc_d1 psrc pgate_d vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74 $ unit
xsnk_d1 nsink ngate_d vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit
xtrm_d1 nsink tgate_d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit

* steering switches
xup_out out upb_gate psrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide so its turn-on charge balances the NMOS pair, 0.07 V drop at out 1.30 V
xup_dump dump up_gate psrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the out switch
xdn_out out dn_gate nsink vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow for the charge balance, L 0.3 halves the threshold mismatch to dn_dump
xdn_dump dump dnb_gate nsink vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the out switch

* switch gate drivers
* Each pair must make before it breaks at every out voltage, because a pair that is
* briefly off on both sides loses charge into psrc or nsink by an amount that follows out.
* The PMOS gates therefore fall early and rise late, and the NMOS gates rise early and fall late.
xup_drv1_n up_mid up vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-down, delays the late rise, L 0.3 for matching
xup_drv1_p up_mid up vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast rise, same input load as the NMOS pair's drivers
xup_drv2_n up_gate up_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall into the 20 um switch gate
xup_drv2_p up_gate up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak pull-up, turns the switch off about 80 ps late, L 0.3 for matching
xupb_drv1_n upb_mid upb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-down, delays the late rise, L 0.3 for matching
xupb_drv1_p upb_mid upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast rise, same input load as the NMOS pair's drivers
xupb_drv2_n upb_gate upb_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall into the 20 um switch gate
xupb_drv2_p upb_gate upb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak pull-up, turns the switch off about 80 ps late, L 0.3 for matching
xdn_drv1_n dn_mid dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall, same input load as the PMOS pair's drivers
xdn_drv1_p dn_mid dn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak pull-up, delays the late fall, L 0.3 for matching
xdn_drv2_n dn_gate dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-down, turns the switch off about 50 ps late, L 0.3 for matching
xdn_drv2_p dn_gate dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the 4 um switch gate
xdnb_drv1_n dnb_mid dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall, same input load as the PMOS pair's drivers
xdnb_drv1_p dnb_mid dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak pull-up, delays the late fall, L 0.3 for matching
xdnb_drv2_n dnb_gate dnb_mid vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-down, turns the switch off about 50 ps late, L 0.3 for matching
xdnb_drv2_p dnb_gate dnb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the 4 um switch gate

* replica amplifier
* The amplifier holds dump at out by trimming the sink current, so the dump node
* balances only when the sinks carry exactly the source current.
* The pair's well is tied to vdd, not to the tail. With out at 0.35 V at 1.71 V and 125 C on
* the fast process, the body effect then lifts the pair's threshold from 0.12 to 0.35 V and its
* tail by 0.15 V, so the pair stays saturated above the lvt mirror and trim nodes.
xtail tail pgate_a vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ 40 uA, four fingers of the source unit
xamp_a mirror dump tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ low threshold and 0.2 uA/um, so the pair works with out up to 1.30 V
xamp_b trim out tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ matches amp_a
xamp_ma mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA at 2 uA/um, low threshold for the pair's headroom at out 0.35 V
xamp_mb trim mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches amp_ma

* upper half of the amplifier
* The lvt pair runs out of headroom with out near 1.30 V at 1.71 V and -40 C, so an NMOS pair adds its current there.
xntail ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, one finger of nbias
xnamp_a nload_a dump ntail vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.2 uA/um, weak inversion for gm
xnamp_b nload_b out ntail vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matches namp_a
xnload_a nload_a nload_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold leaves the pair in saturation
xncopy_a trim nload_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches nload_a
xnload_b nload_b nload_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches nload_a
xncopy_b nturn nload_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches nload_a
xnturn nturn nturn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA at 1 uA/um
xnturn_copy trim nturn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches nturn

* dump capacitor
* Eleven units (18 pF) make dump the dominant pole of the trim loop.
xcd1 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd2 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd3 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd4 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd5 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd6 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd7 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd8 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd9 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd10 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square
xcd11 dump vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF unit, under 30 um square

* wiring
cwout out vss 20f $ wire, estimate
cwpsrc psrc vss 10f $ wire, estimate
cwnsink nsink vss 10f $ wire, estimate
cwupgate up_gate vss 5f $ wire, estimate
cwupbgate upb_gate vss 5f $ wire, estimate
cwdngate dn_gate vss 5f $ wire, estimate
cwdnbgate dnb_gate vss 5f $ wire, estimate

.ends cp
