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
   * - tuning curve
     - The chosen band at vtune 0.35, 0.45, 0.55, 0.65, 0.9, 1.0, 1.1, 1.2 and 1.3 V. A spline through these and the band's run at vmid gives the lock voltage, and the cubic through the four runs nearest it is the model's tuning polynomial, so that the model's Kvco at the lock point follows the varactor's ripple (Loop model, Model bench).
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
   * - clk_out trim
     - out_buf's duty loop settles in microseconds, during the controller's VCO and SEARCH states. Held runs of out_buf on the oscillator state's last 20 ns of tankn (as in the osc bench) find the settled trim, and the loop's transient starts the trim there. For the operating point the trim is held at 1.1 V.
   * - held runs
     - 46 ns of the whole PLL from the start state with the pump on, and cp_out and the C1 node held at the lock voltage by sources. vtune stays behind R3 and C3, because the varactors' second-harmonic current ripples it by about 10 mV, and a vtune held by a source read the frequency 3 MHz higher than the loop runs at tt. Each gives the free-running frequency from 30 to 46 ns, after the start-up transient (below), and the lock voltage is moved along the tuning cubic's slope until it lies within 0.1 MHz of 4.000 GHz, in at most four runs. The last gives the divider's edge times, the reference buffer's delay and the divider delay (tank edge to fdiv).

Start at the static offset
--------------------------

The whole PLL has no DC operating point, because the divider's modulus loop rings with its clock held. The deck therefore finds the operating point with the divider left out, adds the divider's and the oscillator's running states, presets cp_out, the C1 node and vtune to the lock voltage, and starts the transient from these voltages (``uic``).

The operating point holds cp_out, the C1 node and vtune at the lock voltage with voltage sources, because ngspice's ``op`` does not hold ``.ic`` nodes. Left free, the filter sat at 0.14 V there, and the pump's 18 pF dump node followed it, so the first switching in the transient pulled cp_out down by 0.4 V. The detector's state nodes float with ref and fdiv both low, so the operating point holds them idle as well, and the reference always starts low. The divider's state is taken 1 ns after an fdiv falling edge, so fdiv starts low as the operating point has it.

A ``uic`` start also puts every device's internal body nodes at 0 V (ngspice takes no ``.ic`` on them), so the PMOS bodies charge to vdd through their junctions in the first 0.5 ns, and the coil's current starts at zero. The oscillator therefore does not quite continue where its state was taken: in a 120 ns held run at ff from the state at its own vtune, the tank's swing started 2 mV high and the frequency 0.9 MHz low, and both recovered over about 28 ns (see Design failures). The loop run therefore holds cp_out and the C1 node at the lock voltage through switches that open at 30 ns, so that neither the start-up current nor the slow first cycles land on the filter, and the loop first acts on the reference edge after the release.

The phase error is fdiv less ref at the pfd inputs (rising crossings of vdd/2 at ``xpll.ref`` and ``fdiv``). The loop must start at its own static offset, because an error left at the start decays with R1 C1 (about 1 us) and would still be in the step response at the end of the run. The reference is therefore placed so that it reaches the pfd exactly the static offset before the first fdiv edge after 30.5 ns of the last held run. For example, with fdiv at 35.995 ns, an offset of 14.4 ps and 205 ps through the reference buffer, the reference leaves the pin at 35.776 ns. The main run starts from the same state, and the pump's pulses before the release land on the held nodes, so its divider edges fall where they fell in the held run until the pump first acts after the release.

The osc runs read the tank 25 ns after start-up with the settle pin high, while the loop deck runs with it low (as in lock) and takes the oscillator after 450 ns, so the tuning cubic's lock voltage gives a frequency a little off 4.000 GHz in the loop deck. The held runs moved it by -7.8, 0.0 and -20.1 mV at tt, ss and ff on the tree with the filtered tbias (by hand, schematic), against +21.9 mV at tt before. A loop that starts 1 MHz off drifts 2 ps a reference cycle, which the pre-step check would reject. The held runs therefore find the lock voltage in the loop deck itself, and the bench prints how far it moved from the cubic's. The model's tuning cubic is moved by the same constant, so the model locks at the same voltage with the osc runs' slope.

Judging the run
---------------

