Crossings of the specification's ranges
=======================================

The sign-off corners pair each process with the supply and temperature that push it the same way (ss at 1.71 V and 125 C, ff at 1.89 V and -40 C), and they give ss the high resistor and MIM corners and ff the low ones. The specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow, because some circuits fail only where the corners pull against each other. A complementary stack has the least headroom slow and cold at low supply, leakage is largest fast and hot, and the ratios that the loop relies on move when the passives go one way and the transistors the other.

We ran every block bench of ``benches/blocks`` at four crossings.

ss_cold and ff_hot_low have since become sign-off corners of both limits files, so every row is now judged there by sign-off, and ``make crossings`` runs tt hot (125 C), tt cold (-40 C) and the two tt crossings of the passives instead. The tables below are those of the run on commit aa23505, when ss_cold and ff_hot_low were still crossings, and the block notes give the figures of the present cut at five corners.

===================  =======  =======  ===============  =========  ====
Crossing             Process  VDD (V)  Temperature (C)  Resistors  MIM
===================  =======  =======  ===============  =========  ====
ss_cold              ss       1.71     -40              high       high
ff_hot_low           ff       1.71     125              low        low
tt_res_high_cap_low  tt       1.80     27               high       low
tt_res_low_cap_high  tt       1.80     27               low        high
===================  =======  =======  ===============  =========  ====

The crossings are defined in ``fukal/corners.py`` beside the locked corners. ``make crossings`` runs every bench at every crossing, two at a time, and writes the output of each run to ``build/crossings/CROSSING/BENCH.log`` with its wall time beside it. The decks run through ``python3 -m fukal.block NAME CROSSING``, and the scripts ``pfd.py``, ``vco_step.py`` and ``vco_sweep.py`` take the crossing as their argument. ``pfd.py`` runs ``pfd.sp`` itself, so that deck is not run a second time. ``vco_sweep.py`` runs twice, once with its defaults (band 7 over the tuning window) and once at bands 0, 1, 14 and 15 at 0.35 and 1.30 V for the range, which the logs call ``vco_range``. A failed run prints FAILED with its name, the other runs go on, and the target exits non-zero at the end.

Every figure here comes from the schematic, on the tree of commit aa23505 with the two tt crossings added. The first 56 runs (every bench except ``vco_range``) came from one run of the target before ``vco_range`` was added, on the shared 8-core machine, and took 23 minutes of wall time and 45 minutes of CPU. The four ``vco_range`` runs were then made through the same rule of the Makefile (2.8 minutes). Where a block note gives its tt, ss and ff figures for an earlier cut, we ran the same bench at tt, ss and ff by hand on the same tree (``python3 -m fukal.block NAME CORNER`` or the script), and these columns are marked "this tree". The other reference figures are those of the block notes.

Summary
-------

===========================  =========================================================================================
Block                        Result at the crossings
===========================  =========================================================================================
bias                         every aim met
ref_buf                      every aim met
vco_buf                      every aim met
out_buf                      misses full swing at ss_cold (known), 4 uA over its current budget at tt_res_low_cap_high
pfd                          every aim met, reset pulse 245 ps at ss_cold against 250 ps
cp                           fails at ff_hot_low with out at 0.35 V (known), met elsewhere
lf                           follows the kit's corners, C1 preset within 1 us
divider, pcounter, scounter  divide by 31 and 32 at every crossing
prescaler                    both fixed modes pass 4.8 GHz at every crossing
vco range                    met at three crossings, bands 13 to 15 did not start at ss_cold (mended)
vco tuning                   step lag met, Kvco spread wider than the aim (as at tt, ss and ff)
===========================  =========================================================================================

Bias
----

The block aims at Iref Rb / VDD of 0.25, vmid at 4/9 VDD, a preset of C1 within 1 us and 0.5 mA. The bench and its columns are those of the Bias note (Results).

===================  =========  =========  =======================  ========  =====================  ===================  =======================  ======================
Crossing             Rb (kohm)  Iref (uA)  Iref Rb / VDD (cp, vco)  vmid (V)  Span 0.9 to 1.3 V (%)  Settle from en (us)  Settle from 1.30 V (us)  Supply with sinks (uA)
===================  =========  =========  =======================  ========  =====================  ===================  =======================  ======================
ss_cold              24.62      17.34      0.2497, 0.2496           0.7602    0.13                   0.61                 0.57                     199
ff_hot_low           20.56      20.76      0.2497, 0.2494           0.7608    0.28                   0.50                 0.62                     255
tt_res_high_cap_low  25.60      17.58      0.2501, 0.2500           0.8004    0.11                   0.54                 0.69                     214
tt_res_low_cap_high  19.19      23.43      0.2497, 0.2495           0.8007    0.17                   0.53                 0.57                     281
===================  =========  =========  =======================  ========  =====================  ===================  =======================  ======================

