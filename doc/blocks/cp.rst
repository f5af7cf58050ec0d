Charge pump
===========

The charge pump is a current-steering pump with a replica amplifier. It is a single leaf, ``spice/cp.spice``, with kit transistors, MIM capacitors and three wire estimates. The up source and the down sink run all the time and are steered either to out or to a dump node. The amplifier keeps dump at the voltage of out, so the source and sink nodes do not jump when the switches move, and no charge is shared with the filter.

Operation
---------

The bias block sinks 20 uA out of iref through a two-finger PMOS diode (25/1 um fingers). Every PMOS current source is a copy of that finger, so the pump current is a plain ratio of the bias current. A 50 uA unit is five fingers. A two-finger copy of the reference (20 uA) feeds the NMOS diode nbias, and each unit has a main sink of twice that diode (40 uA).

The remaining 10 uA of each unit sink is a trim device on its own gate line, the trim node. This is where the replica amplifier acts. While both switch pairs are steered to dump, dump is a node with only a source, a sink and a capacitor on it. It can rest only where the sink carries exactly the source current. The amplifier compares dump with out and drives the trim node, so it moves the sink current until dump sits on out. The match between up and down is therefore set by Kirchhoff's law at dump, and the mirrors, the device corners and the output conductance of the sources only change how much trim current is needed. We hold the source current fixed and trim the sink, because then Icp is the PMOS mirror ratio alone and Icp times R1 still follows only VDD and a resistor ratio.

The amplifier is a five-transistor stage with a pfet_01v8_lvt pair and an nfet_01v8_lvt mirror. Its output current goes straight into the trim diode, which carries 5 uA from a half finger of the reference. The diode is one finger of a unit's trim device (two fingers), so each enabled unit trims at twice the diode current. Dump carries 18 pF of MIM (eleven 1.6 pF units), which is the dominant pole of this loop. The trim node is the second pole and is fast because it is a diode. In hand runs with icp = 01, a 20 mV step on out leaves a 23 mV error on dump that decays within about 20 ns at tt, ss, ff and ss_cold.

Note that a plain pfet_01v8 pair could not do this job. In this kit pfet_01v8 has a threshold near 1.0 V and nfet_01v8 near 0.6 V, so an NMOS pair fails below about 0.8 V on out and a PMOS pair above about 0.7 V, and a complementary pair of these leaves a gap around vmid at tt. The low-threshold pair covers 0.35 to 1.30 V at tt, ss and ff. The lvt NMOS mirror and trim devices keep the pair's drains low enough that it stays saturated with out at 0.35 V. The pair's well is tied to vdd rather than to its tail. At 1.71 V and 125 C on the fast process the lvt PMOS threshold falls to about 0.12 V, so with the well on the tail the tail sat at 0.55 V with out at 0.35 V, only 0.03 V above the 0.52 V of the lvt mirror diode, and the pair ran in triode. With the well on vdd the body effect lifts the threshold to about 0.35 V there and the tail to 0.70 V, which leaves the pair about 0.17 V of drain margin. Near the top of the window the tail is close to vdd and the body effect is small, so the upper end is not changed. At 1.71 V and -40 C the lvt pair itself needs about 0.6 V under VDD and gives up above about 1.0 V on out. An NMOS pair (nfet_01v8 on a 10 uA tail from nbias) adds its current to the trim node through lvt PMOS mirrors there. Where both pairs conduct, the loop gain is higher and a 20 mV step on out overshoots by about 20 %, which we accept.

The switches are single devices. The up pair is pfet_01v8 (up_out conducts when upb is low, up_dump when up is low) and the down pair is nfet_01v8 (dn_out conducts when dn is high, dn_dump when dnb is high). With out at the far end of the window, the switch that has too little gate drive runs in saturation and works as a cascode for its source. Because the complementary PFD signals cross near VDD/2, both switches of a pair are briefly off at each edge, and the source or sink node moves. We balanced that charge between the two pairs by size. A wide PMOS pair (20/0.15 um) and a narrow NMOS pair (4/0.3 um) bring the net charge per cycle within about 1 fC at tt, ss and ff. The NMOS pair is drawn at L = 0.3 um to cut the threshold mismatch between dn_out and dn_dump, which set most of the static phase error under mismatch with the earlier 2.5/0.15 um pair (see Failures).

