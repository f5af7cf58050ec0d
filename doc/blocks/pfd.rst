Phase-frequency detector
========================

The pfd leaf compares the reference (ref) with the divider output (fb) and drives the
switch gates of the charge pump. It is a tri-state detector built from two static
flip-flops and a delayed AND reset. In lock both up and dn pulse for the reset time, so
the pump always switches and there is no dead zone. A second path measures how long
either pulse stays high and hands the lock detector one inwin bit each reference cycle.

Flip-flops and reset
--------------------

The D input of each flip-flop is tied high, which leaves two static latches. The arming
latch (up_armed) is set while its clock is low and cleared by rst. The state gate
(up_stateb) pulls low on the rising clock edge when the flip-flop is armed and stays there
through a keeper until rstb pulls it high. Because the flip-flop has to see its clock low
before it can set again, a clock that is still high when the reset ends cannot set it a
second time.

When both states are high, rst_nand falls and a 1 um PMOS charges rst_slow against a
0.7 x 1 um gate capacitor. The rstb inverter has a low switching point and starts the
reset early on that ramp. The rest of the pulse comes from the NAND, the reset driver and
the state gate.

The limits on the reset pulse and on the window are only a factor of about 1.65 apart,
so the delay elements must spread less than that over the corners. In single-stage
trials at the five corners, a minimum-length PMOS of 1 um or more that charges a gate
capacitor spread least, while narrow or long-channel pull-ups spread more and were
slowest at ss_cold. Both delays use the first kind. In the bench the reset pulse now
spreads by 1.51 and the window by 1.45 between ss_cold and ff.

Note that an edge arriving while rst is still high is lost, as in any tri-state detector.
The release of rstb is not sized for speed and we have not measured how long the
detector stays blind after a reset. It only matters for phase errors close to a full
period.

Outputs
-------

up is taken from up_state through two inverters, and upb through an always-on pass gate
and one inverter. The first inverter (0.8/1.6 um) has the delay of the pass gate, so the
crossings of up and upb agree to within about 15 ps at every corner, and the two output
inverters (1.5/3 um) are identical. dn and dnb are built the same way. The pump's up switches are
PMOS, so its output switch turns on while upb is low and its dump switch while up is low.
Its down switches are NMOS, driven by dn (output) and dnb (dump). The output stages are
sized for 10 fF, and they must grow with the pump's switches if those present more.

Phase window and inwin
----------------------

or_pulse is high while either state is high. It feeds a pulse filter of three slow
stages, each a 1 um PMOS charging a 3.3 x 1 um gate capacitor, with fast inverters
between them. When or_pulse falls, win1 discharges every slow node at once, so a pulse
shorter than the window leaves no charge behind and wide asserts only for longer pulses.
wide sets an SR latch (flag).

A static master-slave register stores the inverse of flag as inwin on the rising edge of
ref. A clear pulse of about three gate delays starts after the register has closed and
resets the flag for the next cycle. For example, a 0.3 ns phase error gives a pulse of
about 0.5 ns and inwin stays high, while a 1.2 ns error gives a 1.4 ns pulse and inwin
falls at the next reference edge. When fb leads by more than the window, the pulse spans
the reference edge and sets the flag again after the clear, so it is counted in both
cycles. The lock detector counts wide cycles, so this errs on the safe side.

Ports
-----

=======  =========  ===========================================================
Port     Direction  Description
=======  =========  ===========================================================
vdd      supply     1.71 to 1.89 V
vss      supply     ground
ref      input      reference from ref_buf, rail to rail, about 4.5 fF
fb       input      divider output from the P counter, rail to rail, about 4.5 fF
up       output     high while ref leads, gate of the pump's up dump switch
upb      output     complement of up, low turns on the pump's up output switch
dn       output     high while fb leads, gate of the pump's down output switch
dnb      output     complement of dn, gate of the pump's down dump switch
inwin    output     registered on the rising edge of ref, high when neither pulse
                    of the cycle just ended outlasted the window
=======  =========  ===========================================================

Each of up, upb, dn and dnb is loaded with 6 fF of gate and 4 fF of wire until the pump
is known, and inwin with 20 fF of gate and 30 fF of wire.

Results
-------

The bench (benches/blocks/pfd.sp) drives ref and fb from pulse sources through 1 kohm
with 50 ps edges and lets fb drift against ref by a fixed step each reference cycle.
Three runs cover -2.1 to +2.0 ns in 100 ps steps, -110 to +100 ps in 10 ps steps, and
the window edge from 0.185 to 0.8 ns in 15 ps steps. ``python3 benches/blocks/pfd.py
CORNER`` runs the deck and prints every figure below. Every figure is from the schematic.

=====================================  =======  =======  =======  ========  ==========  ===========
Figure                                 tt       ss       ff       ss_cold   ff_hot_low  Limit
=====================================  =======  =======  =======  ========  ==========  ===========
Reset pulse at zero phase (ps)         187.2    235.5    159.0    240.5     182.3       150 to 250
Gain over -2 to +2 ns                  1.001    1.002    1.001    1.002     1.002
Gain over -0.1 to +0.1 ns              1.10     1.12     1.09     1.13      1.10
Offset near lock (ps)                  0.4      0.2      0.5      0.5       0.2
Skew of up/upb or dn/dnb (ps)          6.4      10.0     4.4      15.4      5.1         about 20
Window, inside to outside (ps)         646-661  770-785  588-603  839-854   608-623     550 to 900
inwin after 0.3 ns / 1.2 ns errors     1 / 0    1 / 0    1 / 0    1 / 0     1 / 0
Supply current at 125 MHz (uA)         61.8     61.4     61.9     56.2      65.1        200 at tt
Input capacitance of ref and fb (fF)   4.5      4.9      4.4      4.7       4.7
=====================================  =======  =======  =======  ========  ==========  ===========

The phase errors of the inwin row are taken with both signs, and the offset is the
intercept of the line fitted over the fine run.

The gain is the slope of (up width - dn width) against the phase error over the coarse
run. Around lock the slope is about 10% higher, because the pulse of the lagging side is
a few picoseconds longer when both flip-flops set together than when they set apart.
There is no flat region, so the detector has no dead zone. The window is given as the
widest pulse that left inwin high and the narrowest that pulled it low. The supply current
is the mean over the fine run near lock.

Failures
--------

- The first reset delay and window used narrow (0.42 um) or long-channel (L 0.3 to 0.5)
  PMOS pull-ups. Their delay spread too far over the corners. In the bench at ss_cold
  the reset pulse reached 247 ps and the window 1.02 ns, above its limit. Long
  channels had looked better between ss and ff, but they are slowest at ss_cold. Both
  delays now use a 1 um minimum-length PMOS charging a gate capacitor.
- The first window filter released its slow stages one after the other through weak
  inverters. The release was slower than the charge, which shortened the window and made
  it depend on the corner. Every slow node is now discharged from win1 directly.
- With a 0.5/1 um inverter against the pass gate, up and upb crossed up to 21 ps apart
  in a short two-cycle run at ff. A 0.8/1.6 um inverter brings it to 4 ps at ff and 15 ps at ss_cold.
- At ff the operating point started the bench with up already set, so the detector ran
  on the other branch of its characteristic (up high for a period less the phase error)
  until it slipped a cycle. The bench now starts both flip-flops clear with ``.ic``.
