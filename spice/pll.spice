* FUKAL top level: wires the leaves and the vco and divider parents
.subckt pll vdd vss ref_in clk_out tankp tankn clk_ctl fdiv inwin en_bias en_vco en_cp preset
+ band3 band2 band1 band0 s1 s0 icp1 icp0

* the reference buffer runs whenever vdd is up, because the controller's clock comes from it
Xref vdd vss vdd ref_in ref clk_ctl ref_buf
Xbias vdd vss en_bias iref_cp iref_vco vmid bias

Xpfd vdd vss ref fdiv up upb dn dnb inwin preset pfd
Xcp vdd vss en_cp iref_cp icp1 icp0 up upb dn dnb cp_out cp
Xlf vss cp_out vtune vmid preset lf

Xvco vdd vss en_vco iref_vco vtune band3 band2 band1 band0 tankp tankn preset vco
Xvbuf vdd vss en_vco tankp clk_div vco_buf
Xdiv vdd vss clk_div s1 s0 fdiv divider
Xobuf vdd vss en_vco tankn clk_out out_buf
.ends pll
