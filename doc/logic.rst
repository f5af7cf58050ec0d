Controller logic
================

The controller brings the macro up from reset, picks the capacitor band by counting the divided oscillator against the reference, closes the loop and watches lock. It is synthesisable SystemVerilog in ``rtl/`` with ``fukal_ctrl`` at the top. Every flop has an asynchronous reset and the design has no initial blocks, so it can go through the stock OpenROAD flow for sky130hd as it is.

Clock domains
-------------

The design runs on three clocks. The APB register block (``fukal_apb``) runs on PCLK, so the bus answers even when no reference reaches the macro. The sequencer, band search and lock detector (``fukal_sequencer``, ``fukal_lock``) run on clk_ctl, which is ref/2 (62.5 MHz). fdiv clocks only a counter of its own edges (``fukal_fdiv_count``).

Each domain has its own reset synchroniser, asserted at once from presetn and released on the second edge of its own clock. The fdiv domain therefore stays in reset until the oscillator runs, which is harmless because only differences of its count are used.

.. list-table:: Crossings
   :header-rows: 1

   * - From
     - To
     - Signal
     - Scheme
   * - PCLK
     - clk_ctl
     - control word (start, nsel, auto_recal, icp, band_force, band_manual)
     - word held in PCLK, toggle request through two flops, toggle acknowledge back through two flops
   * - clk_ctl
     - PCLK
     - status snapshot (state, cal_done, cal_fail, locked, loss toggle, band_found, count error)
     - PCLK toggles a request as soon as the last snapshot lands, clk_ctl loads the snapshot and toggles the acknowledge
   * - fdiv
     - clk_ctl
     - 10-bit edge count
     - Gray code register, two-flop synchroniser, converted back to binary in clk_ctl
   * - clk_ctl
     - PCLK
     - heartbeat (bit 3 of a free-running counter)
     - two-flop synchroniser into the reference monitor
   * - PCLK
     - clk_ctl
     - ref_lost
     - two-flop synchroniser into the sequencer, and asynchronous reset of the lock detector with release on clk_ctl
   * - ref
     - clk_ctl
     - inwin
     - two-flop synchroniser on each edge of clk_ctl in the lock detector, the falling-edge one read on the next rising edge

Each snapshot carries the acknowledge bit of the last control word that clk_ctl had taken when the snapshot was loaded. This lets the register block tell whether a status copy is older or newer than a write.

Start-up
--------

.. list-table:: States (STATUS.state)
   :header-rows: 1

   * - Code
     - State
     - en_bias
     - en_vco
     - preset
     - en_cp
     - Leaves when
   * - 0
     - OFF
     - 0
     - 0
     - 0
     - 0
     - start is written to 1
   * - 1
     - BIAS
     - 1
     - 0
     - 0
     - 0
     - 33 clk_ctl cycles have passed (0.53 us)
   * - 2
     - VCO
     - 1
     - 1
     - 1
     - 1
     - 65 cycles have passed (1.04 us), which charges C1 to vmid
   * - 3
     - SEARCH
     - 1
     - 1
     - 1
     - 1
     - the band is chosen (CLOSE) or the search fails (FAIL)
   * - 4
     - CLOSE
     - 1
     - 1
     - 0
     - 1
     - the lock detector declares lock
   * - 5
     - LOCKED
     - 1
     - 1
     - 0
     - 1
     - the lock detector drops lock
   * - 6
     - FAIL
     - 1
     - 1
     - 1
     - 0
     - a new control word is written

Writing start to 0 returns to OFF from any state. A write that changes nsel, icp, band_force or band_manual while the sequencer runs (past VCO) sends it back to SEARCH, where it waits 64 cycles with the preset on to bring vtune back to vmid before it counts. In LOCKED, a loss of lock toggles the loss bit that PCLK turns into the sticky lol, and the sequencer returns to CLOSE, or to SEARCH when auto_recal is set. To retry after FAIL, firmware writes start to 0 and then to 1. The macro controls are registered, so that no glitch of the state decode reaches the analog blocks. s is 2 (N = 32) for nsel = 1 and 1 (N = 31) for nsel = 0, and icp follows CTRL.icp.

Pump enable
~~~~~~~~~~~

