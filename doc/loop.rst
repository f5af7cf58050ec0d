Transistor loop bench
=====================

The loop bench (``benches/pll.py loop``) runs the whole transistor PLL at N = 32 from a start in lock through a 100 ps reference phase step and compares it with the model on the same step. It is one script that first measures, at its own corner, the blocks that the start and the model need, then builds the transistor deck from ``spice/pll.spice`` and the leaves that sign-off hands it. The decks of the bench and of the swap record (``doc/swaps.rst``) come from one builder, ``fukal/loop_deck.py``.

Block runs
----------

The block runs are kept short, because no bench reuses another's results.

.. list-table::
   :header-rows: 1

   * - Run
     - What it gives
   * - band table
     - The oscillator (with its bias, lf with a source on cp_out, ``vco_buf``, the prescaler as load, ``out_buf`` into 200 fF and the coil) at vtune = vmid in bands 0, 5, 10 and 15. A line of 1/f^2 against the band code is fitted to them, because f = 1 / (2 pi sqrt(L (C0 + k Cu))). A run more than 1% off the line fails the bench.
   * - band check
     - The band of the fitted bank nearest 4.000 GHz is run, then its neighbour on the side of the target that this run shows, and the nearer of the two is taken, as the controller's search would. This costs at most two runs.
   * - tuning cubic
     - The chosen band at vtune 0.35, 1.05 and 1.30 V. A cubic through these and the band's run at vmid gives the lock voltage and the model's tuning polynomial.
   * - pump
     - Up and down currents into the lock voltage at code 00 from the transistor bias, and the pump's capacitance on cp_out.
   * - vtune load
     - Capacitance that the oscillator puts on vtune at its operating point.
   * - static offset
     - ``fukal.offset.static_offset`` at the lock voltage: ref_buf, pfd, pump, bias and filter with the filter held, the vtune load added, and the phase error of zero net charge found by secant steps. It also gives the reset pulse with the pump as the pfd's load.
   * - divider state
     - Node voltages of the running divider just after an fdiv rising edge.
   * - oscillator state
     - Node voltages of the oscillator and its buffers at a tank peak after 450 ns at the lock voltage, and the frequency over the last 20 ns.
   * - held runs
     - 24 ns of the whole PLL from the start state with the pump on, and cp_out and the C1 node held at the lock voltage by sources. vtune stays behind R3 and C3, because the varactors' second-harmonic current ripples it by about 10 mV, and a vtune held by a source read the frequency 3 MHz higher than the loop runs at tt. Each gives the free-running frequency, and the lock voltage is moved along the tuning cubic's slope until it lies within 0.1 MHz of 4.000 GHz, in at most four runs. The last gives the divider's edge times, the reference buffer's delay and the divider delay (tank edge to fdiv).

Start at the static offset
--------------------------

The whole PLL has no DC operating point, because the divider's modulus loop rings with its clock held. The deck therefore finds the operating point with the divider left out, adds the divider's and the oscillator's running states, presets cp_out, the C1 node and vtune to the lock voltage, and starts the transient from these voltages (``uic``).

The operating point holds cp_out, the C1 node and vtune at the lock voltage with voltage sources, because ngspice's ``op`` does not hold ``.ic`` nodes. Left free, the filter sat at 0.14 V there, and the pump's 18 pF dump node followed it, so the first switching in the transient pulled cp_out down by 0.4 V. The detector's state nodes float with ref and fdiv both low, so the operating point holds them idle as well, and the reference always starts low. The divider's state is taken 1 ns after an fdiv falling edge, so fdiv starts low as the operating point has it.

A ``uic`` start also puts every device's internal body nodes at 0 V, and the PMOS bodies charge to vdd through their junctions in the first 0.5 ns. The loop run therefore holds cp_out and the C1 node at the lock voltage through switches that open at 1.5 ns, before the first fdiv edge, so that this start-up current does not land on the filter.

The phase error is fdiv less ref at the pfd inputs (rising crossings of vdd/2 at ``xpll.ref`` and ``fdiv``). The loop must start at its own static offset, because an error left at the start decays with R1 C1 (about 1 us) and would still be in the step response at the end of the run. The reference is therefore placed so that it reaches the pfd exactly the static offset before the first fdiv edge after 10 ns of the free-running run. For example, with fdiv at 15.995 ns, an offset of 14.4 ps and 205 ps through the reference buffer, the reference leaves the pin at 15.776 ns. The main run starts from the same state, so its divider edges fall where they fell in the free-running run until the pump first acts.

