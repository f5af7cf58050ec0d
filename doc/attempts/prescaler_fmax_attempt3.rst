Prescaler f_max attempt 3: two rows with li and met2 stubs, and sizing
======================================================================

The third layout, the one in ``layout/prescaler.py``, returns to two rows with one channel of met1 tracks between them. The nmos stubs rise in li and the pmos stubs fall in met2, so that the two rows can share the channel without meeting on one layer, and the rows overlap in x. It is 338.76 um2 and clean in DRC and LVS. Its wiring is 8.4 fF on q2, 8.5 fF on clk, 6.0 fF on vdd_dff1 and 2.0 to 3.8 fF on the other inner nodes.

The ``pre`` bench gives (``signoff sim signoff/prescaler.toml pre --corner CORNER``, commit d541162):

=======  ==============  ===============
Corner   Extracted       Schematic
=======  ==============  ===============
tt       5.453 GHz       6.625 GHz
ss       4.188 GHz       5.078 GHz
ff       6.578 GHz       8.641 GHz
=======  ==============  ===============

At ss the search stops on three limits. At 4.75 GHz out no longer falls below 20% of vdd in its one-cycle low phase, divide-by-3 miscounts from 4.23 GHz (DFF1), and from 5.5 GHz vco_buf no longer swings the clock input fully.

Sizing was then tried on the extracted netlist, with its wiring held and the widths, junction areas and perimeters of chosen devices scaled, in the ``pre`` bench's deck at ss and 4.8 GHz (by hand, through the bench's own deck and judge):

==========================================================================  =============================================
Change                                                                      Result at ss, 4.8 GHz
==========================================================================  =============================================
buf2 nmos x1.67, buf1 x1.5                                                  divide-by-2 counts 3, divide-by-3 out stays high
the same, and DFF1 and the q1 inverter x1.3                                 divide-by-2 counts 3, divide-by-3 misses edges
the same, and DFF2 x1.3                                                     out stays high in both modes
buf2 nmos x1.67, buf2 pmos x1.3, buf1 x1.5, DFF1, inverter and DFF2 x1.5    both modes miscount
==========================================================================  =============================================

In the block testbench with its stand-in driver (run by hand on the same layout at its earlier track pitch of 0.40 um), DFF2 alone (divide-by-2) already failed at 4.4 GHz at ss, and neither DFF2 x1.5, both flip-flops with the inverter and buf1 x2, a doubled NAND pull-down (dff2_n1, dff2_n2) with a q2 driver x1.4, nor a stand-in driver twice as strong brought 4.8 GHz back. A waveform run at ss and 4.8 GHz in divide-by-2, with the stronger driver, showed why: clk to q2 grows from 94 ps (schematic) to 127 ps, and dff2_s1 then falls 28 ps after the next clock edge instead of within the cycle, so that q2 toggles every third cycle.

Analysis. The wiring adds 20% to 30% to the load of every dynamic node and 35% to clk, while the schematic keeps only 6% of margin at ss. Upsizing a stage raises the load on the stage before it and on vco_buf by as much as it gains, so the margin has to come from the circuit: a faster schematic at ss with margin for about 25% of wiring, vco_buf and the output buffer sized with it, and a denser layout with shared N and P gates and abutted stages. That is a redesign of the block and was not started here. The row stays open.
