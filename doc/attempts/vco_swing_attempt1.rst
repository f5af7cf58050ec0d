Oscillator swing attempt 1: more tail current
=============================================

The drawn oscillator's own row asks for at least 0.8 V of peak differential tank swing at every band and both ends of the tuning window, at every corner, on the extraction. That configuration is not built yet, so the row has not been run. On the schematic the low-threshold core already falls short at ss, where the tank is current limited at the bands with most of the bank switched in. Band 15 swings 0.705 V at ``vtune`` 0.35 V and 0.715 V at 1.30 V, and band 8 swings 0.92 V (``python3 benches/blocks/vco_start.py ss --band B --vtune V --running``, schematic, tree of commit 5029e18).

The swing there is close to 4/pi times the core current over the tank's loss (2.32 mA and 4.17 mS give 0.70 V), so this attempt widened the tail alone, with everything else as in commit 5029e18. Each size was run on a copy of the tree with the same script, at band 15 and 0.35 V.

.. list-table::
   :header-rows: 1

   * - Tail (mirror ratio)
     - Core current at tt, running (mA)
     - Swing at ss (V)
     - Start margin at ss
     - Start margin at tt
   * - 525 um (175 to 1), committed
     - 2.726
     - 0.705
     - 1.93
     - 3.18
   * - 600 um (200 to 1)
     - 3.069
     - 0.794
     - 2.09
     - 3.44
   * - 675 um (225 to 1)
     - 3.403
     - 0.869
     - 2.22
     - 3.68

The 600 um tail still leaves band 15 under 0.8 V at ss and already draws 2% over the core's 3 mA budget at tt. The 675 um tail clears 0.8 V on the schematic by 9%, which the extraction's added loss will take part of, for 13% over the budget. Neither was kept. The bias block's reference is 20% lower at ss than at tt (15.9 against 20.0 uA, Bias note), because it follows VDD over the high-corner resistor, so a fixed mirror ratio cannot hold both ends. Further attempts would lower the bank's loss at band 15 (wider switches, at the cost of off capacitance in every cell) or make the tail current rise at the slow corner.
