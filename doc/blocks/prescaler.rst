Prescaler
=========

The prescaler is the first divider after vco_buf. It is the U-TSPC 2/3 prescaler of Manthana et al. ("Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler", IEEE Transactions on Circuits and Systems I, vol. 57, no. 1, 2010), as it is described in "Area Efficient Single Phase Clock Divider", section III (U-TSPC 2/3 Prescaler). Two TSPC flip-flops carry the logic inside their first stages. The prescaler divides by 2 while mc is high and by 3 while mc is low, In divide-by-2 a PMOS header driven by mc cuts the supply of DFF1, and only DFF2 and the output buffer switch. The leaf is ``spice/prescaler.spice`` and its testbench is ``benches/blocks/prescaler.sp``.

Operation
---------

Both flip-flops are nine-transistor positive-edge TSPC cells whose first stage is a gate instead of an inverter. DFF1 stores q1 = NOR(q2, mc). DFF2 stores q2 = NAND(q1b, q2), where q1b is q1 inverted by a small static inverter. The states (q1, q2) at successive clock edges run as follows.

======  ===============================  ============
mc      States                           out period
======  ===============================  ============
high    (0,0) (0,1) (0,0) ...            2 cycles
low     (0,0) (1,1) (0,1) (0,0) ...      3 cycles
======  ===============================  ============

The extra state (1,1) is inserted at the start of a period. DFF1 takes the decision at the clock edge that leaves (0,0), which is also the edge at which q2 rises. The output buffer (two inverters) follows q2. Every rising edge of out therefore starts a period, and the value of mc at the clock edge behind that out edge sets the length of the period. For example, if the S counter lowers mc after an out edge at which mc was still high, the period that this edge starts is 2 cycles long and the next one is 3 cycles long.

Out is high for one cycle and low for one in divide-by-2. In divide-by-3 it is high for two cycles and low for one, and the counters must accept a low phase of one clock cycle (208 ps at 4.8 GHz).

Power gating of DFF1
--------------------

The header feeds vdd_dff1, which supplies all three stages of DFF1. It also serves as the mc pull-up of the NOR in the first stage, which leaves only q2 and clk stacked below it, as in the paper. While mc is high, dff1_s1 is held low by the mc pull-down, dff1_s2 stays precharged and q1 is pulled low in every clock-high phase. Nothing in DFF1 switches and the header passes only leakage. With the header off, the first stage drains vdd_dff1 through its q2 and clk devices until they cut off, and vdd_dff1 rests near 1 V in divide-by-2 at tt.

Two parts were added to the circuit of the paper:

* A 33 fF MOS capacitor on vdd_dff1. When mc rises at the end of a divide-by-3 period, DFF1 still has to precharge dff1_s2 and pull q1 low at the next edge. Without a reservoir, vdd_dff1 collapsed as the header turned off and q1 stayed high, which stopped the divider (see Failures).
* The q1 inverter on the main supply. While DFF1 is off, q1 floats low (it peaks at 0.08 V in the runs below), and the inverter keeps q1b firmly high for DFF2.

Timing of mc
------------

mc comes from the S counter, which is clocked by out. A change of mc after an out edge applies to the next out period. Falling mc is the critical case, because DFF1 must wake up and evaluate its first stage in the clock-low phase before the deciding edge. After a divide-by-2 period, the time from the rising edge of out to mc falling (both at VDD/2) must be at most 2 Tclk minus the clock-to-out delay minus the mc setup time. Rising mc follows a divide-by-3 period and has one more cycle. The testbench measures these figures and prints the remaining time, and the S counter must fit its whole out-to-mc path into it. It is small at ss and ss_cold (see Results).

Ports
-----

