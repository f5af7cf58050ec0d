Bandwidth attempt 5: a pump code chosen from the search's count
===============================================================

The pump has four current codes (00 = 1.0, 01 = 1.4, 10 = 0.6 and 11 = 0.8 of the unit current), set today by software through CTRL.icp. The band search ends with the kept band's count error c at vmid over 256 reference cycles, and c tells roughly where the loop will lock: a band that runs fast (c above zero) locks below vmid, and one that runs slow above it. This attempt asks whether the controller could choose the code from c, so that a lock point near the peak of Kvco gets a smaller current.

Method
------

The count is the real error e rounded up or down, so a reading c leaves e anywhere between c - 1 and c + 1 counts (one count is 15.625 MHz at N = 32), within the search's bound of S/2 plus one count. Each such e gives a lock point on the tuning spline of the ss_cold run of Loop model, Five corners (``signoff sim``, commit bed6e67), as ``lock_span`` finds it, and the drift row's 0.08 V widens the span of each c. Kvco over that span (schematic's tuning runs, N = 32) and the bandwidth at its ends with code 00 (1.0) and code 11 (0.8) come from the bench's cases and the linear loop.

.. list-table::
   :header-rows: 1

   * - Count c
     - Lock points with drift (V)
     - Kvco (MHz/V)
     - Lowest to highest over highest
   * - -3
     - 0.882 to 1.180
     - 104.2 to 158.6
     - 0.657
   * - -2
     - 0.781 to 1.153
     - 112.9 to 158.8
     - 0.711
   * - -1
     - 0.680 to 1.042
     - 138.6 to 158.8
     - 0.873
   * - 0
     - 0.572 to 0.941
     - 117.5 to 158.8
     - 0.740
   * - +1
     - 0.445 to 0.840
     - 114.6 to 158.5
     - 0.723
   * - +2
     - 0.350 to 0.732
     - 114.6 to 148.2
     - 0.773
   * - +3
     - 0.350 to 0.605
     - 114.6 to 138.5
     - 0.827

A reading of c = -3 at N = 32 leaves the loop anywhere from the peak of Kvco (158.6 MHz/V near 0.88 V, about 3.24 MHz with code 00) to the fall above 1.1 V (104.2 MHz/V at 1.18 V, 2.224 MHz with code 00). Code 11 takes these to about 2.62 and 1.75 MHz. The span would need a code between 0.84 and 0.97 of the unit current, and none exists. The spans of the other readings are as wide, because the two counts of rounding (about 0.2 V here) and the drift cover most of the ripple of Kvco, whose dip and peak lie about 0.4 V apart. The mapping would also have to hold at every corner at once, while the places of the dip and the peak move with the corner (the peak lies near 0.87 V at ss_cold, 1.0 V at tt and 1.08 V at ff_passives_high, and ff has its highest Kvco at the bottom of its span).

A longer count of the kept band would narrow the spans. Doubling the 256-cycle comparison for the three candidates adds about 6 us to a lock time of 17.3 us at ss_cold, over the 20 us row.

Result
------

Not met, and not built. No code chosen from the count can hold the bandwidth row at ss_cold alone, so the RTL, the register map and the bring-up routine were left as they are.
