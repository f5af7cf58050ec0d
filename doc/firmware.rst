Bring-up firmware
=================

The macro ships with a register map and a C bring-up routine in ``firmware/``. The routine writes CTRL, polls STATUS until the loop is locked, and returns a result code. It reaches the macro only through a three-call HAL, so the same source runs on the SoC and, through a VPI module, against the behavioural model with the controller RTL inside it.

The sources are plain C99 and build with ``gcc -std=c99 -pedantic -O2 -Wall -Wextra -Werror``:

.. list-table:: Files
   :header-rows: 1

   * - File
     - Contents
   * - ``fukal_regs.h``
     - register offsets, field masks and shifts, state codes and the ID value
   * - ``fukal_hal.h``
     - the HAL structure that the platform fills in
   * - ``fukal_bringup.h``, ``fukal_bringup.c``
     - the routine, its result codes, its poll interval and timeout

Register map
------------

The offsets are bytes from the macro's APB base, and the register block decodes paddr[4:2]. The fields are those of the controller note (Controller logic, section Registers), which gives the meaning and reset value of each.

.. list-table::
   :header-rows: 1

   * - Register
     - Offset
     - Field
     - Bits
     - Macro
   * - CTRL
     - 0x00
     - start, nsel, auto_recal, icp, band_force
     - 0, 1, 2, 4:3, 5
     - ``FUKAL_CTRL_START``, ``FUKAL_CTRL_NSEL``, ``FUKAL_CTRL_AUTO_RECAL``, ``FUKAL_CTRL_ICP_MASK``, ``FUKAL_CTRL_BAND_FORCE``
   * - BAND
     - 0x04
     - band_manual, band_found (read only)
     - 3:0, 11:8
     - ``FUKAL_BAND_MANUAL_MASK``, ``FUKAL_BAND_FOUND_MASK``
   * - STATUS
     - 0x08
     - state, cal_done, cal_fail, locked, lol (write 1 to clear), ref_lost
     - 2:0, 3, 4, 5, 6, 7
     - ``FUKAL_STATUS_STATE_MASK``, ``FUKAL_STATUS_CAL_DONE``, ``FUKAL_STATUS_CAL_FAIL``, ``FUKAL_STATUS_LOCKED``, ``FUKAL_STATUS_LOL``, ``FUKAL_STATUS_REF_LOST``
   * - COUNT
     - 0x0C
     - signed count error of the last window, sign-extended
     - 31:0
     - ``FUKAL_COUNT_MASK``
   * - ID
     - 0x10
     - 0x464B4C01
     - 31:0
     - ``FUKAL_ID_VALUE``

Each field macro comes with a ``_SHIFT`` where the field is wider than one bit. The state codes are ``FUKAL_STATE_OFF`` (0) to ``FUKAL_STATE_FAIL`` (6), in the order of the controller note's state table.

HAL
---

The platform fills in ``struct fukal_hal`` and passes it to the routine. Offsets are relative to the macro's base, so the platform adds its own base address.

.. list-table::
   :header-rows: 1

   * - Member
     - Call
   * - ``read``
     - ``uint32_t read(void *context, uint32_t offset)``, one 32-bit APB read
   * - ``write``
     - ``void write(void *context, uint32_t offset, uint32_t value)``, one 32-bit APB write
   * - ``wait_us``
     - ``void wait_us(void *context, uint32_t microseconds)``, returns after at least that time
   * - ``context``
     - passed unchanged to the three calls

wait_us is the routine's only sense of time. It never reads a clock, so its timeout is a count of waits and the routine behaves the same under a fast or a slow bus.

