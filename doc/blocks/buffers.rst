Buffers
=======

Three leaves square up the clocks at the edges of the loop. ``ref_buf`` takes the 125 MHz reference from the pad and gives ``ref`` to the PFD and ``ref_div2`` (62.5 MHz) to the controller. ``vco_buf`` takes tankp and clocks the prescaler, and ``out_buf`` takes tankn and drives clk_out. Each is a single leaf in ``spice/`` with kit transistors, high-poly resistors, MIM capacitors and estimated wire loads only.

Oscillator buffers
------------------

``vco_buf`` and ``out_buf`` share one front end. The tank node is AC coupled into two gain stages whose gates are split. The nfet gate of each stage gets its DC level from a replica diode through a 41 kohm resistor, and the pfet gate is self-biased from the stage output through another 41 kohm resistor. Each gate has its own MIM coupling capacitor, which passes about 85% of the swing. The stage current is therefore set by the replica and not by the trip point of an inverter. The two stages take 51 and 79 uA in ``vco_buf`` at tt, and 30 and 43 uA in ``out_buf``, whose replica resistor is longer.

We need the replica because a plain self-biased inverter has almost no current at ss, 1.71 V and -40 C. At its trip point it carries 2.5 uA per um of nfet width there, against 25 uA at tt, and its gm over its own gate capacitance falls from about 25 GHz to 6 GHz. Such a stage has a gain below one at 4.8 GHz, and the buffer stops switching.

The output of a replica-biased stage sits where its pfet carries the replica current, which is about 0.25 V below the trip point of a plain inverter at ss_cold. The third stage is therefore an ordinary self-biased inverter, AC coupled again, whose output rests at the trip point of the chain that follows it. ``vco_buf`` then has three inverters (2, 3 and 8 um of nfet) that square the edges and drive up to about 45 fF of prescaler clock and wire. ``out_buf`` has a taper of four inverters (2, 4, 10 and 24 um of nfet) into the 200 fF of clk_out, and a slow duty loop that trims the bias of its third stage (see out_buf duty loop).

The feedback resistors go straight to the gates. A switch in that path behaves as a rectifier at large swing and shifts the bias by 0.1 to 0.2 V, so the stages are disabled at their other terminals. When en is low the replica is switched off and vbn is pulled to vss, the pfet gates are pulled to vdd, and the third stage loses its nfet source. Every node then rests at a rail, ``vco_buf`` holds out low and ``out_buf`` holds clk_out high. After en rises ``out_buf`` switches at full swing within 8 ns at tt and within 13 ns at ss_cold, and ``vco_buf`` within 7.0 ns at tt and 11.9 ns at ss_cold from the 0.3 V drive at 4.8 GHz into the prescaler and 16 fF more (hand runs of the schematic at those two corners only).

Ports
~~~~~

=====  =========  ========================================================================================
Pin    Direction  Meaning
=====  =========  ========================================================================================
vdd    supply     1.71 to 1.89 V
vss    supply     ground and substrate
en     in         high turns the buffer on, no static current, about 18 um of gate (vco_buf) or 7 um (out_buf)
in     in         tank node (tankp for vco_buf, tankn for out_buf), AC coupled, 6.6 fF and 16 to 18 kohm at tt
out    out        rail-to-rail clock, up to 45 fF (vco_buf) or 200 fF (out_buf) of load
=====  =========  ========================================================================================

The input capacitance stays within 6.0 to 7.3 fF at every corner, and it is nearly the same for the large-signal fundamental at 4 GHz and for a small-signal AC run from 3.5 to 4.8 GHz. The parallel input resistance is 11 to 24 kohm, which is light beside the tank.

vco_buf results
~~~~~~~~~~~~~~~

All figures are from the schematic, from the ``vco_buf`` block bench (``python3 -m fukal.block vco_buf CORNER``). The weak case is a 0.3 V peak sine at 4.8 GHz through 250 ohm. The other columns are for a 0.5 V peak sine at 4 GHz through 250 ohm. Edges are 10 to 90% (20 to 80% in parentheses). The delay is followed stage by stage from the input crossing to the output edge, because it is close to a whole period. The input capacitance is the large-signal figure at 4 GHz.

