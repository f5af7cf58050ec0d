Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone, by working concrete cases through it by hand (DR-1 to DR-9). When the loop verification changed, the changed plan was reviewed the same way with the first loop's measured facts added (DR-10 to DR-14). A second reading of the plan added four cases (R2-1 to R2-4). The review of the drawn prescaler and of the loop at its margins added DR-15 to DR-23. The review of the landed design on a clean clone, at the two new sign-off corners and on a quiet 8-core machine, added DR-24 to DR-36, and the drawing of the oscillator added DR-37 to DR-40. DR-24 to DR-37 and DR-40 are taken into this design, though the last CI run is over the run-time plan of DR-24 and DR-35 and DR-33's bandwidth is still missed at ff and, by 0.1 kHz, at ss_cold. DR-38 and DR-39 stand open. Each row says which. Each row gives the failing case, its severity, the fix taken into the design, and the case, bench row, unit test or run that covers it now.

The status words are used as follows. *Met* means the named run reads inside its limit, and the run is named. *Open* means the row is missed or not yet measured and stands on the pending list (``signoff/pending``) under the key given. *Not built* means the part that would cover the case is not in the tree. Every binding row that is not on the pending list was also met at each of the five corners it judges in the CI run of commit 429d715 on a clean clone with the extracted prescaler in its benches, where the fukal configuration ended SIGNOFF OPEN on the two bandwidth rows of the pending list and the prescaler configuration SIGNOFF PASS. Figures in the older rows name the runs they came from, at tt, ss and ff.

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
     - Rows ``bandwidth`` and ``peaking`` of the model bench, the worst over N = 31 and 32 and, in this run, lock points at vmid and vmid +-0.45 V (the bench now judges the span that the search can leave, DR-20). The bandwidth runs from 2.106 to 3.029 MHz at tt, 1.958 to 3.000 MHz at ss and 2.259 to 2.936 MHz at ff, and peaking is at most 0.813, 1.106 and 0.932 dB (model bench by hand, model fitted to the schematic blocks, R1 12.87 k, R3 2.33 k, C3 1.76 pF). Met. The first filter missed the bandwidth at N = 31 and 1.25 V, and the attempts are in doc/attempts/. Planted fault ``halved_r1`` is caught by ``peaking`` (it also takes the bandwidth under 1.1 MHz). ``tests/test_model_bench.py`` checks the worst-case pick in both orders.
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
   * - DR-15
     - The extracted prescaler divides in both fixed modes only to 4.19 GHz at ss, below the oscillator's own 4.37 GHz at vtune 1.30 V there, so a search trial or an acquisition at the top of the range meets a divider that drops edges and reads the band as slow.
     - high
     - The block sized again against its own drawn wiring (schematic at 6.0 GHz at ss without it), a denser drawing, and vco_buf sized with it.
     - Row ``prescaler_fmax`` of ``signoff/prescaler.toml`` on the extraction of the block sized for its wiring and drawn folded reads 6.7656, 5.2188 and 8.9688 GHz at tt, ss and ff (pre bench by hand, extracted layout; prescaler f_max attempt 4). The schematic alone reads 5.4531 GHz at ss in the same bench, where vco_buf's clock ends the search, not the 6.0 GHz aimed at; with a stronger stand-in driver it passed 7.0 GHz at ss. Every fukal bench that lists the prescaler simulates its extraction through its layout key in ``signoff/fukal.toml``. The CI run of d93e8ab, where the pre bench ran into its time-out, gave no figure; ``signoff run signoff/prescaler.toml`` alone on the next commit is named in the README. Met.
   * - DR-16
     - The first drawing added 45 ps of clock-to-out at ss, which would leave 34 ps (ss) and 15 ps (ss at -40 C) of the out-to-mc window at 4.8 GHz, so with the extraction in the loop the S counter's mc could arrive a cycle late and N come out one off near the top of the range.
     - high
     - The drawn block's clock-to-out into the counters' load at or below the schematic's (about 190 ps at ss), or the swallow decoded one prescaler cycle early.
     - The extracted block's clock-to-out at 4.8 GHz is 180.6 and 183.8 ps at ss and 180.4 and 185.4 ps at ss -40 C in divide-by-2 and divide-by-3 (pre deck by hand, extracted layout), below the first sizing's schematic. Rows ``divide_n31``, ``divide_n32``, ``divide_n31_cold`` and ``divide_n32_cold`` read 31 and 32 at ss and at ss -40 C on the extraction (div bench by hand, extracted prescaler). The early swallow decode was not needed. Met.
   * - DR-17
     - fukal.toml took about 38 minutes before the prescaler configuration started, so CI ran past 45 minutes before the noise and flow benches were added, and each of the pump bench's ten samples repeated six oscillator runs for Kvco.
     - high
     - The two configurations run side by side in ``make signoff``, every bench starts at once (2.5 a core) and every bench but the loop runs at a lower priority, because sign-off starts benches in the order of the locked rows and the loop benches, the longest, came 13 to 15 minutes in. Kvco in each pump sample comes from one oscillator run near 4 GHz (two at most) and one short run of the varactor alone, driven at 4 GHz with the tank's amplitude at six vtune values, with the coil's susceptance from an AC run. Each bench's measured minutes are in the README.
     - The CI run recorded in the README (wall time and core-minutes on 8 cores). Without mismatch the Kvco runs take 0.4 minutes against 1.2, and the pump bench 2.8 minutes at ss against 3.8 (by hand, schematic); the new measure has unit tests in ``tests/test_pump.py``. The static-offset search now takes most of a sample, so a sample still exceeds the plan's 1.5 minutes while the whole CI stays within its budget.
   * - DR-18
     - Settling from 0.77 spacing to 20 ps takes 3.4 to 5.3 us through the slow pole beside the zero, and the lock bit needs a whole 512-cycle count after CLOSE, so it asserts at about 17.4 us and not within the settling.
     - medium
     - The lock-time budget counts the lock bit's own time, and the bring-up routine's STATUS timeout is set from it with margin (25 polls of 1 us, against the lock bit at 17.4 us and the later window at 21.5 us).
     - Rows ``lock_time_n31`` and ``lock_time_n32`` of the model bench (15.25/17.618/15.89 and 17.138/16.914/15.714 us at tt, ss and ff in the CI run of 9056e00, model). The logic bench's firmware cases ``firmware_n31``, ``firmware_nsel_change`` and ``firmware_timeout`` check that the routine returns OK within its timeout and TIMEOUT with a dead pump, and ``tests/test_firmware.py`` (``test_timeout_edge``, ``test_timeout_counted_in_waits``) checks the count against a fake HAL. Met.
   * - DR-19
     - With P = 15 and S = 2 the prescaler divides by 3 for 6 input cycles and by 2 for 26, so DFF1 is powered for 19% of the period and not 6%, and the header's saving was overstated.
     - low
     - The saving counted on both modes, and the prescaler's current in both modes measured on the extraction.
     - The prescaler note gives current_div2_ua and current_div3_ua of the present sizing for the schematic and the extraction at tt, ss and ff (pre bench by hand, schematic and extracted layout). At tt the extraction draws 441.5 uA in divide-by-2 and 517 uA in divide-by-3 at 4.0 GHz, about 456 uA as the divider uses it. Divide-by-3 alone is over the 0.5 mA budget of the plan, which is written down in the prescaler note. Met as a record.
   * - DR-20
     - The bandwidth left 3% at ss (1.935 MHz against 1.875), set by N = 31 at the top lock point where Kvco is lowest, and at ss with low resistor and MIM corners the coupling capacitors shrink and Kvco there with them. Judged at vmid +-0.45 V, ss with low passives read 1.764 MHz.
     - high
     - The model bench judges the lock points that the band search can leave, S/2 plus one count of the band spacing S about the bias block's vmid, widened by the drift row's 0.08 V, at both ends, at vmid and at the lowest and highest Kvco inside that span. The bound is proven in the loop model note and tested on every rounding of the sequencer's counts. A bench mode swaps the corner's passives to their other end.
     - Project rows ``bandwidth_passives``, ``peaking_passives``, ``lock_n31_passives`` and ``lock_n32_passives`` of bench ``model_passives`` at ss and ff, and ``test_search_keeps_band_within_bound`` in ``tests/test_model_bench.py``. By hand (model, schematic blocks) the bandwidth read 3.0332, 3.0058 and 2.9524 MHz at tt, ss and ff and 2.0130 and 3.0228 MHz at the two crossings, with peaking at most 1.133 dB and lock at most 18.13 us. Met. The osc rows at both crossings are in the crossings note.
   * - DR-21
     - At the end of the 0.494 us run the phase error is still on the filter zero's slow tail, so the divider period test over the last 32 cycles read 73.5 ppm at tt and 75.3 ppm at ff against 100 ppm, and a loop that tracks but settles a little slower, or a larger step, would read unlocked.
     - medium
     - ``locked`` judges no slipped cycle, the phase error of the last 32 cycles within 20 ps of the pre-step mean, and the transistor's period error within 100 ppm of the model's over the same cycles after the same step.
     - Unit tests in ``tests/test_loop.py`` (``test_judge_locked_on_the_linear_tail``, ``test_judge_not_locked_on_a_frequency_offset``, ``test_judge_not_locked_after_a_slipped_cycle``, ``test_judge_not_locked_when_the_tail_leaves_the_band``, ``test_judge_three_times_the_tail_leaves_the_phase_band``, ``test_judge_residual_tolerance_and_sign``, ``test_judge_rejects_garbled_input``, ``test_period_error_is_the_phase_slope``) and row ``lock_corners``. The loop bench read locked at tt, ss and ff with residuals of +37.6, -0.2 and +32.2 ppm (by hand, schematic). Met.
   * - DR-22
     - The transistor run took its step from the loop bench's constant and the model run from its own default of 100 ps, so a changed step would compare the transistors with a model that took another.
     - low
     - ``run_step`` has no step or step time of its own, and the loop bench passes ``STEP_SIZE`` and ``STEP_TIME`` of ``fukal/loop.py`` to both runs.
     - ``test_model_run_takes_the_step_of_the_transistor_run`` in ``tests/test_loop.py`` and ``test_run_step_has_no_step_of_its_own`` and ``test_reference_edges_move_by_the_step_given`` in ``tests/test_model.py``. Met.
   * - DR-23
     - tbias, a weak-inversion VGS multiplier fed through 153 kohm with no capacitor, carried about 70 nV/rtHz up to a corner near 1.3 MHz into the tank at about -75 MHz/V, and moved by about 70 mV after start-up with a 110 ns time constant.
     - medium
     - The move was the tank's common-mode step at start-up coupled onto the group's gates, not a rise under oscillation. The multiplier is scaled by 8, a 100 kohm and 12 pF low-pass feeds the gates with its corner near 130 kHz, and a switch on ``settle`` bypasses the resistor while the oscillator starts. The noise bench prints every varactor bias network as a source of its own.
     - The noise bench prints jitter_tbias_ps, jitter_tsource_ps and the ladder tap and gate resistor sources on their own lines (``tests/test_noise_oscillator.py``); tbias fell from 0.191 to 0.023 ps and the total from 0.393 to 0.349 ps at tt (by hand, estimate). Rows ``drift_band_held`` (0.056 V at tt by hand) and the osc rows stay met. Met. tsource (0.187 ps) has the same start-up disturbance and no mend yet.
   * - DR-24
     - On a clean clone of ce0b5f6 with an empty HOME on a quiet 8-core machine, 12 of 32 rows gave no value because their benches ran into their time-outs (osc after 60 minutes, noise and every pump sample after 40, div after 10). The Makefile started 2.5 jobs a core with every bench but the loop under nice 10, and the pre bench had been raised to normal priority, so the niced benches ran at about a tenth of a core. The run took 103 minutes and 571 core-minutes.
     - high
     - One sign-off job a core over both configurations together (the prescaler configuration one, fukal.toml the rest), no nice and no patience, every bench one ngspice at a time and the flow on one OpenROAD thread, the loop rows first in the locked limits, and each bench's minutes at least one and a half times its wall time in the whole CI run. The ss -40 C divider rows went, since the ss_cold corner's divide rows judge them.
     - The whole CI run on a clean clone of 10f287a with an empty HOME and nothing else running: exit 0, no bench near its time-out (each time-out is at least 1.5 times the bench's longest run, README, Run time), 379.6 core-minutes and 59.3 minutes of wall time. Met, by 0.7 minutes: the loop bench takes 30.3 to 38.4 minutes a corner, and the planted fault ``halved_r1`` is judged on model_passives at two corners (416 s for the faults). The run before it, of cce1718, failed on a hung operating point (Design failures). The whole CI run of f40cc16, with the drawn oscillator's configuration on the core that the drawn blocks share, exited 0 with no bench near its time-out but took 64.9 minutes and 441.5 core-minutes, over the plan: the fukal configuration's spec took 3401 s and its faults 460 s (README, Run time). The run of 43f7537, after the noise bench's time-out was raised, took 59.4 minutes and 401.3 core-minutes with the same figures. The wall time is met by 0.6 minutes, and the core-minutes are 1.3 over. The runs of 38ecb7b and the three before it, whose trees differ only in time-outs and documents, took 65.7 to 103.4 minutes and 449.2 to 707.5 core-minutes with the same figures, and exited 0. Over the plan (README, Run time).
   * - DR-25
     - At ss_cold (ss, 1.71 V, -40 C, passives high) the tank swung 25 mV at band 13 and 0.35 V and 2 mV at band 15 and 0.8 V, because the standard-threshold pairs took the whole supply and the tail fell to 0.51 mA. The osc and loop benches stopped before they measured anything.
     - high
     - The core's pairs are nfet_01v8_lvt (100 um) and pfet_01v8_lvt (80 um, L 0.35), and the tail mirrors 175 to 1, so the tail keeps its headroom at -40 C and the core stays inside its 3 mA at tt.
     - ``benches/blocks/vco_start.py`` with its tests (``tests/test_vco_start.py``). At band 15 and 0.35 V the start margin is 2.60 at ss_cold, 3.18 at tt, 1.93 at ss, 4.83 at ff and 2.84 at ff_hot_low, and the core draws at most 2.73 mA running at tt (by hand, schematic, tree of 5029e18, LC oscillator note). The osc rows at ss_cold read 3.3628 and 4.3910 GHz, overlap 0.383 and 1.734 V (``signoff sim`` by hand on 7891cc1, extracted prescaler). In the CI run of 429d715 every osc, div, model and loop row is met at ss_cold (3.3628 and 4.3910 GHz, overlap 0.383, 1.734 V, ratios 31 and 32, locked with the model within 1.46% of the step) but the bandwidth, which is DR-33's. Met. The margin is asked at ss_cold only; at ss it is 1.93, and the swing there (0.705 V at band 15) is under the drawn oscillator's locked 0.8 V, which is later work (DR-34). With the swing mend (24 um bank switches, tail 185 to 1) the margin is 2.49 at ss, 3.12 at ss_cold and at least 2.49 at every corner (by hand on 52f594b), and vco_swing holds on the extraction (DR-34).
   * - DR-26
     - At ff_hot_low (ff, 1.71 V, 125 C) with out at 0.35 V the pump's up and down currents parted by 8.3% and dump sat 61 to 88 mV under out, because the replica amplifier's lvt pair, its well on its tail, had a threshold of 0.12 V and ran in triode.
     - medium
     - The pair's well is tied to vdd, so the body effect keeps it saturated. The fb set stack of the pfd is 5% over the ref side, which centres the held offset between ss_cold and ff_hot_low.
     - The pump block bench at five corners (``python3 -m fukal.block cp CORNER``, schematic, e7bab41): Iup - Idn within 2% (worst +1.76% at ss, code 01, out 0.35 V; +0.66% at ff_hot_low) and dump within 9.2 mV of out at every code, out voltage and corner. ``benches/offset_window.py`` gives the held offset at 0.35 V, vmid and 1.30 V at five corners, from -9.72 ps (ss_cold, 0.35 V) to +8.95 ps (ff_hot_low, 0.35 V) (by hand, schematic, cbb8e2a). The ten ss samples give at most 16.51 ps and -85.3 dBc (``signoff sim`` by hand on 0ad03b2, extracted prescaler), and ``replica_swap`` is still caught (dump error -680 mV patched, -3.6 mV unpatched). In the CI run of 429d715 the loop, osc and model rows are met at ff_hot_low (locked, offset +4.24 ps, model within 6.35% of the step, bandwidth 3.0578 MHz), and offset_ps reads -8.19 ps at ss_cold. The same run gives 16.51 ps and -85.3 dBc at ss with mismatch. Met.
   * - DR-27
     - clk_out's duty cycle is no row, and out_buf at ss_cold gives 42.1% and 1.52 V into 200 fF, while the DDR PHY times data on both edges.
     - medium
     - The osc bench prints clk_out's duty and swing at both window ends, held to 45 to 55% and within 10% of each rail at every corner.
     - Project rows ``clk_duty_min``, ``clk_duty_max``, ``clk_low`` and ``clk_high`` on the osc bench, which settles out_buf's trim by held runs on the tank's own tankn at both ends of the window of the band that holds 4 GHz (``fukal.oscillator.settled_clock``, ``tests/test_clock.py``). By hand with ``signoff sim`` (schematic, extracted prescaler): duty 50.41 to 51.00% and levels from -2.23 to 1.91% and 95.6 to 103.97% of vdd over the five corners (tt, ss, ss_cold and ff_hot_low on 6fc443b, ff and tt again on 3e2f138; Buffers note). Met.
   * - DR-28
     - en_cp rises in the cycle that the loop closes, while the pump's dump node needs 0.5 us to settle.
     - medium
     - en_cp rises with preset on entering the VCO state and stays high through SEARCH, CLOSE and LOCKED, so it leads CLOSE by at least 74 clk_ctl cycles (1.18 us, the band_force path) and by 12.4 us on a full search. The pfd's pulses are kept off the filter until CLOSE by its hold input (DR-31).
     - Every case of the logic bench fails when en_cp rises while preset is low, when en_cp has been high for less than 0.5 us at a fall of preset, or when up or dn fires while preset and en_cp are both high, and each path (full search, band_force, auto_recal restart, register write) must reach CLOSE the expected number of times. On the old sequencer the four path cases fail (``failures = 8``, lead 0.000 us), and on the new one the whole bench gives ``failures = 0`` (by hand, ``benches/logic.py``). In the parked runs the dump node settles within 5 mV in 0.235 us at tt, 0.265 us at ss_cold, 0.360 us at ss and 0.240 us at ff_hot_low after en_cp rises (``benches/pump.py parked``, schematic, by hand). Met.
   * - DR-29
     - ``layout/prescaler.py`` is an 857-line placer and router rather than a drawing that can be read line by line.
     - low
     - A short script of the prescaler's own devices, places and wires, with the same extracted figures, when the oscillator is drawn.
     - ``layout/prescaler.py`` is a 346-line explicit drawing (commit 421e518): a device table, the places of every contact and gate finger along each diffusion strip, and the met1 tracks, gate pads and met2 jumpers as lists of points, with no reading of the schematic and no search. A gdstk boolean of the two GDS files leaves no area on any layer, and ``signoff extract signoff/prescaler.toml prescaler`` writes the same file byte for byte, so every node's capacitance is unchanged (Prescaler note, Layout). drc and lvs pass, ``missing_contact`` (rewritten against the new script) is caught by lvs, and ``signoff sim signoff/prescaler.toml pre`` gives 6.7656, 5.2188, 8.9688, 5.2188 and 6.625 GHz at tt, ss, ff, ss_cold and ff_hot_low, as in the CI run of 10f287a. The oscillator's leaves have short scripts of their own (DR-34). Met.
   * - DR-30
     - The plots show an earlier design, and none shows the lock from reset.
     - low
     - Every plot redrawn from the final CI run by its generator, and a lock transient from reset added.
     - ``make plots`` (``doc/plots.py``, ``tests/test_plots.py``) drew every plot from the run folders of the whole CI run of 10f287a, each title naming that run, and the lock from reset at N = 32 (model bench, tt) is in the README and the datasheet. Met.
   * - DR-31
     - With en_cp raised during the search and the pump parked on the preset path, the pump's current exceeds what the vmid buffer sinks and biases the band count.
     - high
     - en_cp rises on entering the VCO state, and the pfd has an input ``hold`` that holds both state nodes low, tied to preset inside pll as settle is. The model's detector is held by preset in the same way.
     - ``benches/pump.py parked`` (``make parked``): reference buffer, pfd, bias, pump and filter at transistor level with preset and en_cp high, fdiv 6% slow and icp code 01 over a 256-cycle comparison. vtune stays within 0.55 mV of vmid at tt, ss, ss_cold and ff_hot_low with no up or dn pulse (bound 5 mV, under 0.05 of a count). With the hold cut (``make parked-cut``, ss_cold) 314 pulses reach the filter and vtune moves by +731 mV, +289 mV on average over the count. The pfd's reset pulse at ss_cold moves from 243.3/248.2 to 242.8/247.8 ps (up/dn, pfd block bench). All schematic, by hand. Met.
   * - DR-32
     - No fixed sizing of out_buf holds the duty between ss (55.2%) and ss_cold (42.1%).
     - high
     - A slow duty loop in out_buf: clk_out's mean through 200 kohm and 80 fF against vdd/2, a weak-inversion amplifier into 4 pF, and a degenerated follower that pulls the AC-coupled third stage's bias. The taper is widened by about a quarter.
     - ``out_buf`` block bench at five corners and the two passive crossings at tt (``python3 -m fukal.block out_buf CORNER``, schematic, 6fc443b): the loop reaches at least 9 points either side of its balance, the 0.4 V drive swings clk_out past both rails at every corner (-0.05 to 1.74 V at ss_cold), and the current is 3.39 mA at tt and 3.41 mA with low resistors and high MIM, within 4.0 mA. The settling run from the disabled trim (``benches/blocks/out_buf_settle.sp``) is in the Buffers note. ``crossing_out_buf_ss_cold`` and ``crossing_out_buf_current`` are off the pending list. Met.
   * - DR-33
     - By hand from the crossings run, Kvco at ss_cold spans 82 to 154 MHz/V, which puts the bandwidth's top near 3.15 MHz and its bottom near 1.76 MHz.
     - medium
     - The model bench prints Kvco's lowest and highest value over the lock points and their ratio beside bw_mhz, and takes Kvco from a spline through ten oscillator runs about 0.1 V apart (``fukal/tuning.py``). The four-run cubic before it missed the varactor groups' ripple and read 59 MHz/V at 0.35 V at ss_cold where the runs give about 128. A flatter Kvco in the varactor is the mend and is not built; R1 alone, the whole filter and a pump code chosen from the search's count were tried and do not hold the row (Bandwidth attempts 3 to 5).
     - Rows ``bandwidth``, ``peaking``, ``lock_time_n31`` and ``lock_time_n32`` at five corners and the ``_passives`` rows at ss and ff, with ``tests/test_tuning.py`` and ``tests/test_model_bench.py``. By hand on bed6e67 (model fitted to schematic blocks and the extracted prescaler) Kvco spans 89.5 to 158.8 MHz/V at ss_cold (0.564 of its peak) and 83.5 to 155.6 MHz/V with high passives at ff (0.537). The bandwidth tops 3.2361 MHz at ss_cold, 3.2077 at tt, 3.2747 at ff and 3.4773 with high passives at ff, against 3.125, and peaking and both lock times are met everywhere (at most 1.282 dB and 17.298 us). Open: ``fukal:spec:bandwidth`` and ``fukal:spec:bandwidth_passives`` stand on the pending list as out of reach with this varactor, and ``crossing_kvco`` with them. The CI run of 429d715 gives the same bandwidths to the fourth digit. With the swing mend's bank (CI run of f40cc16) Kvco over the lock points spans 93.2 to 148.6 MHz/V at ss_cold (0.627) and 89.2 to 149.2 with high passives at ff (0.598), and the bandwidth tops 3.1967 MHz at ff and 3.3638 MHz with high passives at ff, met at the other corners. Still open.
   * - DR-34
     - The drawn oscillator's row at 0.6 V peak lay below the 0.4 V a side that out_buf is proven with.
     - medium
     - vco_swing is locked at 0.8 V peak; an amplitude loop is set no lower.
     - ``signoff/vco.toml`` judges vco_swing on the extraction of ``vco_core``, ``varactor`` and ``cap_bank`` (``layout/vco_core.py``, ``layout/varactor.py``, ``layout/cap_bank.py``) with the coil's pi model and the buffers' schematics as loads (bench ``swing``, ``benches/swing.py``, ``tests/test_swing.py``). The first cut swung 0.705 V at ss on its schematic (Oscillator swing attempt 1). The bank's switches are now 24 um (33 ohm on), which takes the tank's loss at ss and band 15 from 4.17 to 3.45 mS, the tail mirrors 185 to 1, and the fixed bank capacitor, 9 um then, is now 7 um (DR-40). ``signoff run -j 5 signoff/vco.toml`` on the tree of 63dcf93 gives SIGNOFF PASS: drc and lvs on each leaf, the planted fault ``bank_gate_open`` caught by lvs, and vco_swing 1.0661, 0.8468, 1.2009, 0.9483 and 1.0056 V at tt, ss, ff, ss_cold and ff_hot_low, the least at band 15 and 0.35 V at every corner. No amplitude loop is used. Met. The whole CI run of f40cc16 gives the same five figures and SIGNOFF PASS on the configuration, and that of 38ecb7b, with the 7 um fixed MIM, 1.0922, 0.8804, 1.2223, 0.982 and 1.0296 V.
   * - DR-35
     - The minutes table budgeted the loop at 25 minutes a corner against 29.1 to 31.4 measured, had no line for the drawn oscillator's configuration, and the job rule counted two configurations.
     - medium
     - The loop's time-out is set from its measured time, and the Makefile splits one job count of nproc over every configuration in ``signoff/`` (a configuration without a share fails the target).
     - The README's per-bench minutes of the CI run of 10f287a beside each time-out (loop 30.3 to 38.4 against 66, osc 8.3 to 11.1 against 25, pre 3.3 to 7.5 against 15), 379.6 core-minutes and 59.3 minutes of wall time. Met. The CI run of f40cc16 adds the line of the oscillator's configuration (swing 4.3 to 5.3 minutes a corner against 10), and the drawn blocks' configurations now run one after the other on one core beside fukal.toml's nproc - 1 jobs. It took 441.5 core-minutes and 64.9 minutes, over the 400 and 60 of the plan, and the noise bench's 13.8 minutes needed its time-out raised from 20 to 25. The run of 43f7537 after that change took 401.3 core-minutes and 59.4 minutes. The run of 38ecb7b, with the range benches in the oscillator's configuration, took 449.2 core-minutes and 65.7 minutes, with the loop at 37.8 to 43.0 minutes a corner. Open: over the plan, and the loop bench's block runs must be shortened before the extracted oscillator can join (DR-38).
   * - DR-36
     - The lock verdict's phase test asks the last 32 cycles to sit within a fixed 20 ps of the pre-step mean, so a larger step that the loop is still settling reads unlocked.
     - medium
     - The model's run of the same step comes first and sets the transistor run's length, until the model has stayed within 20 ps of its pre-step mean for 32 cycles, but never shorter than the fixed 0.494 us of the verdict before, and the last 32 cycles of the run are judged. The transistors' phase over the judged cycles must also stay within 20 ps of the model's. Nothing of the verdict before is dropped. Without the floor, the judged cycles opened where the model had just entered the band, and the transistors, which lag the model by about 5 ps, read unlocked at tt (24.01 ps at cycle 16, loop bench on 59fefc9) while they followed it within 5.69 ps.
     - Unit tests in ``tests/test_loop.py``: a model that settles late lengthens the run (``test_run_stop_ends_after_the_last_judged_cycle``, ``test_run_stop_is_never_shorter_than_the_fixed_run``, ``test_bench_model_settling_sets_the_transistor_run``), a transistor tail 25 ps off the model's reads unlocked (``test_judge_not_locked_25_ps_off_the_model``), a slipped cycle reads unlocked (``test_judge_not_locked_after_a_slipped_cycle``), and garbled or short input fails. The model settles by cycle 18 at every corner for the rows' 100 ps step (CI run of 429d715, judged again), so the run stays 0.494 us; rows ``lock_typical`` and ``lock_corners``.
   * - DR-37
     - Magic writes each finger of a drawn transistor as an instance of its own, so the extracted oscillator had 422 transistor instances where its schematic has 69, and one deck of it ran about eight times as long as on the schematic (156 s against 20 s by hand at ss). The swing bench would have taken about 40 minutes a corner on the one core that the drawn blocks share in CI.
     - medium
     - ``make extraction`` has ``signoff extract`` write Magic's netlist of each leaf, and ``fukal/extraction.py`` merges the fingers that share all four nets, the length and the finger width into one instance with nf fingers and the summed width and junctions. Every net and capacitor stays. ``signoff/vco.toml`` simulates the merged netlists through its ``extracted`` key, and lvs still extracts the GDS afresh.
     - ``tests/test_extraction.py`` (fingers merged in either orientation, other widths, lengths and gates kept, garbled input fails). The merged deck ran in 29 s against 156 s and read the tank's swing 0.4% below the unmerged one at bands 0, 1 and 3 at ss (by hand). The swing bench takes about 4.7 minutes a corner with five corners at once (``signoff run -j 5 signoff/vco.toml``, 248 s for the spec). Met.
   * - DR-38
     - The benches of ``signoff/fukal.toml`` still simulate ``vco_core``, ``varactor`` and ``cap_bank`` as schematics, which have lost their wire estimates, so range, Kvco and every loop row are judged without the oscillator's wiring (the extractions put 61.5 fF on each tank node in the core, 81.0 and 83.4 fF in the bank and 117.2 fF in the varactor, most of it to the leaves' own inner nodes and part of it the count of DR-39).
     - high
     - The leaves get their layout keys in ``signoff/fukal.toml``, and the loop is set again from the extracted oscillator's Kvco. With the fingers merged the extracted oscillator still ran 1.5 times as long as its schematic in one deck (29 s against 20 s), which the loop bench's 30 to 38 minutes a corner cannot take inside the hour of CI. The loop bench's block runs must be shortened first.
     - Not built. ``oscillator_extracted_in_loop`` and ``loop_from_extracted_kvco`` stand on the pending list.
   * - DR-39
     - A 20 x 20 um MIM drawn alone extracts 34.4 fF between its plates beside the 800 fF device (``signoff extract`` on a scratch cell by hand), about the met4-to-met3 area capacitance over its area, so Magic seems to count the plate pair that the kit's MIM model already holds. Every MIM of the oscillator then reads about 4.4% large in the extraction. The bank's units read 3.5 fF large each, and the kit's own 5.3 um MIM drawn by Magic's device generator and extracted alone gets 2.91 fF the same way (LC oscillator note, bank Layout).
     - low
     - None yet. The error adds capacitance, so the extracted range and swing are pessimistic by it. The kit's documentation of the MIM's extraction has not been read against it.
     - Open. The drawings' notes state their figures with it included.
   * - DR-40
     - On the extraction band 0 missed 4.03 GHz at ss, ff and MIM high, and could fail the search at vmid.
     - high
     - Fixed MIM 7 um, set on extraction.
     - ``band0_top``, ``band0_count`` and MIM-high rows, CI run of 38ecb7b. Met.