en_cp rises with preset on entering the VCO state and stays high through SEARCH, CLOSE and LOCKED. While preset is high the pfd's hold input keeps up and dn low, so the pump runs with both switch pairs steered to dump and no charge reaches the filter. Its dump node and replica amplifier thus settle before the loop closes, which takes up to 0.5 us (charge pump note, Parked preset). en_cp is low in OFF, BIAS and FAIL.

.. list-table:: en_cp ahead of the preset's fall, by path
   :header-rows: 1

   * - Path
     - en_cp high before CLOSE
     - Logic bench case, lead measured
   * - start with a full search
     - 65 cycles of VCO and the whole search
     - lock_n32, 12.448 us (778 clk_ctl cycles)
   * - start with band_force
     - 65 cycles of VCO and 9 of SEARCH
     - vtune_railed, 1.184 us (74 cycles)
   * - restart after loss of lock with auto_recal
     - en_cp stays high from the first start
     - ref_glitch, 31.984 us at the second CLOSE
   * - register write in CLOSE or LOCKED
     - en_cp stays high from the first start
     - nsel_change, 29.840 us at the second CLOSE
   * - register write in FAIL
     - rises on entering SEARCH, 65 restart cycles and more
     - none, by the RTL

The shortest lead is the band_force start, 74 cycles (1.18 us), against the 0.5 us that the pump needs. A write in FAIL with band_force set would give 66 cycles (1.06 us).

The model bench's lock from reset moves with this, because the model's detector now leaves the preset with both flip-flops clear. With ``python3 -m fukal.devenv CORNER python3 benches/pll.py model`` (model fitted to the schematic of every cell, the prescaler included) the same bands were chosen and the lock times went from 16.426 to 15.274 us (N = 31) and from 15.618 to 16.138 us (N = 32) at tt, and from 16.714 to 16.218 us and from 17.354 to 16.794 us at ss_cold, on fdb65c3 and on 3d956d2. Each run took 4.3 to 4.7 minutes. The other corners were not run.

Band search
-----------

The search runs with vtune held at vmid by the preset. Every count waits 8 clk_ctl cycles for the bank and the count pipeline to settle, then counts fdiv edges over a window. The count error is the count less the window length in reference cycles, so a positive error means that the trial band runs fast. One count in a 256-cycle window is 15.6 MHz at the oscillator.

The binary search sets band[3:0] from the top bit down. Each trial band is counted over 128 reference cycles. Because band 0 is the highest frequency, a trial band that runs fast or exactly on target (error of zero or more) keeps its bit, and one that runs slow clears it. The result is compared with both of its neighbours over 256 reference cycles each, and the band with the smallest error magnitude is kept (the middle band wins a tie). band_found and the error of the chosen band go to BAND and COUNT.

The search ends in FAIL with cal_fail only in two cases. Either no window counted a single fdiv edge, or the chosen band is an end band whose error still points outward by 4 counts or more (band 0 at -4 or below, band 15 at +4 or above). Any other result is taken as good, because the loop can pull the rest with vtune. With band_force set the search is skipped and band_manual is used.

Lock detector
-------------

inwin is high for a reference cycle in which neither pfd pulse outlasted 0.7 ns, and the pfd holds each value for a whole reference cycle. Because clk_ctl is ref/2, the detector (``fukal_lock``) synchronises inwin on both edges of clk_ctl, each through two flops of its own. Every rising edge then reads two samples in time order, first the one taken on a rising edge and then the one taken half a clk_ctl cycle later on the falling edge. Each clk_ctl edge comes at a reference edge, so it takes exactly one inwin value whether inwin changes just before or just after it, and every reference cycle is judged.

The falling-edge synchroniser holds the only falling-edge flops of the controller. Its output reaches the rising-edge logic after half a clk_ctl cycle (8 ns), which static timing checks as a half-cycle path with no extra constraint.

.. list-table:: Lock rules
   :header-rows: 1

   * - Event
     - Rule
   * - lock
     - 128 clean reference cycles in a row, and the last 512-reference-cycle window counted 511 to 513 fdiv edges
   * - loss
     - 4 or more wide pulses within 32 reference cycles, or a window off by 2 or more, or ref_lost

The run of clean cycles is counted in reference cycles, one step for each of the two samples, and saturates at 128. A run that reaches 128 on the first sample of an edge counts even when the second sample is wide. The miss history holds the last 33 reference cycles, and each rising edge counts the wide pulses in the two 32-cycle windows that end at its two samples. A history of 32 cycles alone would judge only the windows that end on a falling-edge sample, and would miss four pulses spread over exactly 32 cycles when the last of them falls on a rising-edge sample.

