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
clk    in         rail-to-rail clock from vco_buf, 3.5 to 4.8 GHz, 30.5 um of gate and 6.0 fF of drawn wire
mc     in         high for divide-by-2 and DFF1 off, about 10 fF at tt (header and pull-down gates)
out    out        rail-to-rail, rises at the start of each period, drives 26 fF of counter clock and wire
=====  =========  ==================================================================================

Sizing
------

The block is sized for its own drawn wiring. The first drawing added 2.0 to 3.8 fF to every inner node, 6.0 fF to vdd_dff1 and 8.4 and 8.5 fF to q2 and clk, and the folded drawing is expected to add about half of that. The leaf cannot hold these loads as capacitors, because LVS refuses ideal elements, so the half figure of each node stands in the comment beside the device that drives it. The junction areas and perimeters in the leaf are those of the folded drawing, in which every device is split into ceil(W / 2 um) equal fingers that share their diffusion strips, so the schematic sees the junction load that the drawing will have.

All devices are at L = 0.15 um. Every NMOS of the evaluation stacks, the q1 inverter and the output buffer is the low-threshold sky130_fd_pr__nfet_01v8_lvt. The kit's low-threshold PMOS starts at L = 0.35 um and is slower than the standard device at 0.15 um, so all PMOS stay standard. An FO4 inverter takes 77 to 83 ps at ss, and half a period at 6 GHz is only about one FO4, so every TSPC stage has to finish within one clock phase.

* q2 is the heaviest node, about 30 fF with its wire, and its rise starts the next decision of both flip-flops and the rising edge of out. dff2_p5 is 6 um wide and the dff2_s2 stack below it 3.5 um of low-threshold NMOS. dff2_p2 was narrowed from 5 to 4 um to lighten q2.
* In both stage-2 stacks the clock device sits at the output. The stack node is then discharged through the data device in the clock-low phase, and the rising clock only has to pull the precharged node down. The precharged node shares its charge with the empty stack node when the clock rises with the data input low. Every run below passes with this, but the droop itself was not measured.
* DFF1 sets the divide-by-3 limit. Its stage-1 pull-up is three PMOS in series (header, dff1_p1, dff1_p2), and dff1_s1 has to rise within the clock-low phase. dff1_p1 and dff1_p2 are 5 and 5.5 um wide. In an earlier sizing, narrowing dff1_p1 from 4 to 3 um (with dff2_p2 at 4 um) lowered the limit with the full wiring and the stand-in driver from 5.125 to 5.0 GHz.
* q1 rises from vdd_dff1 through dff1_p4 (4 um) into a small q1 inverter (2 um PMOS, 1.25 um low-threshold NMOS). With dff1_p4 at 2 or 3 um and a 2.5 um inverter PMOS, q1b fell only near the end of the (1,1) cycle at 5 GHz at ss with the full wiring, and dff2_s1 was partly discharged through dff2_n1 and dff2_n2 before q1b turned them off.
* The output buffer is buf1 2.5/1.5 um and buf2 6/3.5 um. With buf1 at 1.5/1.5 um, buf rose so slowly that out missed its one-cycle low phase before the flip-flops failed.
* The header (9 um) and the reservoir (2 by 2 um) are unchanged.
* The clock drives 30.5 um of gate, against 28.5 um before. The clock PMOS of stage 1 and the DFF2 precharge were kept at 5 to 5.5 um and 3.5 um, because 6 um and 4 um moved the limit with the full wiring and the stand-in driver by less than one 125 MHz search step and loaded vco_buf more.

The figures below come from the schematic of this leaf. The first three rows are the ``pre`` bench as it stands (``python3 -m fukal.devenv CORNER python3 benches/pre.py``, records at 4.0 GHz). Above about 5.1 GHz at ss the present vco_buf no longer swings the clock, and every failing step of these three searches failed on the clock swing. The prescaler's own limit at ss was therefore found in the same deck with a stronger stand-in driver (three self-biased inverters of 4/8 um behind 200 fF coupling capacitors, then 6/12 and 8/16 um inverters), with and without the first drawing's full wiring added as capacitors to ground.