The ss_cold and ff_hot_low rows repeat the Bias note's own crossing rows to the last digit. Iref follows Rb from 17.3 to 23.4 uA while Iref Rb / VDD stays within 0.2494 and 0.2501.

Buffers
-------

``ref_buf`` aims at ``ref`` edges under 100 ps and 0.2 mA, ``vco_buf`` at full swing (within 10 % of each rail) from the weak drive and 1.2 mA, and ``out_buf`` at full swing, 60 ps edges and 3.0 mA. The drives and columns are those of the Buffers note. Edges are 10 to 90 % with 20 to 80 % in parentheses, and rise / fall for ``ref_buf``.

===================  ======================  ==============  =============  ===============  ======
Crossing             Delay rise / fall (ps)  ref edges (ps)  div2 duty (%)  div2 edges (ps)  I (uA)
===================  ======================  ==============  =============  ===============  ======
ss_cold              241 / 271               68 / 46         49.8           141 / 83         26
ff_hot_low           182 / 195               57 / 46         49.9           109 / 85         29
tt_res_high_cap_low  189 / 209               56 / 42         49.9           111 / 78         28
tt_res_low_cap_high  189 / 209               56 / 42         49.9           111 / 78         28
===================  ======================  ==============  =============  ===============  ======

=======  ===================  ==============  ==========  ========  =========  =========  ======  ========
Buffer   Crossing             Weak swing (V)  Delay (ps)  Duty (%)  Rise (ps)  Fall (ps)  I (mA)  Cin (fF)
=======  ===================  ==============  ==========  ========  =========  =========  ======  ========
vco_buf  ss_cold              -0.08 to 1.82   246         54.7      43 (28)    34 (24)    0.67    7.1
vco_buf  ff_hot_low           -0.04 to 1.80   202         54.8      38 (24)    42 (28)    0.76    6.2
vco_buf  tt_res_high_cap_low  -0.06 to 1.90   209         52.9      36 (23)    33 (23)    0.76    6.3
vco_buf  tt_res_low_cap_high  -0.06 to 1.90   206         52.8      36 (23)    33 (23)    0.78    6.9
out_buf  ss_cold              -0.05 to 1.52   327         42.1      86 (52)    67 (42)    2.49    7.1
out_buf  ff_hot_low           -0.01 to 1.73   281         51.5      65 (43)    59 (40)    2.93    6.2
out_buf  tt_res_high_cap_low  -0.03 to 1.83   286         50.5      64 (42)    52 (36)    2.98    6.3
out_buf  tt_res_low_cap_high  -0.03 to 1.83   282         50.6      64 (42)    52 (36)    3.004   6.8
=======  ===================  ==============  ==========  ========  =========  =========  ======  ========

``out_buf`` at ss_cold tops out at 1.52 V from the weak drive, under the 1.54 V that full swing needs at 1.71 V, and its duty is 42.1 %. The Buffers note (Other runs) already lists this case. Its 10 to 90 % edges miss 60 ps at every crossing, as they do at every corner. At tt_res_low_cap_high it draws 3.004 mA, 4 uA over its budget, because the low resistor corner raises the current of its self-biased stages. Its input capacitance follows the MIM corner of its coupling capacitor (6.3 and 6.8 fF).

Phase-frequency detector
------------------------

The detector aims at a reset pulse of 150 to 250 ps, a window of 550 to 900 ps, a skew of about 20 ps, no dead zone and 0.2 mA. ``pfd.sp`` now loads the detector with the pump itself, while the table of the Phase-frequency detector note was taken with 10 fF loads, so tt, ss and ff were run again on this tree (``python3 benches/blocks/pfd.py CORNER``). Both tt crossings give exactly the tt figures and share one column.

