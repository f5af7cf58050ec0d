Divider
=======

The feedback divider takes the square clock from ``vco_buf`` and gives ``fdiv`` to the PFD and the macro pin. It is the pulse-swallow divider of the architecture: the U-TSPC 2/3 prescaler is followed by a P counter and an S counter, both built from TSPC flip-flops and static CMOS gates, and N = 2P + S. P is fixed at 15 and S = s[1:0] is 1 or 2, so N is 31 or 32. ``spice/divider.spice`` only wires the three leaves, and p3..p0 are tied straight to vdd there (bare wires, no tie cells), because they only reach transistor gates.

Every divider period holds exactly 15 prescaler cycles. The S counter holds mc low for S of them, so the prescaler divides by 3 in S cycles and by 2 in the other 15 - S. With S = 2 that gives 2 x 3 + 13 x 2 = 32 input cycles.

Operation
---------

P counter
~~~~~~~~~

``pcounter`` is a synchronous 4-bit down counter. It runs through 15, 14, ..., 1 and loads p[3:0] on the next edge, so a period is P prescaler cycles. The terminal count ``tc`` is decoded from state 2 and registered, which makes it a clean flip-flop output that is high for exactly the cycle of state 1. It drives both the load terms of the P counter and ``ld`` of the S counter, so both load on the same edge.

The upper three bits only move when bit 0 is low. Their next state is therefore a multiplexer between hold and a decrement, steered by bit 0, and the decrement logic has two cycles to settle. Only bit 0, the hold terms and the load terms have to settle within one prescaler cycle. Note that this holds because P is odd, so that bit 0 is high after every load. An even P would work at tt but has not been simulated.

``fdiv`` is the top bit through three inverters. It is high in states 15 to 8 and low in states 7 to 1. Since the divide-by-3 cycles come right after the load, ``fdiv`` is high for 2 x 8 + S input cycles out of N, which is 55 to 56% duty and 3.5 ns or more at 4.8 GHz. Its rising edge comes from the load edge, one flip-flop delay after the prescaler edge.

S counter
~~~~~~~~~

``scounter`` is a 2-bit counter that loads s[1:0] on the edge where ``ld`` is high and then counts down to zero and stays there. ``mc`` is the registered NOR of the two count bits, so it falls on the edge after the load and stays low for exactly S cycles. With the one-cycle latency of the prescaler, the divide-by-3 cycles are the third and fourth of the period for S = 2. They stay well inside the high phase of ``fdiv`` and do not change the ratio. S = 3 gives 33 and S = 0 gives 30, though neither is used.

``ld`` only reaches the load terms of the count. The mc flip-flop sees the count bits alone, so no path from the P counter has to settle within the same cycle as mc.

mc timing
~~~~~~~~~

The prescaler samples mc at the input edge that ends the low phase of its output, which is the edge that also starts the next output cycle. A new mc value therefore acts on the cycle after the one in which it changes, provided it arrives in time. The hard case is mc falling in a divide-by-2 cycle at 4.8 GHz. There, mc has two input periods (417 ps) less the prescaler's own clock-to-output delay, less the time DFF1 needs to wake up behind its header. If mc is late, one divide-by-3 cycle is lost and the ratio is N - 1.

We keep mc as early as we can. The mc flip-flop takes ``clk`` itself rather than the local clock buffer, and mc is its dynamic output node. That node falls through the clocked NMOS stack as soon as clk rises, because the precharged internal node y is still high, so mc falls one stage after clk. The price is a dip on mc in the cycles where it stays high, when y takes a moment to fall. Stage 2 of that flip-flop is sized at 3x its output stack to keep the dip near 0.3 V at tt. The dip stays well above the threshold of the header PMOS.

Inside the S counter two paths set the timing. Both end at the first-stage node x of the mc flip-flop, which must settle before the prescaler edge that samples it.

- The load path starts at the load edge. It runs through the local clock buffer of the S counter (about 120 ps at ss), the count flip-flop and the NOR pull-down of x, and it has one divide-by-2 cycle (417 ps at 4.8 GHz). This is the tight one.
- The end of the swallow starts at the edge where the count reaches zero, and x must then rise through three PMOS in series while clk is low. For S = 2 this falls in a divide-by-3 cycle, so the count has settled long before clk falls and x has the whole clock-low phase (one input period). For S = 1 it falls in a divide-by-2 cycle.