The osc runs read the tank 25 ns after start-up, while the temperature group's bias node (tbias) is still settling with a time constant of about 110 ns, so the tuning cubic's lock voltage gives a frequency a little off 4.000 GHz in the loop deck, where the oscillator has run for 450 ns. A loop that starts 1 MHz off drifts 2 ps a reference cycle, which the pre-step check would reject. The held runs therefore find the lock voltage in the loop deck itself, and the bench prints how far it moved from the cubic's. The model's tuning cubic is moved by the same constant, so the model locks at the same voltage with the osc runs' slope.

Judging the run
---------------

The reference steps by 100 ps at 64 ns and the run ends at 0.47 us, which leaves about 50 cycles after the step for the model's 17 cycles of settling and the 32 cycles of the lock rule. The cycles judged before the step are those from 24 ns to 64 ns (five cycles).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``locked``
     - 1 when the phase error of the last 32 cycles is within 20 ps of the pre-step mean, the mean fdiv period over them is within 100 ppm of 8 ns, and no reference period from 24 ns on holds more or fewer than one fdiv edge.
   * - ``offset_ps``
     - The static offset from the held runs, signed, in ps.
   * - ``model_error_pct``
     - The largest difference between the transistor and model sequences after the step, each less its own pre-step mean, as a share of the step. The model starts at its own offset.
   * - ``power_mw``
     - The mean supply power over the last 32 cycles, with 200 fF on clk_out.

When the phase error spreads over more than 2 ps (largest less smallest) in the judged cycles before the step, the run did not start in lock. The bench then exits non-zero with the spread and the errors in its message and prints no figure, because an unlocked verdict would blame the loop for a fault of the start. The same check is made on the model's run.

The bench writes ``phase_error.csv``, ``step.csv`` (both step sequences) and ``timing.txt`` (wall seconds of each group of runs) into its run folder.

Run time
--------

The whole transistor deck has about 600 MOS devices, and at the 4 ps maximum step that the oscillator bench also uses, device evaluation dominates. The table gives the wall minutes of each group in the first run of this bench (loop bench, tt, schematic, with five or six other engineers' runs on the 8-core machine). That run stopped on its start check, so the model, a few seconds of CPU, is not in it.

.. list-table::
   :header-rows: 1

   * - Group
     - Runs
     - Minutes
   * - band table, band check, tuning cubic
     - 8 oscillator runs of 29 ns
     - 1.5
   * - pump and vtune load
     - 2
     - 0.1
   * - static offset
     - 4 held runs of 13 cycles
     - 2.4
   * - divider and oscillator state
     - 12 ns and 150 ns
     - 1.0
   * - free-running run
     - operating point and 24 ns
     - 0.8
   * - transistor loop
     - operating point and 0.47 us (1.5 s a nanosecond)
     - 12.1
   * - whole bench
     -
     - 17.9

The CI run of the first loop took 2.2 s a nanosecond on a quiet machine, so the transistor loop can take up to about 17 minutes there and the whole bench about 23.

Results
-------

These runs were made by hand with ``python3 -m fukal.devenv CORNER python3 benches/pll.py loop`` on the tree of this note, three corners at once on the 8-core machine (schematic, and the model on the same step).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock voltage moved by the held runs (mV)
     - +44.1
     - +32.5
     - +36.6
   * - Free-running error at the start (MHz)
     - -0.04
     - -0.09
     - -0.01
   * - Pre-step mean and spread (ps)
     - 0.82, 0.84
     - 0.37, 1.42
     - spread 2.23, stopped
   * - ``locked``
     - 1
     - 1
     - none
   * - ``offset_ps``
     - -2.48
     - -2.69
     - -1.94 (not printed)
   * - ``model_error_pct``
     - 15.25
     - 9.37
     - none
   * - ``power_mw``
     - 15.50
     - 13.11
     - none
   * - Divider period error, last 32 cycles (ppm)
     - 79.4
     - 50.1
     - none
   * - Whole bench (minutes)
     - 34.6
     - 32.1
     - about 35

At tt the loop sits about 3 ps later than the static offset before the step. At ff the pre-step phase error drifted by about 0.5 ps a cycle (1.24, 0.52, 0.59, -0.68 and -0.99 ps), which the 2 ps check rejects, so ff gives no figure yet.

Open points
-----------

- ff stops on the pre-step check. The held runs left the oscillator 0.01 MHz from the target there, so the drift comes from elsewhere in the start, and it was not traced in this run.
- The divider period error over the last 32 cycles is 79 ppm at tt against the 100 ppm of the lock rule, because the step's slow tail through R1 C1 is still settling.
- The bench takes 32 to 35 minutes a corner, over the 25-minute aim. The oscillator's 450 ns run and the held runs add about 8 minutes to the first timing.
