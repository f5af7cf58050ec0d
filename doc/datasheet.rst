FUKAL datasheet
===============

FUKAL multiplies a 125 MHz reference by 32 or 31 to 4.000 or 3.875 GHz. It runs from one 1.71 to 1.89 V supply over a junction range of -40 to 125 C. The coil sits outside the macro between ``tankp`` and ``tankn``. The controller that sequences the enables and picks the band is not built yet, so the figures below come from benches that drive the macro pins with static levels. Every figure names its run and says whether it comes from the schematic or the model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V, one ground that also taps the substrate
   * - ``ref_in``
     - in
     - 125 MHz reference, rail to rail, about 4 fF beside the pad
   * - ``clk_out``
     - out
     - 4.000 or 3.875 GHz into 200 fF, rests high while ``en_vco`` is low
   * - ``tankp``, ``tankn``
     - inout
     - coil terminals (2.0 nH differential, Q of 10 at 4 GHz)
   * - ``clk_ctl``
     - out
     - reference divided by 2 (62.5 MHz) for the controller, runs whenever ``vdd`` is up
   * - ``fdiv``
     - out
     - divided oscillator, about 55% duty
   * - ``inwin``
     - out
     - high when, in the last reference cycle, neither pump pulse outlasted about 0.65 ns (registered on the reference edge)
   * - ``en_bias``
     - in
     - bias, vmid buffer and pump reference on; must rise before ``preset`` closes
   * - ``en_vco``
     - in
     - oscillator, ``vco_buf`` and ``out_buf`` on
   * - ``en_cp``
     - in
     - pump on; raise it at least 0.5 us before the loop is closed, so the dump node settles
   * - ``preset``
     - in
     - high ties cp_out, the C1 node and vtune to vmid
   * - ``band[3:0]``
     - in
     - capacitor bank code, 0 is the highest band
   * - ``s[1:0]``
     - in
     - swallow count: 2 gives N = 32, 1 gives N = 31
   * - ``icp[1:0]``
     - in
     - pump current code, below

Pump current
------------

The pump is built from 50 uA units, so the code gives these currents. Code 00 is the design value and must be the reset and firmware default.

.. list-table::
   :header-rows: 1

   * - icp[1:0]
     - Icp (uA)
     - Measured at tt, out 0.8 V (schematic, ``benches/blocks/cp.sp``)
   * - 00
     - 250
     - 247.0
   * - 01
     - 350
     - 345.3
   * - 10
     - 150
     - 148.5
   * - 11
     - 200
     - 197.8

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Band 15 low edge, band 0 high edge (GHz)
     - 3.491, 4.398
     - 3.366, 4.359
     - 3.582, 4.369
     - osc bench (schematic), CI run; ss by ``make osc CORNER=ss``
   * - Smallest band overlap
     - 0.476
     - 0.418
     - 0.538
     - as above
   * - Division ratio at 4.8 GHz, S = 1 and 2
     - 31, 32
     - 31, 32
     - 31, 32
     - div bench (schematic), CI run
   * - Pump current, code 00, at the lock point (uA, up and down)
     - 245.5, 245.8
     - 196.4, 196.7
     - 306.3, 306.9
     - loop bench block run (schematic), CI run
   * - PFD reset pulse (ps)
     - 185
     - 233
     - 152
     - loop bench block run (schematic), CI run
   * - Supply power in lock, 200 fF load (mW)
     - 15.0
     - 12.7
     - 17.5
     - loop bench (schematic), CI run
   * - vtune shift for 4.000 GHz, band held, -40 to 125 C (V)
     - 0.002
     -
     -
     - drift bench (schematic), CI run

Jitter and phase noise have not been estimated yet. The lock time from reset needs the controller, which is not built.

Plots
-----

.. image:: step_response.png

.. image:: bands.png

Both are drawn by ``doc/plots.py`` from the run folders of the loop and osc benches.