Switch drivers
--------------

Each switch gate has its own two-inverter driver inside the pump, so the pfd sees four equal loads of about 5 fF. The drivers are skewed so that each pair makes before it breaks. The PMOS gates (up_gate, upb_gate) fall fast and rise about 80 ps late, and the NMOS gates (dn_gate, dnb_gate) rise fast and fall about 50 ps late. While a pair hands the current over, both of its switches conduct for a moment and dump and out share it, which does no harm because the amplifier holds dump at out.

This matters because the switches need most of the supply on their gates. At out 0.35 V psrc sits near 1.0 V, so a PMOS switch conducts only with its gate close to 0 V, and at out 1.30 V nsink sits near 0.55 V, so an NMOS switch needs its gate close to VDD. With the gates crossing at mid-rail, as the pfd drives them, both switches of a pair were off for part of each edge, and how long depended on out. The charge per cycle then moved by about 9 fC across the window at ss (see Failures). With the make-before-break drivers the hand-over instant is set by the late edges alone, which are the same on both gates of a pair, so it no longer depends on out.

For example, at ss with the detector at zero phase error, the up output switch passed 36.5 fC a cycle at out 0.35 V and 43.6 fC at 1.30 V before, and 47.8 and 46.6 fC with the drivers. These are single held runs of the detector and pump (ref_buf, pfd, cp, bias, filter held), made outside the benches.

Current code
------------

The pump is built from seven 50 uA units in four groups. A static decoder of NOR gates and inverters sets the gate line of each group. An enabled source line is passed from iref by an NMOS pass device, and a disabled one is parked at VDD. An enabled sink or trim line is passed from nbias or the trim node, and a disabled one is parked at VSS. Group a is always on with en. Its sink and trim lines are nbias and the trim node themselves, because both collapse when en is low.

==========  ======================  =====  =====  =====  =====
icp1 icp0   Units on                a (3)  b (2)  c (1)  d (1)
==========  ======================  =====  =====  =====  =====
00          5 (250 uA, reset code)  on     on     off    off
01          7 (350 uA)              on     on     on     on
10          3 (150 uA)              on     off    off    off
11          4 (200 uA)              on     off    on     off
==========  ======================  =====  =====  =====  =====

When en is low, the common source line is parked at VDD, so the sources, the nbias leg, the trim leg and the amplifier tail are off. The main sinks and the trim devices then lose their gate bias, out floats and only the reference diode keeps the current that the bias block pulls through it.

Ports
-----

========  =========  ===============================================================================
Pin       Direction  Meaning
========  =========  ===============================================================================
vdd       supply     1.71 to 1.89 V
vss       supply     ground and substrate
en        in         high turns the pump on, static, about 3 fF
iref      in         20 uA sunk by the bias block through the reference diode, 0.70 V at tt
icp1      in         current code, static
icp0      in         current code, static
up        in         PFD up, high during the up pulse, driver of up_dump's gate
upb       in         complement of up, driver of up_out's gate
dn        in         PFD down, high during the down pulse, driver of dn_out's gate
dnb       in         complement of dn, driver of dn_dump's gate
out       out        pump current into the loop filter, 0.35 to 1.30 V window, 0.15 to 0.20 pF of its own
========  =========  ===============================================================================

Each of up, upb, dn and dnb sees one driver input, a 1/0.3 um NMOS and a 2.5/0.15 um PMOS on the up pair and a 2/0.15 um NMOS and a 2/0.3 um PMOS on the down pair.

Sizing
------

