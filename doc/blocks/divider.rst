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

``ld`` only reaches the load terms of the count. The mc flip-flop sees the count bits alone, which the S counter itself launches a whole cycle ahead, so no path from the P counter has to settle within the same cycle as mc.

mc timing
~~~~~~~~~

The prescaler samples mc at the input edge that ends the low phase of its output, which is the edge that also starts the next output cycle. A new mc value therefore acts on the cycle after the one in which it changes, provided it arrives in time. The hard case is mc falling in a divide-by-2 cycle at 4.8 GHz. There, mc has two input periods (417 ps) less the prescaler's own clock-to-output delay, less the time DFF1 needs to wake up behind its header. If mc is late, one divide-by-3 cycle is lost and the ratio is N - 1.

We keep mc as early as we can. The mc flip-flop takes ``clk`` itself rather than the local clock buffer, and mc is its dynamic output node. That node falls through the clocked NMOS stack as soon as clk rises, because the precharged internal node y is still high, so mc falls one stage after clk. The price is a dip on mc in the cycles where it stays high, when y takes a moment to fall. Stage 2 of that flip-flop is sized at 3x its output stack to keep the dip near 0.3 V at tt. The dip stays well above the threshold of the header PMOS.

The rising edge of mc has an extra input period of margin, because it always falls in a divide-by-3 cycle.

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
fdiv   out        divided clock, drives the PFD and the macro pin (70 fF)
=====  =========  ====================================================================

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

All figures come from the schematic, with junction areas and estimated wire loads. The prescaler and ``vco_buf`` are the revisions in the tree at the time of the runs.

Division
~~~~~~~~

The ratios come from the sign-off bench ``benches/div.py`` (run with ``python3 -m fukal.devenv CORNER python3 benches/div.py``). It drives ``vco_buf`` with a 0.3 V peak sine at 4.8 GHz around 0.9 V through 250 ohm, loads ``fdiv`` with 70 fF, and counts the ``vco_buf`` edges in every ``fdiv`` period from the first load to the end of a 28 ns run. The other columns come from the ``divider`` block bench (``python3 -m fukal.block divider CORNER``), which uses the same drive. The current is that of the whole divider (prescaler and both counters) at 4.8 GHz.

==========  =========  =========  =======================  ==================  ============
Corner      ratio_n31  ratio_n32  fdiv high, N=32/31 (ns)  Duty, N=32/31 (%)  Current (mA)
==========  =========  =========  =======================  ==================  ============
tt          31         32         3.71 / 3.50              55.6 / 54.2         1.07
ss          31         32         3.70 / 3.49              55.5 / 54.1         1.02
ff          31         32         3.72 / 3.51              55.9 / 54.4         1.10
ss_cold     31         32         3.69 / 3.48              55.4 / 53.9         0.95
ff_hot_low  31         32         3.71 / 3.50              55.6 / 54.2         1.07
==========  =========  =========  =======================  ==================  ============

The sign-off bench at tt takes about 1 minute 50 seconds for both runs. Note that the ss_cold row passes here although the S counter is short of time at that corner (see Failures).

S counter
~~~~~~~~~

From the ``scounter`` block bench (``python3 -m fukal.block scounter CORNER``). The clock comes from a 50 ohm source through an inverter pair at 2.4 GHz, the P counter drives ``ld``, and mc is loaded with 15 fF for the header gate and DFF1 of the prescaler plus 3 fF of wire. The mc delays are from the 0.9 V crossing of clk to that of mc, and the dip is the lowest mc level in the cycles where it stays high.

==========  ===================  =============  =============  =============  ============
Corner      mc low, S=1/S=2      mc fall (ps)   mc rise (ps)   mc dip (V)     Current (mA)
            (clock periods)
==========  ===================  =============  =============  =============  ============
tt          1.11 / 2.11          51             94             0.31           0.17
ss          1.14 / 2.19          79             161            0.21           0.16
ff          1.09 / 2.09          39             76             0.37           0.17
ss_cold     1.22 / 2.99          128 to 141     124 to 231     0.10           0.13
ff_hot_low  1.10 / 2.10          51             93             0.30           0.17
==========  ===================  =============  =============  =============  ============

The low time of mc is S periods plus the difference of its rise and fall delays. At ss_cold, S = 2 holds mc low for three periods in this bench, which is a failure (see below).

P counter
~~~~~~~~~

From the ``pcounter`` block bench (``python3 -m fukal.block pcounter CORNER``), with the same clock at 2.4 GHz, the S counter on ``tc`` and 70 fF on ``fdiv``. Edges are 10 to 90%. The bench repeats the run at 3 GHz to show the margin.