==============================================================  =========  ==================  ==================
Run (schematic)                                                 f_max_ghz  Clock to out, ps    Current, uA
==============================================================  =========  ==================  ==================
pre bench, tt, records at 4.0 GHz                               6.625      118.1 / 123.3       374.9 / 425.8
pre bench, ss, records at 4.0 GHz                               5.125      153.1 / 159.2       354.1 / 402.9
pre bench, ff, records at 4.0 GHz                               8.594      91.4 / 95.3         388.6 / 441.4
pre deck at 4.8 GHz, tt                                         ..         118.1 / 123.3       445.0 / 504.2
pre deck at 4.8 GHz, ss                                         ..         152.7 / 157.7       413.8 / 465.2
pre deck at 4.8 GHz, ss_cold                                    ..         147.8 / 153.7       393.7 / 433.4
pre deck at 4.8 GHz, ss, half the first drawing's wiring        ..         168.5 / 172.5       448.6 / 507.6
pre deck at 4.8 GHz, ss_cold, half the first drawing's wiring   ..         167.8 / 173.2       422.3 / 462.9
pre deck at 4.8 GHz, ss, full first-drawing wiring              ..         184.2 / 187.4       475.5 / 538.8
pre deck with the stand-in driver, ss, no wiring                7.0        ..                  ..
pre deck with the stand-in driver, ss, full wiring              5.69       ..                  ..
==============================================================  =========  ==================  ==================

Clock-to-out delays and currents are given for divide-by-2 and divide-by-3. The rows at 4.8 GHz are single runs of the bench's deck with its own judge and records, and the wiring rows add the first drawing's extracted loads, or half of them, as capacitors to ground in a copy of the leaf. With the full wiring and the present vco_buf both modes also pass at 5.0 GHz at ss. The search with the stand-in driver and no wiring passed 7.0 GHz and failed at 7.375 GHz on the stand-in's own swing, so 7.0 GHz is a lower bound. With the full wiring DFF1 first misses divide-by-3 at 5.875 GHz. At tt and 4.8 GHz the supply current is 445 and 504 uA without wiring and 484 and 553 uA with half the wiring, so divide-by-3 is above the 0.5 mA budget.

The swallow window was checked with the block testbench, run with its frequency list cut to 3.5 and 4.8 GHz (no wiring). At 4.8 GHz the clock-to-out delay at the deciding edge is 160 ps at ss and 161 ps at ss_cold, the mc setup time after DFF1 wakes from off is 116 and 133 ps, and the out-to-mc budget grows to 140 and 123 ps. Both fixed modes pass at 3.5 and 4.8 GHz at ss, ss_cold and ff_hot_low, and q1 peaks at 0.063 V at ss and 0.078 V at ff_hot_low in divide-by-2 at 3.5 GHz. Mode switching with the toggle stand-in still fails at 4.8 GHz at ss and ss_cold.

Results
-------

The two tables of this section belong to the first sizing of the block, before it was sized for its drawing, and are kept because the timing of mc was worked out on them. The present sizing's figures are under Sizing and under Extracted against schematic. Every figure below comes from the schematic, from ``benches/blocks/prescaler.sp`` run with ``python3 -m fukal.block prescaler CORNER``. These runs were made while the schematic still held its estimated wire capacitors, which it has since lost (see Layout). The testbench drives four copies of the prescaler from one 50 ohm source with 30 ps edges, each through its own inverter pair (1.5/3 and 3/6 um, the output stage of vco_buf), and loads each out with 26 fF. Copy a has mc tied high, copy b has mc tied low, copy c gets mc from a TSPC toggle flip-flop clocked by its own out (a stand-in for the S counter that switches the modulus after every out edge), and copy d gets one falling mc edge for the setup search. The division ratio is the number of clock periods between successive rising edges of out, over out edges 3 to 12. A frequency passes in the fixed modes when a and b give exactly 2 and 3, and with switching when c also gives 2 and 3 in turn. The sweep runs 3.5, 4.0, 4.8 and 5.2 GHz and then up in 0.4 GHz steps until a fixed mode fails.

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

The prescaler is drawn by ``layout/prescaler.py``, a gdstk script that writes ``build/gds/prescaler.gds`` (``make layout``). The script is the drawing written out as data: a table of the devices (kind, gate net, finger width and length), the diffusion strips as the x of every contact and gate finger from left to right, the met1 tracks over each row and the gate lines between the rows as lists of points, the contacted gate pads with the fingers that each one joins, and the met2 jumpers. A few small helpers turn each entry into shapes, for example a strip into its diffusion, gate poly and licon stacks with each contact's li drop to its rail or its track. The script reads nothing from the schematic and places or routes nothing, so a resized device has to be drawn again by hand, and lvs fails until it is.

Each device is folded into ceil(W / 2 um) equal fingers that share their diffusion strips, so no gate runs longer than 2 um across its diffusion. The stages follow the signal from left to right (header and reservoir, DFF1, q1 inverter, DFF2, output buffer), with the nmos devices over the vss rail and the pmos devices in one n-well under the vdd rail. Series stacks of single fingers abut with no contact between their gates, and the inner nodes of folded stacks are contacted and joined on met1. Gates are contacted at one end on lines between the rows, one poly pad for each group of neighbouring gates, and an nmos and a pmos gate of the same net share one poly line. Contact nets run on met1 tracks over their own row's diffusion, with short met2 jumpers where nets cross. The low-threshold devices get the kit's lvtn layer. The ports clk, mc and out are labelled on met1, and vdd and vss on the rails.

