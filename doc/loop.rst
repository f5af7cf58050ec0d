Transistor loop bench
=====================

The loop bench (``benches/pll.py loop``) runs the whole transistor PLL at N = 32 through a 100 ps reference phase step and compares it with the model on the same start and step. It is one script that first measures, at its own corner, the blocks that the start and the model need, then builds the transistor deck from ``spice/pll.spice`` and the leaves that sign-off hands it.

Block runs
----------

.. list-table::
   :header-rows: 1

   * - Run
     - What it gives
   * - band search
     - The oscillator (with its bias, ``vco_buf``, the prescaler as load, ``out_buf`` into 200 fF and the coil) at vtune = vmid for the bands of a binary search and the neighbours of its pick. The band nearest 4.000 GHz is taken, as the controller's search would.
   * - tuning curve
     - The chosen band at vtune 0.35, 0.65, 0.95 and 1.30 V. A cubic through these gives the lock voltage and the model's tuning polynomial.
   * - pump
     - Up and down currents into the lock voltage at code 00 from the transistor bias, and the pump's capacitance on cp_out.
   * - PFD
     - Reset pulse width with ref and fb aligned.
   * - vtune load
     - Capacitance that the oscillator puts on vtune at its operating point.
   * - divider state
     - Node voltages of the running divider just after an fdiv rising edge.

Start in lock
-------------

The whole PLL has no DC operating point, because the divider's modulus loop rings with its clock held. The deck therefore finds the operating point with the divider left out, adds the divider's running state, presets cp_out, the C1 node and vtune to the lock voltage, kicks the tank by 0.2 V differential, and starts the transient from these voltages (``uic``). A first run with the pump off shows where the divider's edges fall, and the reference is placed so that its edges reach the PFD together with fdiv. The main run then starts from the same state with the pump on, steps the reference by 100 ps at 0.1 us, and ends at 0.5 us.

The phase error of each reference cycle is the fdiv rising edge less the reference rising edge at the PFD inputs. The pre-step mean is taken over the cycles from 40 ns to the step. ``locked`` is 1 when the last 32 cycles lie within 20 ps of that mean and the mean fdiv period over them is within 100 ppm of 8 ns. ``power_mw`` is the mean supply power over the same 32 cycles, with 200 fF on clk_out. ``model_error_pct`` is the largest difference between the transistor and model sequences after the step, each less its own pre-step mean, as a share of the step.

Run time
--------

TIMING_SECTION
