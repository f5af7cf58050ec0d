Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan and worked concrete cases by hand. A second reading of the plan added four cases (R2-1 to R2-4). Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it, with its status in this tree. Status words: *covered* means the named run exists and passes in CI; *listed* means the part or run is not built yet and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-1
     - A 32-cycle count cannot see a dead pump or a railed loop, so lock asserts whatever the phase and loss of lock never fires.
     - high
     - Lock is judged on phase. The PFD gives ``inwin`` once each reference cycle, high when neither pulse outlasted a 0.7 ns window. Lock needs 128 clean cycles and a count difference of at most one over 512 cycles.
     - ``inwin`` is in the PFD and shown by its block bench. The lock detector and its logic bench cases are listed (logic not built).
   * - DR-2
     - With a varactor span of 1.5 band spacings, the overlap at the slow corner falls to 22 to 25%, under the quarter band of the specification.
     - high
     - Varactor span of at least 2 spacings at tt, every bank weight built from one unit MIM cell.
     - ``band_overlap`` row of the osc bench at tt, ss and ff.
   * - DR-3
     - A coarse search leaves the lock point up to 0.76 spacing off, which puts vtune outside the pump's matched window at ss.
     - high
     - Span of 2 spacings, window 0.35 to 1.30 V around vmid = 0.8 V, final comparison with both neighbours.
     - Window and span in the oscillator. The search and the pump bench at 0.35 V, vmid and 1.30 V are listed (not built).
   * - DR-4
     - Bandwidth and peaking leave their limits at ff once the zero moves with the resistor and MIM corners and C2 and C3 are small beside the block parasitics.
     - high
     - Icp 250 uA, R1 11.5 k, C1 80 p, C2 and C3 drawn with the block parasitics counted (about 0.9 and 1.35 pF in all). The parasitics on cp_out and vtune are measured by the loop script.
     - ``bandwidth`` and ``peaking`` rows of the model bench, listed (model bench not built).
   * - DR-5
     - A transistor loop from reset does not fit 30 minutes a corner, and a ten-cycle fallback gives no step response to compare with the model.
     - high
     - The loop bench starts in lock from its own block runs, steps the reference by 100 ps after 0.1 us and runs until the step has settled.
     - ``lock_typical``, ``lock_corners`` and ``model_agreement`` rows of the loop bench. The timed 50 ns run is recorded in the loop bench note.
   * - DR-6
     - With the bus on the reference clock, a missing reference hangs the firmware, and a reference lost in lock leaves ``locked`` set.
     - medium
     - Registers on PCLK, a reference-activity monitor sets ``ref_lost``, clears ``locked`` and sets ``lol``.
     - Logic and firmware cases, listed (not built).
   * - DR-7
     - The CI budget was understated and would not fit two cores.
     - medium
     - In-lock loop run, faults aimed at short benches.
     - Core-minutes of each CI run recorded in the README.
   * - DR-8
     - Trap at 50 steps a cycle reads the tank 5 MHz low, so a preset vtune from a bench at another step starts the loop off lock.
     - low
     - One maximum step for the osc and loop benches.
     - Unit test ``tests/test_timestep.py``, covered.
   * - DR-9
     - The tc to ld to mc path into the power-gated DFF1 is short at ss, a two-cycle fdiv pulse is too narrow, and vmid must charge 80 pF.
     - low
     - fdiv at about 50% duty from the P counter, vmid buffered, the divider tested at 4.8 GHz at every corner.
     - ``divide_n31`` and ``divide_n32`` rows of the div bench; vmid settling in the bias block bench.
   * - R2-1
     - The band is frozen at lock, so a part calibrated at -40 C must hold 4 GHz on vtune alone while it warms to 125 C. With the band held (``benches/drift.py``, tt, schematic), vtune for 4.000 GHz moved from 0.852 V at -40 C to 1.259 V at 125 C, 0.41 V, far more than the 0.08 V that a lock point 0.42 V above vmid leaves. The varactor threshold was not the main cause: the cross-coupled pair gains about 35 fF over that range.
     - high
     - A fourth varactor group that does not see vtune, biased so that it loses capacitance as the die warms, offsets the pair. The shift is now 0.013 V (same run). The attempt is recorded with the design notes.
     - Project row ``drift_band_held`` (drift bench at tt, at most 0.08 V). Not run at ss or ff, nor at the supply ends.
   * - R2-2
     - After a write that restarts the sequencer, an APB read 20 ns later can return the old ``locked`` or ``cal_fail``, because the new status needs two clk_ctl cycles to cross back.
     - medium
     - A write that starts or restarts the sequencer clears ``locked``, ``cal_done`` and ``cal_fail`` in the PCLK domain until clk_ctl acknowledges its own copies are clear.
     - Logic and firmware cases, listed (logic not built).
   * - R2-3
     - No icp code was defined as 250 uA. A reset value of 0 with code 0 as the lowest current would run the loop at 150 uA and a bandwidth under the limit.
     - medium
     - The pump decodes 00 as 250 uA (01 350 uA, 10 150 uA, 11 200 uA), and 00 is the reset and firmware default. The model must take its pump current from the RTL's icp.
     - Pump table measured in the pump block bench (98.8% of each code at tt). Reset value and the model's use of icp are listed (logic not built).
   * - R2-4
     - When the reference stops, clk_ctl stops with it, so the lock detector can neither clear ``locked`` nor set ``lol``.
     - medium
     - In the PCLK domain, ``locked`` is gated by ``ref_lost`` and ``lol`` set on its rise; ``ref_lost`` resets the lock detector with a synchronised release.
     - Logic cases, listed (logic not built).
