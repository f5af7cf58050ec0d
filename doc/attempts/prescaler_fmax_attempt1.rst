Prescaler f_max attempt 1: two rows and two channels joined in met3
===================================================================

The row prescaler_fmax asks for at least 4.8 GHz in both fixed modes at tt, ss and ff on the extracted layout. The first layout kept the nmos row at the bottom and the pmos row at the top, each with a channel of met2 tracks of its own fed by met1 stubs, and joined each net that both rows reach by a met3 strap across the two channels. A single shared channel had been tried first and could not be ordered (see Design failures, Prescaler).

Once drawn clean (DRC and LVS), its Magic extraction put 10.1 fF of wiring on q2, 9.6 fF on clk, 5.9 fF on vdd_dff1 and 1.9 to 4.3 fF on the other inner nodes. The extracted netlist was run by hand in the schematic's block testbench (``benches/blocks/prescaler.sp`` with the extracted subcircuit included in place of ``spice/prescaler.spice``) at 4.8, 5.2 and 5.6 GHz, at tt and at ss.

=======  ================================================================================
Corner   Result at 4.8 GHz
=======  ================================================================================
tt       divide-by-2 passes, divide-by-3 gives counts of 3 3 4 3 3 3 4 3 3, switching gives only 2
ss       fails in a fixed mode
=======  ================================================================================

The schematic in the same testbench passes both fixed modes up to 5.2 GHz at ss and 5.6 GHz at tt. The layout was not kept, and its script was not committed.
