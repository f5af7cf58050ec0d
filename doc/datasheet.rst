FUKAL datasheet
===============

Overview
--------

FUKAL multiplies a 125 MHz reference by 32 or 31 to give 4.000 or 3.875 GHz, the clocks of an 8.0 Gb/s memory PHY and its 7.75 Gb/s fallback. It runs from one 1.71 to 1.89 V supply over a junction range of -40 to 125 C on SKY130. The coil (2.0 nH differential, Q of 10 at 4 GHz) sits outside the macro between ``tankp`` and ``tankn``.

The IP has two parts. The analog macro ``pll`` holds the reference buffer, the tri-state PFD, the charge pump, the third-order loop filter, the bias, the LC oscillator with its 4-bit capacitor bank, the U-TSPC prescaler with its pulse-swallow counters, and the output buffer. The controller ``fukal_ctrl`` is synthesisable SystemVerilog with an APB register block. It powers the macro up in order, picks the capacitor band by counting the divided oscillator against the reference, closes the loop and reports lock and loss of lock.

In normal use, firmware writes ``start`` in CTRL and polls STATUS. The controller does the rest. In the model bench's runs from reset (CI run of commit 38ecb7b, five corners, N = 31 and 32) the phase error settled within 20 ps for 32 reference cycles 13.746 to 17.578 us after reset, against the specification's 20 us. The lock bit also waits for a 512-cycle count window, so it came at 17.4 us in nine of the ten runs and one window later, near 21.5 us, at tt with N = 31 (Bring-up firmware).

Every figure in this datasheet names its run and says whether it comes from the schematic (kit models, junction areas and estimated wire loads), from the model fitted to schematic blocks, or from an extracted layout. The prescaler and the oscillator's three leaves are drawn. The macro's benches simulate the prescaler's extraction and every other block as its schematic, the oscillator's leaves included, and the oscillator's own rows are judged on its extraction (Layout). Jitter and phase noise are estimates.

Pins
----

Macro ``pll``, in port order:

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
     - coil terminals
   * - ``clk_ctl``
     - out
     - reference divided by 2 (62.5 MHz) for the controller, runs whenever ``vdd`` is up
   * - ``fdiv``
     - out
     - divided oscillator, about 55% duty. It takes at most 20 fF of load, which every pump and loop figure assumes and for whose edge the pfd's fb stack is trimmed.
   * - ``inwin``
     - out
     - registered on the reference edge, high when neither pump pulse of the last reference cycle outlasted the window (about 0.65 ns at tt)
   * - ``en_bias``
     - in
     - bias, vmid buffer and pump reference on. It must be high before ``preset`` rises, because vmid is held at ``vss`` while it is low.
   * - ``en_vco``
     - in
     - oscillator, ``vco_buf`` and ``out_buf`` on
   * - ``en_cp``
     - in
     - pump on. The pump's dump node needs up to 0.5 us after this pin rises to settle.
   * - ``preset``
     - in
     - high ties cp_out, the C1 node and vtune to vmid, and shorts the oscillator's tail gate filter and the temperature group's bias filter so that both settle within the VCO state
   * - ``band3`` .. ``band0``
     - in
     - capacitor bank code, 0 is the highest band
   * - ``s1``, ``s0``
     - in
     - swallow count, 2 gives N = 32 and 1 gives N = 31
   * - ``icp1``, ``icp0``
     - in
     - pump current code (see CTRL)

Controller ``fukal_ctrl``. The macro-side ports connect to the macro pins of the same names.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Meaning
   * - ``pclk``, ``presetn``
     - in
     - APB clock (20 to 100 MHz, the rate at which the routed controller meets timing) and active-low reset, released in step with PCLK
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[4:0]``, ``pwdata[31:0]``
     - in
     - APB request
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB response. ``pready`` is always high and ``pslverr`` always low.
   * - ``clk_ctl``, ``fdiv``, ``inwin``
     - in
     - from the macro
   * - ``en_bias``, ``en_vco``, ``en_cp``, ``preset``
     - out
     - registered macro controls, set by the sequencer state
   * - ``band[3:0]``, ``s[1:0]``, ``icp[1:0]``
     - out
     - band under test or chosen, swallow count from nsel, and pump code from CTRL

Registers
---------

