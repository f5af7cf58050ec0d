Phase-frequency detector
========================

The pfd leaf compares the reference (ref) with the divider output (fb) and drives the
charge pump's switch drivers. It is a tri-state detector built from two static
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

The fb side's set stack is 5 % wider than the ref side's (1.05 against 1.0 um). In
the macro fb comes from the P counter's driver with edges of about 55 ps (10 to 90 % at
tt), while ref_buf gives 32 ps, and with equal stacks the slower edge set dn about 6 ps
later after its mid-rail crossing than ref set up. A 2.5 % trim took out about half of
that and centred the offset at tt and ss, but left ss_cold at -12.18 ps with vtune at
0.35 V. The 5 % trim moves the offset by about +2.5 ps at every corner, which centres it
between ss_cold and ff_hot_low (see Offset with the pump). A bench that drives both
inputs with equal edges therefore reads a few ps toward fb.

The hold input keeps the detector clear while the loop filter is preset. It turns the
rstb inverter into a NOR, with a 0.42 um NMOS from rstb to ground and a 0.84 um PMOS in
series above the release device. While hold is high, rstb stays low, so both state gates
are pulled high, both set stacks are cut and rst keeps both arming latches cleared. up
and dn then stay low whatever ref and fb do. When hold falls, rstb rises through the
release path as after any reset, and the first edge of each input after it arms and sets
its flip-flop as usual. The series PMOS sits on the supply side of the release device, so
rstb carries only one more small drain, and the reset pulse moved by less than 0.5 ps (see
Results). Inside pll, hold is wired to preset, as the filter's preset switches are. The
sequencer enables the pump from the VCO state on, so the pump runs with its switches idle
for the whole search, and its first pulse into the filter comes after the preset falls.
Every bench that places the pfd on its own ties hold to ground.

Note that an edge arriving while rst is still high is lost, as in any tri-state detector.
The release of rstb is not sized for speed and we have not measured how long the
detector stays blind after a reset. It only matters for phase errors close to a full
period.

Outputs
-------

up is taken from up_state through two inverters, and upb through an always-on pass gate
and one inverter. The first inverter (0.8/1.6 um) has the delay of the pass gate, so the
crossings of up and upb agree to within about 15 ps at every corner, and the two output
inverters (1.5/3 um) are identical. dn and dnb are built the same way. The pump buffers all four signals in its own skewed drivers, so each output sees the
same load of about 5 fF of driver gate plus wire, and the 20 um PMOS switches no longer
load up and upb.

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
hold     input      high holds up and dn low and both flip-flops clear, tied to
                    preset in pll, about 2 fF of gate (estimate)
=======  =========  ===========================================================

Each of up, upb, dn and dnb drives one of the pump's driver inputs (3.5 to 4 um of gate) and its
wire, and inwin 20 fF of gate and 30 fF of wire.

Results
-------

The bench (benches/blocks/pfd.sp) drives ref and fb from pulse sources through 1 kohm
with 50 ps edges and lets fb drift against ref by a fixed step each reference cycle. The
pump itself is the load of up, upb, dn and dnb (code 00, a 20 uA reference sink, out held
at 0.8 V).
Three runs cover -2.1 to +2.0 ns in 100 ps steps, -110 to +100 ps in 10 ps steps, and
the window edge from 0.185 to 0.8 ns in 15 ps steps. ``python3 benches/blocks/pfd.py
CORNER`` runs the deck and prints every figure below. Every figure is from the schematic.

The table below was taken before the pump's drivers, with every output loaded by 10 fF.
The bench with the pump as the load was run once at tt on an earlier cut (fb stack 1.05 um,
drivers at L 0.15) and gave a reset pulse of 185.8/193.2 ps (up/dn), a fine gain of 1.11,
an offset of -6.1 ps, skews of 3.6 and 5.3 ps, a window of 640 to 655 ps, inwin 1 / 0 after
0.3 / 1.2 ns and 56.2 uA.

On the present cut with the pump as the load, the bench was run at ss, ss_cold and ff on
cbb8e2a (5 % fb stack), and at ss and ss_cold on 5029e18 (2.5 % stack) for comparison. Each
run took 93 to 101 s on one core. The wider stack sets dn about 3 ps earlier, so the dn
pulse at zero phase grows by about 3 ps and the fine offset moves about 3 ps toward fb,
while the window, the skews and the current stay put.

=====================================  ========  ========  ========  ========  ========
Figure, pump load                      ss        ss_cold   ff        ss        ss_cold
                                       5 %       5 %       5 %       2.5 %     2.5 %
=====================================  ========  ========  ========  ========  ========
Reset pulse at zero phase, up/dn (ps)  233.7     243.3     158.1     234.8     243.7
                                       238.7     248.2     159.3     236.0     245.2
Fine gain                              1.112     1.128     1.091     1.114     1.128
Fine offset (ps)                       -4.2      -3.2      0.0       -0.4      -0.1
Skew up/upb, dn/dnb (ps)               7.4, 3.5  15.9,     6.1, 3.0  7.5, 3.7  15.7,
                                                 11.8                          11.9
Window, inside to outside (ps)         778-793   835-850   604-619   767-782   840-855
Supply current at 125 MHz (uA)         57.8      52.2      58.1      57.8      52.2
=====================================  ========  ========  ========  ========  ========

With the hold input in place the bench was run again at ss_cold and tt on fbb4964 (hold
tied to vss), against the same deck on fdb65c3 just before it. Each run took 80 to 101 s of
wall time on one core, two at a time.

=====================================  ============  ============  ============  ============
Figure, pump load                      ss_cold       ss_cold       tt            tt
                                       before        with hold     before        with hold
