* Prescaler block testbench
.include header.spice
.include $ROOT/spice/prescaler.spice

.param fclk=4e9
.param tmc=1

* inverter for the drivers
.subckt inverter a y vdd vss wn=1 wp=2
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends inverter

* vco_buf stand-in behind a 50 ohm source
.subckt driver src y vdd vss
Rsource src a 50
X1 a b vdd vss inverter wn=1.5 wp=3 $ half of the last stage
X2 b y vdd vss inverter wn=3 wp=6 $ the output stage of vco_buf
.ends driver

* S counter stand-in, a TSPC divide-by-2 clocked by out
.subckt toggle clk q vdd vss
Xp1 a qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
Xp2 s1 clk a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
Xn1 s1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half width, keeps the input light
Xp3 s2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
Xn2 s2 s1 b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
Xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
Xp4 qb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
Xn4 qb clk c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
Xn5 c s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, a small counter flip-flop
X1 qb q vdd vss inverter wn=1 wp=2 $ drives the mc pin
.ends toggle

* P and S counter clock inputs and their wire
.subckt counters out
Cp out 0 8f $ P counter clock input, estimate
Cs out 0 8f $ S counter clock input, estimate
Cw out 0 10f $ wire, estimate
.ends counters

Vdd vdd 0 {vdd}
Vclk src 0 pulse(0 {vdd} 0 30e-12 30e-12 {0.5/fclk-30e-12} {1/fclk})

* a: mc high, divide by 2
Vsupa vdda 0 {vdd}
Xdrva src clka vdd 0 driver
Vclkmeter clka clkpa 0
Xmca 0 mca vdd 0 inverter
Xa vdda 0 clkpa mca outa prescaler
Xloada outa counters

* b: mc low, divide by 3
Vsupb vddb 0 {vdd}
Xdrvb src clkb vdd 0 driver
Xmcb vdd mcb vdd 0 inverter
Xb vddb 0 clkb mcb outb prescaler
Xloadb outb counters

* c: mc toggled on every out edge, 2 and 3 in turn
Vsupc vddc 0 {vdd}
Xdrvc src clkc vdd 0 driver
Xtoggle outc mcc vdd 0 toggle
Xc vddc 0 clkc mcc outc prescaler
Xloadc outc counters

* d: mc falls once, at tmc, for the DFF1 wake-up
Vsupd vddd 0 {vdd}
Xdrvd src clkd vdd 0 driver
Vmcd mcsrc 0 pulse(0 {vdd} {tmc} 30e-12 30e-12 1 2)
Xmcd mcsrc mcd vdd 0 inverter
Xd vddd 0 clkd mcd outd prescaler
Xloadd outd counters

.options method=trap
.control
set num_threads=1

* ratios and current over the oscillator range, then up to fmax
set fmax_fixed = 0
set fmax_switching = 0
set fmax_previous = 0
foreach f 3.5e9 4.0e9 4.8e9 5.2e9 5.6e9 6.0e9 6.4e9 6.8e9 7.2e9 7.6e9 8.0e9 8.4e9 8.8e9
  alterparam fclk = $f
  alterparam tmc = 1
  reset
  save all @m.xa.xheader.msky130_fd_pr__pfet_01v8[id] @m.xb.xheader.msky130_fd_pr__pfet_01v8[id]
  let period = 1 / $f
  let tstop = 44 * period
  let tstep = period / 100
  tran $&tstep $&tstop 0 $&tstep
  let vth = 0.5 * v(vdd)[0]
  let n = length(time)
  let want_a = 2
  let want_b = 3
  let want_c = 0

  * clock periods between out edges 3 to 12
  foreach dut a b c
    let above = v(out$dut) gt vth
    let rises = above[1,n-1] - above[0,n-2]
    let found = mean(rises gt 0.5) * (n - 1)
    if found lt 13
      echo "f $f $dut: only $&found out edges"
      let bad_$dut = 1
    else
      let edges = vector(10)
      foreach k 0 1 2 3 4 5 6 7 8 9
        let rise = $k + 3
        meas tran edge when v(out$dut)=$&vth rise=$&rise
        let edges[$k] = edge
      end
      let counts = floor((edges[1,9] - edges[0,8]) / period + 0.5)
      let t1_$dut = edges[0]
      let t2_$dut = edges[8]
      echo "f $f $dut: clock periods per out period" $&counts
      let want = want_$dut
      let bad_$dut = 0
      if want gt 0
        if vecmax(counts) gt want | vecmin(counts) lt want
          let bad_$dut = 1
        end
      else
        let pairs = counts[0,7] + counts[1,8]
        if vecmax(pairs) gt 5 | vecmin(pairs) lt 5 | vecmax(counts) gt 3 | vecmin(counts) lt 2
          let bad_$dut = 1
        end
      end
    end
  end
  if bad_a gt 0 | bad_b gt 0
    echo "f $f: FAIL in a fixed mode"
    break
  end
  set fmax_fixed = $f
  if bad_c gt 0
    echo "f $f: FAIL with mc switching on every out edge"
  else
    if $fmax_switching eq $fmax_previous
      set fmax_switching = $f
    end
  end

  * supply current, DFF1 header current and q1 left floating in divide-by-2
  meas tran ia avg i(vsupa) from=$&t1_a to=$&t2_a
  meas tran ib avg i(vsupb) from=$&t1_b to=$&t2_b
  meas tran ha avg @m.xa.xheader.msky130_fd_pr__pfet_01v8[id] from=$&t1_a to=$&t2_a
  meas tran hb avg @m.xb.xheader.msky130_fd_pr__pfet_01v8[id] from=$&t1_b to=$&t2_b
  meas tran q1peak max v(xa.q1) from=$&t1_a to=$&t2_a
  let ia_ua = -1e6 * ia
  let ib_ua = -1e6 * ib
  let ha_na = 1e9 * abs(ha)
  let hb_na = 1e9 * abs(hb)
  echo "f $f: supply uA div2 $&ia_ua div3 $&ib_ua"
  echo "f $f: DFF1 header nA div2 $&ha_na div3 $&hb_na, q1 peak in div2 $&q1peak V"

  * clock input charge on one rising edge
  meas tran clkrise when v(clkpa)=$&vth rise=20
  let q_from = clkrise - period / 4
  let q_to = clkrise + period / 4
  meas tran qclk integ i(vclkmeter) from=$&q_from to=$&q_to
  let cin_ff = 1e15 * qclk / v(vdd)[0]
  echo "f $f: clk input charge per rising edge over vdd $&cin_ff fF"
  set fmax_previous = $f
