LC oscillator
=============

The oscillator is a complementary cross-coupled pair on a 2.0 nH off-macro coil. Three leaves share the tank nodes ``tankp`` and ``tankn``: ``vco_core`` gives the negative resistance, ``cap_bank`` sets the coarse band with ``band[3:0]``, and ``varactor`` tunes within a band from ``vtune``. The parent ``vco`` only wires them. Band 0 is the highest frequency (every bank cell switched out) and band 15 the lowest. The frequency rises with ``vtune``.

Ports
-----

``vco`` ports, in order:

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V
   * - ``en``
     - in
     - high runs the oscillator, low parks the tail mirror at ``vdd``
   * - ``iref``
     - in
     - 20 uA drawn out of the pin by the bias block, into a diode-connected PMOS
   * - ``vtune``
     - in
     - tuning voltage from the loop filter, window 0.35 to 1.30 V
   * - ``band3`` .. ``band0``
     - in
     - static rail-to-rail band code, high switches a bank weight in
   * - ``tankp``, ``tankn``
     - inout
     - coil terminals, ``tankp`` also feeds ``vco_buf`` and ``tankn`` feeds ``out_buf``
   * - ``settle``
     - in
     - high shorts the tail gate filter and the temperature group's bias filter for a fast start, tied to ``preset`` in ``pll``

The leaves use these port orders: ``vco_core vdd vss en iref tankp tankn settle``, ``varactor vss tankp tankn vtune vdd settle`` and ``cap_bank vdd vss tankp tankn band3 band2 band1 band0``. The varactor takes ``vdd`` for its gate bias ladder and ``settle`` for the bias filter of its temperature group.

Core
----

The core is a complementary cross-coupled pair under a PMOS tail. Both pairs are low-threshold devices: the NMOS pair is nfet_01v8_lvt (100 um, L 0.15) and the PMOS pair pfet_01v8_lvt (80 um, L 0.35). The tail (pfet_01v8, 555 um, L 0.3) mirrors the 20 uA at ``iref`` by 185 into the PMOS sources, and a 0.8 pF MIM from the tail node to ``vdd`` shorts the second harmonic there.