From the last clean reference cycle to the detector's lock output takes 3 to 5 reference cycles, and from the fourth wide pulse to the loss 5 to 7, depending on the edge that took the sample (lock detector testbench below).

The frequency windows run back to back from CLOSE, so the lock bit can assert no earlier than 4.1 us after CLOSE. In the model runs below it came 1.0 to 2.9 us after the phase had settled.

Missing reference
-----------------

A monitor in the PCLK domain watches the heartbeat from clk_ctl, which toggles every 8 clk_ctl cycles. When it has not moved for 64 PCLK cycles (1.28 us at 50 MHz) ref_lost is set, and it clears on the next heartbeat edge. The monitor works with PCLK between about 20 MHz and 400 MHz, while the routed controller meets timing up to 100 MHz (Place and route), so PCLK runs at 20 to 100 MHz. In the PCLK domain, locked reads 0 while ref_lost is set, and the rise of ref_lost sets lol when the last snapshot said locked. ref_lost also resets the lock detector, and the reset is released on clk_ctl once the reference is back. A search that sees ref_lost starts again.

Registers
---------

The block answers every access at once (PREADY high, PSLVERR low). paddr[4:2] selects the register.

.. list-table:: CTRL, offset 0x00
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 0
     - start
     - 0
     - 1 starts the sequencer, 0 turns the macro off
   * - 1
     - nsel
     - 1
     - 1 gives N = 32 (4.000 GHz), 0 gives N = 31 (3.875 GHz)
   * - 2
     - auto_recal
     - 0
     - a loss of lock restarts the search
   * - 4:3
     - icp
     - 00
     - pump current, 00 = 250 uA, 01 = 1.4, 10 = 0.6, 11 = 0.8 of that
   * - 5
     - band_force
     - 0
     - use band_manual and skip the search

.. list-table:: BAND, offset 0x04
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 3:0
     - band_manual
     - 0
     - band used with band_force
   * - 11:8
     - band_found
     - 0
     - band chosen by the last search (read only)

.. list-table:: STATUS, offset 0x08
   :header-rows: 1

   * - Bits
     - Field
     - Meaning
   * - 2:0
     - state
     - sequencer state as of the last snapshot
   * - 3
     - cal_done
     - the search chose a band
   * - 4
     - cal_fail
     - the search failed
   * - 5
     - locked
     - the loop is locked (read as 0 while ref_lost is set)
   * - 6
     - lol
     - lock was lost since the last clear (sticky, write 1 to clear)
   * - 7
     - ref_lost
     - the reference has stopped

COUNT (0x0C) holds the signed count error of the last window, sign-extended to 32 bits. ID (0x10) reads 0x464B4C01.

A write that starts the sequencer, or that changes nsel, icp, band_force or band_manual while start is 1, hides locked, cal_done and cal_fail from that bus cycle on. They stay hidden until clk_ctl has taken the new word and a snapshot loaded after it has come back, so firmware never reads a stale lock from before the write. At 50 MHz PCLK this takes about 0.25 us. The state field is not hidden. In the firmware case ``firmware_nsel_change`` the first STATUS read after the write to N = 31 returned 0x05, LOCKED with locked clear, so the bring-up routine takes a result only once a read shows the new run under way (Bring-up firmware).

Model join
----------

``model/startup.py`` runs the behavioural loop from reset with this RTL inside it. Its ngspice deck holds the following parts:

- a 125 MHz reference with 50 ps edges through an adc_bridge, and clk_ctl as ref/2 from a d_dff;
- the pfd as two d_dff and a d_and whose delay gives the reset pulse, or'ed with preset so that the detector is held clear while the filter is preset, as the pfd's hold input does, and inwin from two 0.7 ns d_buffer delays, an OR of the wide pulses into a flop set, and a flop clocked by the reference;
- a behavioural pump, a B source of icp_up v(up) - icp_dn v(dn) scaled by the code on the RTL's icp pins and gated by en_cp, each side fading out over the last 0.2 V to its rail so that vtune stays between the rails;
- the lf subcircuit from the netlist, with preset driven to vdd by the RTL and vmid from a source, plus the blocks' capacitance on cp_out and vtune;
- the Verilog-A oscillator and divider of ``model/startup_oscillator.va``, which integrates the divided phase and puts out the divided edge directly, with the band, the modulus (30 + s) and en_vco taken from the RTL;
- the RTL through d_cosim and Icarus (``ivlng.so``), one input vector (clk_ctl, fdiv, inwin) and one output vector.