=================  ============  ================  ============================================
Device             Current       W/L (um)          Reason
=================  ============  ================  ============================================
sources            50 uA         5 x 25 / 1        0.4 uA/um, about 0.2 V of saturation margin at out 1.30 V and ss
main sinks         40 uA         4 x 10 / 1        1 uA/um, saturated with out at 0.35 V
trim devices       10 uA         2 x 5 / 0.3 lvt   fast trim node, low gate voltage
amplifier pair     20 uA each    4 x 25 / 0.5 lvt  0.2 uA/um for headroom under VDD, well on vdd for out 0.35 V hot
amplifier mirror   20 uA         10 / 1 lvt        low gate voltage under the pair
upper pair         5 uA each     25 / 0.5          0.2 uA/um, covers out near 1.30 V when cold
up switches        up to 350 uA  20 / 0.15         charge balance, 0.07 V drop with out at 1.30 V
down switches      up to 350 uA  4 / 0.3           charge balance and threshold mismatch
dump capacitor                   11 x 1.6 pF MIM   dominant pole of the trim loop
up drivers, in                   1/0.3, 2.5/0.15   weak NMOS, part of the late rise (make before break)
up drivers, out                  4/0.15, 4/0.3     fast fall into the 20 um gate, weak PMOS rises about 80 ps late
dn drivers, in                   2/0.15, 2/0.3     weak PMOS, part of the late fall (make before break)
dn drivers, out                  1.2/0.3, 3/0.15   fast rise into the 4 um gate, weak NMOS falls about 50 ps late
=================  ============  ================  ============================================

The driver sizes are given NMOS first. The weak devices of the drivers are drawn at L = 0.3 um for matching, because their delays set the hand-over instants.

Results
-------