The registers run on PCLK, so the bus answers whether or not a reference reaches the macro. ``paddr[4:2]`` selects the register, every access completes at once, and reserved bits and unused addresses read 0.

.. list-table:: CTRL, offset 0x00, reset 0x00000002
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - 0
     - start
     - RW
     - 0
     - 1 starts the sequencer, 0 turns the macro off
   * - 1
     - nsel
     - RW
     - 1
     - 1 gives N = 32 (4.000 GHz), 0 gives N = 31 (3.875 GHz)
   * - 2
     - auto_recal
     - RW
     - 0
     - a loss of lock restarts the band search
   * - 4:3
     - icp
     - RW
     - 00
     - pump current, 00 = 250 uA, 01 = 350 uA, 10 = 150 uA, 11 = 200 uA
   * - 5
     - band_force
     - RW
     - 0
     - skip the search and use band_manual

.. list-table:: BAND, offset 0x04, reset 0x00000000
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - 3:0
     - band_manual
     - RW
     - 0
     - band used while band_force is set
   * - 11:8
     - band_found
     - RO
     - 0
     - band chosen by the last search

.. list-table:: STATUS, offset 0x08, reset 0x00000000
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - 2:0
     - state
     - RO
     - 0
     - sequencer state (see Modes), as of the last status snapshot
   * - 3
     - cal_done
     - RO
     - 0
     - the search chose a band
   * - 4
     - cal_fail
     - RO
     - 0
     - the search failed
   * - 5
     - locked
     - RO
     - 0
     - the loop is locked, reads 0 while ref_lost is set
   * - 6
     - lol
     - W1C
     - 0
     - lock was lost since the last clear (sticky, write 1 to clear)
   * - 7
     - ref_lost
     - RO
     - 0
     - the reference has stopped, set after 64 PCLK cycles without activity from clk_ctl

.. list-table:: COUNT and ID
   :header-rows: 1

   * - Offset
     - Register
     - Access
     - Reset
     - Meaning
   * - 0x0C
     - COUNT
     - RO
     - 0x00000000
     - count error of the last search window, 12-bit signed and sign-extended to 32 bits (positive when the band runs fast)
   * - 0x10
     - ID
     - RO
     - 0x464B4C01
     - constant identifier

A write that starts the sequencer, or that changes nsel, icp, band_force or band_manual while start is 1, hides locked, cal_done and cal_fail until the controller has taken the new word and sent back a status snapshot taken after it. Firmware therefore never reads a lock from before its own write. At 50 MHz PCLK this takes about 0.25 us.

The pump decodes icp from 50 uA units. At tt and out = 0.8 V the pump block bench (schematic, on the cut before the switch drivers) gives 247.0, 345.3, 148.5 and 197.8 uA for codes 00, 01, 10 and 11, 98.8% of each nominal value. Code 00 is the design value, and the loop's bandwidth and peaking figures below are for it.

Modes and bring-up
------------------

The sequencer runs on clk_ctl and drives the macro controls from its state.

.. list-table::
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

The search holds vtune at vmid. en_cp rises with preset on entering the VCO state, so the pump's dump node and replica amplifier have settled long before CLOSE (dump within 5 mV in at most 0.36 us at tt, ss, ss_cold and ff_hot_low, parked runs of the pump bench by hand, schematic), and the pfd is held idle by its hold input, tied to preset, until the loop closes. A binary search over band[3:0] counts fdiv over 128 reference cycles a bit, and the result is then compared with both of its neighbours over 256 cycles each. Lock is declared after 128 reference cycles with ``inwin`` high and 511 to 513 fdiv edges in the last 512 reference cycles. Lock is dropped on four wide pulses within 32 cycles, a count off by two, or ref_lost.

The modes are set in CTRL:

- N = 32 (nsel = 1, the reset value) or N = 31 (nsel = 0). Changing nsel while running sends the sequencer back to SEARCH, and it locks again at the new ratio.
- auto_recal. A loss of lock restarts the search instead of returning to CLOSE.
- Manual band. With band_force set the search is skipped and band_manual is used.
- Pump current. icp selects 150 to 350 uA. Codes other than 00 move the bandwidth.
- Off. start = 0 returns to OFF from any state. clk_ctl keeps running while ``vdd`` is up.