=====  =========  ==================================================================================
Pin    Direction  Meaning
=====  =========  ==================================================================================
vdd    supply     1.71 to 1.89 V
vss    supply     ground and substrate
clk    in         rail-to-rail clock from vco_buf, 3.5 to 4.8 GHz, 24 fF charged per rising edge at tt
mc     in         high for divide-by-2 and DFF1 off, about 10 fF at tt (header and pull-down gates)
out    out        rail-to-rail, rises at the start of each period, drives 26 fF of counter clock and wire
=====  =========  ==================================================================================

Sizing
------

All devices are at L = 0.15 um. They were sized by simulation at ss, ss_cold and tt, starting from the inverter delay table. An FO4 inverter takes 58 to 68 ps at tt and 77 to 83 ps at ss. Half a period at 4.8 GHz is therefore only about 1.3 FO4 at ss, and every TSPC stage has to finish within one clock phase.

* DFF2 sets fmax in divide-by-2. Its first-stage PMOS (q2 5 um, clk 6 um) set the speed at ss. Its first-stage NMOS were kept at 1 um because they only load q2. Wider stage-2 precharge or stage-3 devices loaded dff2_s2 and lowered fmax.
* DFF1 sets fmax in divide-by-3 and the mc setup time. Its stage-2 precharge device is 5 um wide because it runs from vdd_dff1 and has to finish within half a cycle at ss_cold.
* The output buffer is skewed towards the rising edge of out (buf1 1.5/1.5 um, buf2 8/3 um), which cut the clock-to-out delay at ss from 219 to 189 ps. A stronger skew cut it further but made out miss its one-cycle low phase in divide-by-3.
* The header (9 um) and the reservoir (2 by 2 um) trade the wake-up time of DFF1 against its supply after mc rises.

Results
-------

Every figure below comes from the schematic, from ``benches/blocks/prescaler.sp`` run with ``python3 -m fukal.block prescaler CORNER``. These runs were made while the schematic still held its estimated wire capacitors, which it has since lost (see Layout). The testbench drives four copies of the prescaler from one 50 ohm source with 30 ps edges, each through its own inverter pair (1.5/3 and 3/6 um, the output stage of vco_buf), and loads each out with 26 fF. Copy a has mc tied high, copy b has mc tied low, copy c gets mc from a TSPC toggle flip-flop clocked by its own out (a stand-in for the S counter that switches the modulus after every out edge), and copy d gets one falling mc edge for the setup search. The division ratio is the number of clock periods between successive rising edges of out, over out edges 3 to 12. A frequency passes in the fixed modes when a and b give exactly 2 and 3, and with switching when c also gives 2 and 3 in turn. The sweep runs 3.5, 4.0, 4.8 and 5.2 GHz and then up in 0.4 GHz steps until a fixed mode fails.

==========  ============  ==================  ============  ===============  ================  =======================
Corner      3.5/4.0 GHz   4.8 GHz             Fixed fmax    Switching fmax   Supply at 4 GHz   DFF1 header at 4 GHz
==========  ============  ==================  ============  ===============  ================  =======================
tt          pass          pass                6.4 GHz       5.2 GHz          369 / 401 uA      0.05 nA / 108 uA
ss          pass          fixed modes only    5.2 GHz       4.0 GHz          362 / 390 uA      3.4 nA / 95 uA
ff          pass          pass                8.0 GHz       6.8 GHz          377 / 412 uA      0.003 nA / 119 uA
ss_cold     pass          fixed modes only    4.8 GHz       4.0 GHz          339 / 359 uA      below 0.001 nA / 81 uA
ff_hot_low  pass          pass                6.8 GHz       5.6 GHz          365 / 399 uA      179 nA / 111 uA
==========  ============  ==================  ============  ===============  ================  =======================

Currents are given for divide-by-2 and divide-by-3. The fixed fmax is the highest passing step for a and b, and the switching fmax the highest for c. At tt the supply current at 4.8 GHz is 442 uA in divide-by-2 and 473 uA in divide-by-3, inside the 0.5 mA budget. In divide-by-2 the header carries only leakage (179 nA at its worst, at ff_hot_low), and the 108 uA that DFF1 draws at tt in divide-by-3 is the saving that the technique brings. The clock input takes 23 to 25 fF of charge over VDD per rising edge at every corner, and q1 stays below 0.08 V in divide-by-2, including 3.5 GHz at ss and ff_hot_low, where dynamic nodes leak most.

