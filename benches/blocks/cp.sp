Charge pump currents, match, charge per cycle, loads and supply current
.include header.spice
.include $ROOT/spice/cp.spice

.param c1=0 c0=0 vo=0.8 enable=1 lk=0

* supply, bias and code
vdd vdd 0 dc {vdd}
ibias iref 0 dc 20u
rbias iref 0 5meg
ven en 0 dc {vdd*enable}
vicp1 icp1 0 dc {vdd*c1}
vicp0 icp0 0 dc {vdd*c0}

* switch drive, 50 ohm and 50 ps edges
.param t1=100n t2=300n w=3n e=50p
vup upsrc 0 pwl(0 0 {t1} 0 {t1+e} {vdd} {t1+w} {vdd} {t1+w+e} 0 {t2} 0 {t2+e} {vdd} {t2+w} {vdd} {t2+w+e} 0)
vupb upbsrc 0 pwl(0 {vdd} {t1} {vdd} {t1+e} 0 {t1+w} 0 {t1+w+e} {vdd} {t2} {vdd} {t2+e} 0 {t2+w} 0 {t2+w+e} {vdd})
vdn dnsrc 0 pwl(0 0 {t1} 0 {t1+e} {vdd} {t1+w} {vdd} {t1+w+e} 0)
vdnb dnbsrc 0 pwl(0 {vdd} {t1} {vdd} {t1+e} 0 {t1+w} 0 {t1+w+e} {vdd})
vupl uplock upsrc pulse(0 {vdd*lk} 20n {e} {e} 200p 8n)
vupbl upblock upbsrc pulse(0 {-vdd*lk} 20n {e} {e} 200p 8n)
vdnl dnlock dnsrc pulse(0 {vdd*lk} 20n {e} {e} 200p 8n)
vdnbl dnblock dnbsrc pulse(0 {-vdd*lk} 20n {e} {e} 200p 8n)
rup uplock up 50
rupb upblock upb 50
rdn dnlock dn 50
rdnb dnblock dnb 50

* out held by the filter's node voltage
vout out 0 dc {vo} ac 0
xcp vdd 0 en iref icp1 icp0 up upb dn dnb out cp

.control
set num_threads=1
option method=trap
* currents and match at every code and out
* Both pairs steer to out together for the match, and up alone for Iup. Idn is
* taken as their difference, because dn alone lets dump rise and the trim move.
echo "code out_v iup idn iup_minus_idn match_pct dump_offset_mv"
foreach code 0 1 2 3
  if $code = 0
    alterparam c1=0
    alterparam c0=0
  end
  if $code = 1
    alterparam c1=0
    alterparam c0=1
  end
  if $code = 2
    alterparam c1=1
    alterparam c0=0
  end
  if $code = 3
    alterparam c1=1
    alterparam c0=1
  end
  foreach vo 0.35 0.5 0.65 0.8 0.95 1.1 1.3
    alterparam vo=$vo
    reset
    tran 10p 310n 0 100p
    meas tran both avg i(vout) from=101.5n to=103n
    meas tran iup avg i(vout) from=301.5n to=303n
    meas tran dump find v(xcp.dump) at=99n
    meas tran hold find v(out) at=99n
    let idnpos = iup-both
    let match = 100*both/iup
    let dumpmv = 1000*(dump-hold)
    echo "row $code $vo $&iup $&idnpos $&both $&match $&dumpmv"
  end
end

* charge per cycle, 200 ps up and dn together at 125 MHz
alterparam c1=0
alterparam c0=0
alterparam lk=1
alterparam t1=1u
alterparam t2=1u
echo "lock out_v charge_fc phase_error_ps idd_ua"
foreach vo 0.35 0.8 1.3
  alterparam vo=$vo
  reset
  tran 5p 220n 0 10p
  meas tran q integ i(vout) from=140n to=220n
  meas tran idd avg i(vdd) from=140n to=220n
  let qfc = 1e15*q/10
  let pe = 1e12*(q/10)/0.25e-3
  let iddua = -1e6*idd
  echo "lock $vo $&qfc $&pe $&iddua"
end
wrdata cp_lock.txt v(out) v(xcp.dump) v(xcp.psrc) v(xcp.nsink) i(vout)

* output and pin capacitance at 100 MHz, switches idle
alterparam lk=0
echo "cap node out_v c_ff"
foreach vo 0.35 0.8 1.3
  alterparam vo=$vo
  reset
  alter vout ac=1
  ac lin 1 100meg 100meg
  let cff = -1e15*imag(i(vout))/(2*pi*1e8)
  echo "cap out $vo $&cff"
end
alter vout ac=0
alterparam vo=0.8
reset
foreach pin vup vupb vdn vdnb
  alter $pin ac=1
  ac lin 1 100meg 100meg
  let cff = -1e15*imag(i($pin))/(2*pi*1e8)
  echo "cap $pin 0.8 $&cff"
  alter $pin ac=0
end

* supply, reference pin and disabled state
op
let idd = -1e6*i(vdd)
let vref = v(iref)
echo "idle idd_ua $&idd iref_v $&vref"
alterparam enable=0
reset
op
let idd = -1e6*i(vdd)
let ioff = 1e9*i(vout)
echo "disabled idd_ua $&idd iout_na $&ioff"
.endc
.end