On a memory-mapped bus the HAL can be as small as this, with the base address as the context (``FUKAL_BASE`` and ``soc_delay_us`` stand for the SoC's own):

.. code-block:: c

   static uint32_t soc_read(void *base, uint32_t offset)
   {
       return *(volatile uint32_t *)((uintptr_t)base + offset);
   }

   static void soc_write(void *base, uint32_t offset, uint32_t value)
   {
       *(volatile uint32_t *)((uintptr_t)base + offset) = value;
   }

   static void soc_wait_us(void *base, uint32_t microseconds)
   {
       (void)base;
       soc_delay_us(microseconds);
   }

   const struct fukal_hal hal = { soc_read, soc_write, soc_wait_us, (void *)FUKAL_BASE };
   const struct fukal_config config = { 32, 0, 0 };  /* N = 32, icp 00, no auto_recal */
   enum fukal_result result = fukal_bring_up(&hal, &config);

Routine
-------

``fukal_bring_up(hal, config)`` takes N (31 or 32), the pump code icp (0 to 3) and auto_recal. It runs through the following steps:

1. It refuses a missing HAL call or an out-of-range request, then reads ID and stops if the value is wrong. Nothing is written in either case.
2. It reads CTRL and STATUS. With ref_lost already set it returns at once, because the sequencer cannot take a control word without the reference.
3. It decides whether its CTRL word will restart the sequencer, by the register block's own rule (start was 0, or nsel, icp or band_force change). A search that has failed in FAIL is not restarted by the same word again, so in that case the routine first writes start to 0 and waits until STATUS reads OFF.
4. It clears lol and writes CTRL.
5. It reads STATUS once every ``FUKAL_POLL_US`` (1 us). ref_lost ends the call at any read. cal_fail ends it with the calibration error. locked together with cal_done and state LOCKED ends it with success. After ``FUKAL_LOCK_TIMEOUT_POLLS`` waits (25) without either, it returns the timeout error.

The routine leaves CTRL as written on every result. After a reference error the sequencer carries on by itself once the reference is back (Controller logic, section Missing reference), and the routine can be called again to wait for lock.

.. list-table:: Result codes (``enum fukal_result``)
   :header-rows: 1

   * - Code
     - Name
     - Meaning
   * - 0
     - ``FUKAL_OK``
     - locked at the requested N
   * - 1
     - ``FUKAL_ERROR_CAL_FAIL``
     - the band search failed (no band brings the oscillator within reach of the target)
   * - 2
     - ``FUKAL_ERROR_REF_LOST``
     - the reference stopped, before the start or during it
   * - 3
     - ``FUKAL_ERROR_TIMEOUT``
     - no lock within 25 polls of the CTRL write (for a dead pump, say)
   * - 4
     - ``FUKAL_ERROR_NO_DEVICE``
     - ID did not read 0x464B4C01
   * - 5
     - ``FUKAL_ERROR_ARGUMENT``
     - N other than 31 or 32, icp above 3, or a missing HAL call

Status after a write
--------------------

STATUS is a snapshot that the register block fetches from clk_ctl over and over, so a read returns the sequencer's state as it was up to one round trip earlier. After a write that restarts the sequencer, the register block hides locked, cal_done and cal_fail until a snapshot taken after the new word comes back, which takes about 0.25 us at 50 MHz PCLK (Controller logic, section Registers). state is not hidden. In the model run below, the first STATUS read after the switch from N = 32 to N = 31 returned 0x05: state still LOCKED from the old lock, with locked and cal_done already hidden. Firmware that judged lock on state alone would report the old lock there. A copy of the routine changed to do so returned success at that very read and failed six checks of the case firmware_nsel_change (logic bench run on a copy of the tree).

The routine therefore takes a result only from the locked, cal_done and cal_fail bits together with state, and, after a restarting write, only once a read has shown the new run under way (state BIAS, VCO, SEARCH or CLOSE). A restart keeps the sequencer out of LOCKED for at least 5 us (the 1 us preset of vtune and the 4.1 us count window after CLOSE), so a poll every microsecond always sees the new run before its lock. The second rule holds even for a register block that did not hide the old bits, which the unit tests check with a fake register block in both forms.

Timeout
-------

The lock bit does not follow the phase settling directly. It waits for 128 clean reference cycles and a full 512-cycle count window after CLOSE, so in every locking model run of the logic bench it came at the end of the first window, about 17.4 us after the start write at either N (about 2 us sooner when an end band is chosen, because the search then compares only one neighbour). In the firmware cases below the sequencer reached LOCKED 17.16 us after the routine's write. A phase that settles late makes it miss that window, and the next one ends 4.1 us later, near 21.5 us. The timeout of 25 polls of 1 us leaves about 3.5 us of margin past that second window and about 7.5 us past the usual case. A macro that has not locked by then has a fault that waiting will not cure.

Against the model
-----------------

The logic bench runs the shipped ``fukal_bringup.c`` as the bus master of the controller RTL inside the behavioural loop. ``model/fukal_firmware_vpi.c`` is a VPI module built with the routine into ``fukal_firmware.vpi`` in each run folder. It adds two system tasks. ``$fukal_firmware_begin(n, icp, auto_recal)`` sets up a call of the routine, and ``$fukal_firmware_step`` hands back the data of the last read and returns the routine's next bus operation (read, write, wait or done). The routine runs as a coroutine on a stack of its own (ucontext), switched to and from inside the step task, so it runs in the simulator's thread and every run is the same.

The model wrapper ``model/fukal_cosim.v``, compiled with ``FUKAL_FIRMWARE`` defined, adds the task ``firmware_bring_up``. It calls the step task in a loop and carries out each operation on the APB with the wrapper's own bus tasks. A wait becomes a delay of that many microseconds of simulated time. Each call, read, write, wait and result is written to the wrapper's log with its time, and every STATUS read that changes is logged as the other cases' polls are. Once the routine returns, the wrapper goes back to polling STATUS, BAND and COUNT, so the log shows the model's state afterwards.

ngspice's Icarus shim passes the d_cosim ``sim_args`` to vvp as plusargs only, and it loads no VPI module of ours. The module is therefore named in the compiled design instead: the RTL is compiled with ``iverilog -L . -m fukal_firmware``, which writes the relative path ``./fukal_firmware.vpi`` into ``controller.vvp``, and ngspice runs in the run folder where the module is built.

Results
-------

The logic bench runs five firmware cases beside its twelve others. Every case checks what the routine returned, its bus traffic and the model's state, and a case with any failed check counts once in ``firmware_failures``. A case that cannot run or whose log cannot be read counts as failed and makes the bench exit non-zero. A call that must lock is held to the checks of the bench's own locking cases on the run from the call to its return: locked, cal_done and state LOCKED on the last read, the phase within 20 ps for 32 cycles within 20 us of the call, the lock bit read no earlier than the phase entered the 0.7 ns window, vtune inside 0.35 to 1.30 V and the oscillator within 100 ppm of its target. The call must also have written CTRL once with the requested word, returned no earlier than the sequencer reached LOCKED, and used fewer waits than the timeout.

.. list-table:: Firmware cases (logic bench run directly, model with the controller RTL, tt models)
   :header-rows: 1

   * - Case
     - What it checks
     - Returned
     - Returned at (us)
     - Result
   * - firmware_n31
     - bring-up from reset at N = 31, CTRL written with 0x01, the checks of a locking call
     - OK
     - 18.25
     - pass
   * - firmware_nsel_change
     - bring-up from reset at N = 32 (CTRL 0x03), then a second call for N = 31 in lock (CTRL 0x01): SEARCH after the write, locked never read between the write and the new lock, and the checks of a locking call on each call
     - OK, then OK
     - 18.25, then 35.25
     - pass
   * - firmware_ref_lost
     - the reference stopped at 3.21 us during the search: the reference error within 2.5 us of the stop, ref_lost on the last STATUS read, no lock
     - REF_LOST
     - 4.73
     - pass
   * - firmware_cal_fail
     - every band at least 12 counts in 256 cycles fast: the calibration error no earlier than the sequencer reached FAIL, FAIL with cal_fail, no lock
     - CAL_FAIL
     - 12.01
     - pass
   * - firmware_timeout
     - the pump taken away at CLOSE: the timeout error after exactly 25 waits from the CTRL write, cal_done set, never LOCKED
     - TIMEOUT
     - 26.57
     - pass

The times are from reset. The routine's CTRL write lands 0.51 us after reset, because it first reads ID, CTRL and STATUS and clears lol. At N = 32 the phase settled at 16.39 us and the sequencer reached LOCKED at 17.67 us (clk_ctl's view), and at N = 31 from reset at 17.15 and 17.67 us. After the switch to N = 31, written at 18.55 us, the first STATUS read came at 18.61 us and read 0x05, SEARCH was read at 19.65 us, the phase settled 15.55 us after the write and the sequencer was LOCKED again at 35.04 us (16.49 us after the write). The table is from one run of ``python3 benches/logic.py`` on the working tree with all seventeen cases and the reset test. It printed ``failures = 0``, ``unknown_outputs = 0`` and ``firmware_failures = 0`` and took 225 s of wall time on one core of a shared machine, 56 s of it for the five firmware cases.