.. image:: ../prescaler_layout.png
   :width: 480

The picture is made by ``$PYTHON_EXE doc/layout_png.py build/gds/prescaler.gds doc/prescaler_layout.png 480`` (KLayout) and is committed with that generator. The cell is 162.8 um2 (sign-off figure prescaler.area_um2), against 338.76 um2 for the first drawing. It passes the kit's KLayout deck and Magic's full rules with no marker, and its Magic extraction matches the schematic in netgen (``signoff run signoff/prescaler.toml --only drc,lvs`` on commit 717e6f1, where 29 devices and 5 ports match). The planted fault ``tests/faults/missing_contact.patch`` removes the licon of the header's pad on the mc line, and lvs fails on it (port mc lacks one pfet gate, in ``signoff run signoff/prescaler.toml --only lvs,faults -v`` on commit 717e6f1, which passes lvs on the unpatched drawing).

The wiring of each inner node (``signoff extract signoff/prescaler.toml prescaler``, capacitance only, every coupling capacitor on the node) is given in the prescaler f_max attempts (attempt 4) against the first drawing's, and stands beside each driving device in the leaf. The folded drawing takes 10 to 47% off each node, to 6.0 fF on clk, 5.9 fF on q2, 4.2 fF on vdd_dff1 and 1.3 to 3.6 fF on the others. That is less than the half that the sizing assumed, because the poly that crosses the gate band and the fringe between gate poly and the contact strips beside every finger remain. The inner nodes of folded series stacks gained about 0.8 fF, because every finger pair of such a stack needs a contacted node for lvs.

The script was cut from an earlier one of 857 lines that read the schematic, folded every device and searched the order of the devices and the tracks of the nets. The places and points of the drawing that script made were printed and written into the present script as data, stage by stage. The two drawings are the same shapes. A boolean difference of the two GDS files in gdstk leaves no area on any layer, the labels are equal, and the cell is 162.8 um2 in both. Magic's extraction of each (``signoff extract signoff/prescaler.toml prescaler``, capacitance only) is the same file to the byte. The capacitance of each node below is the sum of every capacitor on it, couplings included, from the searched script on commit ec590b6 and the explicit drawing on commit 717e6f1.

==========  ================  ================  ==========
Node        Searched, fF      Explicit, fF      Change
==========  ================  ================  ==========
vss         19.680            19.680            0.0%
vdd         14.047            14.047            0.0%
clk         6.044             6.044             0.0%
q2          5.877             5.877             0.0%
vdd_dff1    4.214             4.214             0.0%
dff1_s2     3.577             3.577             0.0%
dff2_s2     3.462             3.462             0.0%
dff1_s1     2.848             2.848             0.0%
q1          2.776             2.776             0.0%
dff2_s1     2.393             2.393             0.0%
mc          2.295             2.295             0.0%
buf         2.216             2.216             0.0%
q1b         2.056             2.056             0.0%
dff2_a      1.603             1.603             0.0%
out         1.487             1.487             0.0%
dff1_a      1.280             1.280             0.0%
dff2_c      0.880             0.880             0.0%
dff1_b      0.758             0.758             0.0%
dff2_d      0.749             0.749             0.0%
dff1_c      0.061             0.061             0.0%
dff2_b      0.029             0.029             0.0%
==========  ================  ================  ==========

The ``pre`` bench on the explicit drawing gives the same figures as the whole CI run of commit 10f287a gave on the searched drawing (``signoff sim signoff/prescaler.toml pre --corner CORNER``, extracted layout, one corner at a time, by hand on commit 421e518 for ss and ss_cold and on 717e6f1 for the other three, whose drawings are the same shapes). Every corner meets the 4.8 GHz row. The records are at 4.0 GHz, for divide-by-2 and divide-by-3.

==========  ===================  =================  ==================  ==================  ===========
Corner      f_max_ghz, 10f287a   f_max_ghz, cut     Clock to out, ps    Current, uA         Run, min
==========  ===================  =================  ==================  ==================  ===========
tt          6.7656               6.7656             142.3 / 148.0       441.5 / 517.0       4.3
ss          5.2188               5.2188             183.6 / 188.7       414.7 / 483.8       9.8
ff          8.9688               8.9688             114.1 / 118.6       469.3 / 546.5       6.8
ss_cold     5.2188               5.2188             180.1 / 186.6       394.1 / 455.6       5.2
ff_hot_low  6.625                6.625              138.5 / 143.7       441.2 / 519.0       4.7
==========  ===================  =================  ==================  ==================  ===========

