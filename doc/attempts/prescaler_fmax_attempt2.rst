Prescaler f_max attempt 2: one row with the wells between nmos strips
=====================================================================

To shorten every wire, the second layout put all devices in one row, the pmos strips of each stage beside its nmos strips in n-well fingers that reach down to one well tie, with one channel of met2 tracks above the row and no stubs from two sides. The shortest nets took the tracks nearest the devices, so that few stubs crossed a long track.

Extracted, it put 10.3 fF on q2, 10.6 fF on clk, 6.9 fF on vdd_dff1 and 1.9 to 4.2 fF on the other inner nodes, no better than attempt 1. Doubling the track pitch and moving clk to the last track changed these by less than 1 fF, because on these narrow wires the fringe to the substrate is nearly as large as the coupling that spacing removes.

The block testbench by hand, as in attempt 1, at 3.6, 4.0, 4.4 and 4.8 GHz:

=======  =================================================================
Corner   Result
=======  =================================================================
tt       both fixed modes pass up to 4.8 GHz, switching fails from 4.4 GHz
ss       divide-by-3 fails at 4.0 GHz
=======  =================================================================

The layout was not kept.