A bring-up goes as follows.

1. Release presetn with PCLK running and the reference on ``ref_in``.
2. Read ID (0x464B4C01) to check the bus.
3. Write CTRL with start = 1 and the wanted nsel, icp and auto_recal (for example 0x00000003 for N = 32 at 250 uA).
4. Poll STATUS until locked is 1 with the state LOCKED, or cal_fail or ref_lost is set, or 25 us have passed. The first reads after the write may still show the state of the previous run, so a result counts only once a read shows the new run under way (Bring-up firmware below does all of this). In the model runs of the logic bench the lock bit was read 17.61 us after reset at both ratios, with the start write at 0.27 us.
5. After a cal_fail, write start = 0 and then start = 1 to try again. A loss of lock, ref_lost included, sends the sequencer back to CLOSE, or to SEARCH when auto_recal is set.
6. Clear lol by writing 0x40 to STATUS.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and MIM capacitors high), ff (1.89 V, -40 C, resistors and MIM capacitors low), ss_cold (ss, 1.71 V, -40 C, resistors and MIM capacitors high) and ff_hot_low (ff, 1.71 V, 125 C, resistors and MIM capacitors low), which together cover -40 to 125 C at 1.71 to 1.89 V. Every figure below comes from the whole CI run of commit 38ecb7b on a clean clone (``signoff run signoff/fukal.toml``, which ended SIGNOFF OPEN on the two bandwidth rows, and ``signoff run signoff/prescaler.toml``, which ended SIGNOFF PASS), where the prescaler is simulated as its extracted layout and every other block as its schematic, the oscillator's drawn leaves included. The osc bench's frequency rows therefore give the range of the schematic leaves, which carry none of the drawing's capacitance, and the rows beside them the drawn oscillator's own range, from the ends bench on its extraction in the same run (``signoff run signoff/vco.toml``, Layout). The bandwidth is missed at the top at ff and, by 0.1 kHz, at ss_cold, and with high passives at ff, and those rows stand on the pending list as out of reach with the present varactor, whose Kvco ripples across the window. A cell reads "no row" where the row does not judge that corner. The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 9 9 12 19

   * - Parameter (unit)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - Limit
     - Run and source
   * - Lowest frequency, band 15 at 0.35 V, schematic leaves (GHz)
     - 3.6294
     - 3.5195
     - 3.7111
     - 3.5409
     - 3.7517
     - at most 3.85
     - osc bench, schematic
   * - As above, drawn oscillator (GHz)
     - 3.4622
     - 3.363
     - 3.5316
     - 3.3829
     - 3.5648
     - at most 3.85
     - ends bench, extracted leaves
   * - Highest frequency, band 0 at 1.30 V, schematic leaves (GHz)
     - 4.5924
     - 4.5891
     - 4.559
     - 4.6174
     - 4.6495
     - at least 4.03
     - osc bench, schematic
   * - As above, drawn oscillator (GHz)
     - 4.2184
     - 4.2145
     - 4.1853
     - 4.248
     - 4.2513
     - at least 4.03
     - ends bench, extracted leaves
   * - Smallest band overlap (share of a span)
     - 0.564
     - 0.494
     - 0.628
     - 0.478
     - 0.628
     - at least 0.25
     - osc bench, schematic
   * - Largest tank device voltage over a cycle (V)
     - 1.8
     - 1.71
     - 1.89
     - 1.716
     - 1.71
     - at most 1.95
     - osc bench, schematic
   * - clk_out duty into 200 fF, lowest at the settled trim (%)
     - 50.66
     - 50.56
     - 50.48
     - 50.93
     - 50.41
     - at least 45
     - osc bench, schematic
   * - clk_out duty into 200 fF, highest at the settled trim (%)
     - 50.69
     - 50.59
     - 50.5
     - 50.99
     - 50.46
     - at most 55
     - osc bench, schematic
   * - clk_out low level, highest, share of vdd (%)
     - -2.08
     - 1.23
     - -1.92
     - -2.36
     - -1.24
     - at most 10
     - osc bench, schematic
   * - clk_out high level, lowest, share of vdd (%)
     - 102.97
     - 96.77
     - 103.96
     - 97.41
     - 102.5
     - at least 90
     - osc bench, schematic
   * - Division ratio, S = 1 / S = 2, 4.8 GHz in
     - 31 / 32
     - 31 / 32
     - 31 / 32
     - 31 / 32
     - 31 / 32
     - 31 / 32
     - div bench, schematic
   * - Shortest fdiv high phase (ns)
     - 3.494
     - 3.493
     - 3.506
     - 3.482
     - 3.498
     - at least 1.0
     - div bench, schematic
   * - Integrated jitter, 10 kHz to 40 MHz (ps rms)
     - 0.3355
     - no row
     - no row
     - no row
     - no row
     - at most 1.5 (stretch 1.2)
     - noise bench, estimate from .noise and the ISF on schematic blocks, shaped by the fitted loop
   * - Static phase error, worst of 10 mismatch samples (ps)
     - no row
     - 19.06
     - no row
     - no row
     - no row
     - at most 25
     - pump bench, schematic
   * - Reference spur, worst of 10 mismatch samples (dBc)
     - no row
     - -85.2
     - no row
     - no row
     - no row
     - at most -45
     - pump bench, schematic
   * - Closed-loop bandwidth, farthest from 2.5 MHz over N and lock points (MHz)
     - 3.0952
     - 3.0009
     - 3.2053
     - 3.1251
     - 2.9589
     - 1.875 to 3.125
     - model bench, model fitted to schematic blocks
   * - Closed-loop peaking (dB)
     - 0.81
     - 1.249
     - 0.929
     - 0.961
     - 0.86
     - at most 1.5
     - model bench, as above
   * - Lock from reset with band search, N = 31 (us)
     - 17.578
     - 16.538
     - 15.722
     - 16.906
     - 16.194
     - at most 20
     - model bench, model with the controller RTL
   * - Lock from reset with band search, N = 32 (us)
     - 15.73
     - 17.506
     - 15.666
     - 15.306
     - 13.746
     - at most 20
     - model bench, as above
   * - Transistor PLL locked after a 100 ps reference step
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - loop bench, schematic
   * - Zero-charge phase error of pfd and pump, no mismatch, 20 fF on fdiv (ps)
     - -0.74
     - 1.14
     - -0.4
     - -7.91
     - 3.65
     - -12 to 12
     - loop bench, schematic
   * - Model against transistors on the step (% of the step)
     - 4.81
     - 3.41
     - 9.81
     - 1.63
     - 4.68
     - at most 20
     - loop bench, schematic and model
   * - Supply power in lock, 200 fF on clk_out (mW)
     - 16.726
     - 14.122 (no row)
     - 19.558 (no row)
     - 13.433 (no row)
     - 16.343 (no row)
     - at most 35 (tt)
     - loop bench, schematic
   * - vtune shift for 4.000 GHz, band held, -40 to 125 C (V)
     - 0.033
     - no row
     - no row
     - no row
     - no row
     - at most 0.08
     - drift bench, schematic
   * - Bandwidth, resistors and MIM at the other end of the corner (MHz)
     - no row
     - 2.8898
     - 3.4113
     - no row
     - no row
     - 1.875 to 3.125
     - model_passives bench, model fitted to schematic blocks
   * - Peaking, as above (dB)
     - no row
     - 0.907
     - 1.189
     - no row
     - no row
     - at most 1.5
     - model_passives bench, as above
   * - Lock from reset, N = 31 / N = 32, as above (us)
     - no row
     - 16.298 / 15.946
     - 16.626 / 13.522
     - no row
     - no row
     - at most 20
     - model_passives bench, model with the controller RTL
   * - Failed checks of the logic bench, unknown outputs after reset
     - 0, 0
     - no row
     - no row
     - no row
     - no row
     - 0, 0
     - logic bench, model with the controller RTL, and Icarus
   * - Failed cases of the C bring-up routine
     - 0
     - no row
     - no row
     - no row
     - no row
     - 0
     - logic bench, model with the controller RTL and the C routine
   * - Routing and antenna violations, setup and hold slack of the controller (ns)
     - 0, 0.506, 0.0961
     - no row
     - no row
     - no row
     - no row
     - 0, at least 0, at least 0
     - flow bench, slow and fast corners with a 5% derate, the flow's extraction of the routed block