The reference steps by 100 ps at 88 ns. The model run of the same step comes first and runs to 2 us, 239 cycles after the step, which took 7 s at tt. Its step sequence (phase error less its own pre-step mean, cycle 0 being the first stepped edge) sets how long the transistor run lasts. The model settles at the first cycle from which it stays within 20 ps of its pre-step mean for 32 cycles, searched from cycle 1 so that the period window below starts after the step, and the transistor run lasts until 5 ns after the last of those 32 cycles leaves the pin (half a period for the slip count about that edge and 1 ns for the reference buffer), but never less than the fixed 0.494 us that the verdict judged before. The judged cycles are the last 32 of the transistor run. For the 100 ps step of the rows the model settles at cycle 16 (tt, ss, ff, ff_hot_low) or 18 (ss_cold), which would end the run at about 0.47 to 0.49 us, so the run stays at 0.494 us and judges cycles 19 to 50 as before. A step that the model settles later lengthens the run, so the 20 ps band never reads the linear loop's own tail. A run over 0.9 us, which would not finish inside the bench's time-out, fails the bench before it starts, and so does a model that does not stay within the band for 32 cycles in its 2 us.

The floor is there because at its first settled cycle the model sits just inside the band (-19.02 ps at cycle 16 at tt), while the transistors lag it by about 5 ps through the approach. Judged from there, a loop that follows the model within 5.69 ps read unlocked (Failures).

The cycles judged before the step are those from 46 ns to 88 ns (five or six cycles, from the second or third after the release).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``locked``
     - 1 when no reference period from 46 ns on holds more or fewer than one fdiv edge, and over the judged cycles (the last 32 of the run) the phase error is within 20 ps of the pre-step mean and within 20 ps of the model's (each less its own pre-step mean), and the divider period error over the last 32 periods is within 100 ppm of the model's over the same cycles (below).
   * - ``offset_ps``
     - The static offset from the held runs, signed, in ps.
   * - ``model_error_pct``
     - The largest difference between the transistor and model sequences after the step, each less its own pre-step mean, as a share of the step, over every cycle of the transistor run after the step. The model starts at its own offset.
   * - ``power_mw``
     - The mean supply power over the judged cycles, with 200 fF on clk_out.

The divider period error is the mean fdiv period over the window less the reference period, as a share of 8 ns, which is the slope of the phase error there. When the window opens the phase error is still on the slow tail of the filter zero (R1 C1), so the period error alone reads 75 to 82 ppm at tt and ff for the 100 ps step over cycles 19 to 50 (Results), and a loop that settles a little slower would read unlocked while it tracks. The verdict therefore takes off the model's period error over the same cycles, which is the linear loop's own settling. Both runs take the step size and time from ``STEP_SIZE`` and ``STEP_TIME`` of ``fukal/loop.py``, and the model starts from the same lock point. Because the two runs place their references apart, cycles are matched by their count after the step. The model must have settled by the first judged cycle, or the bench fails.

The unit tests of the verdict give examples. A 74 ppm ramp in the transistor run alone reads locked, and a 148 ppm ramp reads unlocked, although its phase stays within 19 ps of the mean. A tail of three times a 100 ps settling shape overshoots 26 ps on the slow zero, so the model keeps the run going to cycle 133 and the same tail in the transistors reads locked there, where a fixed run of 51 cycles would read it as lost lock. A transistor tail that sits 25 ps from the model's reads unlocked, although it stays 13 ps from the pre-step mean.

The largest step that the run can judge is now set by the run's length and not by the band. Scaling the model's step sequence of the tt run below (a linear estimate, model), the model settles at cycle 12 for a 50 ps step, 16 for 100 ps and 18 for 150 ps, all inside the fixed 0.494 us. Above about 155 ps the slow zero's overshoot (12.8 ps for every 100 ps of step) leaves the band, and the model settles after it, at cycle 45 for 200 ps (a run of 0.70 us) and 58 for 300 ps (0.81 us). Steps up to about 350 ps fit under the 0.9 us limit, and a larger one fails the bench before the transistor run starts.

When the phase error spreads over more than 2 ps (largest less smallest) in the judged cycles before the step, the run did not start in lock. The bench then exits non-zero with the spread and the errors in its message and prints no figure, because an unlocked verdict would blame the loop for a fault of the start. The same check is made on the model's run.