The mc timing comes from copy d. Its mc has been high since the start, and DFF1 wakes from off. The setup time is found by bisection to 3 ps.

The budget is the longest allowed time from out rising to mc falling. All times are in ps.

==========  ================  ==============  ===========  ================  ==============  ===========
Corner      Clk to out, 4.8   mc setup, 4.8   Budget, 4.8  Clk to out, 4.0   mc setup, 4.0   Budget, 4.0
==========  ================  ==============  ===========  ================  ==============  ===========
tt          159               101             156          162               98              240
ss          189               148             79           200               129             170
ff          128               78              210          129               75              296
ss_cold     194               162             60           202               144             154
ff_hot_low  156               88              172          159               87              255
==========  ================  ==============  ===========  ================  ==============  ===========

The toggle stand-in of copy c does not fit into the 79 ps and 60 ps left at 4.8 GHz at ss and ss_cold, which is why mode switching fails there while both fixed modes pass. At 4.8 GHz at ss the path of the S counter from out to mc has to be about one gate long. This is the risk of the tc to ld to mc path in case DR-9 of the Design review, and it stays open until the divider testbench runs with the S counter at 4.8 GHz at ss and ss_cold.

Layout
------

The prescaler is drawn by ``layout/prescaler.py``, a short gdstk script that writes ``build/gds/prescaler.gds`` (``make layout``). It has two rows, the nmos devices over the substrate ties and vss rail at the bottom and the pmos devices in one n-well under the vdd rail and its well ties at the top. Every device is a single finger with the width and length of the schematic. Each gate leaves its diffusion towards the middle of the cell, jogs to a poly pad of its own beside the strip, and series pairs share their middle diffusion with no contact. Between the rows runs one channel of met1 tracks, one net a track, packed by the left-edge rule. The nmos contacts and gate pads rise to their tracks in li and the pmos ones fall to theirs in met2, so the stubs of the two rows never meet on one layer. The header and the reservoir sit at the left beside DFF1, then come the q1 inverter, DFF2 and the output buffer. The ports clk, mc and out are labelled on their met1 tracks and vdd and vss on the rails.

.. image:: ../prescaler_layout.png
   :width: 480

The picture is made by ``$PYTHON_EXE doc/layout_png.py build/gds/prescaler.gds doc/prescaler_layout.png 480`` (KLayout) and is committed with that generator. The cell is 338.76 um2 (sign-off figure prescaler.area_um2). It passes the kit's KLayout deck and Magic's full rules with no marker, and its Magic extraction matches the schematic in netgen (``signoff run signoff/prescaler.toml``). The planted fault ``tests/faults/missing_contact.patch`` removes the licon of the header's gate pad, and lvs fails on it.

The schematic has lost its estimated wire capacitors (0.5 to 1 fF on q1, q1b, q2, vdd_dff1 and buf), because lvs refuses ideal elements. The extraction shows that they were far too small. With capacitance only, the wiring and the gate pads add 2.0 to 3.8 fF to each inner node, 6.0 fF to vdd_dff1, and 8.4 and 8.5 fF to q2 and clk.

Extracted against schematic
---------------------------

The figures below come from the ``pre`` bench (``benches/pre.py``), which drives two copies of the prescaler from the real vco_buf, one with mc high and one with mc low, each loaded with a pcounter and an scounter clock input and the 10 fF pclk wire as in the divider. f_max_ghz is found by bisection between 4 and 10 GHz in 7 steps (about 47 MHz), and a frequency passes when every out period after 6 ns holds exactly 2 or 3 clock periods with full swings. The records are taken at 4.0 GHz. The extracted column is ``signoff sim signoff/prescaler.toml pre --corner CORNER`` on commit d541162, and the CI run of commit e591069 gave the same figures. The schematic column is ``python3 -m fukal.devenv CORNER python3 benches/pre.py`` on commit a4b0d9b (the same schematic, without wire capacitors).

