* LC oscillator: core, varactor and coarse bank on one tank

.subckt vco vdd vss en iref vtune band3 band2 band1 band0 tankp tankn settle
Xcore vdd vss en iref tankp tankn settle vco_core
Xvar vss tankp tankn vtune vdd settle varactor
Xbank vdd vss tankp tankn band3 band2 band1 band0 cap_bank
.ends vco