The NOR of the mc flip-flop reads the dynamic count nodes n1 and n0, not the buffered bits c1 and c0, which saves two inverter delays on both paths. This is the one place where a dynamic flip-flop output drives more than its own inverter. The NOR adds about 2.5 fF to each node, against the 13 fF that stalled the first cut (see Failures). The nodes float while ck is low but hold their value through that phase, and x only has to follow them while clk is low.

Clocks
~~~~~~

Each counter has a two-inverter local buffer, so that its clk pin stays small. The flip-flop outputs are dynamic only between the clock edge and the next falling clock, and each one is buffered at once by a small static inverter. An earlier cut that loaded them with logic did not reach full swing within a short clock-high phase at ss.

Ports
-----

``pcounter``:

=====  =========  ====================================================================
Pin    Direction  Meaning
=====  =========  ====================================================================
vdd    supply     1.71 to 1.89 V
vss    supply     ground
clk    in         prescaler output, rising edge counts
p3-p0  in         P, static, 15 in this design
tc     out        terminal count, high for the cycle before the load, drives ``ld``
fdiv   out        divided clock, drives the PFD and the macro pin
=====  =========  ====================================================================

The divider benches load ``fdiv`` with 70 fF, more than the pin takes. The pin's load is at most 20 fF (FUKAL datasheet, Pins), and the pump, offset and loop benches use that.

``scounter``:

=====  =========  ====================================================================
Pin    Direction  Meaning
=====  =========  ====================================================================
vdd    supply     1.71 to 1.89 V
vss    supply     ground
clk    in         prescaler output, rising edge counts
ld     in         ``tc`` of the P counter
s1-s0  in         S, static, 1 or 2
mc     out        modulus control to the prescaler, low means divide by 3
=====  =========  ====================================================================

``divider``: vdd, vss, clk (from ``vco_buf``), s1, s0 and fdiv, with the meanings above. Inside it, 10 fF of wire is placed on the prescaler output and 3 fF each on mc and tc.

Results
-------

All figures come from the schematic, with junction areas and estimated wire loads. The prescaler and ``vco_buf`` are the revisions in the tree at the time of the runs. Times are wall time on the shared 8-core machine.

Division
~~~~~~~~

The ratios come from the sign-off bench ``benches/div.py``, run with ``signoff sim signoff/fukal.toml div --corner CORNER`` (and ``--at temp=-40`` for the slow process when cold). It drives ``vco_buf`` with a 0.3 V peak sine at 4.8 GHz around 0.9 V through 250 ohm, loads ``fdiv`` with 70 fF, and counts the ``vco_buf`` edges in every ``fdiv`` period from the first load to the end of a 30 ns run. It also counts the input cycles of every prescaler cycle, and fails unless each period holds 15 of them with exactly S of 3 and the rest of 2. A right total from two errors that cancel (a lost divide-by-3 made up by a divide-by-4, say) therefore fails the bench. ``fdiv_high_ns`` is the shortest high phase over both settings.

=================  =========  =========  ============  ==========================
Run                ratio_n31  ratio_n32  fdiv_high_ns  Wall time
=================  =========  =========  ============  ==========================
tt                 31         32         3.497         43 s (with tt at -40 C)
tt at -40 C        31         32         3.496
ss                 31         32         3.495         45 s (with ss at -40 C)
ss at -40 C        31         32         3.486         38 s on its own
ff                 31         32         3.506         45 s (with ff at -40 C)
ff at -40 C        31         32         3.506
=================  =========  =========  ============  ==========================

The ``divider`` block bench (``python3 -m fukal.block divider CORNER``) uses the same drive, with each leaf on its own supply and the wires of the divider cell. It gives the duty and the current of each leaf at 4.8 GHz, and again at 4.000 GHz with N = 32, which is the divider in lock. Its ratio is the fdiv period times the input frequency, so it is not a count.

