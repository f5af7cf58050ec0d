Bias: sink currents against pin voltage, Iref Rb/VDD, vmid, preset of C1, stability and supply current
.include header.spice
.include $ROOT/spice/bias.spice

* block with the diode loads of cp and vco_core
vsup vdd 0 {vdd}
vensrc ensrc 0 dc {vdd} pulse(0 {vdd} 50n 100p 100p 10u 20u)
ren ensrc en 50
xdut vdd 0 en cp vco mid bias
vload load 0 {vdd}
vicp load cpload 0
xcpload cp cp cpload load sky130_fd_pr__pfet_01v8 w=50 l=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
vivco load vcoload 0
xvcoload vco vco vcoload load sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* preset path into C1, switch and wire
rpreset mid c1 1k
cone c1 0 80p
cmid mid 0 2p
iacmid mid 0 dc 0 ac 1

* Rb at this corner
vrb rbtop 0 1
xrb1 rbtop rbm 0 sky130_fd_pr__res_high_po w=1 l=33.46
xrb2 rbm 0 0 sky130_fd_pr__res_high_po w=1 l=33.46

* second copy with preset off, for load and supply steps
vsuplight vddlight 0 dc {vdd} pulse({vdd} {vdd+0.05} 3.8u 10n 10n 1u 2u)
xlight vddlight 0 vddlight pinlight1 pinlight2 midlight bias
vpinlight1 pinlight1 0 0.7
vpinlight2 pinlight2 0 0.7
clight midlight 0 2p
istep midlight 0 dc 0 pulse(0 10u 3.2u 1n 1n 0.4u 2u) ac 1

* noise probe on one sink of the second copy
hsense sinknoise 0 vpinlight1 1
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k

* third copy already on, C1 held at the top of the tuning window, preset through the C1 switch of lf
vsupheld vddheld 0 {vdd}
xheld vddheld 0 vddheld pinheld1 pinheld2 midheld bias
vpinheld1 pinheld1 0 0.7
vpinheld2 pinheld2 0 0.7
cheld midheld 0 2p
vpresetsrc presetsrc 0 dc 0 pulse(0 {vdd} 1u 100p 100p 10u 20u)
rpresetsrc presetsrc presetheld 50
xswitch midheld presetheld c1held 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
coneheld c1held 0 80p
.ic v(c1held)=1.3

.control
set num_threads=1
option method=trap noinit

* enabled operating point
op
let vdd_v = v(vdd)
let rb = -1/i(vrb)
let icp = i(vicp)
let ivco = i(vivco)
let ratio_cp = icp*rb/vdd_v
let ratio_vco = ivco*rb/vdd_v
let vmid = v(mid)
let vmid_ratio = vmid/vdd_v
let isupply = -i(vsup)
let itotal = isupply + icp + ivco
print vdd_v rb icp ivco ratio_cp ratio_vco v(cp) v(vco) vmid vmid_ratio isupply itotal

* sink current against pin voltage
dc vload 1.0 2.8 0.01
let pcp = v(cp)
let pvco = v(vco)
let incp = (pcp ge 0.9) & (pcp le 1.3)
let invco = (pvco ge 0.9) & (pvco le 1.3)
let widecp = (pcp ge 0.5) & (pcp le 1.3)
let cpmax = vecmax(i(vicp)*incp)
let cpmin = -vecmax(-i(vicp)*incp - (1-incp))
let vcomax = vecmax(i(vivco)*invco)
let vcomin = -vecmax(-i(vivco)*invco - (1-invco))
let widemax = vecmax(i(vicp)*widecp)
let widemin = -vecmax(-i(vicp)*widecp - (1-widecp))
let span_cp_pct = 100*(cpmax-cpmin)/cpmin
let span_vco_pct = 100*(vcomax-vcomin)/vcomin
let span_cp_wide_pct = 100*(widemax-widemin)/widemin
print cpmin cpmax span_cp_pct vcomin vcomax span_vco_pct span_cp_wide_pct
wrdata bias_sweep.txt pcp i(vicp) pvco i(vivco)

* output impedance of vmid, preset on and off
ac dec 20 1k 1g
let zpreset = mag(v(mid))
let zlight = mag(v(midlight))
meas ac zpreset_1k find zpreset at=1k
meas ac zpreset_peak max zpreset
meas ac zlight_1k find zlight at=1k
meas ac zlight_peak max zlight

* noise of one sink current, in A/rtHz
noise v(sinknoise) vnoisein dec 10 1k 100meg
setplot noise1
let inoise = onoise_spectrum
print inoise[20] inoise[30] inoise[40]
setplot const

* disabled
alter vensrc dc=0
op
let ioff = -i(vsup)
print ioff v(mid) v(xdut.mirror) v(cp)

* en rising with C1 behind the preset switch
tran 0.5n 4.5u 0 1n
meas tran ten when v(en)=0.9 rise=1
meas tran vfinal find v(c1) at=3u
let err = abs(v(c1) - vfinal)
meas tran tlast when err=5m cross=last
let settle = tlast - ten
print settle
meas tran icp_start find i(vicp) at=3u

* preset of C1 from 1.3 V
meas tran vheld find v(c1held) at=0.99u
meas tran vheld_final find v(c1held) at=3u
let errheld = abs(v(c1held) - vheld_final)
meas tran theld when errheld=5m cross=last
let settle_from_top = theld - 1u
print settle_from_top

* 10 uA load step on vmid with 2 pF
meas tran vlight find v(midlight) at=3.19u
meas tran dip min v(midlight) from=3.2u to=3.6u
meas tran peak max v(midlight) from=3.6u to=3.8u
meas tran vlight_held find v(midlight) at=3.59u
meas tran vlight_end find v(midlight) at=3.79u
meas tran vlight_low min v(midlight) from=3.65u to=3.79u
let ring_mid_mv = 1000*(vlight_end - vlight_low)
print ring_mid_mv

* 50 mV supply step, sink current of the second copy
let isink = -i(vpinlight1)
meas tran ilight find isink at=3.79u
meas tran ilight_end find isink at=4.5u
meas tran ilight_peak max isink from=3.8u to=4.5u
meas tran ilight_low min isink from=3.9u to=4.5u
let step_overshoot_pct = 100*(ilight_peak - ilight_end)/(ilight_end - ilight)
let step_ring_pct = 100*(ilight_end - ilight_low)/(ilight_end - ilight)
print step_overshoot_pct step_ring_pct
wrdata bias_tran.txt v(en) v(mid) v(c1) i(vicp) v(midlight) isink
.endc
.end
