* Coarse tuning bank: binary weights of one switched MIM unit cell

.subckt cap_bank vdd vss tankp tankn band3 band2 band1 band0

* fixed tank capacitance
Xfix0 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, sets band 0 over the top of the range on the drawn tank, whose wiring lowers every band

* switch gate drive at 0.95 of the band level
* An on switch's inner nodes dip about 80 mV below vss on the tank's common-mode swing, so a gate at
* vdd would see up to 1.97 V to its drain at ff. The dividers keep every switch under 1.95 V.
Xg3a band3 gate3 vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, with 190 k below gives 0.95 of the level
Xg3b gate3 vss vss sky130_fd_pr__res_high_po_0p35 l=186.6 $ 190 k, 9 uA with the bit high, settles the gates within 20 ns
Xg2a band2 gate2 vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, with 190 k below gives 0.95 of the level
Xg2b gate2 vss vss sky130_fd_pr__res_high_po_0p35 l=186.6 $ 190 k, 9 uA with the bit high, settles the gates within 20 ns
Xg1a band1 gate1 vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, with 190 k below gives 0.95 of the level
Xg1b gate1 vss vss sky130_fd_pr__res_high_po_0p35 l=186.6 $ 190 k, 9 uA with the bit high, settles the gates within 20 ns
Xg0a band0 gate0 vss sky130_fd_pr__res_high_po_0p35 l=9.59 $ 10 k, with 190 k below gives 0.95 of the level
Xg0b gate0 vss vss sky130_fd_pr__res_high_po_0p35 l=186.6 $ 190 k, 9 uA with the bit high, settles the gates within 20 ns

* band0, 1 unit cell
Xc1p tankp s1p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc1n tankn s1n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs1 s1p gate0 s1n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd1p s1p gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd1n s1n gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr1p tankp s1p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr1n tankn s1n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level

* band1, 2 unit cells
Xc2p tankp s2p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc2n tankn s2n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs2 s2p gate1 s2n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd2p s2p gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd2n s2n gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr2p tankp s2p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr2n tankn s2n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc3p tankp s3p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc3n tankn s3n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs3 s3p gate1 s3n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd3p s3p gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd3n s3n gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr3p tankp s3p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr3n tankn s3n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level

* band2, 4 unit cells
Xc4p tankp s4p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc4n tankn s4n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs4 s4p gate2 s4n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd4p s4p gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd4n s4n gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr4p tankp s4p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr4n tankn s4n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc5p tankp s5p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc5n tankn s5n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs5 s5p gate2 s5n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd5p s5p gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd5n s5n gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr5p tankp s5p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr5n tankn s5n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc6p tankp s6p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc6n tankn s6n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs6 s6p gate2 s6n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd6p s6p gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd6n s6n gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr6p tankp s6p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr6n tankn s6n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc7p tankp s7p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc7n tankn s7n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs7 s7p gate2 s7n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd7p s7p gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd7n s7n gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr7p tankp s7p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr7n tankn s7n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level

* band3, 8 unit cells
Xc8p tankp s8p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc8n tankn s8n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs8 s8p gate3 s8n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd8p s8p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd8n s8n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr8p tankp s8p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr8n tankn s8n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc9p tankp s9p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc9n tankn s9n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs9 s9p gate3 s9n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd9p s9p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd9n s9n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr9p tankp s9p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr9n tankn s9n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc10p tankp s10p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc10n tankn s10n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs10 s10p gate3 s10n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd10p s10p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd10n s10n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr10p tankp s10p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr10n tankn s10n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc11p tankp s11p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc11n tankn s11n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs11 s11p gate3 s11n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd11p s11p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd11n s11n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr11p tankp s11p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr11n tankn s11n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc12p tankp s12p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc12n tankn s12n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs12 s12p gate3 s12n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd12p s12p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd12n s12n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr12p tankp s12p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr12n tankn s12n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc13p tankp s13p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc13n tankn s13n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs13 s13p gate3 s13n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd13p s13p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd13n s13n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr13p tankp s13p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr13n tankn s13n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc14p tankp s14p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc14n tankn s14n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs14 s14p gate3 s14n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd14p s14p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd14n s14n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr14p tankp s14p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr14n tankn s14n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xc15p tankp s15p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xc15n tankn s15n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ unit, 59 fF each side
Xs15 s15p gate3 s15n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 33 ohm on, Q about 40 with the unit pair at 4 GHz, so the bank takes a tenth of the tank's loss at band 15
Xd15p s15p gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xd15n s15n gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only sets the DC level
Xr15p tankp s15p vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level
Xr15n tankn s15n vss sky130_fd_pr__res_high_po_0p35 l=98 $ 100 k, holds the off switch at the tank level

.ends cap_bank