The supply has to hold the NMOS gate drop, the PMOS gate drop and the tail's drain-source voltage. The previous core used standard-threshold pairs, and at ss_cold (ss, 1.71 V, -40 C) their thresholds of 0.79 and 0.92 V took about the whole supply, so the tail fell to 0.51 mA and bands 14 and 15 (and 13 below 1.30 V) did not start (Failures). The low-threshold pairs leave the tail 0.12 V at rest there and 0.31 V at tt. At ss_cold the tail then sits just inside triode at rest (0.12 V against a saturation voltage of 0.17 V) and carries 1.78 mA, and the core's current rises to 2.29 mA once the tank swings. The operating point at band 15 and 0.35 V, with the tank nodes at rest, is below (``op`` of the start-margin deck with the devices' own figures printed, schematic, tree of commit 52f594b).

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS VGS / Vth (V)
     - PMOS \|VGS\| / \|Vth\| (V)
     - Tail VDS (V)
     - Tail current (mA)
     - gm NMOS / PMOS, each (mS)
   * - tt
     - 0.673 / 0.533
     - 0.808 / 0.415
     - 0.313
     - 2.70
     - 19.4 / 6.0
   * - ss
     - 0.677 / 0.487
     - 0.764 / 0.318
     - 0.263
     - 2.29
     - 13.5 / 4.6
   * - ss_cold
     - 0.723 / 0.657
     - 0.862 / 0.621
     - 0.120
     - 1.78
     - 16.3 / 5.7

At band 15 the PMOS pair carries about 0.1 mA more than the NMOS pair, which flows to ``vss`` through the bank's 100 kohm bias resistors of the 15 cells that are switched in.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``Xn1``, ``Xn2``
     - nfet_01v8_lvt, 100 um, L 0.15, 10 fingers
     - low threshold, so the tail keeps its headroom at ss_cold; the width gives most of the core's gm (gm/ID about 16 at tt) and gives a start margin of 3.1 at band 15 and 0.35 V at ss_cold; minimum length for the least capacitance on the tank
   * - ``Xp1``, ``Xp2``
     - pfet_01v8_lvt, 80 um, L 0.35, 8 fingers
     - \|VGS\| about 0.28 V below a standard pfet's at -40 C; L 0.35 is the shortest length of this device; each puts about 0.16 pF of gate capacitance on the tank, twice the NMOS device's, so it is kept at 80 um and the NMOS pair gives the gm
   * - ``Xtail``
     - pfet_01v8, 555 um, L 0.3, 24 fingers
     - 185 times the diode, 2.77 to 2.85 mA running at tt, inside the 3 mA budget, and 0.92 V of swing at band 15 at ss (Swing); L 0.3 as the diode
   * - ``Xdiode``
     - pfet_01v8, 3 um, L 0.3
     - 20 uA at \|VGS\| 1.14 V
   * - ``Xct1``
     - MIM, 20 x 20 um
     - 0.8 pF, shorts the second harmonic at the tail node
   * - ``Xfilter``, ``Xfiltercap``, ``Xsettle``
     - 2 Mohm, 6.6 pF, 4 um
     - tail gate filter and its bypass (below)

The tail gate sits behind a low-pass filter (2 Mohm of high-resistance poly and a 6.6 pF PMOS capacitor, about 8 pF with the tail's own gate) with its corner near 10 kHz. Without it the noise of the bias block's mirrors and of the diode reached the tail multiplied by the mirror ratio (200 at the time), and since the tank moves about -88 kHz for each uA of tail current, that noise alone gave 3.3 ps of the first noise budget's 3.53 ps (noise bench by hand at tt, schematic, estimate). With the filter the budget reads 0.49 ps. A 10 kHz corner would take 16 us to settle, so an nfet switch shorts the resistor while ``settle`` is high. The controller holds ``preset`` high through the VCO and SEARCH states, so the tail settles within the VCO state and the filter opens when the loop closes. In a start-up run at tt the frequency was within 0.14 MHz of its final value 0.77 us after ``en`` rose, and within 0.01 MHz at the end of the VCO state. When the oscillator starts, the tail node's mean voltage moves, and the tail's gate-drain capacitance couples part of that step onto the tail gate. The open filter holds that charge for tens of microseconds, so an oscillator run read 25 ns after its kick saw a tail current some hundred uA off. The osc decks of the benches therefore hold ``settle`` high, as the controller does while the oscillator starts, and the 4 um switch lets the gate settle through the diode in about 60 ns. The osc runs still read part of the start-up. At band 5 and 0.65 V the frequency moved by +14.0 MHz from -40 to 125 C with the filter open, +8.4 MHz with a minimum switch held on, +6.3 MHz with the 4 um switch, and +0.95 MHz without the filter (osc runs by hand at tt, schematic), and the drift bench read 0.085 V with the filter open and 0.046 V with ``settle`` high, against 0.023 V before the filter (CI run of commit e591069). The loop deck runs with ``settle`` low, as in lock, from a 450 ns oscillator run with it high, and the noise bench's oscillator decks hold it low.

Where most of the bank is switched in, the tank is current limited. The core switches its current through the tank's loss, so the peak differential swing is about 4/pi times the current over the loss. At ss, band 15 and 0.35 V this gives 0.93 V (2.45 mA over 3.34 mS), as the run reads (0.924 V). The swing grows towards band 0 (1.07 V at band 8 and 1.26 V at band 0 at ss, 1.13 to 1.40 V over the bands at tt). Swing, below, gives every band at both ends of the window.

Start margin
^^^^^^^^^^^^

``benches/blocks/vco_start.py CORNER [--band B] [--vtune V] [--running]`` finds the operating point of the whole oscillator (bias, ``vco``, coil, both buffers with their loads) and drives two copies at that point with a 1 V differential AC source: the core alone, and the tank alone (varactor, bank, coil and the buffers' inputs). The copies' tank nodes follow the whole oscillator's through unity voltage sources, so each half sits exactly at its DC level. The resonance is where the sum of the two differential susceptances rises through zero, and the start margin is the core's negative conductance over the tank's loss there. With ``--running`` the script also runs the osc bench's own deck (start-up kick, ``settle`` high, ``vtune`` through lf) with the core on a supply of its own, and prints the core's mean current over whole cycles, the peak differential swing and the frequency.

The design asks for a margin of at least two at band 15 and 0.35 V, the largest tank capacitance, at ss_cold. The table gives it at every corner. Every figure is from the schematic, by ``python3 benches/blocks/vco_start.py CORNER --running`` on the tree of commit 52f594b, one ngspice run at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resonance (GHz)
     - Core (mS)
     - Tank loss (mS)
     - Margin
     - Core current at rest / running (mA)
     - Swing, peak differential (V)
   * - tt
     - 3.518
     - -11.48
     - 3.00
     - 3.83
     - 2.72 / 2.85
     - 1.13
   * - ss
     - 3.388
     - -8.31
     - 3.34
     - 2.49
     - 2.31 / 2.45
     - 0.92
   * - ff
     - 3.667
     - -14.87
     - 2.71
     - 5.48
     - 3.24 / 3.33
     - 1.26
   * - ss_cold
     - 3.363
     - -10.18
     - 3.26
     - 3.12
     - 1.80 / 2.29
     - 1.03
   * - ff_hot_low
     - 3.716
     - -9.63
     - 2.76
     - 3.49
     - 3.09 / 3.11
     - 1.07

ss_cold holds the margin of two with 3.12. The least margin is at ss (2.49), not at ss_cold, because at 125 C the pair's gm over its current is lower (about 13 per volt for the NMOS device against 21 at -40 C) and the tank's loss is 3% higher, so the core gives less negative conductance from more current. With the 8 um bank switches of the first cut the margin at ss was 1.93, under two.

The core's current at tt against its 3 mA budget, from the same script with ``--band`` and ``--vtune`` (running, mean over whole cycles, including the diode's 20 uA):

.. list-table::
   :header-rows: 1

   * - Band, ``vtune``
     - Core current (mA)
     - Swing, peak differential (V)
   * - 0, 0.35 V
     - 2.780
     - 1.369
   * - 0, 1.30 V
     - 2.770
     - 1.397
   * - 8, 0.80 V
     - 2.823
     - 1.244
   * - 15, 0.35 V
     - 2.850
     - 1.130
   * - 15, 1.30 V
     - 2.846
     - 1.148

The highest is 2.85 mA at band 15, 5% under the budget.

Swing
^^^^^

The drawn oscillator's own row asks for at least 0.8 V of peak differential swing (0.4 V a side) at every band and both ends of the tuning window at every corner, on the extraction. We hold the schematic to 0.88 V, so that the wiring's added loss can take 10%. The first low-threshold core swung only 0.705 V at ss, band 15 and 0.35 V, and a wider tail alone would have passed the 3 mA budget at tt, because the bias block's reference is 20% lower at ss (Oscillator swing attempt 1). At that point the coil gives about 2.8 mS of the tank's 4.17 mS of loss (by hand, from its series resistance), which the macro cannot change, and the bank's 8 um switches about 1.08 mS (from the runs below), so the loss came down first and the current followed.

The candidates below were run through the start-margin script's own decks (``deck`` and ``running_deck`` of ``vco_start.py``) on copies of ``vco_core`` and ``cap_bank`` with the sizes changed, from the tree of commit ec590b6, schematic, two runs at a time. The swing is at ss, band 15 and 0.35 V, the current is the core's running current at tt at the same band and ``vtune``, and band 0 is read at 1.30 V at ss.

.. list-table::
   :header-rows: 1

   * - Bank switch
     - Tail (ratio)
     - Fixed capacitor
     - Tank loss at ss (mS)
     - Swing at ss (V)
     - Core current at tt (mA)
     - Band 0 at ss (GHz)
   * - 8 um, first cut
     - 525 um (175)
     - 10.1 um
     - 4.17
     - 0.705
     - 2.726
     - 4.361
   * - 16 um
     - 525 um (175)
     - 10.1 um
     - 3.63
     - 0.828
     - not run
     - 4.280
   * - 24 um
     - 525 um (175)
     - 10.1 um
     - 3.45
     - 0.869
     - not run
     - 4.212
   * - 32 um
     - 525 um (175)
     - 10.1 um
     - 3.35
     - 0.890
     - not run
     - 4.153
   * - 24 um
     - 540 um (180)
     - 10.1 um
     - 3.45
     - 0.886
     - 2.785
     - not run
   * - 24 um
     - 555 um (185)
     - 10.1 um
     - 3.45
     - 0.903
     - 2.852
     - not run
   * - 24 um, kept
     - 555 um (185)
     - 9 um
     - 3.34
     - 0.924
     - 2.850
     - 4.339

The bank's part of the loss halves each time the switch width doubles, while the coil's stays, so every step past 16 um buys less. Every um of switch also adds off capacitance to its cell, and band 0 at ss fell by 1.9, 3.4 and 4.8% at 16, 24 and 32 um. We kept 24 um (six fingers of 4 um, as the 8 um switch had two) with the tail at 185 to 1, which leaves the current 5% under the budget at tt. The fixed capacitor then went from 10.1 to 9 um square (210 to 167 fF) to give band 0 back most of its range, and the higher frequency at band 15 also lowers the loss there. With it band 0 at ss reads 4.339 GHz at 1.30 V (7.7% over 4.03 GHz) and band 15 at ff 3.601 GHz at 0.35 V (6.5% under 3.85 GHz). A 9.2 um capacitor read 4.314 and 3.590 GHz. We kept more room at the top, because the extraction's wiring capacitance lowers every band.

The final circuit at every band and both ends of the window at ss and ss_cold is below, with bands 0 and 15 at the other three corners (``python3 benches/blocks/vco_start.py CORNER --band B --vtune V --running``, schematic, tree of commit 52f594b). Each cell gives the peak differential swing (V) and the core's running current (mA, mean over whole cycles, including the diode's 20 uA).

.. list-table::
   :header-rows: 1

   * - Band
     - ss, 0.35 V
     - ss, 1.30 V
     - ss_cold, 0.35 V
     - ss_cold, 1.30 V
   * - 0
     - 1.264 / 2.38
     - 1.294 / 2.37
     - 1.321 / 2.24
     - 1.351 / 2.23
   * - 1
     - 1.237 / 2.39
     - 1.265 / 2.38
     - 1.298 / 2.25
     - 1.328 / 2.24
   * - 2
     - 1.211 / 2.39
     - 1.237 / 2.39
     - 1.277 / 2.25
     - 1.305 / 2.25
   * - 3
     - 1.185 / 2.40
     - 1.211 / 2.40
     - 1.256 / 2.26
     - 1.283 / 2.25
   * - 4
     - 1.161 / 2.41
     - 1.185 / 2.40
     - 1.236 / 2.26
     - 1.262 / 2.26
   * - 5
     - 1.137 / 2.42
     - 1.160 / 2.41
     - 1.216 / 2.27
     - 1.241 / 2.26
   * - 6
     - 1.114 / 2.42
     - 1.136 / 2.42
     - 1.197 / 2.27
     - 1.221 / 2.27
   * - 7
     - 1.091 / 2.42
     - 1.113 / 2.42
     - 1.177 / 2.27
     - 1.201 / 2.27
   * - 8
     - 1.069 / 2.43
     - 1.090 / 2.42
     - 1.159 / 2.28
     - 1.182 / 2.27
   * - 9
     - 1.047 / 2.43
     - 1.068 / 2.43
     - 1.141 / 2.28
     - 1.162 / 2.28
   * - 10
     - 1.026 / 2.44
     - 1.046 / 2.43
     - 1.122 / 2.28
     - 1.143 / 2.28
   * - 11
     - 1.005 / 2.44
     - 1.025 / 2.44
     - 1.104 / 2.29
     - 1.125 / 2.28
   * - 12
     - 0.985 / 2.44
     - 1.004 / 2.44
     - 1.086 / 2.29
     - 1.107 / 2.29
   * - 13
     - 0.964 / 2.44
     - 0.983 / 2.44
     - 1.069 / 2.29
     - 1.088 / 2.29
   * - 14
     - 0.944 / 2.44
     - 0.963 / 2.44
     - 1.051 / 2.29
     - 1.070 / 2.29
   * - 15
     - 0.924 / 2.45
     - 0.943 / 2.45
     - 1.033 / 2.29
     - 1.052 / 2.29

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - 0.35 V
     - 1.30 V
   * - tt
     - 0
     - 1.369 / 2.78
     - 1.397 / 2.77
   * - tt
     - 15
     - 1.130 / 2.85
     - 1.148 / 2.85
   * - ff
     - 0
     - 1.445 / 3.25
     - 1.471 / 3.25
   * - ff
     - 15
     - 1.260 / 3.33
     - 1.278 / 3.33
   * - ff_hot_low
     - 0
     - 1.290 / 3.02
     - 1.319 / 3.00
   * - ff_hot_low
     - 15
     - 1.065 / 3.10
     - 1.083 / 3.10

The smallest swing is 0.924 V at ss, band 15 and 0.35 V, 5% over the 0.88 V that the schematic is held to and about 15% over the row's 0.8 V. At ss_cold the smallest is 1.033 V, at ff_hot_low 1.065 V. The highest current at tt is 2.85 mA. The 32 runs at ss took 9.3 minutes of wall time and the 32 at ss_cold 10.4 minutes, the two series side by side, and the 13 runs at tt, ff and ff_hot_low (with band 8 at 0.8 V at tt) 4.0 minutes. The vco_swing row itself, on the extracted oscillator with the coil's pi model and the buffers' input load, has not been run, because the oscillator's configuration of kind analog is not built yet.

Capacitor bank
--------------

The bank is built from one unit cell repeated 15 times (1, 2, 4 and 8 cells for ``band0`` to ``band3``). A cell is two 5.3 x 5.3 um MIM capacitors (59 fF each) from the tank nodes to a switch, an NMOS switch of 24 um (six fingers of 4 um, L 0.15, about 33 ohm on) across the two inner nodes, two minimum NMOS pull-downs and two 100 kohm resistors from the inner nodes back to the tank nodes. When the cell is off, the resistors hold the inner nodes at the tank's own DC level. This keeps every junction reverse biased and keeps the inner nodes inside the rails, which biasing them to ``vdd`` would not do. A fixed 167 fF MIM (9 x 9 um) across the tank sets band 0 at the top of the range.

The switch gives a cell a Q of about 40 at 4 GHz, so the bank takes about a tenth of the tank's loss at band 15. The first cut's 8 um switch (Q about 14) took about a quarter, and the current-limited core then swung only 0.705 V there at ss (Swing). The wider switch has more off capacitance, which cost band 0 about 3.4% of frequency, and the fixed capacitor was made smaller to give it back. The bank still loads the tank more as cells switch in, and the swing falls from 1.40 V at band 0 to 1.13 V at band 15 (tt, 1.30 and 0.35 V). Each band bit's gates now carry three times the capacitance. The ``band3`` pin loads its driver with 154 fF low and 265 fF high, against 58 and 99 fF with the 8 um switches (bank alone, tank nodes held at 0.68 V, AC at 10 MHz, tt, schematic, by hand), and ``band0`` with an eighth of that. After a step on ``band3``, ``gate3`` reaches 99% of its level in 17.5 ns at ss, against 6.7 ns with the 8 um switches, well inside a search step of 128 reference cycles (same circuit, by hand).

Varactor
--------

The varactor is nfet_01v8 in inversion with source and drain on ``vtune`` and the body on ``vss``. Each gate is AC coupled to its tank node and biased through 10 kohm from a tap of a 7.2 kohm resistor ladder (250 uA). The three tuning groups are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Tap (share of ``vdd``)
     - Gate width each side (L 0.5)
     - Coupling over varactor
   * - low
     - 0.38
     - 34 um
     - 6.5
   * - middle
     - 0.80
     - 8 um
     - 6.5
   * - top
     - 0.93
     - 38 um
     - 1.5

The taps see 1.2 to 1.7 kohm, so a gate relaxes after a ``vtune`` step in about 14 ns. The old ladder (300 kohm, 70 to 130 kohm at the taps) left part of every step creeping in for more than 100 ns. The top group's gates sit below ``vdd`` and see only 0.6 of the tank swing, because at ``vtune`` 0.35 V a gate biased at ``vdd`` with full coupling peaks 2.0 to 2.1 V above its channel, outside the kit's model range. The bank switches take their gates from 0.95 of the band level for the same reason (an on switch's inner nodes dip about 80 mV below ``vss``).

The groups were sized from single-group tuning curves at tt, ss and ff (``benches/blocks/vco_sweep.py`` on trial varactors), fitted for a flat slope and then run together.

Final circuit on the osc bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``benches/osc.py`` drives ``vtune`` through the lf cell (a source on ``cp_out``, preset off) and runs bands 0 to 15 at 0.35 and 1.30 V. In each run it saves the terminal voltages of every tank device (core, varactor, bank) over the 4 ns window and prints ``oxide_v_max``, the largest of \|vgs\|, \|vgd\| and \|vds\| and, for the bulk, 1.95 V less its margin to the nearer end of +0.3 to -1.95 V (taken against the lower terminal of an NMOS and the higher of a PMOS). The figures below are from ``FUKAL_WORKERS=1 signoff sim signoff/fukal.toml osc --corner CORNER`` on the tree of commit 52f594b, with the 24 um bank switches, the 185-to-1 tail and the 9 um fixed capacitor. The tank is the schematic and the prescaler on ``vco_buf`` is its extraction. Each run was one ngspice process at a time, beside one other run of ours and the benches of other work on the shared 8-core machine, and its minutes are wall time including the extraction. Every row is met at every corner, the clk_out duty and level rows included (50.41 to 50.98% duty).

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low_ghz
     - f_high_ghz
     - overlap_min
     - oxide_v_max (V), device
     - Minutes
   * - tt
     - 3.5128
     - 4.3677
     - 0.561
     - 1.800, settle inverter pfet gd (``vdd``), band 0, 1.30 V
     - 10.0
   * - ss
     - 3.3972
     - 4.3375
     - 0.491
     - 1.710, settle inverter nfet gs (``vdd``), band 0, 0.35 V
     - 9.5
   * - ff
     - 3.6024
     - 4.3625
     - 0.626
     - 1.890, settle inverter pfet gd (``vdd``), band 0, 1.30 V
     - 11.7
   * - ss_cold
     - 3.4176
     - 4.3657
     - 0.471
     - 1.710, settle inverter pfet gd (``vdd``), band 0, 1.30 V
     - 9.8
   * - ff_hot_low
     - 3.6373
     - 4.4393
     - 0.626
     - 1.710, settle inverter nfet gs (``vdd``), band 0, 0.35 V
     - 9.7
   * - limit
     - at most 3.85
     - at least 4.03
     - at least 0.25
     - at most 1.95
     -

Band 15 lies 5.5% under 3.85 GHz at ff_hot_low and 6.4% at ff, and band 0 reaches 7.6% over 4.03 GHz at ss, so the 5% of the frequency plan holds at both ends. The top varactor group no longer sets the figure. At every corner the largest reading is the full ``vdd`` across the settle inverter of the temperature group. With the 8 um bank switches the bulk of a switched-in bank cell, whose inner node dipped about 90 mV under ``vss``, read 1.733 to 1.739 V at the three corners at 1.71 V, and with the 24 um switches it no longer reads above ``vdd``. The top varactor group, which set 1.928 V at ff with the first core, stays under ``vdd``.

Against the 8 um switches and the 10.1 um fixed capacitor (the same bench on the tree of commit 7891cc1), band 15 rose by 32 to 55 MHz and band 0 fell by 23 to 41 MHz, and the smallest overlap rose at every corner (0.428 to 0.491 at ss), because the bank's steps are a smaller share of the tank.

The drift bench (``make drift WORKERS=1``, tt, schematic, same tree, 4.0 minutes) holds band 5 and reads ``vtune`` 0.743, 0.814 and 0.778 V at -40, 27 and 125 C, a shift of 0.035 V between the ends (row at most 0.08 V), against 0.010 V before the bank and tail changed. The reading at 27 C lies 0.071 V above the -40 C one. The row judges the ends only, and the largest excursion is still inside 0.08 V, but with little room (Temperature).

Tuning step response
^^^^^^^^^^^^^^^^^^^^

``benches/blocks/vco_step.py CORNER`` runs the osc deck twice at band 7 and 0.8 V, once with a 20 mV step on ``cp_out`` at 30 ns and once without, and takes the difference of the period-by-period frequency and of ``vtune``. R3 with C3 and the varactor is a 7 to 8 ns pole, so ``vtune`` itself takes about 30 ns to reach 98%. The frequency's lag behind ``vtune``'s own 98% point is the figure that meets 20 ns. The time from the step does not, and cannot while R3 and C3 stay as they are.

.. list-table::
   :header-rows: 1

   * - Run (schematic, band 7, 0.8 V)
     - ``vtune`` 98% (ns)
     - Frequency 98% (ns)
     - Lag (ns)
     - Gain (MHz/V)
   * - old ladder, tt
     - 29.6
     - 81.4
     - 51.8
     - 119.6
   * - new ladder, tt
     - 30.4
     - 35.4
     - 5.0
     - 126.9
   * - present filter (R3 2.33 k, C3 1.76 pF), tt
     - 19.8
     - 23.4
     - 3.6
     - 126.7
   * - present filter, ss
     - 27.0
     - 31.2
     - 4.2
     - 130.4
   * - present filter, ff
     - 15.6
     - 19.0
     - 3.4
     - 124.2

The last three rows were run by hand with ``python3 benches/blocks/vco_step.py CORNER`` on the tree of commit 14f5776, three corners at once. The frequency follows ``vtune`` within 3.4 to 4.2 ns at every corner, and reaches 98% of its change 19.0 to 31.2 ns after the step, the rest being the R3 C3 pole that ``vtune`` itself takes.

Kvco over the window
^^^^^^^^^^^^^^^^^^^^

Local Kvco in 0.1 V steps, scaled to 4 GHz by the cube of frequency (``python3 benches/blocks/vco_sweep.py CORNER --jobs 1``, schematic, band 7, ``vtune`` through lf, tree of commit 52f594b, 2.3 to 2.5 minutes a corner). The previous figures, with the first core, are in the last column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kvco over 0.35 to 1.30 V (MHz/V)
     - First core
   * - tt
     - 117 to 138
     - 103 to 133
   * - ss
     - 107 to 147
     - 100 to 146
   * - ff
     - 111 to 133
     - 105 to 121

This is 107 to 147 MHz/V over the window and corners, about 127 +-16%, and does not meet the 10% aim. The slope falls above 1.15 V at tt and ss, because the top group's gate peak is held by the model range, and ss runs about 24% above ff near 0.95 V (147 against 119 MHz/V). Over the lock points that the search can leave, the model bench reads Kvco from 108 to 135 MHz/V at tt (0.80 of its peak), 93 to 149 at ss_cold (0.63) and 101 to 133 at ff (0.76), and 89 to 149 at ff with high passives (0.60), against the 0.61 that one pump current allows (``FUKAL_WORKERS=1 signoff sim signoff/fukal.toml model --corner CORNER`` and ``model_passives --corner ff``, extracted prescaler, tree of commit 52f594b, 5.3 to 6.4 minutes each). A tap that tracks the threshold over temperature would be the next step.

Bench and start-up
------------------

``benches/blocks/vco.sp`` holds the ``vco`` parent with ``benches/coil.spice``, ``vco_buf`` driving 20 fF and ``out_buf`` driving 200 fF (both on a supply of their own, so the core current is read alone), ``iref`` from a 20 uA sink and DC levels on ``band[3:0]`` and ``vtune``. It uses trap integration with a 4 ps maximum step. The oscillator starts from ``.ic v(tankp)=0.95 v(tankn)=0.85``, a 0.1 V differential offset around the tank's rest level, and reaches full swing within 1 ns. The tail gate, the varactor gates and the tank's DC level take longer, so the frequency is measured over 30 cycles from 50 ns. In a 140 ns run at tt (band 8, 0.8 V) the frequency moved by 1.6 MHz after 50 ns, which is about 13 mV of ``vtune``. The loop bench should start its own oscillator the same way and leave it 50 ns before it trusts the frequency.

``benches/blocks/vco_sweep.py CORNER`` runs the bench for each band at ``vtune`` 0.35, 0.8 and 1.30 V (and 0.75 and 0.85 V for Kvco at 0.8 V on chosen bands) and prints the band table, the overlap of each adjacent pair and the range. The overlap of two bands is the frequency range they share as a share of the smaller of their two spans.

Results
-------

The present circuit (the low-threshold core with its 185-to-1 tail, bank switches of 24 um, varactor taps from the 7.2 kohm ladder, the top group at 0.93 of ``vdd`` with a coupling of 1.5, the temperature group with its filtered bias, and bank switch gates at 0.95 of the band level) gives the figures below. Every figure comes from the schematic. The osc rows are ``signoff sim`` runs with the extracted prescaler, the swing and start-margin rows come from ``vco_start.py --running``, and the drift and noise rows are ``make drift WORKERS=1`` and ``make noise WORKERS=1``, all on the tree of commit 52f594b (Final circuit on the osc bench and Swing give all five corners). The Kvco row comes from ``vco_sweep.py`` on the same tree. The step rows come from earlier runs with the first core and with the tank started from ``.ic`` values, and were not run again on this core.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 12 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit or aim
     - Run
   * - Lowest frequency, band 15 at 0.35 V (GHz)
     - 3.5128
     - 3.3972
     - 3.6024
     - at most 3.85
     - osc bench
   * - Highest frequency, band 0 at 1.30 V (GHz)
     - 4.3677
     - 4.3375
     - 4.3625
     - at least 4.03
     - osc bench
   * - Smallest overlap of adjacent bands
     - 0.561
     - 0.491
     - 0.626
     - at least 0.25
     - osc bench
   * - ``oxide_v_max`` (V)
     - 1.800, settle inverter
     - 1.710, settle inverter
     - 1.890, settle inverter
     - at most 1.95
     - osc bench
   * - Start margin, band 15 at 0.35 V
     - 3.83
     - 2.49
     - 5.48
     - at least 2 at ss_cold (3.12)
     - ``vco_start.py``
   * - Smallest peak differential swing (V)
     - 1.130
     - 0.924
     - 1.260
     - at least 0.88 on the schematic (ss_cold 1.033)
     - ``vco_start.py --running``, every band at ss and ss_cold, bands 0 and 15 elsewhere
   * - Core current, running, at tt (mA)
     - 2.85
     -
     -
     - at most 3
     - ``vco_start.py --running``, band 15 at 0.35 V
   * - Kvco at 4 GHz over 0.35 to 1.30 V (MHz/V)
     - 117 to 138
     - 107 to 147
     - 111 to 133
     - 120 within 10%
     - ``vco_sweep.py``, band 7
   * - Frequency lag behind ``vtune`` after a 20 mV step (ns)
     - 3.6
     - 4.2
     - 3.4
     - at most 20
     - ``vco_step.py``, band 7 at 0.8 V
   * - ``vtune`` shift for 4.000 GHz, band held, -40 to 125 C (V)
     - 0.035
     - not run
     - not run
     - at most 0.08
     - drift bench (see Temperature)
   * - Integrated jitter, 10 kHz to 40 MHz (ps, estimate)
     - 0.335
     - not run
     - not run
     - at most 1.5 (stretch 1.2)
     - noise bench

The range, overlap and device rows are met at all five corners. Band 15 at ff_hot_low lies 5.5% under 3.85 GHz and band 0 at ss 7.6% above 4.03 GHz, so the 5% margin of the frequency plan holds at both ends. Kvco still spreads by about 16% over the window and the corners, against the 10% aim, and the loop filter was set to hold the bandwidth row over that spread (doc/model.rst).

The noise bench (``make noise WORKERS=1``, tt, schematic, tree of commit 52f594b, 11.0 minutes) estimates 0.335 ps of integrated jitter from 10 kHz to 40 MHz at N = 32 (lock point band 5, 0.819 V, Kvco 133.8 MHz/V, bandwidth 3.011 MHz), against 0.371 ps with the 8 um bank switches and the 175-to-1 tail on the tree of commit 5029e18 and 0.349 ps with the first core on the tree of commit c5f4437. It is an estimate from .noise at bias points and the oscillator's impulse sensitivity function, shaped by the fitted loop, and not from a noisy transient. The free-running core alone gives -113.6 dBc/Hz at 1 MHz (carrier 4.000 GHz, 1.295 V peak differential swing). Most of the fall from 0.371 ps is in the pump's share (0.233 to 0.185 ps), which the loop shapes. The lock point moved from 0.773 to 0.819 V with the new band table, and the pump's change was not looked into further. The core's own share stayed at about 0.15 ps. Its sources:

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps, estimate)
   * - oscillator core and tail
     - 0.149
   * - temperature group, ``tsource``
     - 0.199
   * - temperature group, ``tbias``
     - 0.024
   * - varactor gate resistors
     - 0.055
   * - varactor ladder taps
     - 0.020
   * - tank losses
     - 0.035
   * - tail bias (``iref`` and its filter)
     - 0.033
   * - buffers
     - 0.003
   * - pump
     - 0.185
   * - pump bias
     - 0.010
   * - loop filter
     - 0.074
   * - pfd
     - 0.045
   * - divider
     - 0.042
   * - reference buffer
     - 0.024
   * - total, against 1.5 (stretch 1.2)
     - 0.335

The osc runs read the tank 25 ns after start-up, before every slow node has settled. With the first cut of the temperature group's bias, tbias was then still 75 mV below its settled value and the reading 2.8 MHz above the settled oscillator (band 6 at 0.996 V, tt). With the filtered bias tbias is 10 mV low at that time, and the reading is 0.8 to 1.4 MHz below the settled oscillator at 27 C, the rest coming from other nodes (see Temperature). The loop bench takes the oscillator after 450 ns and finds its own lock voltage (transistor loop note, section Start at the static offset).

Earlier cut
^^^^^^^^^^^

The tables below come from ``benches/blocks/vco.sp`` run through ``benches/blocks/vco_sweep.py`` before the temperature group and the present varactor bias went in, with ``vtune`` driven from a source. They are kept for the band structure and the pin figures. Their range rows read up to 4.7% higher than the present ones (band 0 at ff). Frequencies are in GHz at ``vtune`` 0.35, 0.8 and 1.30 V, and the span is the frequency at 1.30 V minus that at 0.35 V.

The tables were run while ``out_buf`` was still a 10 fF estimate on ``tankn``. With the real ``out_buf`` in the bench, the limiting points moved by 3 MHz or less: band 15 at ff starts at 3.7003 GHz (3.6973 before), band 0 at ss reaches 4.3798 GHz (4.3768), and the 14/15 overlap at ss stays 0.420. At tt, band 8 at 0.8 V reads 3.9155 GHz (3.9126).

Band table at tt (all 16 bands):

.. list-table::
   :header-rows: 1

   * - Band
     - 0.35 V
     - 0.8 V
     - 1.30 V
     - Span (MHz)
     - Overlap with next
   * - 0
     - 4.3372
     - 4.4158
     - 4.4932
     - 156.0
     - 0.551
   * - 1
     - 4.2705
     - 4.3448
     - 4.4189
     - 148.4
     - 0.544
   * - 2
     - 4.2061
     - 4.2764
     - 4.3474
     - 141.3
     - 0.538
   * - 3
     - 4.1439
     - 4.2104
     - 4.2786
     - 134.7
     - 0.532
   * - 4
     - 4.0837
     - 4.1467
     - 4.2123
     - 128.5
     - 0.526
   * - 5
     - 4.0255
     - 4.0851
     - 4.1483
     - 122.8
     - 0.520
   * - 6
     - 3.9692
     - 4.0257
     - 4.0866
     - 117.4
     - 0.515
   * - 7
     - 3.9147
     - 3.9681
     - 4.0270
     - 112.3
     - 0.509
   * - 8
     - 3.8619
     - 3.9126
     - 3.9695
     - 107.6
     - 0.504
   * - 9
     - 3.8107
     - 3.8588
     - 3.9138
     - 103.1
     - 0.499
   * - 10
     - 3.7612
     - 3.8067
     - 3.8600
     - 98.9
     - 0.494
   * - 11
     - 3.7131
     - 3.7564
     - 3.8080
     - 94.9
     - 0.489
   * - 12
     - 3.6665
     - 3.7076
     - 3.7577
     - 91.2
     - 0.485
   * - 13
     - 3.6213
     - 3.6604
     - 3.7090
     - 87.7
     - 0.480
   * - 14
     - 3.5775
     - 3.6146
     - 3.6618
     - 84.3
     - 0.476
   * - 15
     - 3.5349
     - 3.5702
     - 3.6161
     - 81.2
     -

Range rows at each corner. At ss and ff bands 0, 1, 7, 8, 14 and 15 were run, so the overlap is the smallest of the pairs 0/1, 7/8 and 14/15. At ss_cold and ff_hot_low only bands 0 and 15 were run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest, band 15 (GHz)
     - Highest, band 0 (GHz)
     - Smallest overlap
     - Core current (mA)
   * - tt
     - 3.5349
     - 4.4932
     - 0.476 (14/15)
     - 2.88 to 3.02
   * - ss
     - 3.3723
     - 4.3768
     - 0.420 (14/15)
     - 2.92 to 3.27
   * - ff
     - 3.6973
     - 4.6056
     - 0.529 (14/15)
     - 2.67 to 2.75
   * - ss_cold
     - 3.4098
     - 4.4710
     - not run
     - 2.45 to 2.72
   * - ff_hot_low
     - 3.6576
     - 4.5712
     - not run
     - 3.04 to 3.21

On that cut every corner met the specification's limits, but band 15 at ff left only 4.0% below 3.85 GHz where the frequency plan asks for 5% (3.9% with the real ``out_buf``). The core current is taken at 0.8 V and rises toward band 15.

Kvco from 0.75 and 0.85 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 7 (MHz/V, at GHz)
     - Band 8 (MHz/V, at GHz)
   * - tt
     - 120.5 at 3.968
     - 114.2 at 3.913
   * - ss
     - 115.1 at 3.821
     - 109.4 at 3.763
   * - ff
     - 118.8 at 4.108
     - 112.3 at 4.056

Kvco scales with the cube of frequency, so at 4.0 GHz these give about 123 MHz/V at tt, 132 at ss and 108 at ff. Across the window, band 7 at tt has a local Kvco between 110 and 123 MHz/V in 0.1 V steps (118 mean), lowest at 1.30 V. Kvco at 0.8 V is 181 MHz/V at band 0 and 82 MHz/V at band 15 (tt).

Other figures of that cut at tt, band 8 and 0.8 V. The start-up, settling, pin and ``en`` figures come from hand runs of the same circuit (the bench run for 140 ns, with a ``vtune`` ramp, with ``en`` low, and an AC analysis at the operating point). They are not part of the committed bench.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Differential swing, peak
     - 1.41 V (1.26 at band 15, 1.61 at band 0)
   * - Tank node range
     - -0.02 to 1.40 V
   * - Core current
     - 2.99 mA
   * - ``iref`` pin
     - 20 uA at 0.66 V, about 1.4 pF
   * - Capacitance on ``vtune``
     - 0.45 pF at the rest point, about 0.40 pF averaged over the window while oscillating
   * - ``band3`` pin
     - 61 fF low, 108 fF high (``band0`` is an eighth of that)
   * - ``en`` pin
     - 0.3 fF
   * - Current with ``en`` low
     - 26 uA, of which 20 uA is the bias sink pulled through the park device
   * - Start-up
     - full swing within 1 ns of the ``.ic`` offset
   * - Settling
     - frequency at 50 ns within 1.6 MHz of that at 140 ns

Open points
-----------

- The smallest swing on the schematic is 0.924 V (ss, band 15, 0.35 V), 5% over the 0.88 V that leaves 10% for the wiring (Swing). The vco_swing row on the extracted oscillator has not been run, so whether the wiring's added loss stays inside that 10% is not known yet. The bank switches' wiring adds resistance in series with each unit, which adds to the bank's part of the loss.
- With the tail at 185 to 1 and the wider bank switches the drift bench's shift at tt rose from 0.010 to 0.035 V, and its largest excursion (the 27 C reading) to 0.071 V, 9 mV inside the row's 0.08 V. The temperature group, in the varactor, was not trimmed again. The drift was not run at ss or ff.
- Kvco spreads from 107 to 147 MHz/V over the window and the corners (band 7, tree of commit 52f594b), against the 10% aim.

Failures
--------

- The first cut put 100 kohm gate resistors on 2.4 pF couplings in the varactor and a 100 kohm, 0.85 pF filter on an L 0.5 tail gate. After start-up its frequency drifted by 20 MHz over 350 ns (band 8, tt). With the gate resistors at 15 kohm and the filter at 30 kohm the core current still fell from 3.04 to 2.57 mA over 140 ns. The tail node moves when the oscillation starts and pulls the tail gate through 2.9 pF of gate capacitance, which the filter let recover only slowly. The filter was removed and the tail went to L 0.3, so the diode recharges the gate within about 10 ns.
- A first varactor of three groups at 0.5, 0.75 and 1.0 times ``vdd``, with coupling only 3.5 times the varactor, gave a Kvco of 130 MHz/V near 0.75 V that fell to 64 MHz/V at 1.30 V (band 8, tt). The top group cannot be biased above ``vdd``, so the groups were resized from the large-signal capacitance curves and the coupling was doubled.
- With the tail at 140 times the diode the core settled at 2.2 mA instead of 2.8 mA, because the swing pulls the tail toward triode. The ratio was then 200.
- At ss_cold (ss, 1.71 V, -40 C, passives high) the oscillator did not start at bands 14 and 15, nor at band 13 below 1.30 V. The standard-threshold pairs' thresholds (0.79 and 0.92 V) took about the whole 1.71 V at -40 C, and the tail fell to 0.51 mA. The pairs are now low-threshold devices (nfet_01v8_lvt 100 um, pfet_01v8_lvt 80 um at L 0.35) and the tail mirrors 175 to 1, so the core's negative conductance is 2.60 times the tank's loss at band 15 and 0.35 V at ss_cold, the core draws 2.64 to 2.73 mA running at tt, and every band starts at both ends of the tuning window at all five corners (Start margin, Final circuit on the osc bench).
- The temperature group's ``tbias`` seemed to rise by about 70 mV under oscillation. It fell instead when the tank's mean dropped by 0.1 V at start-up, through the group's coupling capacitors and gate resistors onto a node with no capacitor and 61 kohm behind it, and then recovered with a time constant near 110 ns. The node also carried its noise up to a corner near 1.3 MHz. The multiplier was scaled by 8, a 100 kohm and 12 pF low-pass now feeds the gates, and a switch on ``settle`` bypasses its resistor while the oscillator starts (Temperature, Bias of the temperature group).
- At ss the tank was current limited at the bands with most of the bank switched in, and band 15 swung only 0.705 V peak differential at 0.35 V, under the 0.88 V that the schematic must keep for the drawn oscillator's 0.8 V row. The 8 um bank switches gave about a quarter of the tank's loss there, and the bias block's reference is 20% lower at ss than at tt, so a wider tail alone passed the 3 mA budget at tt (Oscillator swing attempt 1). The switches are now 24 um, the tail mirrors 185 to 1 and the fixed bank capacitor is 9 um square, so band 15 swings 0.924 V at ss, the core draws at most 2.85 mA running at tt, and the start margin at ss rose from 1.93 to 2.49 (Swing).

Temperature
-----------

The band is chosen once and then held while the die warms, so the tank must hold 4.000 GHz within 0.08 V of ``vtune`` from -40 to 125 C. Driven alone with a 4 GHz sine, the cross-coupled pair gains about 34 fF of differential capacitance over that range, even with an ideal tail reference, and the tuning groups gain about 4 fF as their threshold falls. Without compensation this moved the lock point by 0.41 V at tt.

A fourth group in ``varactor`` cancels this drift. It is built like the tuning groups (28 um, L 0.5, 20 x 20 um coupling, 15 kohm) but does not see ``vtune``. Its gates sit at ``tbias``, three times the VGS of a weak-inversion nfet, and its source and drain at ``tsource``, 1.5 times the VGS of a weak-inversion pfet below ``vdd``. Between -40 and 125 C at tt, ``tbias`` falls from 1.39 to 1.05 V and ``tsource`` rises from 0.42 to 0.83 V, so the group's large-signal capacitance falls from 43.5 to 21.7 fF. The first cut's two bias networks drew 7 to 12.5 uA, and the filtered tbias multiplier below adds about 20 uA at -40 C and 33 uA at 125 C (operating point at tt). The group shifts the whole tuning curve without changing its shape, so Kvco at 4.0 GHz is unchanged.

The drift bench (``benches/drift.py``) picks the band at -40 C with the lock-point runs that the model bench also uses, holds it, and solves for the ``vtune`` of 4.000 GHz at 27 and 125 C from four tuning points. It was run at tt (schematic) with ``make drift WORKERS=1`` on the tree of commit 52f594b, with the 24 um bank switches and the 185-to-1 tail, in 4.0 minutes. The second row is the same bench with the 8 um switches and the 175-to-1 tail (tree of commit 5029e18, 3.9 minutes), and the third the previous core's (working tree of commit c5f4437).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - ``vtune`` at -40, 27, 125 C (V)
     - Shift (V)
   * - tt
     - 5
     - 0.743, 0.814, 0.778
     - 0.035
   * - tt, 8 um switches
     - 5
     - 0.708, 0.761, 0.717
     - 0.010
   * - tt, previous core
     - 5
     - 0.671, 0.659, 0.616
     - 0.056
   * - ss
     - not run
     -
     -
   * - ff
     - not run
     -
     -

With the first cut of the tbias network the same bench read 0.988, 0.999 and 1.005 V at band 6 (0.017 V), and the CI run of commit 9056e00 read 0.03 V. Before the present varactor bias it read 0.678, 0.680 and 0.666 V at band 5 (tt). The temperature group was not trimmed again when the tuning groups changed, and the shift still stays inside 0.08 V. Its width must be trimmed again whenever the core changes, at about 0.8 fF of drift for each um.

The group was not trimmed for the low-threshold core either, nor for the 185-to-1 tail and the 24 um bank switches. With the low-threshold core and the 8 um switches the shift between the ends fell to 0.010 V, while the 27 C reading lay 0.053 V above both ends. With the present tail and bank the shift is 0.035 V and the 27 C reading lies 0.071 V above the -40 C one and 0.036 V above the 125 C one. The row judges the ends, and the largest excursion also stays inside 0.08 V, now by 9 mV. Where the bow comes from (the core's own capacitance over temperature, the bank switches' junctions, or the bench's early reading at -40 C) was not looked into.

The bench reads each point 25 to 29 ns after start-up, so its shift holds the start-up errors of the slow nodes as well as the drift itself. The filtered tbias has the same operating point as the first cut within 2 mV at tt, ss and ff from -40 to 125 C, and the settled oscillator is the same too. Run for 400 ns at band 5 and 0.66 V, both cuts settled within 0.1 MHz of each other at every temperature, and the settled frequency moved by +0.9 MHz from -40 to 125 C (about 0.007 V of ``vtune``) and by 4.1 MHz at most over the range. The early reading was 2.7 MHz low at -40 C and about 3 MHz high at 27 and 125 C with the first cut, and 5.9 MHz low, 0.8 MHz low and 0.7 MHz high with the filtered tbias (oscillator alone, ``settle`` high, tt, schematic, by hand on the working tree of commit c5f4437). At -40 C the tail gate is what still moves: between 29 and 150 ns it rises by 3.3 mV behind the settle switch, and the frequency rises by 5.9 MHz. The bench's 0.056 V is therefore mostly that error at -40 C, which the first cut's tbias drop had partly offset. The group was not trimmed to it.

The group's gates swing between 0.65 and 2.00 V at -40 C (group driven alone, tt), 0.2 V above the rail with 1.6 V to their channel, which is less than the top tuning group. The osc bench's ``oxide_v_max`` takes these devices in with every other tank device, and its largest reading is a top tuning group gate at tt and ff and a bank switch bulk at ss. The drift has not been run at ss, ff or the supply ends.

Bias of the temperature group
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``tbias`` is the output of the VGS multiplier (``Xtnm1``, ``Xtnm2``, ``Xtnr1``, ``Xtnr2`` and the feed ``Xtnrf``, at node ``tbias_unfiltered``) behind a low-pass of 100 kohm (``Xtnfilter``) and a 12 pF nfet capacitor (``Xtncap``), whose corner lies near 130 kHz. A pfet switch (``Xtnsettle``, driven through a minimum inverter) shorts the resistor while ``settle`` is high. Every part of the multiplier is eight times that of the first cut (1600 um of device at the same current density, 50, 25 and 19.6 kohm), so it holds the same voltage over temperature within 2 mV while its output sees about 8 kohm instead of 61 kohm.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``Xtnm1``, ``Xtnm2``
     - 800 um each, L 0.5
     - weak inversion at the first cut's current density; two devices, because the kit's bins stop short of 1600 um in one
   * - ``Xtnr1``, ``Xtnr2``, ``Xtnrf``
     - 50, 25 and 19.6 kohm
     - an eighth of the first cut's 408, 204 and 153 kohm, so the multiplier settles 8 times faster
   * - ``Xtnfilter``
     - 100 kohm
     - sets the corner with ``Xtncap`` and the gates' 1.8 pF
   * - ``Xtncap``
     - 1440 um^2, L 18
     - 12 pF in inversion, about four times denser than a MIM capacitor
   * - ``Xtnsettle``
     - 4 um, L 0.15
     - about 1 kohm on, small beside the multiplier's 8 kohm

The first cut had no filter and fed ``tbias`` through 153 kohm. At its operating point (band 6, ``vtune`` 0.996 V, tt) the tank's common mode sits at 0.770 V. Within 4 ns of the start-up kick the running tank's mean falls to 0.676 V, and it settles at 0.669 V, because the complementary pair balances at a lower mean once it switches the full swing. The coupling capacitors ``Xc4p`` and ``Xc4n`` (0.8 pF each) carry that 0.1 V step onto the group's gates, which fell by 92 mV, and ``tbias``, with no capacitor of its own, followed through the 15 kohm gate resistors to 85 mV below its operating point. It then returned through the node's 61 kohm with the coupling capacitors hung on it, with a time constant near 110 ns, and settled 1.1 mV above the operating point after 500 ns. So ``tbias`` did not rise under oscillation. It recovered from a drop at start-up.

Two runs separated the suspects. With ideal 15 kohm resistors in place of ``Xr4p`` and ``Xr4n``, ``tbias`` at 50 ns read the same within 0.1 mV (the kit's high_po model has no voltage coefficient, only its body capacitance). With linear 60 fF capacitors in place of ``Xv4p`` and ``Xv4n`` the drop at 50 ns was 56 mV instead of 64 mV, so the varactors' nonlinear gate charge adds about an eighth of it. Once the node had settled, the mean current through the gate resistors was zero within the run's resolution (0.15 uA), so no DC current enters ``tbias`` under oscillation. All runs were of the oscillator alone with ``settle`` high (tt, schematic, by hand on the working tree of commit c5f4437).

With the filter the same step reaches ``tbias`` through 1.6 pF against about 14 pF, so ``tbias`` falls by 11 mV at tt and 14 mV at ss, and the gates recover into it through 15 kohm within about 15 ns. With ``settle`` high the multiplier restores it through the switch, within 1 mV of its settled value by 300 ns at tt and within 0.2 mV by 400 ns at tt and 500 ns at ss. At -40 C (tt) it is 4 mV low at 200 ns and within 1 mV at 400 ns, because the multiplier device then carries only a seventh of the feed current. The oscillator starts as the VCO state begins, so ``tbias`` settles within the 1 us of that state. When ``settle`` falls, ``tbias`` moves by 0.7 mV over the next 300 ns (about 50 kHz). The settled frequency is unchanged (3.98889 GHz against 3.98891 GHz after 1 us, band 6 at 0.996 V, tt).

The bias networks are fed from ``vdd`` and are not switched by ``en``, so in normal use ``tbias`` has settled long before the controller starts. In the worst case, with the supply ramped over 100 ns as the controller starts, ``tbias`` charges through the filter resistor during BIAS and through the switch from the start of the VCO state. It is then within 1 mV 1.2 to 1.5 us after the ramp began at tt, ss, ff, ss_passives_low and ff_passives_high, before the VCO state ends at 1.6 us, but at ss_cold it is still 17 mV low at 1.6 us and within 1 mV only at 2.2 us, because the feed then leaves little current beyond the divider's to charge the capacitor (varactor alone, by hand on the same tree).

In the noise budget the node now carries 56 nV/rtHz at 10 kHz, 6 at 1 MHz and 1 at 10 MHz, against 97, 69 and 14 before, and its share of the jitter fell from 0.191 to 0.023 ps (estimate, Loop model, section Noise budget, the oscillator's sources). tsource, built the same way with 0.8 pF and 102 kohm, is now the largest varactor source at 0.187 ps. It has the same start-up disturbance (17 mV at tt, settling in about 100 ns) and would take the same mend.

The bench figures before and after the filter are below. Before is the CI run of commit 9056e00. After is by hand at one corner each on the working tree of commit c5f4437 (schematic, ``python3 -m fukal.devenv CORNER python3 benches/X.py``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Limit
   * - osc ``f_low_ghz`` at tt, ss, ff
     - 3.4931, 3.3691, 3.5867
     - 3.4882, 3.3666, 3.5791
     - at most 3.85
   * - osc ``f_high_ghz`` at tt, ss, ff
     - 4.4116, 4.3674, 4.3896
     - 4.4080, 4.3660, 4.3874
     - at least 4.03
   * - osc ``overlap_min`` at tt, ss, ff
     - 0.501, 0.426, 0.57
     - 0.500, 0.428, 0.565
     - at least 0.25
   * - osc ``oxide_v_max`` at tt, ss, ff (V)
     - 1.837, 1.766, 1.939
     - 1.837, 1.766, 1.938
     - at most 1.95
   * - drift ``vtune_shift_v`` at tt (V)
     - 0.03
     - 0.056
     - at most 0.08
   * - noise ``jitter_ps`` at tt (estimate)
     - 0.393
     - 0.349
     - at most 1.5
   * - noise ``jitter_tbias_ps``, ``jitter_tsource_ps`` at tt (estimate)
     - 0.191, 0.185
     - 0.023, 0.187
     -

The osc runs took 5.3, 4.9 and 5.8 minutes, the drift bench 2.7 and the noise bench 6.1. The band edges moved down by 1 to 8 MHz, because the osc runs now read the tank with ``tbias`` nearer its settled value. The drift bench's larger shift comes from its early reading at -40 C (see above), not from the settled drift. The drift bench was not run at ss or ff, and the noise bench only at tt.