The run minutes are wall time, with a second ``pre`` run beside each one on a shared machine.

Extracted against schematic
---------------------------

The figures below come from the ``pre`` bench (``benches/pre.py``), which drives two copies of the prescaler from the real vco_buf, one with mc high and one with mc low, each loaded with a pcounter and an scounter clock input and the 10 fF pclk wire as in the divider. f_max_ghz is found by bisection between 4 and 10 GHz in 7 steps (about 47 MHz), and a frequency passes when every out period after 6 ns holds exactly 2 or 3 clock periods with full swings. The records are taken at 4.0 GHz. The extracted column is ``signoff sim signoff/prescaler.toml pre --corner CORNER`` and the schematic column ``python3 -m fukal.devenv CORNER python3 benches/pre.py``, both run by hand on the sizes, drawing and vco_buf of this tree.

==================================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                              tt sch      tt ext      ss sch      ss ext      ff sch      ff ext
==================================  ==========  ==========  ==========  ==========  ==========  ==========
f_max_ghz                           6.766       6.766       5.453       5.219       8.406       8.969
clk_to_out_div2_ps                  116.2       142.3       150.4       183.6       90.4        114.1
clk_to_out_div3_ps                  120.9       148.0       156.1       188.7       94.0        118.6
current_div2_ua                     377.0       441.5       354.3       414.7       390.8       469.3
current_div3_ua                     429.9       517.0       406.1       483.8       445.0       546.5
==================================  ==========  ==========  ==========  ==========  ==========  ==========

The extracted prescaler meets the 4.8 GHz row at every corner, with 8.7% of margin at ss. At tt and ff both searches end where vco_buf's clock stops reaching its rails, so those f_max figures are vco_buf's limit, and at ff that limit is not monotonic in frequency, which is why the extracted search ends higher than the schematic's. The wiring adds 24 to 33 ps of clock-to-out and 15 to 23% of current. The extracted clock-to-out at ss (183.6 and 188.7 ps at 4.0 GHz) stays below the first sizing's schematic figures (190.8 and 197.7 ps). At 4.8 GHz the extraction gives 180.6 and 183.8 ps at ss and 180.4 and 185.4 ps at ss -40 C (the bench's deck and records at 4.8 GHz, run by hand with the cells of the div bench's sign-off run), against about 190 and 194 ps for the first sizing's schematic. The out-to-mc window is therefore no smaller than the one the S counter was designed for, and the div bench divides by 31 and 32 at 4.8 GHz at ss and at ss -40 C on the extraction (``signoff sim signoff/fukal.toml div --corner ss``, by hand). In divide-by-3 the extracted block draws 517 uA at tt at 4.0 GHz, above the 0.5 mA budget, and more at 4.8 GHz. DFF1 is powered only in the divide-by-3 cycles, 6 of 32 input cycles with S = 2, so at 4.0 GHz at tt the prescaler draws about 456 uA in the divider (26 of 32 cycles at 441.5 uA and 6 at 517 uA).

The first drawing of the first sizing gave 5.453, 4.188 and 6.578 GHz at tt, ss and ff, with 235.5 and 233.6 ps of clock-to-out at ss (prescaler f_max attempts 1 to 3).

Failures
--------