The items still open are kept on the pending list (``signoff/pending``).

These further figures are the design's own aims, all from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 10 12 20

   * - Parameter (unit)
     - tt
     - ss
     - ff
     - Aim
     - Run
   * - Kvco at 4 GHz over 0.35 to 1.30 V (MHz/V)
     - 105 to 134
     - 100 to 146
     - 105 to 121
     - 120 within 10%
     - ``vco_sweep.py`` by hand, band 7 (tt on commit c048c3f with the tail gate filter, ss and ff before it)
   * - Frequency lag behind vtune after a 20 mV step on cp_out (ns)
     - 3.6
     - 4.2
     - 3.4
     - at most 20
     - ``vco_step.py`` by hand on commit 14f5776, band 7 at 0.8 V
   * - Zero-charge offset of pfd and pump at 0.35, 0.8 and 1.30 V (ps)
     - -2.04, -2.87, +1.28
     - +5.20, -2.86, +0.95
     - not run
     - within 5 (tt), 12 (ss)
     - pump bench by hand, no mismatch
   * - PFD reset pulse with the pump as load (ps)
     - 186.0 to 186.6
     - 232.3 to 233.1
     - not run
     - at most 250 at ss
     - pump bench by hand, no mismatch

Plots
-----

Every plot is drawn by ``make plots`` (``python3 doc/plots.py all build/signoff "CI run of COMMIT"``) from the run folders of one whole CI run, and its title names that run, the bench and the corner. The shaded strips mark the output range of 3.85 to 4.03 GHz and the 20 ps lock band.

