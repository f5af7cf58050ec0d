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

The whole transistor deck has about 600 MOS devices. At the 4 ps maximum step that the oscillator bench also uses, ngspice takes about 3.6 iterations a step, and its device evaluation dominates. A 55 ns run of the loop deck from its uic start (tt, schematic) took 200 s of wall time with other runs sharing the machine, and a 5 ns run 30 s, of which 15 s was the transient (about 3 s a nanosecond). The first 50 ns timing attempt ran 16 minutes without finishing, because the deck had no operating point (see the design failures).

From these the run was sized at 0.55 us: the step at 0.1 us, about 0.15 us of settling in the model, and 32 reference cycles. In the CI run the main transistor run took 2414 s at tt and 2343 s at ss, and the whole bench about 54 minutes a corner with the block runs, the oscillator state and the two free-running runs before it. That is over the 30 minutes a corner that we aim at, so the bench's time limit is 90 minutes. Cutting it needs either fewer devices in the slow static blocks or a shorter settling, which the start in lock below would give.

Open points
-----------

- The loop starts at zero phase error, but its own static phase error is about 80 ps at tt (the final value of the CI run). The loop spends the first 0.2 us approaching it, so the pre-step mean lies on a slope and ``locked`` reads 0 although the loop holds. The next step is to measure the detector and pump's static offset with the filter held, as the model's start does, and to place the reference on it.
- The oscillator bench drives vtune from a source. In the loop deck the free-running oscillator reads 13 MHz lower at tt and 36 MHz lower at ss at the same vtune, so the loop script trims vtune on the free-running divider before it starts. The likely cause is the varactor's charge ripple on vtune, which the filter does not short. The oscillator bench should drive vtune through the filter's own impedance.