===================  ===================  ==========  ========  =============  =============  =======  ======
Corner               Weak swing (V)       Delay (ps)  Duty (%)  Rise (ps)      Fall (ps)      I (mA)   Cin (fF)
===================  ===================  ==========  ========  =============  =============  =======  ======
tt                   -0.05 to 1.92        211         48.6      28 (18)        22 (15)        1.07     6.6
ss                   -0.04 to 1.80        258         47.8      36 (23)        29 (20)        0.98     7.1
ff                   -0.04 to 2.02        167         48.9      23 (14)        16 (12)        1.12     6.2
ss_cold              -0.10 to 1.86        246         50.1      31 (20)        24 (17)        0.94     7.1
ff_hot_low           -0.03 to 1.80        205         49.5      31 (20)        25 (17)        1.07     6.2
tt_res_high_cap_low  -0.05 to 1.92        212         48.6      28 (18)        22 (15)        1.05     6.3
tt_res_low_cap_high  -0.05 to 1.92        209         48.5      28 (18)        22 (15)        1.08     6.9
===================  ===================  ==========  ========  =============  =============  =======  ======

We count a swing as full when it comes within 10% of each rail. Full swing from 0.3 V at 4.8 GHz is reached at every corner, including the crossings. The bench loads the output with only 20 fF, so its current and edges are lighter than in use. With the weak drive at 4.8 GHz it reads 1.17 mA at tt. With en low the bench reads within 0.13 uA of zero, except 2.7 uA of leakage at ff_hot_low. The small negative readings come from the tank swing, which pushes a little charge into vdd through the parked gates.

The stages after the front end are sized for the clock input of the prescaler. Its schematic takes 29 fF of charge per volt on a rising clock edge (measured with an ideal 20 ps edge at tt and ss), and we plan for up to about 45 fF once the drawn block's gates and wire are added. Hand runs of the schematic outside the bench drove ``vco_buf`` as the ``pre`` bench does (0.3 V peak through 250 ohm) into the prescaler with 16 fF more on its clock input. Swing is the worst phase of the clock over 16 cycles after 6 ns, edges are 10 to 90%, and the current is that of ``vco_buf`` alone.

==========  =========  ===============  ========  =========  =========  =======
Corner      f (GHz)    Clock swing (V)  Duty (%)  Rise (ps)  Fall (ps)  I (mA)
==========  =========  ===============  ========  =========  =========  =======
tt          4.0        -0.04 to 1.90    48.9      40         31         1.19
ss          4.0        -0.03 to 1.78    48.1      50         41         1.09
ss          4.8        -0.02 to 1.74    47.1      50         42         1.17
ss          5.25       0.01 to 1.65     47.4      55         46         1.16
ss_cold     4.8        -0.05 to 1.80    52.8      45         33         1.15
ff          4.0        -0.03 to 1.99    48.9      33         23         1.28
==========  =========  ===============  ========  =========  =========  =======

These figures are from the divide-by-2 prescaler. With the prescaler dividing by 3 the rise is up to 2.4 ps slower (52 ps at ss and 4.8 GHz), and the swing and duty stay within 0.02 V and 0.5%. With 21 fF more in place of 16 fF the clock still swings fully at ss, ss_cold and tt, with rises of 53 to 55 ps at ss and 1.23 mA at tt. The current at tt with the 45 fF load is 1.19 mA against the budget of 1.2 mA, so the last two stages cannot grow further. A pfet of 22 um in the output inverter evened the edges (49 ps rise at ss) and drew 1.215 mA at tt.