Lock from reset with the band search at N = 32 and tt (model bench, the model with the controller RTL, fitted to schematic blocks and the extracted prescaler). The three axes show the band code that the search sets, vtune, and the phase error at every reference edge on a scale that is linear within 5 ps. The dashed line marks the lock time, the first edge from which the phase error stays within 20 ps for 32 cycles.

.. image:: lock_transient.png
   :width: 480

Tuning curve of the lock band at tt (model bench, schematic with the extracted prescaler): the oscillator runs across the window, the spline through them that the bench takes Kvco from, and the spline's slope.

.. image:: tuning.png
   :width: 480

Every band's frequency over the window at tt (osc bench, schematic with the extracted prescaler).

.. image:: bands.png
   :width: 480

Lock transient after a 100 ps reference step at N = 32 and tt, the whole transistor PLL against the model (loop bench, schematic with the extracted prescaler, and model).

.. image:: step_response.png
   :width: 480

Phase noise at the output by source, an estimate (noise bench at tt). The dashed lines mark the integration band of 10 kHz to 40 MHz.

.. image:: phase_noise.png
   :width: 480

Power by block
--------------

The whole macro draws 16.726 mW in lock at tt (loop bench, CI run of commit 38ecb7b, schematic with the extracted prescaler). The block figures below are supply currents at tt from each block's own bench (schematic). Added up they come to about 9.1 mA, or 16.4 mW at 1.8 V. This is a sum over separate benches, some of them on earlier cuts, and not a measurement of the macro.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Block
     - Current (mA)
     - Budget (mA)
     - Run
   * - bias
     - 0.202
     - 0.5
     - bias block bench, the block's own current (0.242 with both sinks)
   * - ref_buf
     - 0.028
     - 0.2
     - ref_buf block bench
   * - pfd
     - 0.062
     - 0.2
     - pfd block bench at 125 MHz with 10 fF loads, cut before the pump's drivers
   * - cp
     - 0.385
     - 1.0
     - cp block bench at out = 0.8 V during 200 ps pulses at 125 MHz, on e7bab41 (0.353 idle)
   * - vco_core
     - 2.73
     - 3.0
     - ``benches/blocks/vco_start.py tt --running`` by hand on 5029e18, highest over bands 0, 8 and 15 at both window ends (band 15 at 0.35 V)
   * - varactor bias
     - 0.26
     - none
     - the 7.2 kohm ladder (250 uA) and the temperature group's bias (7 to 12.5 uA)
   * - vco_buf
     - 1.066
     - 1.2
     - vco_buf block bench, 0.5 V at 4 GHz into 20 fF (1.19 mA into the prescaler's 45 fF in a hand run)
   * - prescaler
     - 0.456
     - 0.5
     - pre bench, extracted layout at 4.0 GHz, 26 of 32 cycles in divide-by-2 (441.5 uA) and 6 in divide-by-3 (517 uA)
   * - pcounter
     - 0.389
     - 0.2
     - divider block bench in lock, over its budget
   * - scounter
     - 0.133
     - 0.2
     - divider block bench in lock
   * - out_buf
     - 3.39
     - 4.0
     - out_buf block bench on 6fc443b, 0.5 V at 4 GHz into 200 fF, duty loop at its settled trim

Layout
------

The prescaler and the oscillator's three leaves are the drawn blocks of the macro, each by a short gdstk script of its own in ``layout/`` that writes out its devices, places and wires. The prescaler's devices are folded into fingers of at most 2 um with shared diffusion, the nmos devices over the vss rail and the pmos devices in one n-well under the vdd rail, with the stages in signal order and the local nets on met1 over the devices. It measures 162.8 um2 (sign-off figure prescaler.area_um2), passes the kit's KLayout deck and Magic's full rules with no marker, and its Magic extraction matches the schematic.

.. image:: prescaler_layout.png
   :width: 480

The prescaler's own row is judged on the extracted layout by ``signoff run signoff/prescaler.toml`` (bench ``pre``, from vco_buf into the counters' clock inputs):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - f_max_ghz, extracted
     - 6.7656
     - 5.2188
     - 8.9688
     - at least 4.8
   * - f_max_ghz, schematic
     - 6.7656
     - 5.4531
     - 8.4062
     - (for comparison)