=========================  ==============  ==============  ==============  =============  =============  =============  ==========
Figure                     tt (this tree)  ss (this tree)  ff (this tree)  ss_cold        ff_hot_low     tt crossings   Limit
=========================  ==============  ==============  ==============  =============  =============  =============  ==========
Reset pulse, up / dn (ps)  188.2 / 188.0   234.8 / 236.0   160.3 / 159.5   243.7 / 245.2  181.1 / 180.7  188.2 / 188.0  150 to 250
Gain over -2 to +2 ns      1.001           1.002           1.001           1.002          1.001          1.001
Gain over -0.1 to +0.1 ns  1.10            1.11            1.09            1.13           1.09           1.10
Offset near lock (ps)      1.1             -0.4            1.5             -0.1           1.1            1.1
Skew up/upb, dn/dnb (ps)   6.1, 2.3        7.5, 3.7        6.1, 2.8        15.7, 11.9     6.8, 4.5       6.1, 2.3       about 20
Window (ps)                644 to 659      767 to 782      606 to 621      840 to 855     607 to 622     644 to 659     550 to 900
inwin after 0.3 / 1.2 ns   1 / 0           1 / 0           1 / 0           1 / 0          1 / 0          1 / 0          1 / 0
Supply at 125 MHz (uA)     57.9            57.8            58.1            52.2           61.7           57.9           200 at tt
Input capacitance (fF)     4.5             4.9             4.4             4.7            4.7            4.5
=========================  ==============  ==============  ==============  =============  =============  =============  ==========

ss_cold is the slow end of both delays, and the reset pulse there has 5 ps left under its limit.

Charge pump
-----------

