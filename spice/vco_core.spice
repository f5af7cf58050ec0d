* LC oscillator core: complementary cross-coupled pair under a PMOS tail

.subckt vco_core vdd vss en iref tankp tankn settle

* bias mirror
Xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 uA at |VGS| 1.14 V, L 0.3 to match the tail
Xoff iref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only parks the mirror at vdd

* tail gate filter
* The tail copies iref 185 times and the tank's frequency moves with the tail
* current, so the bias block's noise must not reach the tail gate. The filter's
* corner sits near 10 kHz, where the loop suppresses the oscillator by over
* 60 dB. settle shorts the resistor while the controller presets the loop, so
* that the tail settles within the VCO state; the 20 uA reference slews the
* filter capacitor in about 0.45 us.
Xfilter iref tgate vss sky130_fd_pr__res_high_po_0p35 l=1960 $ 2 Mohm, corner near 10 kHz with Xfiltercap and the tail gate
Xfiltercap vdd tgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 6.6 pF in inversion, about 8 pF with the tail gate, slewed by 20 uA in 0.45 us
Xsettle iref settle tgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 kohm beside the diode's 7.7 kohm, so the gate settles in about 60 ns

* tail
Xtail tail tgate vdd vdd sky130_fd_pr__pfet_01v8 w=555 l=0.3 nf=24 ad=80.475 as=87.1812 pd=561.96 ps=608.79 $ 185 times the diode, for 0.92 V of swing at band 15 at ss and 2.85 mA running at tt, inside the 3 mA budget
Xct1 tail vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ shorts the second harmonic at the tail

* cross-coupled pair
* Both pairs are low-threshold devices. With the standard ones the two gate drops
* took the whole 1.71 V at -40 C on the slow corner and the tail fell to 0.5 mA.
Xp1 tankp tankn tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ |VGS| 0.28 V below the standard pfet's at -40 C; L 0.35 is the shortest of this device
Xp2 tankn tankp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ |VGS| 0.28 V below the standard pfet's at -40 C; L 0.35 is the shortest of this device
Xn1 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ low threshold; 100 um for a start margin over 3 at band 15 on the cold slow corner
Xn2 tankn tankp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ low threshold; 100 um for a start margin over 3 at band 15 on the cold slow corner

.ends vco_core
