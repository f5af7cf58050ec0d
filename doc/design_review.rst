Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone, by working concrete cases through it by hand (DR-1 to DR-9). When the loop verification changed, the changed plan was reviewed the same way with the first loop's measured facts added (DR-10 to DR-14). A second reading of the plan added four cases (R2-1 to R2-4). Each row gives the failing case, its severity, the fix taken into the design, and the case, bench row, unit test or run that covers it now.

The status words are used as follows. *Met* means the named run reads inside its limit, and the run is named. *Open* means the row is missed or not yet measured and stands on the pending list (``signoff/pending``) under the key given. *Not built* means the part that would cover the case is not in the tree. Every binding row that is not on the pending list was also met at each corner it judges in the CI run of commit bc297fe, which passed on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 27 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-1
     - A 32-cycle count cannot see a dead pump or a railed loop, so lock asserts whatever the phase and loss of lock never fires.
     - high
     - Lock is judged on phase. The PFD gives ``inwin`` each reference cycle, lock needs 128 clean cycles and a count difference of at most one over 512 cycles, and loss follows four wide pulses in 32 cycles, a difference of two, or ``ref_lost``. A write to nsel, band or icp re-enters SEARCH.
     - Logic bench cases ``pump_dead``, ``nsel_change`` and ``vtune_railed`` (``benches/logic.py``), with 0 failures at tt. The model bench fails a lock bit that asserts before the phase error enters the window (``test_lock_bit_before_window_fails`` in ``tests/test_model_bench.py``). Rows ``lock_time_n31`` and ``lock_time_n32`` read 15.418 and 17.370 us at tt, 18.194 and 17.538 us at ss and 15.570 and 15.834 us at ff (model bench by hand, model with the controller RTL). The lock detector samples ``inwin`` on both edges of clk_ctl, so it judges every reference cycle, and its own Icarus tests (``tests/test_logic.py`` with ``tests/cases/lock_detector_tb.sv``) check 127 against 128 clean cycles and three against four wide pulses in 32 cycles. Planted fault ``search_inverted`` is caught by ``logic_bench``. Met.
   * - DR-2
     - With a varactor span of 1.5 band spacings, the overlap at the slow corner falls to 22 to 25%, under a quarter band.
     - high
     - Varactor span of at least 2 spacings at tt, and every bank weight built from one unit MIM cell.
     - Row ``band_overlap`` of the osc bench reads 0.489, 0.413 and 0.554 at tt, ss and ff (osc bench by hand, schematic). Met.
   * - DR-3
     - A coarse search leaves the lock point up to 0.76 spacing off, which puts vtune outside the pump's matched window at ss, and a strict FAIL rule trips on good parts.
     - high
     - Span of 2 spacings, window 0.35 to 1.30 V around vmid = 0.8 V, and a final comparison of the chosen band with both neighbours over 256 cycles. FAIL only when the count never moves or an end band still points outward by 4 counts or more.
     - Logic bench cases ``band_midpoint``, ``range_end`` (no false ``cal_fail``) and ``cal_fail`` (a true one), met at tt. The model bench logs the band and vtune of the lock point at its corner. The pump bench judges 0.35 V, vmid and 1.30 V, and without mismatch its worst zero-charge offset at ss is 5.2 ps (pump bench by hand, schematic). With the ten mismatch samples of the rows at ss the worst zero-charge offset is 21.58 ps and the worst reference spur -86.1 dBc (pump bench, ``signoff sim``, schematic). Met, with little margin on the offset.
   * - DR-4
     - Bandwidth and peaking leave their limits at ff once the zero moves with the resistor and MIM corners and C2 and C3 are small beside the block parasitics.
     - high
     - Icp 250 uA, R1 11.5 k, C1 80 p, C2 and C3 drawn with the block parasitics counted. The model's filter is an AC run of the lf cell at the corner.
     - Rows ``bandwidth`` and ``peaking`` of the model bench, the worst over N = 31 and 32 and lock points at vmid and vmid +-0.45 V. The bandwidth runs from 2.106 to 3.029 MHz at tt, 1.958 to 3.000 MHz at ss and 2.259 to 2.936 MHz at ff, and peaking is at most 0.813, 1.106 and 0.932 dB (model bench by hand, model fitted to the schematic blocks, R1 12.87 k, R3 2.33 k, C3 1.76 pF). Met. The first filter missed the bandwidth at N = 31 and 1.25 V, and the attempts are in doc/attempts/. Planted fault ``halved_r1`` is caught by ``peaking`` (it also takes the bandwidth under 1.1 MHz). ``tests/test_model_bench.py`` checks the worst-case pick in both orders.
   * - DR-5
     - A transistor loop from reset does not fit 30 minutes a corner, and a ten-cycle fallback gives no step response to compare with the model.
     - high
     - The loop bench starts in lock at its own static offset from its own block runs, steps the reference by 100 ps and runs until the step has settled.
     - Rows ``lock_typical``, ``lock_corners`` and ``model_agreement`` of the loop bench. By hand (loop bench, schematic and model, with the filter held for the first 30 ns), ``locked`` is 1 at tt, ss and ff, the pre-step spread is 0.89, 1.04 and 0.59 ps, and the model differs from the transistors by 6.58 % (tt), 2.03 % (ss) and 8.34 % (ff) of the step. In the whole CI run of commit 14f5776, ``locked`` is 1 at every corner (pre-step spread 0.83, 1.05 and 0.63 ps) and the model error is 6.13, 1.90 and 8.20 %. Met. The start check and the lock verdict have unit tests in ``tests/test_loop.py``.
   * - DR-6
     - With the bus on the reference clock, a missing reference hangs the firmware, and a reference lost in lock leaves ``locked`` set.
     - medium
     - Registers on PCLK with synchronised handshakes. A reference-activity monitor sets ``ref_lost``, clears ``locked`` and sets ``lol``, and the firmware returns an error for ``ref_lost``.
     - Logic bench cases ``ref_absent`` (reference stopped before start), ``ref_lost`` (stopped in lock) and ``ref_glitch`` (away for 2 us with auto_recal), met at tt. Firmware case ``firmware_ref_lost`` stops the reference during the search and checks that the bring-up routine returns its ref_lost code (logic bench, ``firmware_failures`` 0, model with the C routine); the routine also returns that code without writing when ref_lost is already set (``tests/test_firmware.py``). Met.
   * - DR-7
     - The CI budget was understated and would not fit two cores.
     - medium
     - In-lock loop run, and faults aimed at short benches.
     - The project overview (FUKAL, section Run time) gives each bench's minutes. The whole CI on a clean clone of commit 14f5776 took 39.6 minutes of wall time on 8 cores with nothing else running (154 core-minutes: 150.3 user and 3.7 system), and ended SIGNOFF OPEN with exit 0. That is under the 45-minute and 220 core-minute aims. In it the loop bench took 23.3 (tt), 21.3 (ss) and 26.3 (ff) minutes, so ff is over the 25-minute aim of a corner while the other benches share the machine; by hand, three corners at once on the otherwise idle machine, it took 19.7, 18.3 and 22.4 minutes. The 120-minute bound on 2 cores was not run. Open for the ff loop's minutes in CI.
   * - DR-8
     - Trap at 50 steps a cycle reads the tank 5 MHz low, so a preset vtune from a bench at another step starts the loop off lock.
     - low
     - One maximum step for the osc and loop benches.
     - ``tests/test_timestep.py`` (``test_osc_and_loop_use_the_one_step``, ``test_no_bench_writes_its_own_step``), which passed in the CI run of commit bc297fe. Met.
   * - DR-9
     - The tc to ld to mc path into the power-gated DFF1 is short at ss, a two-cycle fdiv pulse is too narrow, and vmid must charge 80 pF.
     - low
     - fdiv at about 55% duty from the P counter, the S counter's mc flip-flop reading its dynamic count nodes, vmid buffered, and the divider tested at 4.8 GHz at every corner.
     - Rows ``divide_n31`` and ``divide_n32`` (31 and 32 at tt, ss and ff) and the project rows ``divide_n31_cold``, ``divide_n32_cold`` (31 and 32 at ss and -40 C) and ``fdiv_high`` (3.495 to 3.506 ns at tt, ss and ff, 3.486 ns at ss and -40 C) of the div bench (schematic). The bench also fails any period with a wrong swallow pattern (``tests/test_div.py``). Met. The vmid drive is measured only in the bias block bench (C1 settles 0.50 to 0.61 us after en). The model's start-up drives vmid from an ideal source, so no model run covers it.
   * - DR-10
     - In the two-run fallback, a single ten-cycle run's vtune correction is set by the start error, not by the loop.
     - high
     - Twin ten-cycle runs from one saved state, taken as their difference, and judged on phase.
     - Applies to the two-run fallback only, which is not built, because the whole transistor run is kept.
   * - DR-11
     - Block runs, ten cycles and a settling run gave 25 to 31 minutes a corner, and with the fault reruns the CI reached about 220 core-minutes.
     - high
     - Short block runs (band table from four runs and the bank's equation), the whole run started at its own offset, and faults aimed at short benches.
     - The band table fit and the band check have unit tests (``test_band_table_fit_known_answer``, ``test_checked_band_runs_at_most_two_more_and_picks_either_side`` in ``tests/test_loop.py``). The loop bench took 34.6 minutes at tt and 32.1 at ss by hand (three corners at once), over the 25-minute aim, because the oscillator's 450 ns settling run and the held runs came in with the start fixes (doc/loop.rst). Open.
   * - DR-12
     - The top varactor group, biased at vdd, sees 1.96 to 2.14 V from gate to source at vtune 0.35 V, outside the kit's 1.95 V model range.
     - high
     - Top group biased at 0.93 of vdd with a coupling of 1.5, and bank switch gates at 0.95 of the band level. The row and the bench judge gs, gd and ds at most 1.95 V and bs from +0.3 to -1.95 V.
     - Project row ``oxide_v_max`` of the osc bench, over every tank device at both ends of the window, reads 1.828, 1.766 and 1.928 V at tt, ss and ff (osc bench by hand, schematic). The measure has unit tests in ``tests/test_oscillator.py``. Met.
   * - DR-13
     - No run closes the loop through the transistor oscillator, and the ten-cycle vtune ratio cannot tell a dead or reversed tank from a good one.
     - high
     - The whole transistor run closes the loop through the transistor oscillator. In the fallback, the phase recovered in ten cycles is judged against the model.
     - Rows ``lock_corners`` and ``model_agreement`` of the loop bench close the loop through the transistor oscillator, and lock at tt and ss (loop bench by hand, schematic). Open at ff (``fukal:spec:lock_corners``, ``fukal:spec:model_agreement``). The fallback's phase-recovery figure is not built, because the whole transistor run is kept.
   * - DR-14
     - A pfd offset of 10 ps at tt grows to 17 to 20 ps at ss, and pump mismatch over a 425 ps reset pulse adds 8.5 ps, which leaves no room under 25 ps.
     - medium
     - Zero net charge within 5 ps at tt and 12 ps at ss without mismatch, and a reset pulse of at most 250 ps at ss. Make-before-break switch drivers in the pump and a 2.5% wider fb set stack in the pfd.
     - With the pump as the pfd's load and no mismatch, the zero lies between -2.87 and +1.28 ps at tt and between -2.86 and +5.20 ps at ss over 0.35, 0.8 and 1.30 V, with a 233 ps reset pulse at ss (pump bench by hand, schematic), which meets the targets. Project row ``offset_ps`` is open (``fukal:spec:offset_ps``), because the loop bench stops before it prints it. ``phase_error`` with the ten samples at ss reads 21.58 ps (pump bench, ``signoff sim``, schematic), met. Planted fault ``replica_swap`` has its own short check (``benches/pump.py balance``).
   * - R2-1
     - The band is frozen at lock, so a part calibrated at -40 C must hold 4 GHz on vtune alone while it warms to 125 C. With the band held (drift bench, tt, schematic), vtune for 4.000 GHz moved from 0.852 V at -40 C to 1.259 V at 125 C, far more than the 0.08 V that a lock point 0.42 V above vmid leaves. The cross-coupled pair gains about 35 fF over that range.
     - high
     - A fourth varactor group that does not see vtune, biased so that it loses capacitance as the die warms, offsets the pair. The attempt is recorded with the design notes.
     - Project row ``drift_band_held`` reads 0.017 V at tt with the present varactor (drift bench by hand, schematic, band 6). Met at tt. Not run at ss or ff, nor at the supply ends.
   * - R2-2
     - After a write that restarts the sequencer, an APB read 20 ns later can return the old ``locked`` or ``cal_fail``, because the new status needs two clk_ctl cycles to cross back.
     - medium
     - A write that starts or restarts the sequencer hides ``locked``, ``cal_done`` and ``cal_fail`` in the PCLK domain until a snapshot taken after the new word has come back.
     - Logic bench case ``nsel_change`` checks that the first STATUS read after the write has all three clear, met at tt. The state field is not hidden, so firmware case ``firmware_nsel_change`` read LOCKED with locked clear just after the write to N = 31, and the bring-up routine takes a result only once a read shows the new run under way. That case checks that the routine never reports the old lock (logic bench, ``firmware_failures`` 0), and ``tests/test_firmware.py`` fails a copy that judges lock on the state alone. Met.
   * - R2-3
     - No icp code was defined as 250 uA. A reset value of 0 with code 0 as the lowest current would run the loop at 150 uA and a bandwidth under the limit.
     - medium
     - The pump decodes 00 as 250 uA (01 350 uA, 10 150 uA, 11 200 uA), and 00 is the reset value. The model takes its pump current from the RTL's icp pins.
     - The logic bench's reset test (``tests/cases/logic_reset_tb.sv``) fails unless CTRL.icp and the icp pins read 00 after reset, ``lock_n32`` checks the model pump at code 00, and ``icp_01`` checks it at 1.4 times. The pump block bench gives 247.0, 345.3, 148.5 and 197.8 uA at tt, on the cut before the switch drivers. Met.
   * - R2-4
     - When the reference stops, clk_ctl stops with it, so the lock detector can neither clear ``locked`` nor set ``lol``.
     - medium
     - In the PCLK domain, ``locked`` is gated by ``ref_lost`` and ``lol`` is set on its rise. ``ref_lost`` resets the lock detector with a release on clk_ctl.
     - Logic bench cases ``ref_lost`` (``ref_lost`` and ``lol`` set within 2 us, ``locked`` never read with ``ref_lost``) and ``ref_glitch`` (search again and lock once the reference is back), met at tt.