The pump aims at up and down currents matched within 2 % over the tuning window (the figure of the architecture's frequency plan at ss), dump held at out and 1.0 mA. The tables of the Charge pump note were taken before the switch drivers went in, so tt, ss and ff were run again on this tree (``python3 -m fukal.block cp CORNER``). The columns are those of that note. The charge is that of 200 ps up and down pulses together at 125 MHz from the bench's sources, code 00, over ten cycles, and the phase error in parentheses is that charge over 250 uA. It is not the zero of net charge with the pfd, which the pump bench finds and which the 5 and 12 ps aims judge.

===================  ==========================  ============================  ===========================  ===================  ====================
Corner               Iup at 0.8 V, code 00 (uA)  Iup over 0.35 to 1.30 V (uA)  Worst Iup - Idn (code, out)  Dump minus out (mV)  Out capacitance (fF)
===================  ==========================  ============================  ===========================  ===================  ====================
tt (this tree)       247.0                       244.4 to 247.9                -0.28 % (00, 1.30)           -5.4 to +1.5         162 to 176
ss (this tree)       247.9                       243.7 to 248.9                +1.56 % (01, 0.35)           -6.6 to +8.0         175 to 177
ff (this tree)       246.5                       244.2 to 247.6                -0.31 % (10, 0.80)           -4.8 to +2.5         150 to 179
ss_cold              243.4                       241.9 to 244.2                +0.41 % (01, 0.35)           -6.9 to +3.4         144 to 185
ff_hot_low           247.3                       242.0 to 249.2                -8.32 % (00, 0.35)           -88.1 to -3.9        175 to 221
tt_res_high_cap_low  246.9                       244.3 to 247.8                -0.31 % (00, 1.30)           -5.4 to +1.5         163 to 178
tt_res_low_cap_high  247.1                       244.4 to 248.0                -0.25 % (00, 1.30)           -5.4 to +1.5         161 to 173
===================  ==========================  ============================  ===========================  ===================  ====================

===================  =====================  =====================  =====================  ================  ============
Corner               out = 0.35 V, fC (ps)  out = 0.80 V, fC (ps)  out = 1.30 V, fC (ps)  Supply idle (uA)  iref pin (V)
===================  =====================  =====================  =====================  ================  ============
tt (this tree)       -1.01 (-4.0)           -1.39 (-5.5)           -3.88 (-15.5)          353               0.70
ss (this tree)       -5.34 (-21.4)          -2.62 (-10.5)          -6.90 (-27.6)          355               0.75
ff (this tree)       +0.59 (+2.4)           -0.41 (-1.6)           -1.18 (-4.7)           353               0.70
ss_cold              -0.62 (-2.5)           -2.03 (-8.1)           -4.65 (-18.6)          347               0.50
ff_hot_low           -22.04 (-88.2)         -2.87 (-11.5)          -7.08 (-28.3)          356               0.78
tt_res_high_cap_low  -1.00 (-4.0)           -1.38 (-5.5)           -3.88 (-15.5)          353               0.70
tt_res_low_cap_high  -1.01 (-4.0)           -1.39 (-5.5)           -3.88 (-15.5)          353               0.70
===================  =====================  =====================  =====================  ================  ============

At ss_cold and both tt crossings the match stays within 0.41 %, dump within 7 mV of out and the charge inside the spread of tt, ss and ff. At ff_hot_low with out at 0.35 V the pump fails as the Charge pump note (Open issues) describes. The lvt pair of the replica amplifier runs out of gate drive, dump sits 61 mV under out at code 00 (88 mV at code 10), the down current is 8.3 % above the up current and the charge is -22.0 fC a cycle. From out = 0.5 V up the match at ff_hot_low is within 0.5 %.

Loop filter
-----------

The filter has no aim of its own beyond the preset of C1 within 1 us. Its impedance follows the kit's resistor and MIM corners, and the model takes the subcircuit at each corner. The table holds the present values (R1 12.87 kohm, R3 2.33 kohm, C3 1.76 pF), including tt, ss and ff run on this tree, because the ss and ff rows of the Loop filter note are for the earlier values. Times are from the preset edge.

===================  ============================  ============================  =============================  ===============  ===============  ======================================
Corner               Z(cp_out) at 10 kHz vs ideal  Z(vtune) at 1.7 MHz vs ideal  Worst error, 1 kHz to 100 MHz  C1 to 90 % (ns)  C1 to 99 % (ns)  Drift in 10 us from 1.30 / 0.35 V (uV)
===================  ============================  ============================  =============================  ===============  ===============  ======================================
tt (this tree)       +0.0 %                        -0.0 %                        -0.5 %                         122              296              0 / +0.8
ss (this tree)       -10.8 %                       +14.0 %                       -19.4 %                        210              583              -12 / -12
ff (this tree)       +13.0 %                       -13.7 %                       +19.8 %                        72               160              -1 / -0.2
ss_cold              -10.8 %                       +6.2 %                        -16.9 %                        213              800              -2 / -0.3
ff_hot_low           +13.0 %                       -6.6 %                        +18.1 %                        124              308              -11 / -12
tt_res_high_cap_low  +13.1 %                       +13.6 %                       +13.7 %                        108              262              0 / +0.9
tt_res_low_cap_high  -10.9 %                       -14.3 %                       -14.5 %                        136              330              0 / +0.8
===================  ============================  ============================  =============================  ===============  ===============  ======================================

C1 reaches 99 % within 0.80 us at every crossing behind the 200 ohm source, and vtune is 0.7 mV under vmid at 1 us at ss_cold. The held network moves by up to 12 uV in 10 us at ss and ff_hot_low, a little over the 10 uV that the Loop filter note gives. That is about 0.1 nA of leakage, which the pump makes up with a static phase error under 0.01 ps. The Loop filter note's tt row gives 142 and 316 ns for the preset, 20 ns more than this tree's tt run, as if counted from the start of the run.

Divider
-------

The divider aims at N = 32 and 31 at 4.8 GHz, fdiv high for at least 1 ns, and 0.5, 0.2 and 0.2 mA for the prescaler, the P counter and the S counter. The benches are those of the Divider note. This tree's prescaler schematic has lost its estimated wire capacitors, and a ``divider`` run at tt on it gives 0.441, 0.468 and 0.157 mA at 4.8 GHz.

===================  =============  ======================  ================  ===================================  ===================================
Crossing             Ratio N=32/31  fdiv high N=32/31 (ns)  Duty N=32/31 (%)  4.8 GHz, N=32: prescaler, P, S (mA)  4.0 GHz, N=32: prescaler, P, S (mA)
===================  =============  ======================  ================  ===================================  ===================================
ss_cold              32 / 31        3.69 / 3.48             55.4 / 53.9       0.390, 0.419, 0.134                  0.333, 0.353, 0.118
ff_hot_low           32.00 / 31.00  3.71 / 3.50             55.6 / 54.2       0.438, 0.472, 0.156                  0.369, 0.393, 0.131
tt_res_high_cap_low  32 / 31        3.71 / 3.50             55.6 / 54.2       0.440, 0.468, 0.157                  0.370, 0.389, 0.133
tt_res_low_cap_high  32 / 31        3.71 / 3.50             55.6 / 54.2       0.441, 0.468, 0.157                  0.370, 0.389, 0.133
===================  =============  ======================  ================  ===================================  ===================================

===================  ==================================================================================  ====================  =====================================================================
Crossing             P counter: period (clocks), fdiv high (ns), tc high (ps), rise / fall (ps), I (mA)  P counter at 3.0 GHz  S counter: mc low S=1/S=2 (periods), fall, rise (ps), dip (V), I (mA)
===================  ==================================================================================  ====================  =====================================================================
ss_cold              15, 3.27, 448, 188 / 97, 0.44                                                       fails                 1.17 / 2.17, 61, 131 to 133, 0.10, 0.13 to 0.14
ff_hot_low           15, 3.29, 448, 148 / 98, 0.50                                                       15                    1.10 / 2.10, 50, 93, 0.30, 0.16 to 0.17
tt_res_high_cap_low  15, 3.29, 452, 125 / 85, 0.50                                                       15                    1.11 / 2.11, 50, 94, 0.31, 0.16 to 0.17
tt_res_low_cap_high  15, 3.29, 452, 125 / 85, 0.50                                                       15                    1.11 / 2.11, 50, 94, 0.31, 0.16 to 0.17
===================  ==================================================================================  ====================  =====================================================================

The divider counts right at every crossing, and the counters repeat the Divider note's crossing rows. The P counter is over its 0.2 mA share everywhere, as the Divider note records, and its 3.0 GHz margin step fails at ss_cold as it does at ss. The passive crossings give the figures of this tree's tt run within 1 uA.

Prescaler
---------

The prescaler aims at both moduli at 4.8 GHz and 0.5 mA. The bench and its sweep are those of the Prescaler note, whose table was run while the schematic still held its wire capacitors, so tt, ss and ff were run again on this tree. Mode switching uses the bench's toggle flip-flop as a stand-in for the S counter. Both tt crossings give the tt figures.

==============  ================  ================  ====================  =================================  ===========================================  ======================================
Corner          4.8 GHz           Fixed fmax (GHz)  Switching fmax (GHz)  Supply at 4 GHz, div2 / div3 (uA)  DFF1 header at 4 GHz, div2 (nA) / div3 (uA)  Out to mc budget at 4.8 / 4.0 GHz (ps)
==============  ================  ================  ====================  =================================  ===========================================  ======================================
tt (this tree)  pass              6.8               5.2                   364 / 396                          0.05 / 107                                   160 / 244
ss (this tree)  fixed modes only  5.2               4.0                   358 / 385                          3.4 / 94                                     87 / 178
ff (this tree)  pass              8.0               6.8                   373 / 406                          0.003 / 118                                  213 / 299
ss_cold         fixed modes only  5.2               4.0                   334 / 354                          below 0.001 / 81                             67 / 158
ff_hot_low      pass              6.8               5.6                   361 / 393                          181 / 110                                    175 / 258
tt crossings    pass              6.8               5.2                   364 / 396                          0.05 / 107                                   160 / 244
==============  ================  ================  ====================  =================================  ===========================================  ======================================

The supply at 4.8 GHz stays under 0.5 mA at every corner and crossing (483 uA at most, in divide-by-3 at ff). At ss_cold the stand-in misses the 67 ps budget as it misses 87 ps at ss, which the Prescaler note (Results) already explains. The real S counter lowers mc 61 ps after its clock there, and the divider above divides by 31 and 32. These are schematic figures. The drawn prescaler already misses 4.8 GHz at ss after extraction, and it was not run at the crossings.

Oscillator
----------

The ``vco`` deck runs band 8 at 0.8 V from a 0.1 V offset, with both buffers on their own supply. The supply is that of the ``vco`` parent (core, varactor and bank), and tt, ss and ff were run on this tree for comparison.

===================  ===============  ============================  ===================  ===========
Corner               Frequency (GHz)  Differential swing, peak (V)  Tank node range (V)  Supply (mA)
===================  ===============  ============================  ===================  ===========
tt (this tree)       3.8652           1.38                          -0.02 to 1.37        3.25
ss (this tree)       3.7367           1.29                          0.02 to 1.31         3.43
ff (this tree)       3.9919           1.39                          -0.03 to 1.38        3.04
ss_cold              3.7534           1.33                          0.00 to 1.34         2.91
ff_hot_low           3.9965           1.31                          -0.02 to 1.30        3.44
tt_res_high_cap_low  4.0047           1.43                          -0.03 to 1.41        3.20
tt_res_low_cap_high  3.7294           1.32                          -0.01 to 1.32        3.31
===================  ===============  ============================  ===================  ===========

The range comes from ``vco_sweep.py`` with ``vtune`` driven through lf and read 25 ns after the start-up kick, as the osc bench reads it, at bands 0, 1, 14 and 15. The limits are the specification's range rows and the device range of the architecture. The overlap is the one of the osc bench, the shared frequency range as a share of the narrower span. The device voltage is the largest over the bands that were run.

===================  =======================  ======================  =============  ==============  ==============================
Crossing             Band 15 at 0.35 V (GHz)  Band 0 at 1.30 V (GHz)  Overlap 0/1    Overlap 14/15   Largest device voltage (V)
===================  =======================  ======================  =============  ==============  ==============================
ss_cold              no oscillation           4.3852                  0.485          no oscillation  1.753, varactor gate to source
ff_hot_low           3.6292                   4.5105                  0.600          0.575           1.750, bank switch bulk
tt_res_high_cap_low  3.6739                   4.5706                  0.596          0.556           1.794, varactor gate to source
tt_res_low_cap_high  3.3234                   4.2607                  0.482          0.441           1.878, varactor gate to source
Limit                at most 3.85             at least 4.03           at least 0.25  at least 0.25   at most 1.95
===================  =======================  ======================  =============  ==============  ==============================

At ss_cold the run stopped at band 14, whose tank did not oscillate, so bands 0 and 1 were read again by hand together with band 12 (``python3 benches/blocks/vco_sweep.py ss_cold --bands 0,1,12 --vtune 0.35,1.3 --jobs 1``). Band 12 runs from 3.4967 GHz at 0.35 V to 3.5850 GHz at 1.30 V there, so the bands that start still cover 3.85 to 4.03 GHz with room at both ends. Band 15 at tt_res_high_cap_low lies 4.6 % under 3.85 GHz, which meets the row but keeps less than the 5 % that the frequency plan leaves at ss and ff.

Band 7 over the tuning window (``vco_sweep.py`` defaults) and the tuning step (``vco_step.py``, band 7 at 0.8 V, 20 mV on cp_out) give the figures below. Kvco is scaled to 4 GHz by the cube of frequency. The LC oscillator note gives 103 to 133, 100 to 146 and 105 to 121 MHz/V at tt, ss and ff, and a lag of 3.6, 4.2 and 3.4 ns.

===================  =============================  ================================  ===============  ===================  ==========  =====================
Crossing             Band 7 at 0.35 / 1.30 V (GHz)  Kvco over 0.35 to 1.30 V (MHz/V)  vtune 98 % (ns)  Frequency 98 % (ns)  Lag (ns)    Gain at 0.8 V (MHz/V)
===================  =============================  ================================  ===============  ===================  ==========  =====================
ss_cold              3.7728 / 3.8801                82 to 154                         24.0             27.7                 3.7         137.8
ff_hot_low           3.9754 / 4.0954                99 to 131                         17.2             18.5                 1.3         136.0
tt_res_high_cap_low  4.0305 / 4.1500                100 to 129                        20.6             26.2                 5.6         136.3
tt_res_low_cap_high  3.6968 / 3.7982                109 to 140                        19.6             22.3                 2.7         117.3
Aim                                                 120 within 10 %                                                         at most 20
===================  =============================  ================================  ===============  ===================  ==========  =====================

The lag meets its aim everywhere. Kvco misses the 10 % aim at every crossing, as it does at tt, ss and ff, and ss_cold spreads it furthest (82 MHz/V at the top of the window and 154 near 0.8 V).

Start-up at ss_cold
^^^^^^^^^^^^^^^^^^^

To see whether the bands that stopped the range run start late or not at all, we ran the osc bench's own deck (``fukal.oscillator.circuit``, with its 2 mA, 50 ps kick) by hand for 45 ns at bands 8 to 15 and three ``vtune`` points, and for 105 ns at bands 14 and 15 at 0.35 V. The table gives the peak differential swing over the 2 ns before each time.

==================  ==============  ==============  ==============
Band, vtune         5 ns (V)        25 ns (V)       45 ns (V)
==================  ==============  ==============  ==============
8, 0.35 to 1.30 V   1.41 to 1.42    1.25 to 1.27    1.22 to 1.24
10, 0.35 to 1.30 V  0.55 to 1.33    1.20 to 1.22    1.16 to 1.18
12, 0.35 to 1.30 V  0.13 to 0.18    1.18 to 1.22    1.11 to 1.12
13, 0.35 V          0.094           0.032           0.009
13, 0.80 V          0.101           0.050           0.018
13, 1.30 V          0.112           0.163           1.18
14, 0.35 to 1.30 V  0.077 to 0.088  0.008 to 0.016  0.001 to 0.002
15, 0.35 to 1.30 V  0.063 to 0.072  0.002 to 0.004  0.000
==================  ==============  ==============  ==============

At bands 13 (below 1.30 V), 14 and 15 the kick dies away, and at 105 ns the tank rests. Band 13 at 1.30 V starts after about 30 ns. The same runs of bands 14 and 15 at 0.35 V reach a swing of 0.96 to 0.99 V at ss and 1.30 to 1.32 V at tt_cold within 5 ns, so neither the slow process at 125 C nor the cold at tt stops it. The operating point at band 15 and 0.35 V (same deck, ``op``) shows why. At ss_cold the tail carries 0.51 mA and its drain sits 22 mV under vdd, because the thresholds of the pair (0.79 V for the nfet, 0.92 V for the pfet) add up to about the 1.71 V supply.

==========  =================  =========================  ============  ============  ======================
Corner      Tail current (mA)  Tail drain under vdd (mV)  nfet Vth (V)  pfet Vth (V)  gm of nfet / pfet (mS)
==========  =================  =========================  ============  ============  ======================
tt          2.31               136                        0.73          0.72          13.0 / 10.4
ss          2.12               160                        0.66          0.62          10.8 / 8.3
tt_cold     1.45               65                         0.77          0.85          10.3 / 9.1
ss_cold     0.51               22                         0.79          0.92          3.2 / 4.3
ff_hot_low  3.14               287                        0.65          0.44          13.8 / 9.9
==========  =================  =========================  ============  ============  ======================

With about a quarter of its usual current the pair's gm is too small to cancel the loss of the tank where most of the bank is switched in. Once a tank runs, its swing lifts the current, so band 8 started from its offset runs at 2.91 mA. The search of the controller tries band 8 first, which runs below 3.875 GHz at ss_cold, so it should move only towards the bands that start, but this was not simulated. A band forced to 13, 14 or 15 at ss_cold leaves the divider without a clock.

The core has since moved to low-threshold pairs (nfet_01v8_lvt and pfet_01v8_lvt) with a 175-to-1 tail. At ss_cold its start margin at band 15 and 0.35 V is 2.60, and every band starts at both ends of the tuning window at all five corners (LC oscillator note, Start margin).

Passives against transistors
----------------------------

Two more crossings put the resistor and MIM corners against the process: ss_passives_low (ss, 1.71 V, 125 C, resistors and MIM low) and ff_passives_high (ff, 1.89 V, -40 C, both high). They are defined in ``fukal/corners.py`` with the others. Here the architecture asks for the osc bench and for the loop rows that follow Kvco, because the MIM corner moves the bank, the coupling capacitors and so Kvco, while Icp times R1 stays put. The block benches of ``benches/blocks`` were not run at these two crossings.

The osc bench ran by hand at each crossing (``python3 -m fukal.devenv CROSSING python3 benches/osc.py``). The model bench ran through its passives mode, ``python3 -m fukal.devenv ss python3 benches/pll.py model passives`` and the same at ff. That mode swaps the corner's resistor and MIM lines to their other end, which gives exactly the crossing's header (a unit test checks this), and it is the bench ``model_passives`` of the project rows ``bandwidth_passives``, ``peaking_passives``, ``lock_n31_passives`` and ``lock_n32_passives``. Every figure is from the schematic. The osc figures come from the osc bench and the loop figures from the model fitted to the schematic's block runs, with the lock points that the band search can give (Loop model, Lock points). The runs were made by hand on the working tree of c5f4437 with the two crossings and the model bench's lock-point bound added, and nothing else changed.

=============================================  ========================  ========================  ==============
Figure (osc bench, schematic)                  ss_passives_low           ff_passives_high          Limit
=============================================  ========================  ========================  ==============
f_low_ghz (band 15 at 0.35 V)                  3.6449                    3.3414                    at most 3.85
f_high_ghz (band 0 at 1.30 V)                  4.5376                    4.3207                    at least 4.03
overlap_min                                    0.582                     0.398                     at least 0.25
oxide_v_max                                    1.757, bank switch        1.918, varactor gate to   at most 1.95
                                               bulk to source (band 1,   source (band 0, 0.35 V)
                                               1.30 V)
band spacing near 4.0 GHz (band table)         48 to 52 MHz (bands 7/8)  64 to 69 MHz (bands 3/4)
wall time, one core                            5.4 min                   6.2 min
=============================================  ========================  ========================  ==============

=============================================  ========================  ========================  ==============
Figure (model bench, model)                    ss_passives_low           ff_passives_high          Limit
=============================================  ========================  ========================  ==============
lock point for 4.000 GHz                       band 8, 0.797 V           band 3, 0.576 V
vmid of the bias block                         0.761 V                   0.840 V
lock points judged, N = 32                     0.383 to 1.165 V          0.358 to 1.300 V
lock points judged, N = 31                     0.374 to 1.175 V          0.350 to 1.300 V
Icp at vmid, code 00                           260.8 uA                  230.6 uA
Kvco at 4 GHz over the judged points           103.9 to 137.7 MHz/V      97.3 to 132.1 MHz/V
bandwidth, lowest to highest                   2.013 to 2.986 MHz        2.151 to 3.023 MHz
bw_mhz (farthest from 2.5 MHz)                 2.0130                    3.0228                    1.875 to 3.125
peaking_db                                     0.965                     0.956                     at most 1.5
lowest phase margin                            61.3 deg                  54.9 deg
lock_n31_us                                    16.218                    17.330                    at most 20
lock_n32_us                                    16.346                    17.970                    at most 20
wall time, one core                            3.2 min                   3.2 min
=============================================  ========================  ========================  ==============

Every row is met at both crossings. The lowest bandwidth is N = 31 at the top lock point and the highest N = 32 near vmid, as at the sign-off corners. At ss_passives_low the bandwidth keeps 7% above its lower limit and at ff_passives_high 3% below its upper limit.

With the earlier fixed lock points of 0.35, 0.80 and 1.25 V, the same bench on the same tree gave 1.764 MHz at ss_passives_low (N = 31 at 1.25 V, Kvco 82.6 MHz/V), a miss. The search cannot leave the loop there. At that crossing vmid is 0.761 V and the bands lie about 50 MHz apart, so the band kept is at most 41 MHz from 4.000 GHz at vmid, which puts the top lock point at N = 32 at 1.085 V, and at 1.165 V with the drift allowance.

At ff_passives_high the high MIM corner widens the band spacing to about 69 MHz at 4 GHz, and the lock points with the drift allowance reach both ends of the tuning window. Without it they run from 0.438 to 1.241 V. The tank's largest device voltage there is 1.918 V, the varactor's gate to source at band 0 and 0.35 V, which leaves 32 mV to the kit's range.

Failures
--------

These were found at the crossings. None was mended here, because the leaves in ``spice/`` are shared with the benches that judge the met rows.

- The oscillator does not start at bands 14 and 15 at ss_cold, nor at band 13 below 1.30 V (Start-up at ss_cold). The likely cause is the headroom of the complementary pair, whose thresholds take the whole 1.71 V at -40 C on the slow process, so the tail sits in triode at 0.51 mA. The range row is still covered by bands 0 to 12 there. A mend might put the kit's low-threshold devices in the pair. It was not tried, and it would have to be checked against the device range at ff and the drift of a held band over temperature.
- The pump fails at ff_hot_low with out at 0.35 V (Iup - Idn -8.32 %, dump 61 to 88 mV under out). The Charge pump note lists this case as open.
- ``out_buf`` at ss_cold gives 1.52 V from the weak drive, under full swing, with 42 % duty. The Buffers note lists this case as open.
- ``out_buf`` draws 3.004 mA at tt_res_low_cap_high, 4 uA over its 3.0 mA budget, because its self-biased stages take more current with low resistors.
- Kvco spans 82 to 154 MHz/V at ss_cold against the aim of 120 within 10 %, wider than at tt, ss and ff, which already miss it. The rows that follow Kvco (bandwidth, peaking and lock time) were run only at the two crossings of passives against transistors (Passives against transistors).

Not run
-------

- The block benches of ``benches/blocks`` and the drift bench at ss_passives_low and ff_passives_high. Only the osc and model benches were run there.
- The osc bench's full band table, ``oxide_v_max`` over every band and the drift bench at the crossings. Only bands 0, 1, 14 and 15 (0, 1 and 12 at ss_cold) were read at the ends of the window.
- The pump bench (pfd and pump with the held filter) and the loop bench at the crossings.
- The extracted prescaler at the crossings.
- Any run with the kit's mismatch at the crossings.
- tt_hot and tt_cold, which stay in the crossing table from earlier hand runs but are not part of ``make crossings``.

No deck needed a change to take a crossing. The ``divider``, ``pcounter`` and ``scounter`` decks and the en edge of the ``bias`` deck measure at a fixed 0.9 V, which is mid-supply only at 1.8 V. At 1.71 V it lies 45 mV above mid-supply, as it already does at ss, and it was left as it is because a change would move the ss figures.

Run time
--------

Wall time of each run in ``make crossings`` (two runs at a time on the shared machine), in seconds.

=========  ==========  ==========  ===================  ===================
Bench      ss_cold     ff_hot_low  tt_res_high_cap_low  tt_res_low_cap_high
=========  ==========  ==========  ===================  ===================
bias       7           6           6                    5
cp         102         117         121                  94
divider    53          55          63                   56
lf         under 1     1           1                    under 1
out_buf    5           6           5                    5
pcounter   27          28          26                   25
pfd        103         89          84                   82
prescaler  88          120         110                  104
ref_buf    7           6           7                    6
scounter   26          33          25                   23
vco        13          12          14                   12
vco_buf    8           5           6                    4
vco_step   137         100         97                   96
vco_sweep  135         128         105                  108
vco_range  51, failed  80          90                   87
=========  ==========  ==========  ===================  ===================

The 56 runs without ``vco_range`` took 23.0 minutes of wall time and 44.8 minutes of CPU, and the four ``vco_range`` runs 2.8 minutes of wall time.