Without mismatch the detector and pump reach zero net charge within 10 ps of zero phase error at every corner and over the whole tuning window. The table gives the held-filter offset at both ends of the window and at vmid, made with ``python3 -m fukal.devenv CORNER python3 benches/offset_window.py`` (schematic of every cell, no mismatch, the oscillator's vtune load). tt ran on 0ad03b2 and the other corners on cbb8e2a, which differs from it only in a comment. The loop bench runs the same search at its own lock point and prints it as offset_ps, which must stay within 12 ps. A corner took 3.4 to 4.6 minutes of wall time on one core.

==========  ===========  ===========  ===========  ==========  ==========
Corner      0.35 V (ps)  0.80 V (ps)  1.30 V (ps)  Worst (ps)  Reset (ps)
==========  ===========  ===========  ===========  ==========  ==========
tt          -0.38        -0.38        +4.05        +4.05       186 to 187
ss          +4.26        +0.93        +5.92        +5.92       232 to 233
ff          -0.14        +0.01        +2.46        +2.46       158
ss_cold     -9.72        -7.80        +3.21        -9.72       242 to 243
ff_hot_low  +8.95        +4.86        +3.51        +8.95       181 to 182
==========  ===========  ===========  ===========  ==========  ==========

With the fb set stack 2.5 % over the ref side, the same script on 5029e18 gave -12.18, -10.54 and +0.48 ps at ss_cold and +6.80, +2.30 and +1.27 ps at ff_hot_low, so ss_cold was past 12 ps at the low end of the window. The stack is now 5 % over the ref side (pfd note), which moved both corners by +2.2 to +2.7 ps. At ss_cold the offset still falls by about 13 ps from 1.30 to 0.35 V, more than at any other corner. We have not split that slope between the detector and the pump.

The static phase error and reference spur rows were run under sign-off at ss with their ten mismatch samples (``signoff sim -j 2 signoff/fukal.toml pump --corner ss --samples 10``, samples 1 to 10 as sign-off draws them, two samples at a time in their own run folders, on 0ad03b2). Every cell is the schematic except the prescaler, which is its extraction. Each sample carries the kit's mismatch in every block of the bench, the oscillator included. The table gives the zero of the net charge at each vtune point and the two figures that the bench prints, which are the largest magnitude of the three zeros and the highest of the three spurs. The last column is phase_error_ps from the same run on 5029e18, before the fb stack was widened.

======  ===========  ===========  ===========  ==============  ==========  ==================
Sample  0.35 V (ps)  0.80 V (ps)  1.30 V (ps)  phase_error_ps  spur_dbc    Before, 5029e18
======  ===========  ===========  ===========  ==============  ==========  ==================
1       -4.92        +0.31        +1.73        4.92            -86.7       8.49
2       +6.16        +2.56        -0.16        6.16            -85.4       3.52
3       +3.23        -1.10        +3.52        3.52            -85.7       4.86
4       -1.85        -0.18        +3.57        3.57            -85.9       5.54
5       +8.02        +4.62        +16.51       16.51           -86.6       12.73
6       +8.17        +4.56        -7.11        8.17            -86.4       10.56
7       -2.02        +1.41        -2.55        2.55            -86.5       5.88
8       +2.76        +0.94        -7.37        7.37            -85.3       10.71
9       +1.90        +3.95        +6.41        6.41            -86.3       2.92
10      -6.69        -9.27        -16.03       16.03           -85.6       19.90
======  ===========  ===========  ===========  ==============  ==========  ==================

Every sample meets both rows. The worst phase error is 16.51 ps (sample 5 at 1.30 V), then 16.03 ps (sample 10 at 1.30 V), against 25 ps. On 5029e18 the worst was 19.90 ps (sample 10) and the spur the same. The spur lies between -86.7 and -85.3 dBc and is highest at vtune 1.30 V in every sample, where the ripple on vtune is largest (142 to 166 uV against 4 to 20 uV at 0.35 V) although Kvco there is lowest (79 to 82 MHz/V against 150 to 154 MHz/V at 0.35 and 0.80 V). The mean reset pulse at the zero stays between 229 and 241 ps. A sample took 4.0 to 5.1 minutes of one core by the bench's own clock, and the whole run took 22.6 minutes of wall time with two samples at a time (22.3 minutes on 5029e18).

The planted fault replica_swap swaps the amplifier's inputs on both pairs and is caught by its own short check, ``python3 -m fukal.devenv tt python3 benches/pump.py balance``, which starts dump 50 mV off out and reads it after 150 ns. On a copy of the tree of cbb8e2a with the patch applied it printed dump_error_mv = -680.01 and "replica loop does not hold dump at out" and exited 1. The tree itself gave -3.62 mV and exited 0. Each run took about 2 s.

An earlier run of the same rows, before the amplifier's well went to vdd and before the oscillator's present core, gave -21.58 ps in sample 10 at vtune 1.30 V. To find where that offset came from, we repeated its held-filter search at vtune 1.30 V outside the bench with the kit's mismatch kept on one group of devices at a time. The other FETs used copies of the kit's models that still draw their random value but multiply it by zero, so every device keeps the draw of sample 10. MIM and resistor mismatch stayed on in every run. With all groups on the search gave -21.58 ps, as in that run, and with none -1.33 ps. Each share below is the zero with that group on, less the zero with none, and the shares add up to within 0.4 ps of the whole.

===================================================================  ==========
Group with mismatch, sample 10, vtune 1.30 V                         Share (ps)
===================================================================  ==========
pfd                                                                  -9.5
replica amplifier (tail, lvt pair and mirror, NMOS upper pair)       -9.6
switch drivers                                                       -0.9
sources, sinks, trim devices, reference and their gate lines         -0.7
steering switches                                                    +0.6
ref_buf, the fb inverters and the vco diode of the held-filter deck  +0.2
bias                                                                 -0.1
===================================================================  ==========

The phase error under mismatch is therefore set by the amplifier's input offset and by the detector, and no longer by the steering switches. An offset of the amplifier moves dump against out, so the source and sink nodes move by that much whenever a pair steers, and the charge that moves them is taken from out. In one more run of each case at its zero, dump less out averaged over the last two cycles was -4.92 mV with no mismatch, -0.64 mV with the amplifier's mismatch alone and -0.42 mV with all of it. A shift of about 4.3 mV thus moved the zero by 9.6 ps, which at 250 uA is the charge of about 0.6 pF.

All figures below come from the schematic, run with ``python3 -m fukal.block cp CORNER`` on ``benches/blocks/cp.sp``. The bench sinks 20 uA from iref through 5 Mohm, holds out with a voltage source and drives the four switch pins from 50 ohm with 50 ps edges. Each point starts from the operating point with both pairs steered to dump. Both pairs are then steered to out for 3 ns, and the current into out over the last 1.5 ns is Iup minus Idn. Up alone gives Iup the same way. Idn is taken as the difference, because a down pulse alone starves dump of the source current, dump rises by 14 mV per ns and the trim follows it. For the same reason the pump must never be measured at a DC operating point with one pair held on out. Dump then runs to a rail and the trim saturates, and at tt the down current reads 698 uA instead of 247 uA.

The table gives the five sign-off corners on the tree of e7bab41, with the amplifier's well on vdd (``python3 -m fukal.block cp CORNER``, schematic, 100 to 118 s a corner). Iup - Idn is taken at every code and at out = 0.35, 0.5, 0.65, 0.8, 0.95, 1.1 and 1.30 V, and dump minus out is read just before the pulses of each of these 28 points. The supply current is taken at out = 0.8 V, idle and during the 200 ps pulses below.

==========  ============  ==============  ==================  ==============  ============  ==========
Corner      Iup at 0.8    Iup over the    Worst Iup - Idn     Dump minus      Out           Supply,
            V, code 00    window, code    (code, out)         out (mV)        capacitance   idle /
            (uA)          00 (uA)                                             (fF)          pulses (uA)
==========  ============  ==============  ==================  ==============  ============  ==========
tt          247.8         245.1 to 248.6  +0.30 % (01, 0.35)  -5.4 to +2.1    164 to 194    353 / 383
ss          248.6         244.3 to 249.4  +1.76 % (01, 0.35)  -6.5 to +9.2    177 to 196    354 / 382
ff          247.4         245.2 to 248.4  -0.32 % (10, 0.80)  -4.8 to +2.6    154 to 195    352 / 384
ss_cold     244.1         241.6 to 244.8  +0.41 % (01, 0.35)  -6.9 to +3.3    157 to 189    347 / 373
ff_hot_low  248.2         242.9 to 249.6  +0.66 % (01, 0.35)  -7.7 to +3.2    180 to 192    356 / 385
==========  ============  ==============  ==================  ==============  ============  ==========

The match is within 2 % and dump within 9.2 mV of out at every code, out voltage and corner. The largest dump error is +9.2 mV at ss (code 01, out 0.35 V). With the well on the tail the crossings run gave -8.32 % and a dump error of -88.1 mV at ff_hot_low (crossings note, Charge pump).

At tt the codes give 247.8, 346.3, 148.9 and 198.4 uA at out = 0.8 V for icp = 00, 01, 10 and 11, which is 98.9 to 99.3 % of the table. The shortfall is the PMOS mirror's own drain-voltage error and is nearly the same in every code, so it goes into the model as measured.

The charge per cycle is measured with up and dn pulses of 200 ps together at 125 MHz from the bench's sources, code 00, out held, over the last ten of 25 cycles. The phase error in parentheses is that charge over 250 uA. It is not the zero of the net charge with the pfd, because the bench's 50 ps edges cross at mid-rail and do not give the drivers the pfd's timing. The pump bench and the loop's held runs judge the zero.

==========  ====================  ====================  ====================
Corner      out = 0.35 V          out = 0.80 V          out = 1.30 V
            fC (ps)               fC (ps)               fC (ps)
==========  ====================  ====================  ====================
tt          -0.78 (-3.1)          -1.36 (-5.5)          -3.85 (-15.4)
ss          -4.13 (-16.5)         -2.60 (-10.4)         -6.85 (-27.4)
ff          +0.66 (+2.6)          -0.38 (-1.5)          -1.17 (-4.7)
ss_cold     -0.63 (-2.5)          -2.02 (-8.1)          -4.64 (-18.6)
ff_hot_low  -3.20 (-12.8)         -2.80 (-11.2)         -7.00 (-28.0)
==========  ====================  ====================  ====================

At ff_hot_low and out = 0.35 V the charge was -22.0 fC with the well on the tail and is now -3.2 fC, inside the spread of the other corners.

The supply current includes the 20 uA of the reference diode. The switch drivers add about 30 uA while they run at 125 MHz, so the pump draws at most 0.39 mA against its 1.0 mA budget. With en low only the reference current remains (20.1 to 20.9 uA) and out leaks less than 0.1 nA. The iref pin sits at 0.70 V at tt, 0.75 V at ss, 0.70 V at ff, 0.50 V at ss_cold and 0.78 V at ff_hot_low.

Mismatch was checked by hand at ss with the kit's mismatch switched on (MC_MM_SWITCH = 1, ngspice seeds 11 to 15, code 00), outside the bench. The charge-per-cycle run gave a static phase error between -9.6 and +8.1 ps over the three out voltages and five samples, with dump within 11 mV of out. These are five samples, not a statistical result.

The pump needs time after en rises, because the amplifier's 40 uA tail must bring 18 pF of dump to out. In hand runs at tt (code 00, dump starting near 0 V), dump settles within 5 mV of out 0.19 us after en with out at 0.35 V, 0.31 us at 0.8 V and 0.50 us at 1.30 V. The sequencer therefore raises en_cp on entering the VCO state, at least 65 clk_ctl cycles (1.04 us) before the preset falls, while the pfd's hold input keeps the switches idle (see Parked preset).

A 20 mV step on out was run by hand with icp = 01 at tt, ss, ff and ss_cold. The dump error decays from about 23 mV to its offset within 20 ns, with an overshoot of at most 20 %. With the well on vdd the step was run again by hand at all five corners (icp = 01, out 0.35, 0.8 and 1.30 V, e7bab41, outside the bench). Twenty nanoseconds after the step the dump error is within 2.3 mV of its final value at every corner, and the overshoot is at most 21 % (ff, 0.8 V).

Parked preset
-------------

From the VCO state until CLOSE the pump is enabled while preset holds the filter at vmid, and the pfd's hold input, which is wired to preset inside pll, keeps up and dn low. ``benches/pump.py parked`` runs this on transistors. ref_buf is driven from a 50 ohm source and fdiv comes 6 % slow (8.48 ns) from a copy of the P counter's last two inverters, as when a slow band is counted. The pfd has hold on preset, and the bias block, the pump at code 01 and the filter follow with preset high and 0.66 pF of oscillator load on vtune (the largest that the filter note gives). en_cp rises through 1 kohm 0.1 us into the run, which then lasts 0.5 us more plus 258 reference cycles, so one whole 256-cycle count fits after the dump has settled.

The bench prints the largest excursion of vtune from vmid from en_cp on, and again over the 256 cycles that follow the first 0.5 us. vmid is taken as it stood when en_cp rose, so a drift of the vmid buffer counts too. It also prints the drift of vmid, the number of up and dn pulses, and the time dump takes to come within 5 mV of its final value (its mean over the last 50 ns). It fails when vtune leaves vmid by more than 5 mV or dump needs more than 0.5 us. The 5 mV bound is far inside what the search can notice. At 150 MHz/V, 5 mV moves the oscillator by 0.75 MHz, which is less than 0.05 of a count in a 256-cycle window, while neighbouring bands lie about 3.7 counts apart. ``make parked CORNER=...`` runs it, and ``make parked-cut CORNER=...`` runs a copy of the deck with the pfd's hold tied low and the filter still preset.

.. list-table:: Parked preset (schematic, ``python3 -m fukal.devenv CORNER python3 benches/pump.py parked [--cut]``)
   :header-rows: 1

   * - Run
     - up / dn pulses
     - vtune from vmid, whole run (mV)
     - vtune from vmid, 256 counted cycles (mV)
     - vmid drift (mV)
     - dump settling (us)
     - Wall time (min)
   * - tt, hold on preset
     - 0 / 0
     - -0.55 at 0.313 us
     - -0.00
     - -0.41
     - 0.235
     - 3.4
   * - ss_cold, hold on preset
     - 0 / 0
     - -0.53 at 0.354 us
     - -0.00
     - -0.29
     - 0.265
     - 2.9
   * - ss, hold on preset
     - 0 / 0
     - -0.39 at 0.437 us
     - +0.00
     - -0.26
     - 0.360
     - 3.1
   * - ff_hot_low, hold on preset
     - 0 / 0
     - -0.42 at 0.319 us
     - -0.00
     - -0.31
     - 0.240
     - 3.1
   * - ss_cold, hold cut
     - 314 / 314
     - +731.16 at 0.682 us
     - +731.16
     - -54.21
     - not judged
     - 3.4

The tt and ss_cold runs with the hold on preset were made on the tree of 7afe02b, the ss and ff_hot_low runs on 425df7e, and the cut run on 88a84b4. These trees differ only in the bench's printout and in documents. With the hold in place the only disturbance is the step of en_cp itself, about half a millivolt that has decayed before the count starts. Dump settles within 0.27 us at ss_cold and 0.36 us at ss, the slowest of the four corners, inside the 1.04 us that the sequencer gives it. With the hold cut, up and dn pulse every cycle and the pump pushes up to 350 uA into the preset switches, which carry it only with a large drop. vtune then swings between about 0.73 and 1.49 V with each slip of the slow fdiv, and vmid moves by up to 54 mV. Over the 256 counted cycles vtune averaged 289 mV above vmid (read by hand from the cut run's trace), which at about 120 MHz/V biases the count by about 2.2, or 0.6 of the spacing between bands, enough to keep the slower neighbour. The cut run shows why the sequencer could not raise en_cp early with a free-running pfd.