The oscillator frequency of band b at vtune v follows the bank's equation, 1/f^2 = 1/f_ref(v)^2 + (b - band_ref) u, with f_ref the tuning cubic of band_ref about vmid. It integrates only the excess of the divided frequency over the reference, so that the integrator state stays small, and bounds the time step to land 50 fs past every rising crossing of its output, so that the bridge puts the edge in the right place.

The RTL sits in a wrapper, ``model/fukal_cosim.v``, that makes PCLK (50 MHz), drives reset, acts as the APB master for a scenario and reads STATUS, BAND and COUNT over the bus all the time, logging every change with its time. The scenario is Verilog written into the run folder, and the RTL, the wrapper and the oscillator are compiled there on every run. The wrapper can also take the pump away (en_cp held low) or stop the reference, which the macro faults of the bench need. A 25 us run took 12 to 25 s of wall time here.

``run()`` returns the reference and feedback edges, the phase error of every reference edge (NaN where no feedback edge is within half a period), the time the lock bit was first read, band_found, the last STATUS fields by name, every STATUS read, the state changes as clk_ctl saw them, and the vtune, frequency and pump-scale traces.

Logic bench
-----------

``benches/logic.py`` closes the controller around the model with fixed nominal parameters from the first loop's tt block runs (band 7 near 4.0 GHz at vmid, 58 MHz a band step, Kvco 120 MHz/V at 4 GHz, 247 uA of pump current each way, a 190 ps reset pulse, 0.3 ns of divider delay, and 200 fF on cp_out and 350 fF on vtune). It takes the tt models from the sign-off header when it runs under sign-off, and from ``fukal.corners`` when it does not. The bench's sign-off entry lists no cells, so the lf cell comes from ``spice/`` unless the sign-off netlist holds it, and the bench notes on stderr which one it used. The cases that move the oscillator's range keep Kvco near the target at its nominal value.

Every case also reads en_cp and preset from the model's event listing and the up and dn edges of its detector, and fails when en_cp rises while preset is low, when en_cp has not been high for 0.5 us (32 clk_ctl cycles by the design review's wording, the bench uses the time) at any fall of preset, or when an up or dn edge comes while preset and en_cp are both high, because that pulse would reach the filter before CLOSE. The cases of each path must reach CLOSE as often as the path does: lock_n32 and lock_n31 (full search) and vtune_railed (band_force) once, and ref_glitch (restart with auto_recal) and nsel_change (register write in lock) twice. The lead is not judged in pump_dead and firmware_timeout, whose wrapper holds en_cp low from the moment the sequencer enters CLOSE. The bench prints every case's leads on stderr.

These checks fail on the sequencer that raised en_cp only in CLOSE and LOCKED. With that sequencer (the one of 1683e65) put into a copy of the tree of fbb4964, ``python3 benches/logic.py lock_n32 vtune_railed ref_glitch nsel_change`` printed ``failures = 8``. Each of the four cases failed the lead (0.000 us) and the rise with preset low, and every other check passed (76 s of wall time).

A locking case passes when the lock bit is read, cal_done is set and cal_fail is not, the phase error at the pfd inputs stays within 20 ps for 32 cycles from some time before 20 us, the lock bit was not read before the phase error entered the 0.7 ns window for good, vtune ends inside 0.35 to 1.30 V, and the oscillator ends within 100 ppm of N times the reference.