The extracted figures come from ``signoff run signoff/prescaler.toml`` alone on commit 206ce38 (SIGNOFF PASS), and the schematic ones from the same bench by hand on the same sizes (Prescaler note). At tt and ff both searches end where vco_buf's clock stops reaching its rails, so those figures are vco_buf's limit. The controller is laid out by the OpenROAD flow (below).

The oscillator's leaves are signed off on their own by ``signoff run signoff/vco.toml``. Each passes the kit's KLayout deck and Magic's full rules with no marker, and its Magic extraction matches its schematic. The tank nodes run on wide met3 or met4, side by side and of equal length, and every port is labelled on metal in the top cell. The coil stays a pi model outside the drawn cells.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Wiring on each tank node (fF)
     - Drawing
   * - ``vco_core``
     - 7640.5
     - 61.5 (38.5 across the tank)
     - the cross-coupled pairs as rows of alternating two-gate units, tail and its MIM above, the tail gate filter beside
   * - ``cap_bank``
     - 7249.3
     - 78.0 and 79.7
     - one mirrored unit cell placed 15 times under the met4 tank trunks, a 7 um fixed MIM between the trunks at the pins, gate dividers at the far end
   * - ``varactor``
     - 23926
     - 117.2
     - the four groups mirrored about the met4 tank trunk, the bias ladder and the temperature group's bias in a guard ring below

The areas come from the whole CI run of 38ecb7b (``signoff run signoff/vco.toml``, SIGNOFF PASS), and the tank nodes' wiring from ``signoff extract`` on the same drawings, summed over every capacitor on the node (extracted layout, capacitance only; LC oscillator note, Layout sections). Most of the tank nodes' figure goes to the leaves' own inner nodes, and part of it is Magic counting each MIM's plate pair once more (Design review, DR-39). The oscillator's rows are judged on the extraction, with each device's fingers merged into one instance, the coil's pi model and the buffers' schematics as loads (whole CI run of 38ecb7b, ``signoff run signoff/vco.toml``, SIGNOFF PASS). The swing row is locked. The range rows (Electrical characteristics) and the count rows are the project's own, because the fixed MIM that places band 0 is set on this extraction. The count row holds band 0's error in the search's 256-cycle count at vmid above -3, since the search fails band 0 at -4 and reads the error rounded down in its worst starting phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - Limit
   * - Smallest peak differential tank amplitude over the 16 bands at vtune 0.35 and 1.30 V (V)
     - 1.0922
     - 0.8804
     - 1.2223
     - 0.982
     - 1.0296
     - at least 0.8
   * - Band 0's count error at vmid, N = 32 (counts)
     - +9.45
     - +8.85
     - +7.82
     - +10.99
     - +11.33
     - at least -3
   * - Band 0 at 1.30 V / count error at vmid, resistors and MIM high (GHz / counts)
     - 4.1983 / +7.99
     - no row
     - 4.1801 / +6.95
     - no row
     - no row
     - at least 4.03 / -3