The bench writes ``model_step.csv`` (the model's whole step sequence), ``phase_error.csv``, ``step.csv`` (both step sequences over the transistor run) and ``timing.txt`` (wall seconds of each group of runs) into its run folder.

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

These runs were made by hand with ``make loop CORNER=...`` (``python3 -m fukal.devenv CORNER python3 benches/pll.py loop``) on the tree of this note, three corners at once on the otherwise idle 8-core machine (schematic, and the model on the same step). The hand runs have no ``.spiceinit`` of sign-off's, so their figures differ a little from a sign-off run's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock voltage moved by the held runs (mV)
     - +41.5
     - +30.5
     - +31.7
   * - Free-running error at the start, 30 to 46 ns (MHz)
     - -0.06
     - -0.08
     - -0.01
   * - Held runs
     - 2
     - 2
     - 3
   * - Pre-step mean and spread (ps)
     - -1.89, 0.89
     - -1.85, 1.04
     - -1.81, 0.59
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``offset_ps``
     - -2.48
     - -2.69
     - -1.94
   * - ``model_error_pct``
     - 6.58
     - 2.03
     - 8.34
   * - ``power_mw``
     - 15.504
     - 13.111
     - 18.140
   * - Divider period error, last 32 cycles (ppm)
     - 74.6
     - 46.2
     - 78.1
   * - Transistor loop, 0.494 us (minutes)
     - 12.1
     - 11.1
     - 13.4
   * - Whole bench (minutes)
     - 19.7
     - 18.3
     - 22.4

The verdict against the model was first run at tt on the working tree of c5f4437, and then at all three corners on the tree with the filtered tbias (LC oscillator note, Bias of the temperature group), three corners at once, by hand with ``python3 -m fukal.devenv CORNER python3 benches/pll.py loop`` (schematic, the model on the same step, one ngspice thread each). The windows held 51 cycles after the step in both runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, c5f4437
     - tt
     - ss
     - ff
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
   * - ``offset_ps``
     - -2.51
     - -2.55
     - -2.83
     - -2.24
   * - ``model_error_pct``
     - 5.40
     - 5.66
     - 1.22
     - 7.67
   * - ``power_mw``
     - 15.500
     - 15.544
     - 13.152
     - 18.172
   * - Lock voltage moved by the held runs (mV)
     - +21.9
     - -7.8
     - 0.0
     - -20.1
   * - Pre-step spread (ps)
     - 0.95
     - 0.71
     - 1.15
     - 0.59
   * - Divider period error, transistor and model (ppm)
     - +82.2, +47.6
     - +85.5, +47.9
     - +47.1, +47.3
     - +82.9, +50.7
   * - Difference of the two (ppm)
     - +34.6
     - +37.6
     - -0.2
     - +32.2
   * - Largest phase error of the last 32 cycles (ps)
     - 14.91
     - 15.16
     - 17.35
     - 11.51
   * - Transistor loop, 0.494 us (minutes)
     - 10.6
     - 10.5
     - 9.3
     - 11.0
   * - Whole bench (minutes)
     - 18.0
     - 17.8
     - 15.3
     - 19.6

The transistor's phase error is still further from its end than the model's when the window opens (-9.78 against -5.30 ps 18 cycles after the step), so its tail over the window is steeper, but the difference is well inside the tolerance.

Before the release was moved from 1.5 to 30 ns, the same bench (by hand, schematic) stopped at ff on a pre-step spread of 2.22 ps (1.25, 0.53, 0.60, -0.66 and -0.97 ps), and gave a model error of 15.25 % at tt and 9.37 % at ss (see Design failures).

Results at five corners
-----------------------

With ss_cold and ff_hot_low added as sign-off corners, the bench was run at both on commit bed6e67, which carries the low-threshold oscillator core, the pump's amplifier well on vdd and the tuning spline, and then at tt on the same commit. ss_cold and tt ran under ``signoff sim signoff/fukal.toml loop --corner CORNER``, and ff_hot_low in a folder of its own with exactly what ``signoff sim`` hands the bench (the corner's header, the cells netlist with the extracted prescaler and sign-off's ``.spiceinit``), because two ``signoff sim`` runs of one bench share one folder. Every figure comes from the schematic with the extracted prescaler, and model_error_pct from the schematic and the model on the same step. Up to three benches of this note ran at once, beside about five other ngspice runs on the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - tt
   * - Lock band and lock voltage from the osc runs
     - 4, 0.6288 V
     - 7, 0.7891 V
     - 5, 0.7652 V
   * - Lock voltage moved by the held runs (mV)
     - -2.3
     - +8.5
     - +20.0
   * - Held runs
     - 2
     - 2
     - 2
   * - Pump up and down at the lock voltage (uA)
     - 211.1, 211.3
     - 255.8, 256.4
     - 246.1, 246.6
   * - Pre-step mean and spread (ps)
     - -10.71, 0.76
     - 2.07, 0.48
     - -3.70, 1.08
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``offset_ps``
     - -11.15
     - 1.87
     - -3.17
   * - ``model_error_pct``
     - 1.19
     - 6.15
     - 5.37
   * - ``power_mw``
     - 12.490
     - 15.440
     - 15.778
   * - Divider period error, transistor and model (ppm)
     - +97.0, +100.3
     - +92.4, +71.3
     - +89.6, +74.5
   * - Largest phase error of the last 32 cycles (ps)
     - 13.98
     - 11.60
     - 12.48
   * - Block runs before the loop (minutes)
     - 14.4
     - 18.4
     - 14.5
   * - Transistor loop, 0.494 us (minutes)
     - 20.8
     - 18.6
     - 19.9
   * - Whole bench (minutes)
     - 35.3
     - 37.0
     - 34.5

The loop holds lock at all three corners, and the model follows the transistors within 6.15% of the step, so lock_corners and model_agreement are met at ss_cold and ff_hot_low and every loop row is met at tt. The static offset at ss_cold (-11.15 ps) lies within 0.85 ps of the project row's 12 ps, with the pump's currents within 0.2 uA of each other, and the pre-step mean in the loop (-10.71 ps) agrees with it. Power at tt fell from 16.31 mW in the CI run of d93e8ab to 15.778 mW after the oscillator core's change (low-threshold pairs and a 175-to-1 tail) and the move of the pump amplifier's well, which were not separated. Power is judged at tt alone.

Each whole run took 34.5 to 37.0 minutes of wall time, over the 30 minutes a corner that the architecture budgets for the loop bench (its time-out in ``signoff/fukal.toml`` is 55 minutes). The transistor loop itself took 18.6 to 20.8 minutes, against 9.3 to 11.0 in the quiet runs above. The machine was loaded (up to three benches of this note at once and about five other ngspice runs), and the block runs grew by six oscillator runs for the tuning curve, about a minute on a quiet machine. Whether the bench stays under 30 minutes a corner on the CI machine is for the whole CI run to show.

Results with the run length from the model
------------------------------------------

The first cut of the rule judged the 32 cycles from the model's settling, with no floor on the run. It was run at tt under ``signoff sim signoff/fukal.toml loop --corner tt`` on commit 59fefc9 (schematic with the extracted prescaler, and the model on the same step), one ngspice at a time, beside other ngspice runs on the 8-core machine. Its circuits are those of the CI run of 429d715. The model settled at cycle 16 (-19.02 ps there), the run judged cycles 16 to 47 and lasted 0.4716 us, and the loop read ``locked`` 0 with ``offset_ps`` -0.71, ``model_error_pct`` 5.69 and ``power_mw`` 15.778. No cycle slipped, the transistors stayed within 5.69 ps of the model and the period error was 13.1 ppm from the model's (+141.9 against +128.8 ppm). Only the band test failed, at -24.01 ps at cycle 16 and -20.32 ps at cycle 17 (the model -19.02 and -14.68 ps), because the transistors enter the band two cycles after the model. The transistor loop took 17.7 minutes and the whole bench 29.6 minutes.

The step sequences that the CI run of 429d715 wrote (``step.csv`` of each corner, schematic with the extracted prescaler, cycles 0 to 50 after the step) were judged again by the present rule, without a new run. The model settles by cycle 18 at every corner, so the run keeps its 0.494 us and the judged cycles are the same as that run's. The slip count needs the edges and is not in these files, and that run found no slipped cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model settles at cycle
     - Largest from the pre-step mean (ps)
     - Largest from the model (ps)
     - ``locked``
   * - tt
     - 16
     - 12.79
     - 5.69
     - 1
   * - ss
     - 16
     - 14.55
     - 3.99
     - 1
   * - ff
     - 16
     - 15.35
     - 9.43
     - 1
   * - ss_cold
     - 18
     - 13.72
     - 1.46
     - 1
   * - ff_hot_low
     - 16
     - 11.80
     - 5.97
     - 1

Failures
--------

- With the run length set by the model alone, the first judged cycle was where the model had just entered the 20 ps band, so the band left no room for the transistors' own lag behind the model. At tt the transistors lag it by about 5 ps and lay 24.01 ps from the pre-step mean at cycle 16, and the loop read unlocked while it tracked the model within 5.69 ps (loop bench, tt, schematic, 59fefc9). Re-judging the CI run of 429d715 gave the same at ff (25.60 ps) and ff_hot_low (22.46 ps). The run is now never shorter than the fixed 0.494 us of the verdict before, and its last 32 cycles are judged, so nothing of that verdict is dropped and a step that the model settles later still lengthens the run.

Open points
-----------

- For a step whose model settles after cycle 19, the judged cycles open where the model has just entered the 20 ps band, and a transistor lag of a few picoseconds would read as lost lock there (Failures). The rows' 100 ps step is judged inside the fixed run.
- The cause of the start-up transient (the body nodes' charging or the coil's zero starting current) was not separated; the 30 ns hold works around it in the bench.