.. list-table:: Cases (logic bench run directly, model, tt models)
   :header-rows: 1

   * - Case
     - What it checks
     - Band
     - Phase settled (us)
     - Lock bit (us)
     - Final vtune (V)
     - Result
   * - lock_n32
     - lock from reset at N = 32, and the model pump at code 00
     - 7
     - 16.19
     - 17.61
     - 0.800
     - pass
   * - lock_n31
     - lock from reset at N = 31
     - 9
     - 13.80
     - 17.61
     - 0.675
     - pass
   * - band_midpoint
     - target halfway between bands 7 and 8 at vmid, no false cal_fail
     - 8
     - 16.99
     - 17.61
     - 1.044
     - pass
   * - range_end
     - band 15 runs 2.5 counts fast at vmid, chosen without cal_fail and pulled in
     - 15
     - 13.59
     - 15.45
     - 0.485
     - pass
   * - cal_fail
     - every band at least 12 counts fast, FAIL with cal_fail and the pump off in FAIL
     - 15
     - none
     - none
     - 0.800
     - pass
   * - pump_dead
     - pump taken away at CLOSE, the lock bit stays clear
     - 7
     - none
     - none
     - 0.677
     - pass
   * - nsel_change
     - nsel written to 0 in lock, status cleared at the first read, SEARCH again, lock at N = 31
     - 7, then 9
     - 16.19, then 33.46
     - 17.61, then 34.95
     - 0.675
     - pass
   * - ref_lost
     - reference stopped in lock, ref_lost and lol set and locked read 0 within 2 us, locked not read with ref_lost
     - 7
     - 16.19
     - 17.61
     - 0.002
     - pass
   * - ref_glitch
     - auto_recal set, reference away for 2 us in lock, lol set, ref_lost clears on return, search again and lock
     - 7, then 7
     - 16.19
     - 17.61, then 37.23
     - 0.800
     - pass
   * - icp_01
     - started with icp = 01, model pump at 1.4 times, lock as above
     - 7
     - 15.87
     - 17.61
     - 0.800
     - pass
   * - vtune_railed
     - band 3 forced, four bands fast, vtune rails and the lock bit stays clear
     - 3
     - none
     - none
     - 0.011
     - pass
   * - ref_absent
     - reference stopped before start, the bus still answers, ref_lost is read and the sequencer stays in OFF
     - 0
     - none
     - none
     - 0.000
     - pass

The times are from reset, and the start write lands 0.27 us after it. In nsel_change the write came at 18.33 us, and the first STATUS read after it (18.39 us) had locked and cal_done clear. In ref_lost the reference stopped at 18.27 us and STATUS read ref_lost, lol and no lock at 19.59 us. In ref_glitch it came back at 20.43 us, the sequencer went to SEARCH on the next clk_ctl edge and was LOCKED again at 36.96 us. The table is from a run of ``python3 benches/logic.py`` on 42857be, with the pump enabled from the VCO state and the model's detector held clear by preset. Against the run before that change, the lock bits and the states came at the same times, and the phase settled up to 2.8 us earlier or 2.3 us later, because the loop now starts at CLOSE from a detector released with both flip-flops clear. The whole bench took 200 s of wall time (17 cases with the firmware ones, and the reset test) on a machine loaded with other runs, against 213 s before.

The bench also runs a reset test in Icarus (``tests/cases/logic_reset_tb.sv``). It resets the controller once with clk_ctl running and once with no reference at all, and reads every register over the bus, checking every output and prdata bit for x or z at each step. It prints the count as ``unknown_outputs`` (0 in the run below). The same run checks that CTRL.icp and the icp pins read 00 after reset.

The bench prints ``failures`` (the number of failed checks) and ``unknown_outputs``, and lists every failed check on stderr. A case that cannot run counts as a failure and makes the bench exit non-zero.

Run it directly or under sign-off::

    python3 benches/logic.py [CASE ...]
    signoff sim signoff/fukal.toml logic

``make rtl`` compiles the RTL with Icarus and lints it with Verilator.

The planted fault ``tests/faults/search_inverted.patch`` inverts the keep decision of the binary search. Applied to a copy of the tree, it made the same bench print ``failures = 39`` (tt, model), with nine of the twelve cases failing.

The bench also runs five cases in which the C bring-up routine is the bus master, and prints ``firmware_failures``, the number of those cases with a failed check (Bring-up firmware).

Lock detector testbench
-----------------------

``tests/cases/lock_detector_tb.sv`` drives ``fukal_lock`` alone, behind the reset synchroniser that ``fukal_ctrl`` gives it, with one inwin value for each reference cycle read from a pattern file. inwin changes 10 ps after each reference edge and clk_ctl 11 ps after it, as in the start-up model, and ``+late=1`` swaps the two so that each clk_ctl edge takes the value of the cycle before. The detector is enabled at reference cycle 16 and fdiv_count advances by one a reference cycle, with an extra count every so many cycles when asked. For ref_lost the testbench stops clk_ctl and resets the detector as the controller does. It prints every change of the lock output with its reference cycle.