==========  ===============  ==============  ========  ============  ===================  ============  ==============
Corner      Period (clocks)  fdiv high (ns)  Duty (%)  tc high (ps)  fdiv rise/fall (ps)  Current (mA)  Margin step
==========  ===============  ==============  ========  ============  ===================  ============  ==============
tt          15               3.29            52.7      452           125 / 85             0.50          3.0 GHz: 15
ss          15               3.28            52.5      455           176 / 122            0.49          3.0 GHz: fails
ff          15               3.31            52.9      448           93 / 63              0.51          3.5 GHz: 15
ss_cold     15               3.27            52.4      448           188 / 97             0.44          3.0 GHz: fails
ff_hot_low  15               3.29            52.6      448           148 / 98             0.50          3.5 GHz: 15
==========  ===============  ==============  ========  ============  ===================  ============  ==============

The ff and ff_hot_low rows were run with a 3.5 GHz margin step, before the bench was changed to 3 GHz. At tt the counter also ran at 3.5 GHz. At ss and ss_cold it works at the 2.4 GHz that it needs and fails somewhere below 3 GHz.

The clk pins load the prescaler with 2.4 to 3.0 fF (P counter) and 7.8 to 8.9 fF (S counter, most of it the mc flip-flop) at tt, from an AC run at 1 GHz with clk held at either rail.

The P counter takes 0.50 mA at a 2.4 GHz clock at tt, which is over its budget of 0.2 mA. Most of it goes into the local clock buffer and the five flip-flops. In the loop the clock averages 1.9 GHz (4 GHz divided by 2.13), which brings it to about 0.4 mA. The whole divider takes 1.07 mA at 4.8 GHz against a combined budget of 0.9 mA.

Failures
--------

- Logic on dynamic outputs. The first cut fed the output nodes of the TSPC flip-flops straight into the next-state gates. With about 13 fF on them they did not reach full swing within the short clock-high phase at ss, and the P counter stalled. Every dynamic output now drives one small inverter only.
- Slow terminal count at ss. A four-input NAND decode of state 2 and two inverters ahead of the load gates missed setup at ss, the load failed and the P counter ran through 17 states. The decode is now a NOR of the upper bits, which has two cycles, and a NAND merged into the first stage of the tc flip-flop, and the load branches of the next-state gates are wider.
- mc late for the prescaler. With mc taken from a buffered flip-flop through an inverter, mc fell 230 ps after the prescaler edge at tt, after the DFF1 sample edge, and the divider gave 31 with S = 2. The mc flip-flop now takes clk directly and mc is its output node.
- Counting on the falling edge. To live with a narrow clock-high phase at ss we tried counting on the falling clk edge. The path from the count to the mc flip-flop then had only the clock-low phase (one input period, 208 ps at 4.8 GHz), and mc stayed low for three cycles at tt. We went back to the rising edge.
- Pulse-stretching clock buffers. Skewed local buffers that widened the clock-high phase fixed the P counter at ss with one prescaler revision and broke it with the next, whose output duty had moved the other way, so that the clock-low phase vanished. The buffers are plain inverters again.
- Keeper on mc. A weak keeper meant to finish a short mc fall slowed the fall at tt (N = 31) and pulled mc back up at ss. It was removed.
- mc dip. A stronger mc output stack with stage 2 left at its old size dipped mc by 0.7 V in divide-by-2 cycles, and an earlier prescaler revision then skipped a cycle (a divide-by-4). Stage 2 is now 3x the output stack.
- Slow end of the swallow at ss_cold (open). The merged NOR in the first stage of the mc flip-flop rises through three PMOS in series after the count bits, which come through two inverters. At ss_cold this takes about a whole prescaler cycle. In the ``scounter`` bench S = 2 then holds mc low for three cycles, and a hand run of the divider at ss_cold with a rail-to-rail 4.8 GHz clock (no ``vco_buf``) gave 33 with S = 2, with a late mc rise and a glitch that made the prescaler divide by 4 once. The ``div`` bench still reads 31 and 32 at ss_cold, but we have not checked whether that is margin or two errors that cancel. The likely fix is to feed the NOR from the dynamic count nodes, which saves the two inverters, and to widen its PMOS stack. It has not been tried.
- ld into the mc flip-flop. While mc was the registered NOR of ld and the upper count bit, the merged NOR rose too slowly after ld fell at ss, and S = 1 held mc low for two cycles in the S counter bench. The mc flip-flop now sees the count bits only.