* The first encoding fed DFF1 from q2 through an inverter that also drove the output buffer, and DFF2 held a NOR with three PMOS in series. At ss and 4.8 GHz DFF1 never caught its input, so the prescaler never divided by 3. The logic was re-encoded so that DFF1 reads q2 directly and the inverter moved to q1.
* With mc stepped asynchronously at tt, mc rising during a divide-by-3 period turned the header off before DFF1 had pulled q1 low. With no reservoir on vdd_dff1 the divider stopped. With a 17 fF reservoir vdd_dff1 still fell to 1.26 V, the stage-2 precharge reached 0.77 V and q1 stayed at 1.4 V for a cycle, which lost one out edge. With the 33 fF reservoir the same step, run by hand outside the testbench, gives clean 2 and 3 counts at all five corners at 3.5 and 4.8 GHz.
* At ss_cold the DFF1 stage-2 precharge from vdd_dff1 reached only 0.95 V in half a cycle, and divide-by-3 failed above 4.9 GHz, which left no margin. The precharge device was widened from 2.5 to 5 um.
* A copy of the DFF2 third stage driving out directly halved the clock-to-out delay at tt, but its gates loaded dff2_s2 so much that DFF2 failed at ss, and a smaller copy could not charge 26 fF within half a cycle. The two-inverter buffer was kept.
* A strongly skewed output buffer (slow falling edge) lost the one-cycle low phase of out in divide-by-3 at ss, and out stopped toggling. The skew was reduced.
* Mode switching at 4.8 GHz fails at ss and ss_cold with a TSPC toggle flip-flop as the S counter, because the out-to-mc budget there is 79 ps and 60 ps. This is not fixed inside the prescaler and is listed under Results.
* The drawn prescaler misses 4.8 GHz at ss (4.19 GHz extracted). Cause: the schematic was sized with 0.5 to 1 fF wire estimates and kept 6% of margin at ss, while the drawn wiring and gate pads add 2 to 8.5 fF a node. Three layouts and proportional upsizing of DFF1, DFF2 and the output buffer did not recover it (see the prescaler attempts). The block was then sized again for its drawn wiring and drawn folded, with vco_buf widened, and the extraction divides to 5.22 GHz at ss (prescaler f_max attempt 4, and the entries below).
* Sizing for the wiring, old widths: the first sizing with folded junction areas and the first drawing's full wiring added as capacitors divided only to 4.5 GHz at ss (pre deck by hand with a stand-in driver, schematic), failing on DFF1's divide-by-3 and on the low phase of out. The stages were resized as below.
* Low-threshold NMOS alone in the stacks gave 5.0 GHz at ss with the full wiring. q2 rose slowly with about 30 fF behind a 3.5 um PMOS, dff1_s1 fell late, and q1 peaked near 1 V in divide-by-2. dff2_p5 went to 6 um, dff1_n1 to 1 um and dff1_p4 to 4 um.
* At 5.125 GHz out missed its one-cycle low phase in divide-by-3, because buf rose about 130 ps after q2 fell through the 1.5 um buf1 PMOS. buf1 went to 2.5/1.5 um.
* Divide-by-3 miscounted at 5.0 GHz at ss: q1b fell 170 to 196 ps after clk and partly discharged dff2_s1, and the dff2_s2 precharge ended 60 ps after clk fell. dff1_p4 went to 4 um, the q1 inverter's PMOS to 2 um and dff2_p4 to 3.5 um.
* With dff1_p1 at 3 um the three-PMOS pull-up of dff1_s1 was too weak, and DFF1 never divided by 3 at 5.125 GHz at ss. dff1_p1 and dff1_p2 went to 5 and 5.5 um.
* The vco_buf of the first sizing stopped swinging the clock above about 5.1 GHz at ss in the pre bench, before the resized prescaler failed, so the prescaler's own limit had to be found with a stand-in driver (7.0 GHz at ss without wiring). vco_buf was widened (Buffers), and the pre bench at ss still ends on vco_buf at 5.45 GHz (schematic). The 6.0 GHz that the sizing aimed at in the pre bench is therefore not shown by the bench.
* Divide-by-3 draws 517 uA at tt at 4.0 GHz on the extraction, above the 0.5 mA budget. Trimming the output buffer and the clock devices saved about 4%. Not fixed; the mean in the divider is about 456 uA because DFF1 runs only in the divide-by-3 cycles.
* Layout, folded drawing: lvs counted 20 nfets in the layout against 16 in the schematic. In a folded series stack every finger pair had its own node between the gates, and netgen merges only parallel devices. The stack nodes of stacks with two or more fingers are now contacted and joined on met1, so only single-finger stacks abut without a contact.
* Layout, folded drawing: licon widths and spacings of 0.165 um (licon.1, licon.2, licon.3), poly under 0.15 um (poly.1a) and a device drawn at L = 0.145 um. Centring a shorter row and stacks of cuts put shapes on a 0.0025 um grid, and each edge was then snapped on its own. Centres, row shifts and the first cut of a stack are now snapped once, and the widths and pitches are added after that.
* Layout, folded drawing: poly spacing under 0.21 um (poly.2) where an inverter's nmos gate stood between two pmos gates of the same net, whose pads came within 0.005 um of the pmos poly. A group that joins nmos and pmos gates now gets one solid poly pad across it.
* Layout, explicit drawing: the first cut of the script put the three contact stacks of dff1_p2 0.005 um off the searched drawing's, in licon and li only. Their centres fall halfway between two grid points, and the searched script had rounded such centres by the float error of its row edge (2.9400000000000004), up for dff1_p2 and down for dff1_p1, dff1_p3 and dff2_p3. Rounding every half up moved the twelve stacks of those three instead. A stack that falls between two grid points now goes to the even one, which gives back every shape.