``tests/test_logic.py`` writes the patterns, runs the testbench in Icarus and checks the cycles. Every timing case runs with both orders of inwin and clk_ctl, and with its events on even and on odd reference cycles, so each case puts them once on rising-edge samples and once on falling-edge ones.

.. list-table:: Lock detector cases (Icarus, RTL)
   :header-rows: 1

   * - Case
     - Expected
     - Read
   * - clean from the start
     - lock at the end of the first count window
     - cycle 530
   * - 127 clean cycles between wide ones, the count already good
     - no lock
     - no lock
   * - 128 clean cycles between wide ones
     - lock 3 to 5 cycles after the last clean one
     - 3 to 5
   * - one wide cycle at 450 or 451
     - lock 131 to 133 cycles after it, not at 530
     - 131 to 133
   * - four wide cycles spread over 31 or 32 cycles
     - loss 5 to 7 cycles after the fourth
     - 5 to 7
   * - three wide cycles, or four spread over 33 cycles
     - lock kept
     - kept
   * - reference stopped in lock, ref_lost 4 cycles later
     - lock cleared in the cycle ref_lost rises and not set again within 128 cycles of its release
     - cleared at once
   * - fdiv_count one and two counts off in 512 cycles
     - lock, and no lock
     - lock at 530, no lock

In the run here ``python3 -m pytest -q tests/test_logic.py`` passed all 57 tests. Run on copies of the tree, the earlier detector failed 17 of the lock detector tests, and a detector with both samples but a history of 32 cycles failed the two cases of four wide cycles over 32 whose last pulse falls on a rising-edge sample.

Place and route
---------------