end
echo "fmax_fixed_hz" $fmax_fixed
echo "fmax_switching_hz" $fmax_switching

* mc setup of DFF1: mc has been high since the start, so DFF1 wakes from off
foreach fsetup 4.8e9 4.0e9
  alterparam fclk = $fsetup
  alterparam tmc = 1
  reset
  let period = 1 / $fsetup
  let tstop = 30 * period
  let tstep = period / 100
  set period = "$&period"
  set tstop = "$&tstop"
  set tstep = "$&tstep"
  tran $tstep $tstop 0 $tstep
  let vth = 0.5 * v(vdd)[0]
  meas tran clkfirst when v(clkd)=$&vth rise=2
  meas tran q2rise when v(xd.q2)=$&vth rise=8
  let decision = clkfirst + $period * floor((q2rise - clkfirst) / $period)
  meas tran outrise when v(outd)=$&vth rise=1 td=$&decision
  let clk_to_out = outrise - decision
  let clk_to_out_ps = 1e12 * clk_to_out
  set clk_to_out = "$&clk_to_out"
  echo "f $fsetup: clk to out $&clk_to_out_ps ps at the deciding edge"
  set decision = "$&decision"
  let early = decision - 2 * $period + 40e-12
  let late = decision
  set early = "$&early"
  set late = "$&late"
  set lead_pass = -1
  set lead_fail = -1

  * bisect the mc fall time against the deciding edge
  foreach step 1 2 3 4 5 6 7
    let middle = 0.5 * ($early + $late)
    set middle = "$&middle"
    alterparam tmc = $middle
    reset
    tran $tstep $tstop 0 $tstep
    let vth = 0.5 * v(vdd)[0]
    let n = length(time)
    meas tran mcfall when v(mcd)=$&vth fall=1
    let lead = $decision - mcfall
    let above = v(outd) gt vth
    let later = time gt $decision
    let rises = (above[1,n-1] - above[0,n-2]) * later[1,n-1]
    let found = mean(rises gt 0.5) * (n - 1)
    let count = 0
    if found gt 2
      meas tran outfirst when v(outd)=$&vth rise=1 td=$decision
      meas tran outsecond when v(outd)=$&vth rise=2 td=$decision
      let count = floor((outsecond - outfirst) / $period + 0.5)
    end
    if count eq 3
      set early = "$middle"
      set lead_pass = "$&lead"
    else
      set late = "$middle"
      set lead_fail = "$&lead"
    end
  end
  if $lead_pass lt 0
    echo "f $fsetup: FAIL, divide-by-3 never starts"
  else
    let lead_ps = 1e12 * $lead_pass
    let margin_ps = 1e12 * (2 * $period - $clk_to_out - $lead_pass)
    echo "f $fsetup: mc must fall $&lead_ps ps before the deciding edge"
    echo "f $fsetup: out rising to mc falling must take at most $&margin_ps ps"
  end
end
.endc
.end
