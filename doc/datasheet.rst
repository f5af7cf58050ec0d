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

PERFORMANCE_TABLE

Plots
-----

.. image:: step_response.png

.. image:: bands.png

Both are drawn by ``doc/plots.py`` from the run folders of the loop and osc benches.