Unit tests
----------

``tests/test_firmware.py`` compiles ``fukal_bringup.c`` with the flags above into a shared library and calls it through ctypes against a fake register block written in Python. The fake runs a start through BIAS, VCO, SEARCH and CLOSE to LOCKED at a chosen time, or to FAIL, or loses the reference, and keeps serving the old snapshot for a few reads after a restarting write, with the result bits hidden or not. Its clock moves only on wait calls, so every answer is exact:

- lock at 17.4 us returns success after 18 waits, with CTRL written once with the requested N, icp and auto_recal;
- FAIL at 11.2 us returns the calibration error after 12 waits, and ref_lost at 5.3 us the reference error after 6;
- ref_lost before the start returns the reference error with nothing written;
- no lock returns the timeout after exactly 25 waits, a lock at 24.5 us is still taken and one at 25.5 us is not;
- a switch from N = 32 to N = 31 in lock returns success only at the new lock (17 waits for a lock 16.6 us after the write), with one or three stale reads that hide the old lock bit or show it;
- the same word again in lock returns at once, and a macro in FAIL is stopped, seen in OFF and started again;
- a wrong ID and a bad request touch nothing.

Run on copies of the routine, a version that took lock from any read after the write failed the switch test with stale lock bits shown, one that judged lock on state alone failed it with the bits hidden, a timeout one poll late failed the timeout test, and one that did not stop a failed search failed the retry test.

The same file checks the bench's reading of the routine's results. The result codes and the timeout are taken from ``fukal_bringup.h``, and a garbled header fails. A known log (``tests/cases/firmware_controller.log``) gives the expected calls, results and wait counts, and a call that never returned, a result without a call, an unknown code, a short entry, a refused bus address or a log with no call fails. The run cut between a call and its return keeps only the edges, traces and reads in between, timed from the call, so the old lock read before a switch is not counted for the new one. A firmware case whose run fails makes the bench print ``firmware_failures = 1`` and exit non-zero, and the VPI module builds with the routine under ``-Werror``.