=====================================  ============  ============  ============  ============
Reset pulse at zero phase, up/dn (ps)  243.3/248.2   242.8/247.8   187.4/189.3   187.3/189.2
Fine gain                              1.128         1.141         1.101         1.113
Fine offset (ps)                       -3.2          -3.2          -1.2          -1.3
Coarse gain                            1.0018        1.0020        1.0011        1.0012
Skew up/upb, dn/dnb (ps)               15.9, 11.8    15.9, 11.8    6.2, 2.2      6.2, 2.1
Window, inside to outside (ps)         835-850       837-852       642-657       642-657
Supply current at 125 MHz (uA)         52.2          52.2          58.0          58.0
Input capacitance of ref and fb (fF)   4.7, 4.7      4.8, 4.8      4.5, 4.6      4.8, 4.9
=====================================  ============  ============  ============  ============

The reset pulse and the offset are unchanged within 0.5 ps. The fine gain rose by about 1 %
because the pulses 50 to 100 ps from zero moved by about 1 ps, which we put down to the
later release of rstb (the series PMOS) and to the solver's steps. The held-filter offset
of the Offset with the pump section was run again at ss_cold alone, on 88a84b4
(``python3 -m fukal.devenv ss_cold python3 benches/offset_window.py``, 3.0 minutes). It gave
-9.72, -7.72 and +3.12 ps at vtune 0.35, 0.80 and 1.30 V with a 242 to 243 ps reset, against
-9.72, -7.80 and +3.21 ps before. The other corners were not run again.

The dn pulse at ss_cold (248.2 ps) is the closest figure to its limit of 250 ps. In the
loop fb's slower edge sets dn later than in this bench, and the held searches at the
offset give a mean pulse of 242 to 243 ps there.

=====================================  =======  =======  =======  ========  ==========  ===========
Figure, 10 fF loads                    tt       ss       ff       ss_cold   ff_hot_low  Limit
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

Offset with the pump
--------------------

The offset that the loop sees is measured with ``fukal.offset.static_offset``. It runs
ref_buf from a 50 ohm source with 100 ps edges, fb from a copy of the P counter's last two
inverters with 20 fF of pin load, the pfd, the pump at code 00, the bias block and the loop
filter held at vtune, and finds by secant steps the phase error at the pfd inputs (rising
edges at vdd/2) at which the net charge into cp_out over a reference cycle is zero. Each run
lets the pump's replica loop settle for 80 ns and counts two cycles.

==========  ===========  ===========  ===========  ==========  ===========  ===========
Corner      0.35 V (ps)  0.80 V (ps)  1.30 V (ps)  Reset (ps)  0.35 V (ps)  0.80 V (ps)
                                                               at 2.5 %     at 2.5 %
==========  ===========  ===========  ===========  ==========  ===========  ===========
tt          -0.38        -0.38        +4.05        186 to 187
ss          +4.26        +0.93        +5.92        232 to 233
ff          -0.14        +0.01        +2.46        158
ss_cold     -9.72        -7.80        +3.21        242 to 243  -12.18       -10.54
ff_hot_low  +8.95        +4.86        +3.51        181 to 182  +6.80        +2.30
==========  ===========  ===========  ===========  ==========  ===========  ===========

These come from ``python3 -m fukal.devenv CORNER python3 benches/offset_window.py``, which
runs the search at both ends of the tuning window and at vmid with the oscillator's vtune
load, without mismatch, on the schematic of every cell. The three vtune columns and the
reset pulse are the present 5 % fb stack (tt on 0ad03b2, the other corners on cbb8e2a,
which differs only in a comment). The last two columns are the 2.5 % stack on 5029e18, at
the two corners that had not been searched before, and at 1.30 V it gave +0.48 ps at
ss_cold and +1.27 ps at ff_hot_low. The loop bench prints the same search at its own lock point as
offset_ps. The whole window lies between -9.72 ps (ss_cold, 0.35 V) and +8.95 ps
(ff_hot_low, 0.35 V), and tt stays within 4.05 ps. These figures hold with 20 fF on ``fdiv``,
the pin's load, for whose edge the fb stack is trimmed.

The first design, with the pump's switches on the detector's outputs, gave +12.7 ps at tt
and 0.8 V in the same search.

Under the kit's mismatch at ss the same search is part of the pump bench, and its ten
sign-off samples are tabled in the charge pump note (Results). On 0ad03b2 the worst is
16.51 ps (sample 5, vtune 1.30 V). In an earlier run, before the pump's amplifier well
moved to vdd, sample 10 reached -21.58 ps, and about -9.5 ps of it came from the mismatch
of the pfd's own devices.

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
- With the pump as its load the first design gave zero net charge at +12.7 ps at tt. Most
  of it was the pump's switch pairs, which lost charge in a both-off gap at every edge
  (see the pump note). The rest is fb's slower edge, which a 2.5 % wider fb stack halved.
- Output stages three times wider loaded the state nodes through a doubled first stage,
  and the reset pulse grew to 252 ps at ss. They were not kept.
- Two inverters on each input did not make the trigger independent of the input edge
  (fb still set 6 ps late) and were not kept.
- Before the hold input the pfd ran free while the filter was preset. With the pump
  enabled during the search and fdiv slow, up then drove the pump into the preset switch
  at every cycle and moved vtune away from vmid (see the charge pump note, Parked preset).
  The hold input, tied to preset in pll, fixed it.
- With the fb stack 2.5 % over the ref side, the held-filter offset at ss_cold was
  -12.18 ps at vtune 0.35 V and -10.54 ps at vmid (``benches/offset_window.py``,
  schematic, 5029e18), past or close to the 12 ps of the offset row, while ff_hot_low
  read up to +6.80 ps. The stack is now 5 % over the ref side, which moved every corner by
  about +2.5 ps, and the window now lies between -9.72 and +8.95 ps.
