Bandwidth attempt 1: a larger R1 alone
======================================

The bandwidth row asks for 1.875 to 3.125 MHz at every corner, worst over N = 31 and 32 and lock points at vmid and vmid +-0.45 V. With the filter of R1 11.5 kohm, C1 80 pF, C2 0.6 pF, R3 5.8 kohm and C3 0.95 pF the model bench missed the low end at tt and ss. The slowest case is always N = 31 at 1.25 V, where Kvco at 4 GHz is 25% (tt) and 34% (ss) below its value at vmid.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, fitted to the schematic's block runs)
     - tt
     - ss
     - ff
   * - Kvco at 4 GHz, 0.35, 0.80, 1.25 V (MHz/V)
     - 97.7, 133.4, 99.4
     - 103.4, 143.6, 95.5
     - 107.5, 119.3, 103.2
   * - Bandwidth, lowest to highest (MHz)
     - 1.803 to 2.752
     - 1.681 to 2.848
     - 1.939 to 2.518
   * - peaking_db
     - 0.944
     - 0.773
     - 1.059
   * - lock_n31_us, lock_n32_us
     - 16.242, 16.538
     - 17.570, 16.954
     - 15.170, 15.762

These runs were made with ``python3 -m fukal.devenv CORNER python3 benches/pll.py model`` on a copy of the tree at the commit "Pending list after the pump, model, logic and divider benches".

Change
------

The loop gain goes with Icp R1 Kvco / N, and the pump current and the oscillator are fixed, so R1 was raised by 10.6% to 12.72 kohm (l = 38.0 um). R3 was lowered by the same ratio to 5.25 kohm (l = 15.0 um), so that the third pole stays at the same multiple of the crossover. C1, C2 and C3 were kept.

Results
-------

The ss column is a model bench run on a copy of the same tree with the changed lf. The tt and ff columns were not run on the whole bench. They come from the linear loop of the bench, evaluated with the block figures that the baseline runs above logged and with an AC run of the changed lf at the corner.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt (linear loop on logged blocks)
     - ss (model bench)
     - ff (linear loop on logged blocks)
   * - Bandwidth, lowest to highest (MHz)
     - 2.017 to 3.046
     - 1.889 to 3.100
     - 2.155 to 2.809
   * - peaking_db
     - 0.814
     - 0.677
     - 0.911
   * - lock_n31_us, lock_n32_us
     - not run
     - 17.882, 17.250
     - not run

Why it was not kept
-------------------

At ss the highest bandwidth (N = 32 at vmid) is 1.69 times the lowest on the old filter and 1.64 times on the new one, against the 1.67 that the row allows. A larger R1 moves both ends together, so the row is met at ss with less than 1% to spare at either end, and a resistor corner or a small change of the tuning cubic moves it out. With C1 fixed the damping is high (the zero sits at a ninth to a twelfth of the crossover), so the bandwidth goes about in proportion to the loop gain and R1 alone cannot narrow the spread. The next attempt narrows it with the capacitance behind R1.