===================  =============  =======================  =================  =========================  =========================  =========
Corner               Ratio          fdiv high, N=32/31 (ns)  Duty, N=32/31 (%)  4.8 GHz, N=32: prescaler,  4.0 GHz, N=32: prescaler,  Wall time
                     N=32/31                                                    P, S counter (mA)          P, S counter (mA)
===================  =============  =======================  =================  =========================  =========================  =========
tt                   32 / 31        3.71 / 3.50              55.6 / 54.2        0.447, 0.468, 0.157        0.375, 0.389, 0.133        63 s
ss                   32 / 31        3.70 / 3.49              55.5 / 54.1        0.422, 0.454, 0.145        0.368, 0.384, 0.128        82 s
ff                   32 / 31        3.72 / 3.51              55.9 / 54.4        0.460, 0.480, 0.163        0.386, 0.400, 0.137        60 s
ss_cold              32 / 31        3.69 / 3.48              55.4 / 53.9        0.394, 0.419, 0.133        0.338, 0.353, 0.118        57 s
ff_hot_low           32.00 / 31.00  3.71 / 3.50              55.6 / 54.2        0.444, 0.471, 0.156        0.374, 0.393, 0.131        66 s
tt_res_high_cap_low  32 / 31        3.71 / 3.50              55.6 / 54.2        0.440, 0.468, 0.157        0.370, 0.389, 0.133        63 s
tt_res_low_cap_high  32 / 31        3.71 / 3.50              55.6 / 54.2        0.441, 0.468, 0.157        0.370, 0.389, 0.133        56 s
===================  =============  =======================  =================  =========================  =========================  =========

