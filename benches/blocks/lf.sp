Loop filter: impedance against the ideal network, preset of C1 and hold leakage
.include header.spice
.include $ROOT/spice/lf.spice

* filter under test, fed by a current
iac 0 out dc 0 ac 1
xlf 0 out tune mid preset lf
vmid vmidsrc 0 dc 0.8
rmid vmidsrc mid 200
vpreset presetsrc 0 dc 0 pulse(0 {vdd} 20n 50p 50p 1u 100u)
rpreset presetsrc preset 50

* held copies, preset low, starting at the window ends
xhigh 0 hout htune hmid 0 lf
vhmid hmid 0 dc 0.8
xlow 0 lout ltune lmid 0 lf
vlmid lmid 0 dc 0.8

* ideal network with the drawn values and the wire estimate
iref 0 iout dc 0 ac 1
r1 iout izero 12.87k
c1 izero 0 80p
c2 iout 0 0.65p
r3 iout itune 2.33k
c3 itune 0 1.81p

.control
set num_threads=1
option method=trap

* impedance and transfer
ac dec 20 1k 1g
let zout = mag(v(out))
let ztune = mag(v(tune))
let zout_ideal = mag(v(iout))
let ztune_ideal = mag(v(itune))
let errout = 100*(zout/zout_ideal-1)
let errtune = 100*(ztune/ztune_ideal-1)
let phtune = 180/pi*cph(v(tune))
let phtune_ideal = 180/pi*cph(v(itune))
meas ac zout_10k find zout at=10k
meas ac zout_ideal_10k find zout_ideal at=10k
meas ac ztune_1p7m find ztune at=1.7e6
meas ac ztune_ideal_1p7m find ztune_ideal at=1.7e6
meas ac ph_1p7m find phtune at=1.7e6
meas ac ph_ideal_1p7m find phtune_ideal at=1.7e6
meas ac ztune_20m find ztune at=20e6
meas ac ztune_ideal_20m find ztune_ideal at=20e6
meas ac errtune_max max errtune from=1k to=100meg
meas ac errtune_min min errtune from=1k to=100meg
meas ac errout_max max errout from=1k to=100meg
meas ac errout_min min errout from=1k to=100meg
wrdata lf_ac.txt zout ztune zout_ideal ztune_ideal

* preset of C1 from 0 V
alter iac dc=0
tran 0.2n 1.5u 0 1n uic
meas tran t90 when v(xlf.zero)=0.72 rise=1
meas tran t99 when v(xlf.zero)=0.792 rise=1
meas tran vzero_end find v(xlf.zero) at=1.0u
meas tran vtune_end find v(tune) at=1.0u
meas tran vout_end find v(out) at=1.0u
meas tran vtune_release find v(tune) at=1.4u
wrdata lf_preset.txt v(xlf.zero) v(out) v(tune) v(mid)

* hold leakage over 10 us
tran 10n 10u 0 50n uic
meas tran high_start find v(htune) at=1n
meas tran high_end find v(htune) at=10u
meas tran low_start find v(ltune) at=1n
meas tran low_end find v(ltune) at=10u
let drift_high_uv = 1e6*(high_end-high_start)
let drift_low_uv = 1e6*(low_end-low_start)
print drift_high_uv drift_low_uv
.endc

.ic v(xlf.zero)=0 v(out)=0 v(tune)=0 v(mid)=0
.ic v(xhigh.zero)=1.3 v(hout)=1.3 v(htune)=1.3
.ic v(xlow.zero)=0.35 v(lout)=0.35 v(ltune)=0.35
.end
