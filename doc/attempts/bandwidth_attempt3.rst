Bandwidth attempt 3: R1 alone, with Kvco from the tuning spline
===============================================================

Once the model bench took Kvco from a spline through ten oscillator runs (Loop model, Model bench), the bandwidth row was missed at the top at tt (3.208 MHz), ff (3.275 MHz) and ss_cold (3.236 MHz), and the passives' row at ff_passives_high (3.477 MHz), while the lowest case stayed at 1.969 MHz (N = 31 at 1.198 V, ss_cold). R1 sets the level of the loop gain, since Icp R1 follows only VDD and a resistor ratio, so this attempt moves R1 alone.

Method
------

The linear loop of the model bench (``model/linear.py``) was evaluated with every case that the seven runs of Loop model, Five corners logged (N, vtune, Icp, Kvco, the pump's and the oscillator's capacitance and the loop delay), with the drawn filter and with R1 scaled. Each case's bandwidth is the bench's figure times the ratio of the two, so that the corner's resistor and MIM values in the bench's AC run of the lf cell carry over.

.. list-table::
   :header-rows: 1

   * - R1 (kohm)
     - Lowest bandwidth (MHz), case
     - Highest bandwidth (MHz), case
   * - 12.87 (drawn)
     - 1.969, ss_cold N = 31 at 1.198 V
     - 3.477, ff_passives_high N = 32 at 1.076 V
   * - 12.23 (0.95)
     - 1.859, the same
     - 3.333, the same
   * - 11.97 (0.93)
     - 1.815, the same
     - 3.272, the same
   * - 11.84 (0.92)
     - 1.794, the same
     - 3.240, the same

The two ends move together, so no R1 can help: the highest case needs R1 under about 0.88 of its value and the lowest case over about 0.96.

Bench runs
----------

R1 at 11.97 kohm (``l = 35.68``, by the line through the drawn 12.87 kohm at 38.45 um and 6.44 kohm at 18.65 um) was run in the model bench with the lf line replaced in the cells netlist, with sign-off's header, netlist and ``.spiceinit`` (model, fitted to the schematic's block runs with the extracted prescaler). The ff_passives_high run was made on commit bed6e67 and the ss_cold run on 4a74690, which changes only notes.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model, R1 11.97 kohm)
     - ff_passives_high
     - ss_cold
   * - Bandwidth, lowest to highest (MHz)
     - 1.926 to 3.327
     - 1.822 to 3.084
   * - bw_mhz
     - 3.3266
     - 1.8224
   * - peaking_db
     - 0.982
     - 0.823
   * - wall time
     - 7.1 min
     - 5.9 min

Both ends miss, at opposite corners. The bench put the top at ff_passives_high 1.7% above the evaluation (3.327 against 3.272 MHz) and the bottom at ss_cold 0.4% above it (1.822 against 1.815 MHz), so the evaluation is close enough to rank filters.

Result
------

Not met. A lower R1 moves the top of ff_passives_high under its row only once ss_cold's lowest case has left the bottom of its own.