At ss the clock stops swinging fully between 5.25 and 5.5 GHz with this load. At 6.0 and 6.5 GHz it rests high. With the prescaler alone on the clock (the ``pre`` bench's load) full swing holds to 5.5 GHz at ss, 6.6 GHz at tt and 8.0 GHz at ff, and fails at 6.0, 7.0 and 8.6 GHz. The former sizing, into the same load, swung fully at 5.0 GHz and not at 5.25 GHz at ss, at 6.6 and not 7.0 GHz at tt, and at 8.6 and not 9.0 GHz at ff, so the new sizing gains at ss and gives up some margin at ff, where it stays far above 4.8 GHz. The limit is the chain after the self-biased stage, which is DC coupled. Near its bandwidth the signal at second is only about 0.4 V peak, while a mismatch of a few mV between the trip points of the stages is amplified with the DC gain of about 15. The mean of s4 and s5 then drifts away from the next trip point, and the output stops at one rail. Raising the pfet ratio of X4 and X5 helps at ss and costs at ff, and more current in the second gain stage and the third stage helps only a little (see Failures).

The ``pre`` bench at ss with this ``vco_buf`` and the present prescaler schematic gave f_max 5.453 GHz, against 5.078 GHz with the former sizing. Its search failed at 5.5 GHz in the prescaler (out did not fall below 20% of vdd in divide-by-2, and DFF1 missed divide-by-3), not in the clock. At 4 GHz it reads 187.9 / 194.4 ps clock to out and 354 / 395 uA for divide-by-2 / divide-by-3. The ``osc``, ``pump``, ``loop`` and ``div`` benches, which also contain ``vco_buf``, were not rerun with these sizes.

out_buf duty loop
~~~~~~~~~~~~~~~~~

clk_out clocks a DDR PHY that uses both edges, so its duty cycle must stay within 45 to 55%. The duty cycle is set in the DC-coupled taper behind the third stage, by the rise and fall strengths of each inverter and by any offset between the mean of ``second`` and the trip point of X4. Without correction it was 55.2% at ss and 42.1% at ss_cold, and wider taper pfets mended ss_cold and broke ss. ``out_buf`` therefore carries a slow loop that holds the mean of clk_out at vdd/2.

The loop senses clk_out after the taper through 200 kohm and 80 fF (a 16 ns pole, about 2 mV of 4 GHz ripple) and compares that mean with ``ref``, the middle of two 400 kohm resistors across the supply. The integrator is a current-mirror amplifier of long transistors in weak inversion (about 0.9 uA of tail current from the replica gate, 7 uS at tt) into 4 pF on the ``trim`` node. ``trim`` drives only the gate of Xtrim, whose 30 kohm degeneration turns it into a current of about 25 uA per V drawn out of ``g3``, the gate of the self-biased third stage. A 110 kohm resistor from vdd into ``g3`` balances that current near 0.95 V, in the middle of the amplifier's output range. The difference flows through the stage's 41 kohm feedback resistor, so it moves the DC level of ``second`` against the trip point of the taper, and with it the duty cycle. A higher trim gives a longer high time at clk_out, and a high clk_out mean pulls the trim down. With en low the divider, the amplifier's tail and the trim path are all switched off.

The gain from the trim to the duty cycle depends strongly on the corner, because the taper runs close to its bandwidth at the slow corners, where a small offset at ``second`` is amplified by the taper's DC gain while the 4 GHz swing is not. Near the settled point the duty moves by about 15 to 20 points per V of trim at ff and about 25 at tt (block bench, from the range table below). At ss_cold an earlier version with a third of the present trim gain moved by about 350 points per V, 43 to 54% over 33 mV of trim (held runs by hand with the 0.4 V drive), so the present gain is near a thousand there. The integrator is sized for ff, the weakest case, where the linear time constant C / (gm x vdd x dD/dV) is about 2 us by that estimate, and the sense pole is kept at 16 ns so that the loop stays stable at ss_cold, whose time constant is a few tens of ns. When en is low the amplifier's tail is off and ``trim`` drifts towards vdd, so a start from 1.71 V is the usual case. From there the amplifier slews the 4 pF at about 0.26 V per us while clk_out rests at a rail. In a settling run at ss_cold (0.4 V drive at 4.03 GHz, trim started at 1.71 V by ``.ic``, schematic, commit 6fc443b, 16 minutes of wall time for 5 us) clk_out rested high until 1.84 us (trim 1.237 V), and from 2.05 us on ``trim`` stayed within 5 mV of its final 1.1887 V, against 1.1883 V from the block bench's held runs. Over the last 2.5 us it moved by 0.5 mV, so the loop does not ring at the corner where its gain is highest. The same run at the two fast corners, where the loop is weakest (``benches/blocks/out_buf_settle.sp``, 0.4 V drive at 4.03 GHz, trim started at vdd, 10 us, schematic, by hand with ``python3 -m fukal.block out_buf_settle CORNER`` on the deck as first committed in 4992091, about 35 minutes of wall time each on the loaded machine): at ff the trim stays within 5 mV of its final 1.1803 V from 5.08 us on, and at ff_hot_low within 5 mV of 0.8088 V from 6.00 us on, against 1.182 and 0.810 V from the block bench's held runs. Over the last microsecond it moves by 0.03 and 0.07 mV, clk_out's mean ends 3.4 and 0.2 mV under ref, and clk_out swings -0.03 to 1.97 V and -0.02 to 1.74 V. out_buf is enabled with the oscillator on entering the VCO state, so on a full search, which reaches CLOSE about 12.4 us later, the duty loop has settled before the loop closes. On the band_force path CLOSE comes 1.18 us after that entry, and clk_out's duty then settles over the first 5 to 6 us of the closed loop.

The settled trim is found by short held runs rather than by a settling run at 4 GHz. The ``trim`` node of each copy is held by a voltage source, and the loop's own error, the mean of clk_out over whole cycles less ``ref``, is driven to zero. That error rises with the trim. The block bench bisects each drive's trim from 0.3 to 1.7 V in 11 steps, to within 1.4 mV. The ``osc`` bench takes tankn of the band that holds 4.000 GHz at both ends of the tuning window from its own oscillator runs, fits its mean and first five harmonics over the window's whole cycles, and replays it into copies of ``out_buf``, each with 200 fF and its own held trim. Two rounds of eight copies bracket the zero, and secant steps follow until the error is within 0.2% of vdd (0.2 duty points). The amplifier's own offset is left out of the held runs. In the settling run at ss_cold it left ``avg`` 4.9 mV under ``ref``, which is 0.3 duty point. The duty cycle at the settled trim reads 50.3 to 50.9%, not 50.0%, because the mean of clk_out also carries its unequal edges and its overshoot beyond both rails.

Decks that do not hold the trim (the loop, pump, div and noise benches) start with ``trim`` at their DC operating point, and the 4 pF keeps it near there over their runs. In the block deck at ss_cold that point was 1.123 V against 1.189 V settled, where clk_out stops at a rail, so those benches can run with clk_out stopped at the slow corners and with less of ``out_buf``'s supply current than in lock. Only the ``osc`` bench reads clk_out.

out_buf results
~~~~~~~~~~~~~~~

All figures are from the schematic, from the ``out_buf`` block bench (``python3 -m fukal.block out_buf CORNER``) on commit 6fc443b, with 200 fF on the output and each drive at its own settled trim. The weak case is a 0.4 V peak sine at 4.03 GHz, 20% under the low end of the tank swing (0.8 V peak across the tank). The other columns are for 0.5 V peak at 4 GHz, both through 250 ohm. Edges are 10 to 90% (20 to 80% in parentheses).

===================  ===================  ===================  ==========  ========  =============  =============  =======  ======
Corner               Weak swing (V)       Nominal swing (V)    Delay (ps)  Duty (%)  Rise (ps)      Fall (ps)      I (mA)   Cin (fF)
===================  ===================  ===================  ==========  ========  =============  =============  =======  ======
tt                   -0.04 to 1.86        -0.04 to 1.86        290         50.7      54 (35)        45 (31)        3.39     6.6
ss                   -0.03 to 1.72        -0.02 to 1.72        351         50.8      65 (42)        60 (40)        3.05     7.1
ff                   -0.03 to 1.97        -0.03 to 1.97        228         50.5      44 (29)        33 (23)        3.63     6.2
ss_cold              -0.05 to 1.74        -0.05 to 1.74        345         50.9      65 (44)        49 (34)        2.93     7.1
ff_hot_low           -0.02 to 1.74        -0.02 to 1.75        288         50.4      56 (36)        51 (35)        3.30     6.3
tt_res_high_cap_low  -0.04 to 1.86        -0.04 to 1.86        291         50.7      54 (35)        45 (31)        3.37     6.3
tt_res_low_cap_high  -0.04 to 1.86        -0.04 to 1.86        288         50.6      54 (35)        45 (31)        3.41     6.9
===================  ===================  ===================  ==========  ========  =============  =============  =======  ======

The second table gives the settled trim of each drive and the loop's range. The range is the duty cycle, read from the mean of clk_out as the loop senses it, with the trim held at 0.3 and at 1.7 V, the ends of the amplifier's output range, with the 0.5 V drive. A duty of 0 or 100% means that clk_out stops at a rail.

===================  ====================  ====================  ========================
Corner               Settled trim, weak    Settled trim, 0.5 V   Duty at 0.3 / 1.7 V (%)
===================  ====================  ====================  ========================
tt                   1.044                 1.038                 31.4 / 98.8
ss                   0.963                 0.946                 0.0 / 100
ff                   1.182                 1.187                 37.3 / 59.8
ss_cold              1.188                 1.212                 0.0 / 100
ff_hot_low           0.810                 0.792                 39.5 / 100
tt_res_high_cap_low  1.031                 1.025                 30.9 / 100
tt_res_low_cap_high  1.063                 1.056                 31.3 / 90.8
===================  ====================  ====================  ========================

The loop reaches at least 9 points either side of the 50% to which it settles its mean at every corner. The narrowest side is ff above its balance, where 1.7 V gives 59.8%, and then ff_hot_low below it, where 0.3 V gives 39.5%. Every drive takes clk_out past both rails at every corner (by up to 0.08 V), including ss_cold, where the weak drive now gives -0.05 to 1.74 V against -0.05 to 1.52 V before. The current at tt is 3.39 mA, and 3.41 mA at tt with the resistors at their low corner and the MIM at its high corner, within the 4.0 mA budget. The 10 to 90% edges are 44 to 65 ps, so the 60 ps aim is still missed at ss and ss_cold by 5 ps. With en low the bench reads within 0.11 uA of zero, except 2.8 uA of leakage at ff_hot_low (2.3 uA before the wider taper). The output edge in the delay column is a fall, because ``out_buf`` inverts. The bench takes 85 to 104 s a corner, most of it in the 13 held runs of the bisection.

clk_out in the osc bench
~~~~~~~~~~~~~~~~~~~~~~~~

The ``osc`` bench judges clk_out in the full oscillator deck, with the prescaler extracted and ``out_buf`` and the other blocks as schematics. It takes the band that holds 4.000 GHz with the widest margin and, at both ends of the tuning window, settles the trim by held runs on the replayed tankn (see out_buf duty loop). It prints the lowest and highest duty cycle, the highest low level and the lowest high level over the two points, the levels as a share of vdd. A level past a rail reads under 0% or over 100%. The runs are ``signoff sim signoff/fukal.toml osc --corner CORNER`` on commit 6fc443b, and at ff on the tree that holds the trim for the operating point (see Failures), where the run at 6fc443b did not finish. The same tree gives the tt row again to the last digit.

===========  ====  ==================  ===============  ==============  ================  ============
Corner       Band  Frequency (GHz)     Trim (V)         Duty (%)        Low / high (%)    Bench (min)
===========  ====  ==================  ===============  ==============  ================  ============
tt           5     3.9497 / 4.0726     1.084 / 1.088    50.66 / 50.69   -2.09 / 102.95    9.5
ss           4     3.9447 / 4.0714     1.030 / 1.035    50.57 / 50.59   1.89 / 95.64      8.7
ff           6     3.9424 / 4.0614     1.172 / 1.174    50.47 / 50.50   -1.91 / 103.97    12.0
ss_cold      4     3.9667 / 4.0922     1.245 / 1.221    51.00 / 50.90   -2.23 / 96.92     9.4
ff_hot_low   7     3.9448 / 4.0658     0.949 / 0.952    50.41 / 50.45   -1.24 / 102.47    9.2
===========  ====  ==================  ===============  ==============  ================  ============

The pairs are for vtune 0.35 / 1.30 V, and the level column gives the worse of the two points. Each point took three held runs (two rounds of eight copies and one secant step), and the clock part adds under half a minute to the bench. The duty rows (45 to 55%) and the level rows (under 10% and over 90% of vdd) are met at every corner. The settled trims differ from the block bench's by up to 0.16 V (ff_hot_low), because the tank's own waveform has another amplitude and harmonics than the bench's sine. At ss and ss_cold clk_out tops at 1.635 and 1.657 V (95.6 and 96.9% of vdd) on the tank, against 1.72 and 1.74 V from the bench's sine. The bench column is the wall time of the whole ``osc`` run, three runs side by side on the shared 8-core machine.

Reference buffer
----------------

The pad drives one inverter of 1/2 um, which adds about 4 fF to the 1 pF of pad and ESD capacitance. We use no hysteresis because the pad only adds a 50 ps time constant (50 ohm and 1 pF) to the 200 ps source edge, and a plain inverter switches cleanly on it. A NOR with the inverted enable gives the reference gated by en, and two inverters drive ``ref``. The second inverter of that path also gives the inverted clock for the divider, and one small inverter gives the true clock.

``ref_div2`` comes from a master-slave flip-flop of transmission gates and static latches. Each latch holds its state with a NOR and a clocked feedback inverter, and the NOR input is the inverted enable, so en low clears the flip-flop asynchronously and every node is driven at all times. The slave feedback inverter also feeds the master input, which makes the flip-flop toggle on each rising edge of ``ref``. With en low, ``ref`` and ``ref_div2`` both stay below 0.3 mV in every run.

======== =========  ============================================================
Pin      Direction  Meaning
======== =========  ============================================================
vdd      supply     1.71 to 1.89 V
vss      supply     ground and substrate
en       in         high passes the reference, low holds ref and ref_div2 low
in       in         125 MHz reference from the pad, about 4 fF
ref      out        reference into the PFD, 20 fF of load
ref_div2 out        reference divided by 2 into the controller, 50 fF of load
======== =========  ============================================================

All figures are from the schematic, from the ``ref_buf`` block bench (``python3 -m fukal.block ref_buf CORNER``). The source is a 0 to VDD square with 200 ps edges through 50 ohm, with 1 pF on the pin. The delay is from the pin at VDD/2 to ``ref`` at VDD/2, and edges are 10 to 90%.

===================  ================  ================  ==============  ==============  ===================  ========
Corner               Delay rise (ps)   Delay fall (ps)   ref edges (ps)  div2 duty (%)   div2 edges (ps)      I (uA)
===================  ================  ================  ==============  ==============  ===================  ========
tt                   189               209               56 / 42         49.9            111 / 78             28
ss                   241               253               69 / 57         49.9            133 / 107            27
ff                   146               174               45 / 34         49.9            92 / 62              28
ss_cold              241               271               68 / 46         49.8            141 / 83             26
ff_hot_low           182               195               57 / 46         49.9            109 / 85             29
tt_res_high_cap_low  189               209               56 / 42         49.9            111 / 78             28
tt_res_low_cap_high  189               209               56 / 42         49.9            111 / 78             28
===================  ================  ================  ==============  ==============  ===================  ========

Edges are given as rise / fall. The ``ref`` edges stay under the 100 ps target at every corner and the block takes 28 uA at tt against its 0.2 mA budget. The period of ``ref_div2`` is 16.00 ns in every run.

Other runs
----------

The rows tt_res_high_cap_low and tt_res_low_cap_high are tt with the resistor and MIM corners at opposite ends, from ``make crossings`` (see Crossings of the specification's ranges). Every bench was also run at tt_hot and tt_cold. All three buffers work there with figures close to those at tt, and ``out_buf`` took 3.05 mA at tt_hot with 53% duty before the duty loop and the wider taper. The tt_hot and tt_cold runs were not repeated with the present ``out_buf``.

Mismatch matters most for the oscillator buffers, because the chain after the third stage is DC coupled and turns any offset between its trip point and the mean of the third stage output into duty error. We ran the ``vco_buf`` and ``out_buf`` benches by hand with the kit's mismatch switched on (MC_MM_SWITCH = 1 in the corner header) for ngspice seeds 1 to 10. These runs are outside the bench and are not repeated by it.

=========  ========  ===================================================================================
Buffer     Corner    Result over seeds 1 to 10 (schematic)
=========  ========  ===================================================================================
vco_buf    tt        full swing from the weak drive in every sample, duty 52.2 to 54.1%
vco_buf    ss        full swing from the weak drive in every sample (top at least 1.71 V), duty 51.5 to 54.4%
vco_buf    ss_cold   full swing from the weak drive in every sample, duty 53.6 to 56.5%
out_buf    tt        full swing in every sample, duty 49.1 to 52.6%
out_buf    ss        full swing from 0.5 V in every sample, duty 51.8 to 57.2% in nine, about 62% in seed 7 (whose edge measure fails), and 0.18 V left at the bottom by the weak drive in seed 4
out_buf    ss_cold   the output tops out at 1.51 to 1.54 V in six samples, whose edge measure fails, and at 1.55 to 1.63 V with 42 to 47% duty in the other four
=========  ========  ===================================================================================

The replica resistor of ``vco_buf`` was shortened from 80 to 60 um after the first of these runs, which had left one sample at ss at 1.55 V, just above 90% of VDD. That added 10 uA at tt. The ``vco_buf`` rows are from the former sizing (a second gain stage of four replica units and a 4/10 um output inverter into 20 fF), and they have not been repeated with the present sizes.

The ``out_buf`` rows are from the design before the duty loop and the wider taper, and they have not been repeated with it. Without the loop the duty moved from 55% at ss to 42% at ss_cold, so no fixed ratio of the taper suited both, and with mismatch the high time at ss_cold was too short for the 200 fF to reach the rail. The loop now trims each corner to its own balance, and its range covers at least 9 points either side of the settled duty at every corner, and every duty from one rail to the other at ss and ss_cold. A mismatch offset of the taper should therefore move the settled trim rather than the duty, but no mismatch run backs this yet.

Failures
--------

- Into the prescaler's clock plus 21 fF (about 50 fF), the former ``vco_buf`` failed at ss. At 4.8 GHz the clock reached only 0.15 to 1.55 V, and at 6.0 and 6.5 GHz it stayed at vss. With the prescaler alone on the clock it already stopped between 5.0 and 5.25 GHz at ss. At 6.5 GHz its self-biased stage gave only 0.28 V peak at second, and the mean of s4 sat 0.25 V under the trip point of the next inverter.
- The footer of the third stage, at twice its nfet, set that stage's DC level 9 mV above the trip point of X4 at ss, and the chain's DC gain of about 15 turned that into 0.15 V at s4. A footer of five times the nfet leaves about 3 mV, which is what the present sizes use. It does not remove the drift at high frequency, because there the mean of each stage also moves with its rise and fall strengths.
- Scaling the last two inverters alone for the load (4/10 and 10/25 um) broke 4.8 GHz at ss and ss_cold, because X4 could not drive the larger X5, and drew 1.30 mA at tt. Scaling the second gain stage, the third stage and X4 up as well (4 um of nfet in each) passed 4.0 and 4.8 GHz but drew 1.39 mA at tt and still failed at 6.0 GHz at ss.
- With pfet ratios of 2 in X4 and X5 (and a 4/8 um X5) the clock had 45% duty at ss and 55% at ss_cold at 4.8 GHz, and above its limit at ss it stopped at vss. With ratios of 2.5 and 3 it has 47 and 53%, and above the limit it stops at vdd, at ss as at ff. We kept these ratios, with the lower ff limit that came with them (8.0 GHz with the prescaler alone, from 8.6).
- Variants with a 6 um nfet in three fingers ended without data in our sweep. We did not find the cause and dropped them. Every nfet of the present sizes has an even finger count and fingers of 2 um or less, and every corner in the tables above ran.
- The first ``vco_buf`` had one self-biased inverter with a header and a footer for en, followed by plain inverters. With two plain inverters the 0.3 V, 4.8 GHz drive gave only 0.21 to 1.72 V at tt. With three it switched at tt but gave 0.39 to 1.69 V at ss, and at ss_cold the output did not switch at all. The switches moved the trip point of the first stage away from that of the second, and the DC-coupled chain amplified the difference until its last stages sat at a rail. Every gain stage is now AC coupled and biased on its own.
- A switch in series with the feedback resistor, used for en, rectified the swing. With an nfet switch the mean of the first stage output sat 0.19 V above its gate bias at tt (1.02 V against 0.83 V). With a transmission gate the shift was still 0.10 to 0.13 V at ss_cold, which held the chain at a rail. The resistors now go straight to the gates and the stages are disabled at the bias and source side.
- Self-biased inverters alone had no gain at 4.8 GHz at ss_cold, even after every stage was AC coupled. The two replica-biased gain stages fixed this.
- A replica-biased stage feeding the chain directly held the chain at a rail at ss_cold, because its output sat at 0.53 V against a trip point of 0.79 V. The AC-coupled self-biased third stage fixed this.
- In ``out_buf`` a header in place of the third stage footer, meant to hold clk_out low when disabled, moved the trip point enough to give 42% duty at tt and no clean edges at ss. The footer was kept and clk_out rests high.
- sky130_fd_pr__nfet_01v8 at w = 6 or 7 um with nf = 2 stops ngspice at ff and ff_hot_low (BSIM4 parameter check, negative Pclm in nshort_model.16). The drivers use nfet fingers of about 2 um and pfet fingers of 4 um, which pass at every corner.
- The first duty loop fed the trim current into ``g3`` through a 400 kohm resistor straight from the integrator's node. That resistor loaded the amplifier (about 7 uS) to a DC gain near one, so the loop was proportional with almost no gain. Xtrim now buffers the node, and the integrator drives only its gate.
- With Xtrim balanced by a matched transistor on ``ref`` and a pfet mirror, the balance no longer moved with the threshold, but the corners' own need did: ff_hot_low wanted a trim under 0.3 V and settled at the bottom of the range with 52.2% duty (block bench). The balance is now set by the resistor from vdd, and the trim gain was doubled (60 to 30 kohm of degeneration), which drew the settled trims of the five corners into 0.79 to 1.21 V and left at least 9 points of range either side.
- The duty loop closes at DC through the 4 pF integrator with a very high gain. In the oscillator decks at ff the transient's operating point at band 1 and 0.35 V did not converge in 15 minutes, so the osc bench ran into its time-out (commit 6fc443b), and a ``.nodeset`` of the trim, its sense node and clk_out did not help (the loop bench at ff hung the same way at band 5). The oscillator decks now hold the trim at 1.1 V for the operating point by ``.ic``, which opens the loop there, and the same deck converged in 21 s, run by hand without sign-off's ``.spiceinit``. Under sign-off's settings the held trim did not keep model_passives at ff from hanging at band 0, which the oscillator decks' shortened fallback operating point mends (Design failures, Operating point under sign-off's settings). The loop bench's own operating point holds the trim by a source, and its transient starts the trim where held runs on the oscillator state's tankn settle it.
- The first cut of the settling deck printed its last figure as ``error_mv``, and ``fukal.ngspice.run`` took that line for an ngspice error and failed both runs after they had finished. The figure is now ``offset_mv``, and the figures above are read from those runs' logs.
- Before the taper was widened the 0.4 V drive at ss_cold gave a high level of only 1.52 V. With the first loop's trim held near its settled value the old taper already reached 1.61 V at 48.5% duty (held run by hand, schematic), so most of the loss was the short high time of a 42% duty cycle. The wider taper (X5 to X7 grown by about a quarter) gives 1.74 V and stays within 3.4 mA at tt.