The controller goes through the stock OpenROAD flow for sky130hd (OpenROAD-flow-scripts, found through ``$FLOW_HOME``). ``flow/run.sh`` synthesises ``rtl/*.sv`` from source with the flow's own Yosys front end and writes every result, report and log under ``build/flow/``. The design settings are in ``flow/config.mk`` and the constraints in ``flow/constraint.sdc``. The script uses as many cores as ``nproc`` reports, and ``FLOW_MAX_CORES`` sets a lower cap.

.. list-table:: Clocks
   :header-rows: 1

   * - Clock
     - Period (ns)
     - Why
   * - pclk
     - 10.0 (100 MHz)
     - the fastest PCLK at which the read path meets timing (below)
   * - clk_ctl
     - 16.0 (62.5 MHz)
     - ref/2
   * - fdiv
     - 6.45 (155 MHz)
     - 4.8 GHz / 31, the fastest band search trial

The three clocks are asynchronous clock groups, because every crossing goes through the synchronisers listed under Clock domains. Each clock has 0.15 ns of setup and 0.05 ns of hold uncertainty.

The APB inputs get 30% of the PCLK period as input delay, and prdata, pready and pslverr 30% as output delay, which leaves the other 40% to the logic inside the macro. Minimum port delays are 0. presetn is timed like the other APB inputs, so the SoC must release it in step with PCLK, because the register block's flops take it without a synchroniser. The controls to the analog blocks (en_bias, en_vco, en_cp, preset, band, s and icp) come straight from clk_ctl flops and get 4 ns of output delay. inwin changes at reference edges, which clk_ctl shares, and the lock detector samples it through its own synchronisers on purpose. Its input delay is 0 against clk_ctl, its hold check is false, and only its route to those flops is bounded, by a 2 ns maximum delay that ignores clock latency. Every input is driven by a sky130_fd_sc_hd__buf_4 and every output drives 20 fF.

The SDC derates every cell and net delay by 5% (0.95 early, 1.05 late), so the flow's timing repair and its final reports both carry the derate. The flow repairs and reports two corners in one session. The slow corner is ss at 100 C and 1.60 V and the fast one ff at -40 C and 1.95 V. The kit has no Liberty view at 125 C, so the slow corner is taken at 100 C with its supply below the lowest one of the specification (1.71 V). Setup and hold are repaired toward a margin of 0.1 ns. The final slack comes from the flow's own extraction of the routed layout.

The PCLK limit comes from the read path. paddr, psel and pwrite select prdata through a mux with no register, so a read has the period less both port budgets, 4 ns at 100 MHz. At the slow corner the worst read path (paddr[3] to prdata[22], with the port buffers) took 3.34 ns of it. With the reference monitor's lower limit, PCLK must therefore run between about 20 MHz and 100 MHz.

.. list-table:: Flow results (``FLOW_MAX_CORES=2 python3 flow/bench.py`` by hand on the present RTL, extracted layout)
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Worst path
   * - Setup slack (ns)
     - 0.5060
     - 1.7882
     - paddr[3] to prdata[22], slow
   * - Hold slack (ns)
     - 0.2574
     - 0.0961
     - removal at u_lock.clean[3] from the lock detector's reset synchroniser, fast

Routing left no DRC or antenna violation. The bench prints the worst of the two corners: ``violations = 0``, ``setup_slack_ns = 0.5060`` and ``hold_slack_ns = 0.0961``. The bound on inwin met with 1.25 ns to spare. A second run on one thread gave the same figures and the same routed database, and so did runs on two and on eight threads (held to two cores) of the constraints before the inwin bound.

The tables above are of the RTL before en_cp was raised from the VCO state. With that change (fbb4964) one run on one thread (``env FLOW_MAX_CORES=1 python3 flow/bench.py``, 8.9 minutes of wall time) printed ``violations = 0``, ``setup_slack_ns = 0.6356`` and ``hold_slack_ns = 0.0988``.

.. list-table:: Size
   :header-rows: 1

   * - Stage
     - Cells
     - Area (um2)
   * - after synthesis
     - 1446 (316 flops)
     - 15 995
   * - routed, without fill and tap cells
     - 1564 (316 flops, 67 clock buffers and inverters, 118 repair buffers)
     - 17 922
   * - die
     - 
     - 202 x 202 um, cells (taps included) on 48% of the core

Under the asynchronous groups the Gray count is not timed. On the routed layout, ``report_checks -unconstrained`` run by hand found that the ten Gray bits (bit 9 is the binary counter's top flop, which synthesis merged with it) reach their first synchroniser flops 1.30 to 1.37 ns after the fdiv edge at the slow corner. Their skew of 70 ps is small against the 6.45 ns period.

.. image:: controller_layout.png

The picture shows the routed controller up to met5, drawn by ``doc/layout_png.py`` from the flow's final GDS (``make flow``).

Flow bench
~~~~~~~~~~

``flow/bench.py`` is the sign-off bench ``flow``. It runs ``flow/run.sh`` and then reads the flow's own reports and logs:

- the last detailed-route violation count (DRT-0199) in ``5_2_route.log``, which must equal the number of entries in ``5_route_drc.rpt``;
- the antenna count of the last check_antennas (ANT-0002, violating nets) in the same log;
- the worst setup and hold slack of each corner from ``6_corner_slack.rpt``, which ``flow/corner_slack.tcl`` writes after the flow's final report, and which must agree with the worst slack of ``6_finish.rpt`` within its rounding.

It prints ``violations`` (route and antenna violations together), ``setup_slack_ns`` and ``hold_slack_ns``. When the flow fails, a report is missing or a line cannot be read, it prints no figure and exits non-zero. Note that the flow itself exits with status 0 even when routing leaves violations. A run by hand with the router stopped after two passes (``-droute_end_iter 1``) ended with 251 violations (185 shorts and 66 spacing) and status 0, so the bench must read the count. ``tests/test_flow.py`` checks the reading on typed report excerpts in ``tests/cases/``, with the worst corner on either side and in either order and with missing and garbled reports. All 23 tests passed in the run here.

The bench run above took 3.9 min of wall time and 6.2 min of CPU time (358 s user, 15 s system) on two cores of a loaded machine, mostly in detailed routing (125 s) and in global routing with its repair, which runs on one thread (about 50 s). Sign-off sets OMP_NUM_THREADS to 1 for its simulators and nproc follows it, so ``flow/run.sh`` counts the cores without that variable. The one run under sign-off here (``FLOW_MAX_CORES=2 signoff sim signoff/fukal.toml flow --corner tt``) came before that change, so the flow ran on one thread. It met all three rows with the same figures (0 violations, 0.506 ns setup and 0.0961 ns hold slack) and took 6.2 min of wall time beside another sign-off run. After the change, the bench run by hand with OMP_NUM_THREADS=1 and FLOW_MAX_CORES=2 ran the flow on two threads (3.9 min) and gave the same figures and the same routed database.

The flow's KLayout DRC deck for sky130hd (``make drc`` in the flow) found no violation on the final GDS of the one-thread run, by hand. Magic's rules and LVS have not been run on the controller, and the flow's ``make lvs`` fails as installed on sky130hd.
