* LC oscillator core: complementary cross-coupled pair under a PMOS tail

.subckt vco_core vdd vss en iref tankp tankn settle

* bias mirror
Xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 uA at |VGS| 1.14 V, L 0.3 to match the tail
Xoff iref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only parks the mirror at vdd

* tail gate filter
* The tail copies iref 200 times and the tank moves about -88 kHz per uA of
* tail current, so the bias block's noise must not reach the tail gate. The
* filter's corner sits near 10 kHz, where the loop suppresses the oscillator by
* over 60 dB. settle shorts the resistor while the controller presets the loop,
* so that the tail settles within the VCO state; the 20 uA reference slews the
* filter capacitor in about 0.45 us.
Xfilter iref tgate vss sky130_fd_pr__res_high_po_0p35 l=1960 $ 2 Mohm, corner near 10 kHz with Xfiltercap and the tail gate
Xfiltercap vdd tgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 6.6 pF in inversion, 8 pF with the tail gate, slewed by 20 uA in 0.45 us
Xsettle iref settle tgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 kohm beside the diode's 7.7 kohm, so the gate settles in about 60 ns

* tail
Xtail tail tgate vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.3 nf=24 ad=87 as=94.25 pd=607 ps=657.5 $ 200 times the diode, 3 mA while the swing pulls the tail toward triode
Xct1 tail vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ shorts the second harmonic at the tail

* cross-coupled pair
Xp1 tankp tankn tail vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ low |VGS| so the tail keeps 0.3 V
Xp2 tankn tankp tail vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ low |VGS| so the tail keeps 0.3 V
Xn1 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm matched to the PMOS pair
Xn2 tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm matched to the PMOS pair
Cwp tankp vss 5f $ wire, estimate
Cwn tankn vss 5f $ wire, estimate

.ends vco_core