==================================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                              tt sch      tt ext      ss sch      ss ext      ff sch      ff ext
==================================  ==========  ==========  ==========  ==========  ==========  ==========
f_max_ghz                           6.625       5.453       5.078       4.188       8.641       6.578
clk_to_out_div2_ps                  150.3       190.6       190.8       235.5       118.6       149.6
clk_to_out_div3_ps                  157.6       198.3       197.7       233.6       124.5       156.6
current_div2_ua                     355.0       438.5       350.8       402.7       364.7       451.8
current_div3_ua                     394.6       495.6       383.9       451.0       405.0       517.9
==================================  ==========  ==========  ==========  ==========  ==========  ==========

The extracted prescaler is 18% to 24% slower than the schematic and draws about 25% more current. It meets the 4.8 GHz row at tt and ff but not at ss, where the search ends for three reasons at once: out no longer falls below 20% of vdd within its one-cycle low phase at 4.75 GHz, DFF1 misses divide-by-3 from 4.23 GHz, and above 5.5 GHz vco_buf cannot swing the larger clock load. The schematic's own margin at ss is only 6% (5.078 GHz), far less than the wiring takes. The row stays open, and the osc, div and loop benches still simulate the schematic, until the block is sized again for its extracted loads. The three layouts that were tried and the sizing runs are recorded in doc/attempts.

Failures
--------

* The first encoding fed DFF1 from q2 through an inverter that also drove the output buffer, and DFF2 held a NOR with three PMOS in series. At ss and 4.8 GHz DFF1 never caught its input, so the prescaler never divided by 3. The logic was re-encoded so that DFF1 reads q2 directly and the inverter moved to q1.
* With mc stepped asynchronously at tt, mc rising during a divide-by-3 period turned the header off before DFF1 had pulled q1 low. With no reservoir on vdd_dff1 the divider stopped. With a 17 fF reservoir vdd_dff1 still fell to 1.26 V, the stage-2 precharge reached 0.77 V and q1 stayed at 1.4 V for a cycle, which lost one out edge. With the 33 fF reservoir the same step, run by hand outside the testbench, gives clean 2 and 3 counts at all five corners at 3.5 and 4.8 GHz.
* At ss_cold the DFF1 stage-2 precharge from vdd_dff1 reached only 0.95 V in half a cycle, and divide-by-3 failed above 4.9 GHz, which left no margin. The precharge device was widened from 2.5 to 5 um.
* A copy of the DFF2 third stage driving out directly halved the clock-to-out delay at tt, but its gates loaded dff2_s2 so much that DFF2 failed at ss, and a smaller copy could not charge 26 fF within half a cycle. The two-inverter buffer was kept.
* A strongly skewed output buffer (slow falling edge) lost the one-cycle low phase of out in divide-by-3 at ss, and out stopped toggling. The skew was reduced.
* Mode switching at 4.8 GHz fails at ss and ss_cold with a TSPC toggle flip-flop as the S counter, because the out-to-mc budget there is 79 ps and 60 ps. This is not fixed inside the prescaler and is listed under Results.
* The drawn prescaler misses 4.8 GHz at ss (4.19 GHz extracted). Cause: the schematic was sized with 0.5 to 1 fF wire estimates and kept 6% of margin at ss, while the drawn wiring and gate pads add 2 to 8.5 fF a node. Three layouts and proportional upsizing of DFF1, DFF2 and the output buffer did not recover it (see the prescaler attempts). Not fixed yet: the block must be sized again with the extracted loads, with vco_buf and the output buffer in the same pass.