The last two rows are tt with the resistor and MIM corners at opposite ends, from ``make crossings`` (see Crossings of the specification's ranges). They were run after the prescaler schematic lost its estimated wire capacitors, and a run of the same tree at tt gives 0.441, 0.468 and 0.157 mA at 4.8 GHz, so they differ from the tt row above only by that change. In lock at tt the whole divider takes 0.90 mA, which is its combined budget of 0.9 mA. The P counter is over its share and the prescaler and S counter are under theirs (see P counter below).

mc timing margins
~~~~~~~~~~~~~~~~~

These come from hand runs of the divider with the drive of the ``div`` bench and the x node of the mc flip-flop written out, before and after the S counter change (see Failures). They are not a committed bench. The load margin is the time from x falling through vdd/2 to the prescaler edge that samples it. The swallow-end margin is the same for x rising at the end of the swallow. Both are read at 4.8 GHz in the two divider periods after the first load, which agree within 2 ps, and the table gives the second.

==========  ======================  ======================  ======================  ======================
Corner      Load, S = 1 / S = 2     Swallow end, S = 1 /    Load, S = 1 / S = 2     Swallow end, S = 1 /
            before (ps)             S = 2 before (ps)       now (ps)                S = 2 now (ps)
==========  ======================  ======================  ======================  ======================
tt          not run / 121           not run / 135           217 / 216               137 / 135
ss          -2 / 3                  49 / 90                 125 / 114               96 / 89
ff          not run / 210           not run / 146           262 / 262               148 / 146
ss_cold     24 / 25                 34 / 100                141 / 134               96 / 99
ff_hot_low  not run / 139           not run / 138           227 / 226               139 / 137
==========  ======================  ======================  ======================  ======================

The swallow end for S = 2 is set by the clock-low phase of the prescaler output and did not move. Every prescaler cycle in these runs was a divide-by-2 or a divide-by-3, with the right number of each, before the change too.

S counter
~~~~~~~~~

From the ``scounter`` block bench (``python3 -m fukal.block scounter CORNER``). The clock comes from a 50 ohm source through an inverter pair at 2.4 GHz, the P counter drives ``ld``, and mc is loaded with 15 fF for the header gate and DFF1 of the prescaler plus 3 fF of wire. Every cycle of this clock is a divide-by-2 cycle, so the end of the swallow has less time here than in the divider for S = 2. The mc delays are from the 0.9 V crossing of clk to that of mc, and the dip is how far mc falls below vdd in the cycles where it stays high. Each corner takes 27 to 29 s.

===================  ===================  =============  =============  =============  ============
Corner               mc low, S=1/S=2      mc fall (ps)   mc rise (ps)   mc dip (V)     Current (mA)
                     (clock periods)
===================  ===================  =============  =============  =============  ============
tt                   1.11 / 2.11          50             94             0.31           0.17
ss                   1.12 / 2.12          70             119            0.21           0.16
ff                   1.09 / 2.09          39             76             0.37           0.17
ss_cold              1.17 / 2.17          61             131 to 133     0.10           0.13 to 0.14
ff_hot_low           1.10 / 2.10          50             93             0.30           0.16 to 0.17
tt_res_high_cap_low  1.11 / 2.11          50             94             0.31           0.16 to 0.17
tt_res_low_cap_high  1.11 / 2.11          50             94             0.31           0.16 to 0.17
===================  ===================  =============  =============  =============  ============

The low time of mc is S periods plus the difference of its rise and fall delays. The last two rows come from ``make crossings``. Before the change the ss_cold row read 1.22 / 2.99 periods, with mc falling 128 to 141 ps after clk.

P counter
~~~~~~~~~

From the ``pcounter`` block bench (``python3 -m fukal.block pcounter CORNER``), with the same clock at 2.4 GHz, the S counter on ``tc`` and 70 fF on ``fdiv``. Edges are 10 to 90%. The bench repeats the run at 3 GHz to show the margin. Each corner takes 24 to 29 s.

===================  ===============  ==============  ========  ============  ===================  ============  ==============
Corner               Period (clocks)  fdiv high (ns)  Duty (%)  tc high (ps)  fdiv rise/fall (ps)  Current (mA)  3.0 GHz step
===================  ===============  ==============  ========  ============  ===================  ============  ==============
tt                   15               3.29            52.7      452           125 / 85             0.50          15
ss                   15               3.28            52.5      455           176 / 122            0.49          fails
ff                   15               3.31            52.9      448           93 / 63              0.51          15
ss_cold              15               3.27            52.4      448           188 / 97             0.44          fails
ff_hot_low           15               3.29            52.6      448           148 / 98             0.50          15
tt_res_high_cap_low  15               3.29            52.7      452           125 / 85             0.50          15
tt_res_low_cap_high  15               3.29            52.7      452           125 / 85             0.50          15
===================  ===============  ==============  ========  ============  ===================  ============  ==============

The last two rows come from ``make crossings``. In hand runs of the same bench at 2.6 and 2.8 GHz, the counter still counts 15 at 2.8 GHz at ss and at 2.6 GHz at ss_cold, and fails one step above. That is 8 to 17% above the 2.4 GHz that it needs.

The clk pins load the prescaler with 2.4 to 3.0 fF (P counter) and 7.8 to 8.9 fF (S counter, most of it the mc flip-flop) at tt, from an AC run at 1 GHz with clk held at either rail.

The P counter takes 0.50 mA at a 2.4 GHz clock at tt and 0.39 mA in lock, against its budget of 0.2 mA. A hand run at tt with each group of devices on its own supply splits the 0.50 mA as follows.

=======================================================  ============
Group                                                    Current (uA)
=======================================================  ============
Local clock buffer and the clock load of the flip-flops  176
Upper three flip-flops and their inverters               117
Bit 0 flip-flop and its inverters                        80
Terminal count decode, flip-flop and driver              50
Next-state gates                                         46
fdiv inverters into 70 fF                                28
=======================================================  ============

Nearly three quarters of it is the five TSPC flip-flops and their clock, which switch every cycle whatever the count. We tried three smaller cuts, all in hand runs of the P counter bench.

==============================================================  ====================  ==================================
Change                                                          Current               Result
==============================================================  ====================  ==================================
Every device but the fdiv and tc drivers at 0.6 or 0.5 width    0.28 mA at tt (0.5)   fails at 2.4 GHz at ss_cold (0.6) and ss (0.5)
Every device but the fdiv and tc drivers at 0.75 width          0.35 mA at ss_cold    fails at 2.6 GHz at ss_cold
Upper flip-flops at 0.6 width, clock buffer at 0.8              0.43 mA at tt         fails at 2.6 GHz at ss
==============================================================  ====================  ==================================

Each cut gives up most of the margin at ss or ss_cold for 14 to 22% of current, so the P counter stays as it is. Reaching 0.2 mA would take fewer flip-flops clocked at the full rate. The upper three bits only move when bit 0 rises or on the load, so clocking them from bit 0 would about halve their share, but the load edge then needs its own path. That has not been tried.

Failures
--------

- Logic on dynamic outputs. The first cut fed the output nodes of the TSPC flip-flops straight into the next-state gates. With about 13 fF on them they did not reach full swing within the short clock-high phase at ss, and the P counter stalled. Every dynamic output now drives one small inverter only.
- Slow terminal count at ss. A four-input NAND decode of state 2 and two inverters ahead of the load gates missed setup at ss, the load failed and the P counter ran through 17 states. The decode is now a NOR of the upper bits, which has two cycles, and a NAND merged into the first stage of the tc flip-flop, and the load branches of the next-state gates are wider.
- mc late for the prescaler. With mc taken from a buffered flip-flop through an inverter, mc fell 230 ps after the prescaler edge at tt, after the DFF1 sample edge, and the divider gave 31 with S = 2. The mc flip-flop now takes clk directly and mc is its output node.
- Counting on the falling edge. To live with a narrow clock-high phase at ss we tried counting on the falling clk edge. The path from the count to the mc flip-flop then had only the clock-low phase (one input period, 208 ps at 4.8 GHz), and mc stayed low for three cycles at tt. We went back to the rising edge.
- Pulse-stretching clock buffers. Skewed local buffers that widened the clock-high phase fixed the P counter at ss with one prescaler revision and broke it with the next, whose output duty had moved the other way, so that the clock-low phase vanished. The buffers are plain inverters again.
- Keeper on mc. A weak keeper meant to finish a short mc fall slowed the fall at tt (N = 31) and pulled mc back up at ss. It was removed.
- mc dip. A stronger mc output stack with stage 2 left at its old size dipped mc by 0.7 V in divide-by-2 cycles, and an earlier prescaler revision then skipped a cycle (a divide-by-4). Stage 2 is now 3x the output stack.
- Late count into the mc flip-flop at ss and ss_cold. The NOR of the mc flip-flop read the count bits through two inverters, after the S counter's local clock buffer (about 120 ps at ss) and the count flip-flop. In the ``scounter`` bench at ss_cold the uniform 2.4 GHz clock puts the end of the swallow in a divide-by-2 cycle. There the count bit fell about 300 ps after clk, x rose through three PMOS in series to only 1.0 V before the next edge, and S = 2 held mc low for three cycles. In the divider the same path from the load had 3 ps to spare at ss (S = 2) and none at all for S = 1, and 24 ps at ss_cold, so the ``div`` bench read 31 and 32 on that margin. Hand runs found every prescaler cycle a divide-by-2 or a divide-by-3 in the right number, so no two errors cancelled. An earlier hand run at ss_cold with a rail-to-rail clock had given 33. A rerun with a 4.8 GHz pulse source through 50 ohm (30 ps edges) gave 32, so we could not reproduce that result. The NOR now reads the dynamic count nodes n1 and n0, which gives 114 to 141 ps on the load path at ss and ss_cold. The swallow-end margin is 89 to 99 ps there, and the mc fall in the ``scounter`` bench at ss_cold dropped from 128 to 141 ps to 61 ps. Widening the NOR's PMOS stack was not needed. The ``div`` bench now also checks the pattern of prescaler cycles in each period.
- ld into the mc flip-flop. While mc was the registered NOR of ld and the upper count bit, the merged NOR rose too slowly after ld fell at ss, and S = 1 held mc low for two cycles in the S counter bench. The mc flip-flop now sees the count bits only.
- P counter current. The P counter takes 0.50 mA at 2.4 GHz and 0.39 mA in lock at tt, against 0.2 mA. Three quarters of it is the five TSPC flip-flops and their clock. Narrower devices saved 14 to 22% but gave up most of the frequency margin at ss or ss_cold (see Results), so the counter was left as it is (open).
