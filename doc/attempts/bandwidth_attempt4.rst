Bandwidth attempt 4: R1 with C2, R3 and C3
==========================================

Attempt 3 showed that R1 alone moves both ends of the bandwidth together. As in Bandwidth attempt 2, the capacitance behind R1 can make a high-Kvco lock point gain less bandwidth than a low one, at the price of phase margin. This attempt searches R1, C2, R3 and C3 together.

Method
------

The same evaluation as attempt 3, on the cases of the seven runs of Loop model, Five corners, over R1 at 0.92 to 0.96 of 12.87 kohm, C3 from 1.76 to 2.8 pF, C2 from 0.45 to 1.0 pF and R3 from 0.5 to 2 times 2.33 kohm (500 filters). The margin is the smaller of the lowest bandwidth over 1.875 MHz and 3.125 MHz over the highest, as a share.

.. list-table::
   :header-rows: 1

   * - Highest peaking allowed (dB)
     - Best filter
     - Bandwidth over the seven runs (MHz)
     - Margin
   * - 1.3
     - R1 11.97 kohm, C2 0.45 pF, R3 1.17 kohm, C3 2.0 pF
     - 1.793 to 3.248
     - -4.4%
   * - 1.4
     - R1 11.97 kohm, C2 0.8 pF, R3 1.17 kohm, C3 2.4 pF
     - 1.838 to 3.194
     - -2.2%
   * - 1.5
     - R1 11.97 kohm, C2 0.65 pF, R3 1.63 kohm, C3 2.8 pF
     - 1.855 to 3.154
     - -1.1%

The drawn filter (R1 12.87 kohm, C2 0.6 pF, R3 2.33 kohm, C3 1.76 pF) gives 1.969 to 3.477 MHz, a margin of -11.3%, with 1.28 dB of peaking.

Bench runs
----------

One filter of the search, R1 11.84 kohm (``l = 35.28``), C2 1.0 pF (22.17 um square), R3 1.17 kohm (``l = 2.4``) and C3 2.2 pF (32.98 um square), was run in the model bench with the four lf lines replaced in the cells netlist, with sign-off's header, netlist and ``.spiceinit`` (model, fitted to the schematic's block runs with the extracted prescaler), on commits f592185 (ff_passives_high) and a3ebf64 (ss_cold), whose code and circuits are those of bed6e67. The evaluation gave it 1.896 to 3.173 MHz at ff_passives_high and 1.816 to 2.956 MHz at ss_cold, with peaking up to 1.40 dB at ss.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model, filter above)
     - ff_passives_high
     - ss_cold
   * - Bandwidth, lowest to highest (MHz)
     - 1.889 to 3.155
     - 1.823 to 2.939
   * - bw_mhz
     - 3.1550
     - 1.8228
   * - peaking_db
     - 1.324
     - 1.137
   * - wall time
     - 7.1 min
     - 5.1 min

The bench agreed with the evaluation within 0.6% at both ends (3.155 against 3.173 MHz at the top of ff_passives_high, 1.823 against 1.816 MHz at the bottom of ss_cold). The filter misses at both corners, as R1 alone did in attempt 3.

Result
------

Not met. Across the seven runs the lowest and the highest bandwidth of the drawn filter are 1.77 apart, against the row's 1.67, and the filter narrows that only by trading peaking. Within the peaking row the best filter still misses by 1.1%.