The other rows of this datasheet are still judged with the oscillator's schematic leaves, which carry no wire estimate (Design review, DR-38).

.. image:: vco_core_layout.png
   :width: 480

.. image:: cap_bank_layout.png
   :width: 480

.. image:: varactor_layout.png
   :width: 480

Bring-up firmware
-----------------

``firmware/`` holds the register map (``fukal_regs.h``), a HAL of three calls (read, write and a wait in microseconds, ``fukal_hal.h``) and the bring-up routine ``fukal_bring_up`` (``fukal_bringup.c``). The routine checks ID, writes CTRL, polls STATUS every microsecond and returns one of these codes:

.. list-table::
   :header-rows: 1

   * - Code
     - Name
     - Meaning
   * - 0
     - FUKAL_OK
     - locked, cal_done set and the sequencer in LOCKED, read after the new run had started
   * - 1
     - FUKAL_ERROR_CAL_FAIL
     - the band search failed
   * - 2
     - FUKAL_ERROR_REF_LOST
     - the reference stopped, before or after the write
   * - 3
     - FUKAL_ERROR_TIMEOUT
     - no lock after 25 polls of 1 us
   * - 4
     - FUKAL_ERROR_NO_DEVICE
     - ID did not read 0x464B4C01
   * - 5
     - FUKAL_ERROR_ARGUMENT
     - N other than 31 or 32, or an icp code above 3

The lock bit comes about 17.4 us after the start write in the model runs, or near 21.5 us when a late phase pushes it into the next count window, so the 25 us timeout leaves about 3.5 us beyond that. The same source runs against the model through d_cosim in the logic bench (Bring-up firmware note), where its five cases (bring-up at N = 31, bring-up at N = 32 followed by a switch to N = 31, a lost reference, a calibration that cannot succeed, and a dead pump that ends in the timeout) pass.

Controller layout
-----------------

``flow/`` takes ``fukal_ctrl`` through the stock OpenROAD flow for sky130hd with PCLK at 100 MHz, clk_ctl at 62.5 MHz and fdiv at 155 MHz (4.8 GHz over 31), the three clocks asynchronous, a 5% derate, and the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries. The routed block holds 1564 cells besides fill and taps on a 202 by 202 um die at 48% utilisation (flow bench by hand, Controller logic note, section Place and route).

.. image:: controller_layout.png
   :width: 480

Estimated and not built
-----------------------

Some figures above rest on estimates, and some parts are not done.

- Jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench takes device noise from ``.noise`` at bias points, the oscillator's impulse sensitivity function from charge kicks, and slow nodes through their measured frequency gain, and shapes each source by the fitted linear loop. The pump's flicker noise is kept whole, although its trim loop cancels part of it, and the reference source, supply and substrate are not counted.
- The prescaler and the oscillator's three leaves are drawn. The macro's benches simulate the oscillator's leaves as schematics, every other block but the prescaler is a schematic with estimated wire loads, and the whole macro has no layout. In divide-by-3 the extracted prescaler draws 517 uA at 4.0 GHz at tt, above its 0.5 mA budget.
- The whole transistor loop is run from a start in lock with a 100 ps reference step, not from reset, and its filter is held for the first 30 ns of the run while the oscillator recovers from the simulator's start. Lock times, bandwidth and peaking come from the model fitted to schematic blocks.
- The coil is a pi model (2.0 nH, Q of 10, 20 fF to ground at each end), fixed at every corner.
- out_buf's duty loop is settled by held runs in the osc and loop benches; its own settling from the disabled trim was run by hand at ff and ff_hot_low only (5.1 and 6.0 us, Buffers note), and not with mismatch.
- A few block aims are missed at the crossings of the specification's ranges (Crossings of the specification's ranges). The oscillator starts at every band at ss_cold, with a start margin of 2.60 at band 15 and 0.35 V (LC oscillator note).
- The controller's routed layout has been checked with the platform's KLayout deck in the flow only, not with Magic DRC and LVS.