Open issues
-----------

The closest point to the 2 % is ss at code 01 with out at 0.35 V (+1.76 %). There the down switch drops 0.23 V at 350 uA, so the sink node sits at 0.12 V and the main sinks are at the edge of saturation. The trim devices then carry about 14.5 uA each instead of 10, and the amplifier needs about 9 mV between dump and out to give the trim diode that extra current. A wider down pair or a stronger amplifier would gain margin here, but both move the charge balance and the loop's second pole and were not tried.

Under mismatch at ss the worst of the ten sign-off samples is 16.51 ps, which leaves 8.5 ps for the layout. If extraction moves it, the amplifier pair and mirror and the pfd's up and dn paths are where to gain, because they carried most of the earlier run's worst offset (see Results). Which devices of the pfd carry its share has not been split further.

At ss_cold the held offset falls by about 13 ps from vtune 1.30 to 0.35 V and reaches -9.72 ps there, 2.3 ps inside the offset row. The fb stack trim only moves every corner together, so a further gain at ss_cold must come from that slope, which has not been split between the detector and the pump.

The pump measures 0.15 to 0.20 pF on out, less than the 0.25 pF that the filter assumed, so C2 in the loop is about 0.8 pF rather than 0.9 pF.

Failures
--------

- The first amplifier fed its lvt pair into an nfet_01v8 mirror and trim diode. With out at 0.35 V at ss the pair's drain sat 30 mV under its source, dump ended 38 mV away from out and the match was 3.1 %. The mirror, the trim diode and the trim devices are now nfet_01v8_lvt.
- With an 8/0.15 PMOS pair and a 4/0.15 NMOS pair the net charge was -3.5 fC a cycle at tt (-14 ps), because the NMOS pair spends longer with both switches off at the mid-rail crossing. The PMOS pair is now 20/0.15 and the NMOS pair narrower.
- Trim devices at L = 0.15 lost their ratio to the trim diode at low drain voltage and left 26 mV of dump offset at ss (icp = 01, out 0.35 V). They are now L = 0.3, and the main sinks run at 1 uA/um instead of 2.
- Under mismatch at ss (seed 12), a 2.5/0.15 NMOS pair gave -16.7 ps. The threshold difference between dn_out and dn_dump moved the sink node by 19 mV when the pair steered. The pair is now 4/0.3.
- At ss_cold with out at 1.30 V the lvt pair's tail reached VDD, dump ended 40 to 62 mV under out and the net charge was -9.7 fC (-39 ps). The NMOS upper pair fixed it (-0.6 ps).
- At ff_hot_low with out at 0.35 V the lvt pair, with its well on the tail, had a threshold of 0.12 V and its tail sat at 0.55 V, only 0.03 V above the lvt mirror diode. The pair ran in triode, dump sat 61 to 88 mV under out, Iup - Idn reached -8.32 % and the charge -22.0 fC a cycle. With the well on vdd the match is +0.66 % and dump within 7.7 mV of out there.
- Driven by the pfd, each switch pair was off on both sides for part of every edge, and the charge that went astray followed out (9 fC a cycle across the window at ss, about 36 ps). Skewed make-before-break drivers on every gate fixed it.
- Equal drivers with a dummy of the other pair's switch on each gate slowed the NMOS gates to about 50 ps, and the down charge fell by 4.7 fC from out 0.35 to 1.30 V at ss. The skewed drivers replaced them.
- The sequencer raised en_cp in the cycle that it released the preset, so dump (0.24 to 0.5 us to settle) was still moving under the first pulses of the closed loop. en_cp now rises on entering the VCO state. Enabling the pump early with the pfd running free drove vtune 731 mV off vmid at ss_cold (parked run with the hold cut), so the pfd got a hold input on preset.
