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

The bank's part of the loss halves each time the switch width doubles, while the coil's stays, so every step past 16 um buys less. Every um of switch also adds off capacitance to its cell, and band 0 at ss fell by 1.9, 3.4 and 4.8% at 16, 24 and 32 um. We kept 24 um (six fingers of 4 um, as the 8 um switch had two) with the tail at 185 to 1, which leaves the current 5% under the budget at tt. The fixed capacitor then went from 10.1 to 9 um square (210 to 167 fF) to give band 0 back most of its range, and the higher frequency at band 15 also lowers the loss there. With it band 0 at ss reads 4.339 GHz at 1.30 V (7.7% over 4.03 GHz) and band 15 at ff 3.601 GHz at 0.35 V (6.5% under 3.85 GHz). A 9.2 um capacitor read 4.314 and 3.590 GHz. We kept more room at the top, because the extraction's wiring capacitance lowers every band. That room did not cover the drawing, and the fixed capacitor is now 7 um square, set on the extraction (Range on the extraction). The swing figures of this section are those of the 9 um capacitor.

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

Swing on the extraction
^^^^^^^^^^^^^^^^^^^^^^^

The row itself is judged by ``signoff/vco.toml`` on the extraction of the three drawn leaves, each device's fingers merged into one instance (``make extraction``), with the coil's pi model and the schematics of bias, lf, vco_buf, prescaler and out_buf as loads. The bench ``swing`` (``benches/swing.py``) makes one run at each end of the tuning window. Each run steps the bank through the sixteen bands in Gray code order, so that one bit moves at a time, holds the first band for 27 ns and every other for 10 ns, and reads half the peak-to-peak of tankp - tankn over the last 2 ns of each band. The amplitude settles within about 3 ns of a start or a band change and then drifts down by about 2% over 25 ns (band 15 at ss, schematic of the first core, by hand), so a later reading is the lower one. At tt on the schematic of the first core (tree of 3dff695) the stepped runs read 0 to 0.43% below one run a band, never above it.

The whole CI run of commit 38ecb7b (extracted leaves, 7 um fixed MIM, SIGNOFF PASS) gives the figures below. The schematic column is the start-margin script's on the tree of 52f594b, with the 9 um capacitor.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest swing (V)
     - Where
     - Schematic (V)
   * - tt
     - 1.0922
     - band 15, 0.35 V
     - 1.130
   * - ss
     - 0.8804
     - band 15, 0.35 V
     - 0.924
   * - ff
     - 1.2223
     - band 15, 0.35 V
     - 1.260
   * - ss_cold
     - 0.9820
     - band 15, 0.35 V
     - 1.033
   * - ff_hot_low
     - 1.0296
     - band 15, 0.35 V
     - 1.065

The schematic column is the smallest of the runs in Swing. At ss the swing falls smoothly from 1.1994 V (band 0, 1.30 V) to 0.8804 V (band 15, 0.35 V), and every band reads 0.018 to 0.025 V higher at 1.30 V than at 0.35 V. The 7 um fixed MIM raised the smallest swing at ss from 0.8468 V, because band 15 now runs higher, where the coil's parallel resistance is larger. The swing bench took 3.8 to 4.8 minutes a corner in that run, on the one core that the drawn blocks' configurations share.

Range on the extraction
^^^^^^^^^^^^^^^^^^^^^^^

The drawing adds capacitance across the tank in every leaf (about 60 fF on each tank node in the core, 78 to 80 fF in the bank and 117 fF in the varactor, part of it Magic's count of the MIM plates of DR-39), and every band lies about 7.5% lower on the extraction than on the schematic. The fixed MIM is therefore set on the extraction. The configuration's bench ``ends`` (``benches/ends.py``) runs the oscillator with the same loads as ``swing`` at band 0 with ``vtune`` at 1.30 V, at band 0 with ``vtune`` at the bias block's ``vmid``, where the search counts, and at band 15 with ``vtune`` at 0.35 V. Each is one osc run through the lf cell, read from 25 to 29 ns with the osc bench's 4 ps step, which reads the tank about 3 MHz low. Band 0 at ``vmid`` is printed as the error of the search's 256-cycle comparison at N = 32, in counts of 15.625 MHz. The search reads that error rounded up or down, by the phase at which its window starts, and fails band 0 at -4 (Controller note), so the row asks for at least -3, which no starting phase can fail. ``ends_mim_high`` runs band 0 again at tt and ff with the resistor and MIM corners set high, where the drawn tank is largest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 1.30 V (GHz)
     - Band 0 at vmid (counts)
     - Band 15 at 0.35 V (GHz)
   * - tt
     - 4.2184
     - +9.45
     - 3.4622
   * - ss
     - 4.2145
     - +8.85
     - 3.3630
   * - ff
     - 4.1853
     - +7.82
     - 3.5316
   * - ss_cold
     - 4.2480
     - +10.99
     - 3.3829
   * - ff_hot_low
     - 4.2513
     - +11.33
     - 3.5648
   * - tt, resistors and MIM high
     - 4.1983
     - +7.99
     - not run
   * - ff, resistors and MIM high
     - 4.1801
     - +6.95
     - not run
   * - limit
     - at least 4.03
     - at least -3
     - at most 3.85

The figures are those of the whole CI run of commit 38ecb7b, the same to the last digit as the bench by hand on the tree of 563b7bf. Band 0 keeps 3.7% over 4.03 GHz at the worst case (ff with MIM high) and band 15 lies 7.4% under 3.85 GHz at ff_hot_low. At ``vmid`` band 0 runs at least 6.95 counts fast, so 4.000 GHz lies below ``vmid`` in band 0 everywhere and the search settles on a lower band.

The fixed MIM was sized by scaling it, with Magic's count over its plates, in the merged netlist of the 9 um drawing, and by running the same decks on the schematic leaves that ``signoff/fukal.toml`` still simulates (``signoff sim``, one corner each).

.. list-table::
   :header-rows: 1

   * - Fixed MIM
     - Band 0 at 1.30 V, ss, extracted (GHz)
     - Band 0 at 1.30 V, ff with MIM high, extracted (GHz)
     - Bandwidth at ss_cold, schematic (MHz)
   * - 9 um (167 fF), before
     - 4.0127
     - 3.9872
     - 3.0628
   * - 8.5 um
     - not run
     - not run
     - 3.087
   * - 8.0 um
     - not run
     - not run
     - 3.1128
   * - 7.5 um
     - 4.1661
     - 4.1339
     - 3.1396
   * - 7.0 um (102 fF), kept
     - 4.2146
     - 4.1802
     - 3.1251
   * - 6.5 um
     - 4.2614
     - 4.2249
     - 3.1528

The 9 um row is the bench's own on the bank of commit cbe2799, and its bandwidth that of the CI run of f40cc16. At 7 um both ends of the drawn range keep room, 3.7% at the top and 7.4% at the bottom. On the schematic leaves every band rises with it, and the band that holds 4.000 GHz moves up by about two codes (band 7 instead of band 5 at ss_cold). There more of the bank is switched in, the tank swings less, and the varactor's Kvco peaks higher (152.2 against 148.6 MHz/V at ss_cold), so the model bench's bandwidth at ss_cold rose from 3.0628 to 3.1251 MHz, over the 3.125 of the bandwidth row by 0.1 kHz (Loop model, and Pending rows in the README). No fixed MIM from 6.5 to 7.5 um kept it inside, and 8.0 and 8.5 um leave band 0 too little room on the extraction (at 8.0 um the model bench's lock at N = 31 also took 23.658 us at tt). With the extracted leaves in the model bench by hand (``signoff sim`` on a copy of ``signoff/fukal.toml`` whose oscillator leaves and prescaler take their merged extractions, tree of 563b7bf), 4.000 GHz lies in band 3 at ss_cold and tt and the bandwidth reads 3.1172 MHz at ss_cold and 3.0647 MHz at tt.

Capacitor bank
--------------

The bank is built from one unit cell repeated 15 times (1, 2, 4 and 8 cells for ``band0`` to ``band3``). A cell is two 5.3 x 5.3 um MIM capacitors (59 fF each) from the tank nodes to a switch, an NMOS switch of 24 um (six fingers of 4 um, L 0.15, about 33 ohm on) across the two inner nodes, two minimum NMOS pull-downs and two 100 kohm resistors from the inner nodes back to the tank nodes. When the cell is off, the resistors hold the inner nodes at the tank's own DC level. This keeps every junction reverse biased and keeps the inner nodes inside the rails, which biasing them to ``vdd`` would not do. A fixed 102 fF MIM (7 x 7 um) across the tank places band 0 above the top of the range on the drawn tank (Range on the extraction).

The switch gives a cell a Q of about 40 at 4 GHz, so the bank takes about a tenth of the tank's loss at band 15. The first cut's 8 um switch (Q about 14) took about a quarter, and the current-limited core then swung only 0.705 V there at ss (Swing). The wider switch has more off capacitance, which cost band 0 about 3.4% of frequency, and the fixed capacitor was made smaller to give it back. The bank still loads the tank more as cells switch in, and the swing falls from 1.40 V at band 0 to 1.13 V at band 15 (tt, 1.30 and 0.35 V). Each band bit's gates now carry three times the capacitance. The ``band3`` pin loads its driver with 154 fF low and 265 fF high, against 58 and 99 fF with the 8 um switches (bank alone, tank nodes held at 0.68 V, AC at 10 MHz, tt, schematic, by hand), and ``band0`` with an eighth of that. After a step on ``band3``, ``gate3`` reaches 99% of its level in 17.5 ns at ss, against 6.7 ns with the 8 um switches, well inside a search step of 128 reference cycles (same circuit, by hand).

Layout
^^^^^^

``layout/cap_bank.py`` draws the bank (``python3 layout/cap_bank.py build/gds/cap_bank.gds``) with the sizes of the schematic, 24 um switches in six fingers and a 7 um fixed MIM. The unit cell is drawn once as the cell ``cap_bank_unit`` and placed 15 times in one column at a pitch of 7.0 um, unit 1 (``band0``) nearest the tank pins and units 8 to 15 (``band3``) at the far end. Each unit is a mirror image about its vertical axis, with the tankp side on the left. The switch sits on the axis with its six 4 um fingers lying across the cell, and its two pull-downs beside it, all inside a ptap guard ring to ``vss``. The three inner contact strips are the tankp side and the four outer ones the tankn side, as the schematic's drain and source areas have it. On each side a met1 strap 3.1 um high runs from the strips' ends to a via stack (36 vias and 21 via2) under the MIM's bottom plate. The MIMs come next, and the 100 kohm bias resistors lie outside them as ten straight 9.8 um segments in series, joined by li at alternate ends. The met4 trunks of ``tankp`` and ``tankn`` run over the MIMs' top plates, 4.9 um wide and 13.4 um apart, from the pins at the bottom edge to the last unit, and a short met4 branch in each unit takes the bias resistor's tank end. The four gate lines and a ``vss`` line run on met2 down the middle of the column. Each unit's gate stub (met1 under all four lines) meets its own bit's line through one via, which the top cell places. The fixed MIM lies between the trunks at the pin end, its top plate under the tankp trunk and its bottom plate taken on met3 to the tankn trunk. The gate dividers lie at the far end: each 10 kohm resistor is one segment under its own gate line, and each 190 kohm resistor is twelve 15.55 um segments beside the column. The band, ``vss`` and ``vdd`` pins are on met2 at that edge. ``vdd`` is a pin only, as nothing in the bank uses it. Every place in the unit follows from the switch's width and finger count and the MIM's size, which are constants at the top of the script.

.. image:: ../cap_bank_layout.png
   :width: 480

The picture is made by ``$PYTHON_EXE doc/layout_png.py build/gds/cap_bank.gds doc/cap_bank_layout.png 480`` (KLayout) and is committed with that generator. The cell is 53.52 x 135.45 um, 7249.3 um2 (sign-off figure cap_bank.area_um2). The bias resistors take 42% of it and the dividers' end 14%. The checks below were run with ``signoff run`` on the oscillator's configuration cut to ``cap_bank`` alone, on the drawing of commit 63bfafb, and pass again on the 7 um fixed MIM in the whole CI run of commit 38ecb7b, which gives the pex figure.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc (``--only drc,lvs``)
     - no violation in the kit's KLayout deck and in Magic's full rules
   * - lvs (``--only drc,lvs``)
     - 114 devices and 8 ports match
   * - fault ``bank_gate_open`` (``--only drc,lvs,faults``)
     - caught by lvs: ``gate3`` lacks the three gates of unit 8
   * - pex (``--only pex``)
     - 618.5 fF of wiring (cap_bank.wiring_fF)

The capacitance on each pin node is the sum of every coupling capacitor on it in ``build/extracted/cap_bank.spice`` (``signoff extract``, capacitance only, drawing of commit 563b7bf). The gate lines carry 25.1 fF (``gate0``) to 54.9 fF (``gate3``), the band pins 1.1 to 1.3 fF, ``vss`` 276.5 fF and ``vdd`` 0.1 fF.

.. list-table::
   :header-rows: 1

   * - Node
     - Total (fF)
     - To vss
     - Across the tank
     - To its own side's inner nodes
     - Other
   * - ``tankp``
     - 78.0
     - 13.6
     - 5.1
     - 52.9
     - 6.4
   * - ``tankn``
     - 79.7
     - 15.3
     - 5.1
     - 53.0
     - 6.3

Most of the tank's figure is not wire. Magic counts the met4 over each capm as met4 over met3 and puts it beside the MIM device. The kit's own 5.3 um MIM, drawn by Magic's device generator and extracted alone, gets 2.91 fF that way, and our units get 3.5 fF each, which makes the 53 fF over 15 units. The 5.1 fF across the tank is the same count over the fixed MIM. The extraction therefore simulates each unit about 6% larger than the schematic. The wiring proper is the 13.6 and 15.8 fF to ``vss``, mostly the fringe of the two trunks. tankn carries 1.7 fF more because the fixed MIM's bottom plate hangs on it. The first cut (commit 0005e4a, 8 um switches) ran 7.9 um trunks over the plates' rims with the fixed MIM under the tankp trunk, and gave 93.8 and 96.4 fF.

Each inner node carries about 9.5 fF of wiring besides the count beside its MIM: 3.1 fF to ``vss`` (the MIM's own bottom plate gets 1.81 fF to the substrate in the extraction of the kit's MIM alone), 3.9 fF across the switch to the other side's inner node, 1.7 fF to the gate nets, and 0.8 fF to the neighbouring units. With the unit switched out, that capacitance stands in series with each MIM and adds to the bank's off capacitance, which is what the drawing costs at band 0 (below).

The bank alone was driven at 4 GHz with its tank nodes at 0.9 V and 1 V differential, schematic against extraction (one AC run by hand at tt, 3 s, of ``spice/cap_bank.spice`` and ``build/extracted/cap_bank.spice`` of commit 563b7bf).

.. list-table::
   :header-rows: 1

   * - Band
     - Differential C, schematic (fF)
     - Differential C, extracted (fF)
     - Differential G, schematic (mS)
     - Differential G, extracted (mS)
   * - 0
     - 203.3
     - 264.6
     - 0.008
     - 0.276
   * - 8
     - 393.8
     - 441.2
     - 0.208
     - 0.387
   * - 15
     - 560.4
     - 595.6
     - 0.382
     - 0.487

The drawing adds 35 to 61 fF across the tank, most at band 0, and also adds loss. At band 0 nearly all of the added 0.27 mS comes from the bias resistors: drawn as ten segments, each segment's model puts its own share of the poly's capacitance to the substrate on the inner nodes of the chain, where it loads the tank through the resistance, while the schematic's single 98 um device puts it at its two ends. With every capacitor of the extraction removed, the extracted devices alone still read 0.262 mS at band 0 and 0.414 mS at band 15. A real 98 um resistor is distributed, so the segmented figure is the nearer one.

The whole oscillator sees the same. The start-margin script was run at ss on the tree of commit 52f594b, whose circuits this drawing follows, as it stands and again with ``spice/cap_bank.spice`` replaced by the extraction of commit 63bfafb, the rest of the oscillator still its schematic (``python3 benches/blocks/vco_start.py ss --band B --vtune V``, by hand, about 10 s each, one ngspice at a time).

.. list-table::
   :header-rows: 1

   * - Band, vtune
     - Resonance, schematic / extracted bank (GHz)
     - Tank loss, schematic / extracted bank (mS)
     - Start margin, schematic / extracted bank
   * - 15, 0.35 V
     - 3.3881 / 3.3313
     - 3.344 / 3.574
     - 2.49 / 2.33
   * - 8, 1.30 V
     - 3.8479 / 3.7400
     - 2.605 / 2.925
     - 3.25 / 2.90
   * - 0, 1.30 V
     - 4.4701 / 4.2614
     - 1.761 / 2.190
     - 4.91 / 3.95

With the 9 um fixed MIM of that time, the drawn bank lowered band 0's resonance by 4.7% and band 15's by 1.7% at ss, and raised the tank's loss by 24% at band 0 and 6.9% at band 15. The fixed MIM is now set on the extraction of all three leaves (Range on the extraction).

The switch path's resistance is estimated by hand from the sheet and contact resistances of Magic's sky130A table, because pex gives capacitance only. A unit's tankp side adds 0.93 ohm (21 via2 0.16, 36 vias 0.13, the strap 0.09, the three inner strips' met1 0.24 and their 30 mcons 0.31 ohm) and its tankn side 0.79 ohm, where four outer strips share the current, so 1.7 ohm stands in series with the switch's 33 ohm, about 5% more loss in an on unit. The diffusion contacts (11 a strip, 185 ohm each in the table) are not counted, because the schematic's device has the same contacts and its model carries a source and drain resistance of its own. Each trunk is 1.1 ohm from the pins to unit 15 (24 squares of met4).

The kit's resistor model adds one head resistance for each device, so the segmented resistors simulate higher than the schematic at tt: 100.4 against 92.2 kohm for a bias resistor and 184.8 against 174.7 kohm for a divider's lower resistor (from the model's sheet and head resistances). The gates then sit at 0.949 of the band level instead of 0.947.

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

``benches/osc.py`` drives ``vtune`` through the lf cell (a source on ``cp_out``, preset off) and runs bands 0 to 15 at 0.35 and 1.30 V. In each run it saves the terminal voltages of every tank device (core, varactor, bank) over the 4 ns window and prints ``oxide_v_max``, the largest of \|vgs\|, \|vgd\| and \|vds\| and, for the bulk, 1.95 V less its margin to the nearer end of +0.3 to -1.95 V (taken against the lower terminal of an NMOS and the higher of a PMOS). The figures below are from the whole CI run of commit 38ecb7b, with the 24 um bank switches, the 185-to-1 tail and the 7 um fixed capacitor. The tank is the schematic and the prescaler on ``vco_buf`` is its extraction. Each run was one ngspice process at a time, one sign-off job a core, and its minutes are those that the bench prints. Every row is met at every corner, the clk_out duty and level rows included (50.41 to 50.99% duty).

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low_ghz
     - f_high_ghz
     - overlap_min
     - oxide_v_max (V), device
     - Minutes
   * - tt
     - 3.6294
     - 4.5924
     - 0.564
     - 1.800, settle inverter pfet gd (``vdd``), band 0, 1.30 V
     - 10.1
   * - ss
     - 3.5195
     - 4.5891
     - 0.494
     - 1.710, settle inverter nfet gs (``vdd``), band 0, 0.35 V
     - 9.2
   * - ff
     - 3.7111
     - 4.5590
     - 0.628
     - 1.890, top varactor group gs, band 0, 0.35 V
     - 11.2
   * - ss_cold
     - 3.5409
     - 4.6174
     - 0.478
     - 1.716, top varactor group gs, band 0, 0.35 V
     - 9.2
   * - ff_hot_low
     - 3.7517
     - 4.6495
     - 0.628
     - 1.710, settle inverter nfet gs (``vdd``), band 0, 0.35 V
     - 9.7
   * - limit
     - at most 3.85
     - at least 4.03
     - at least 0.25
     - at most 1.95
     -

On these schematic leaves band 15 lies 2.6% under 3.85 GHz at ff_hot_low and band 0 reaches 13.9% over 4.03 GHz at ss. The schematic carries none of the drawing's capacitance, and the drawn oscillator's own ends are 3.7% and 7.4% inside the limits (Range on the extraction). At tt, ss and ff_hot_low the largest reading is the full ``vdd`` across the settle inverter of the temperature group. At ff and ss_cold it is the top varactor group's gate to its channel at band 0 and 0.35 V, where the higher band 0 swings more, 1.716 V at ss_cold and still 0.23 V inside the model range. With the 8 um bank switches the bulk of a switched-in bank cell, whose inner node dipped about 90 mV under ``vss``, read 1.733 to 1.739 V at the three corners at 1.71 V, and with the 24 um switches it no longer reads above ``vdd``. With the first core the top varactor group set 1.928 V at ff.

The 24 um switches with the 9 um fixed capacitor (tree of commit 52f594b) had raised band 15 by 32 to 55 MHz and lowered band 0 by 23 to 41 MHz against the 8 um switches and the 10.1 um capacitor (the same bench on the tree of commit 7891cc1), and the smallest overlap rose at every corner (0.428 to 0.491 at ss), because the bank's steps are a smaller share of the tank.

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

Layout
^^^^^^

The varactor is drawn by ``layout/varactor.py``, a gdstk script that writes ``build/gds/varactor.gds``. The tank trunk runs up the middle of the cell, ``tankp`` and ``tankn`` on two 2 um met4 lines 2 um apart and 82 um long, with both ports labelled at the top end. The four groups sit along it, the low group nearest the ports, then the middle, top and temperature groups. Each coupling MIM lies beside the trunk with its met4 top plate strapped to it, and its met3 bottom plate carries the gate node out to the varactor, whose fingers are contacted on a gate bar. The gate resistor lies straight beyond the varactor, its near end 2.4 to 7.1 um from the diffusion and joined to the gate bar on met1. Every ``tankn`` part is the mirror image of its ``tankp`` part about the trunk's centre line, so both tank nodes see the same load. The channel nets (``vtune``, and ``tsource`` for the temperature group) and the bias taps run on met3 buses at the outer edges, ``vtune`` outermost, and a row of met2 lines below the end of the trunk joins the two sides. No wire crosses the trunk, so ``vtune`` needs no shield.

The ladder and the temperature group's bias sit below, inside a ptap guard ring to ``vss``. Xtnm1 and Xtnm2 are one row of 160 fingers of 10 um (netgen merges them back), Xtncap is two rows of four 18 um gates, and Xtpm shares one n-well with the settle switch and its inverter, with n-taps on three sides. The long resistors are upright 0.35 um segments of at most 50 um with their tops aligned, joined in series at alternate ends on met1, and the ladder stands beside them. Xtdec sits in the corner, its bottom plate on the ring.

.. image:: ../varactor_layout.png
   :width: 480

The picture is made by ``$PYTHON_EXE doc/layout_png.py build/gds/varactor.gds doc/varactor_layout.png 480`` (KLayout) and is committed with that generator. On the drawing of commit 5b1d5ec the cell is 23,926 um2 (sign-off figure varactor.area_um2). It passes the kit's KLayout deck and Magic's full rules with no marker, and its Magic extraction matches the schematic in netgen (43 devices and 6 ports), by ``signoff run CONFIG --only drc,lvs`` on a copy of the oscillator's configuration that lists only the varactor. Every drawn size is the schematic's except where the 5 nm grid rounds it: the low group's fingers are 5.665 um (33.99 um in all against 34) and the ladder's lengths are 0.975, 2.85 and 10.68 um against 0.974, 2.852 and 10.678 um.

The wiring comes from ``signoff extract signoff/vco.toml varactor`` (Magic, capacitance only, 1074 fF on every net together, sign-off figure varactor.wiring_fF). The table sums the coupling capacitors of the extracted netlist on each port node. ``tankp`` and ``tankn`` read the same to the last digit.

.. list-table::
   :header-rows: 1

   * - Node
     - Added (fF)
     - Largest parts (fF)
   * - ``tankp``, ``tankn``
     - 117.2
     - 105.0 to its own side's gate nodes (46.0, 12.4, 11.4 and 34.9 for groups 1 to 4), 9.2 to ``vss``, 3.0 across the tank
   * - ``vtune``
     - 67.4
     - 38.2 to ``vss``, 13.4 to the gate nodes, 9.2 to ``tsource``, 4.5 to ``low``, 0.19 to the tank
   * - ``vdd``
     - 106.7
     - 69.9 to ``vss``, 21.0 to ``tsource``, 10.6 to ``tpg``
   * - ``settle``
     - 1.8
     - 0.9 to ``vss``, 0.5 to ``settleb``

Only 9.2 fF to ``vss`` and 3.0 fF across the tank load it directly, about 7.6 fF differential together. The 105 fF to the gate nodes lies across the coupling MIMs and adds 4.3 to 4.6% to each coupling. It grows with the top plate's area (0.090 to 0.097 fF per um2 of met4 in every group), and a lone 20 x 20 um MIM drawn by the same script extracts 34.4 fF between its plates beside its 800 fF device (``signoff extract`` on a scratch cell, not committed). It is therefore Magic's met4 over met3 inside each MIM, a plate pair that the kit's MIM model already holds, counted twice, and a bench that simulates this extraction sees couplings about 4.4% larger than drawn. Each gate node also takes 6.0 to 12.7 fF to ``vss`` (mostly its bottom plate), which lowers the share of the tank swing at the gate. By the capacitive divider alone (a hand estimate from the model's MIM and the groups' ratios, not simulated) that takes 2.0, 2.9 and 3.9% off the slope of the low, top and middle groups, or 0.9% off, 0.5% on and 2.7% off with the extraction's added coupling. The oscillator's Kvco and range on the extraction come from the osc bench with the drawn leaves, which was not run here.

Bench and start-up
------------------

``benches/blocks/vco.sp`` holds the ``vco`` parent with ``benches/coil.spice``, ``vco_buf`` driving 20 fF and ``out_buf`` driving 200 fF (both on a supply of their own, so the core current is read alone), ``iref`` from a 20 uA sink and DC levels on ``band[3:0]`` and ``vtune``. It uses trap integration with a 4 ps maximum step. The oscillator starts from ``.ic v(tankp)=0.95 v(tankn)=0.85``, a 0.1 V differential offset around the tank's rest level, and reaches full swing within 1 ns. The tail gate, the varactor gates and the tank's DC level take longer, so the frequency is measured over 30 cycles from 50 ns. In a 140 ns run at tt (band 8, 0.8 V) the frequency moved by 1.6 MHz after 50 ns, which is about 13 mV of ``vtune``. The loop bench should start its own oscillator the same way and leave it 50 ns before it trusts the frequency.

``benches/blocks/vco_sweep.py CORNER`` runs the bench for each band at ``vtune`` 0.35, 0.8 and 1.30 V (and 0.75 and 0.85 V for Kvco at 0.8 V on chosen bands) and prints the band table, the overlap of each adjacent pair and the range. The overlap of two bands is the frequency range they share as a share of the smaller of their two spans.

Results
-------

The present circuit (the low-threshold core with its 185-to-1 tail, bank switches of 24 um and a 7 um fixed MIM, varactor taps from the 7.2 kohm ladder, the top group at 0.93 of ``vdd`` with a coupling of 1.5, the temperature group with its filtered bias, and bank switch gates at 0.95 of the band level) gives the figures below. The osc, drift and noise rows are those of the whole CI run of commit 38ecb7b (schematic leaves, extracted prescaler), and the rows marked extracted come from the same run's oscillator configuration. The swing and start-margin rows come from ``vco_start.py --running`` on the tree of commit 52f594b, with the 9 um fixed MIM (Final circuit on the osc bench, Swing and Range on the extraction give all five corners). The Kvco row comes from ``vco_sweep.py`` on the same tree. The step rows come from earlier runs with the first core and with the tank started from ``.ic`` values, and were not run again on this core.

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
     - 3.6294
     - 3.5195
     - 3.7111
     - at most 3.85
     - osc bench
   * - Highest frequency, band 0 at 1.30 V (GHz)
     - 4.5924
     - 4.5891
     - 4.5590
     - at least 4.03
     - osc bench
   * - Lowest frequency, extracted (GHz)
     - 3.4622
     - 3.3630
     - 3.5316
     - at most 3.85
     - ends bench
   * - Highest frequency, extracted (GHz)
     - 4.2184
     - 4.2145
     - 4.1853
     - at least 4.03
     - ends bench
   * - Smallest overlap of adjacent bands
     - 0.564
     - 0.494
     - 0.628
     - at least 0.25
     - osc bench
   * - ``oxide_v_max`` (V)
     - 1.800, settle inverter
     - 1.710, settle inverter
     - 1.890, top varactor group
     - at most 1.95
     - osc bench
   * - Smallest peak differential swing, extracted (V)
     - 1.0922
     - 0.8804
     - 1.2223
     - at least 0.8
     - swing bench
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
     - 0.033
     - not run
     - not run
     - at most 0.08
     - drift bench (see Temperature)
   * - Integrated jitter, 10 kHz to 40 MHz (ps, estimate)
     - 0.3355
     - not run
     - not run
     - at most 1.5 (stretch 1.2)
     - noise bench

The range, overlap and device rows are met at all five corners, on the schematic and on the extraction. On the extraction band 15 at ff_hot_low lies 7.4% under 3.85 GHz and band 0 at ff 3.9% above 4.03 GHz (3.7% with MIM high), so the 5% margin of the frequency plan holds at the bottom and not quite at the top. Kvco over the lock points that the search can leave spans 93.5 to 152.2 MHz/V at ss_cold (model bench on the schematic leaves, CI run of 38ecb7b), against the 10% aim, so the bandwidth row is missed at ff and ss_cold (Loop model).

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

Layout
------

``vco_core`` is drawn by ``layout/vco_core.py``, a gdstk script that writes ``build/gds/vco_core.gds`` (``make layout``). The device sizes are constants at the top of the script, so a new tail width is one line there and one in the schematic.

The two cross-coupled pairs sit on the cell's vertical axis, the NMOS pair at the bottom in a ptap ring and the PMOS pair above it in the ntap ring that also holds the tail. Each pair is one diffusion row of units, a unit being two gates around one drain, and the units of the two devices alternate (Xn1, Xn2, Xn1 and so on, ten units in the NMOS row and eight in the PMOS row). A row is therefore the same after a half turn with tankp and tankn swapped. The met1 rail along the top of a row is tankn. It joins the upper gate bars of Xn1 (or Xp1) to the drains of Xn2 (or Xp2), and the rail along the bottom is tankp, which does the reverse. Every gate is contacted at its other end too, on a poly bar one level further out whose met2 line belongs to the same net. A 10 um finger fed from one end has four times the gate resistance, and the capacitance-only extraction would not show it (see below). The sources meet on a met2 strap across the middle of each row, on ``vss`` below and on the tail node above.

Two met3 buses, 2 um wide, run from the bottom edge of the cell up over both rows, tankp at x = -2.5 um and tankn at +2.5 um, and take each rail and line through a via stack. Their ends on the bottom edge are the tank ports, side by side and equally long, and the half-turn symmetry makes each bus cross the same wiring as the other. The tail (24 fingers of 23.1 um) lies above the PMOS pair. Its drains meet on a met2 strap that a 1.5 um met3 riser on the axis joins to the pair's source strap. Xct1 lies to the right of the tail, with its met4 top plate strapped to the riser and its met3 bottom plate taken to the tail's ``vdd`` strap. To the left lie the filter capacitor (two rows of four 10 x 10 um gates in their own ntap ring), the diode and Xoff under it in the same n-well, the settle switch with a ptap of its own, and Xfilter as 49 straight segments of 40 um of res_high_po_0p35 joined by met1 at alternate ends. ``tgate`` runs on met2 from the settle switch through the filter capacitor's ring to the tail's gate bar and the resistor's last segment.

.. image:: ../vco_core_layout.png
   :width: 480

The picture is made by ``$PYTHON_EXE doc/layout_png.py build/gds/vco_core.gds doc/vco_core_layout.png 480`` (KLayout) and is committed with that generator.

The figures below are from the drawing of commit 0740ff4, with the tail at 555 um, checked with a copy of the oscillator's configuration that lists ``vco_core`` alone (``signoff run CONFIG --only drc,lvs -v``, then ``--only pex`` and ``signoff extract CONFIG vco_core``). The cell is 7640.5 um2 (vco_core.area_um2). It passes the kit's KLayout deck and Magic's full rules with no marker, and its Magic extraction matches the schematic in netgen (11 devices and 7 ports). The extraction holds 613.4 fF of wiring (vco_core.wiring_fF). The capacitance that the drawing adds to each tank node is the sum of the coupling capacitors of ``build/extracted/vco_core.spice`` on that node:

============================  ==========  ==========
Tank node to                  tankp (fF)  tankn (fF)
============================  ==========  ==========
``vss``                       25.75       26.15
``vdd``                       4.35        4.42
tail node                     15.88       15.56
``tgate``                     0.14        0.08
``settle``                    0.02        0.01
the other tank node           15.40       15.40
total                         61.53       61.60
============================  ==========  ==========

The two nodes differ by 0.07 fF in total, and by at most 0.39 fF to any one net (``vss``). Across the tank this is 38.5 fF (15.40 fF plus half of the 46.1 fF that each node has to the rest), where the schematic had carried two 5 fF estimates to ``vss``, now removed. Since 50 fF across the tank takes about 3% of the range, the core's wiring takes about 2.3% (estimate). The oscillator's rows have not been run on this extraction. Most of the figure is the fringe between each gate finger and the contact stripes beside it, since every gate lies between a drain of the other tank node and a source on ``vss`` or the tail node. The buses count for little: at half their width each node had 2.1 fF less (Magic run by hand on the drawing of commit 59696bd, before the outer gate bars). The outer gate bars and their lines added 8.5 fF to each node, 4.8 fF of it between the nodes. The drawing of commit 59696bd, which fed each gate from one end, gave 53.01 fF on tankp and 52.98 fF on tankn by the same commands. The other ports carry 15.9 fF (``iref``), 4.1 fF (``en``), 3.8 fF (``settle``), 434.9 fF (``vdd``) and 333.9 fF (``vss``), and the inner nodes 175.0 fF (tail) and 89.3 fF (``tgate``). Every port has its pin on the bottom edge, beside the tank ports, except ``vdd``, which is labelled on the top of the tail's ring.

The gate resistance is an estimate from the kit's 48.2 ohm per square of poly, since no sign-off run sees it. Contacted at both ends, Xn1 has 27 ohm and Xp1 14 ohm, against 107 and 57 ohm when fed from one end. With the gate capacitance of the operating point (75 and 143 fF, from an ``op`` run by hand at tt with gates and drains at 0.9 V and the PMOS sources at 1.5 V) each tank node then sees about 3.6 kohm to AC ground at 4 GHz, against about 0.9 kohm from one end. Beside the tank's own loss at band 15 at ss, about 0.25 kohm differential if the 0.70 V swing of Core comes from about 2.2 mA, that is about 3.5% more loss, against 14% from one end (estimates). Shorter fingers would take most of the rest.

The drawing's failures, with cause and fix:

- The first extraction shorted ``vdd`` to ``vss``. The settle switch's ptap strap ran to the NMOS pair's ring on met1 across the PMOS pair's ntap ring. It now runs below that ring.
- The pair rows were first drawn with half their units, because the script took one device's finger count as the number of unit pairs. The NMOS row's ptap ring then lay under the tankn bus's via stack and shorted tankp and tankn to ``vss``. A row now has as many units as one device has fingers.
- The first runs of the kit's deck and Magic's rules found contacts 0.185 um apart (mcon needs 0.19) where cut positions had been rounded one edge at a time, contacts crowded at the guard rings' corners, resistor heads whose met1 stopped short of their contacts, and gate pads whose met1 missed the second contact of a wider poly bar. Cuts are now placed on the 5 nm grid as whole squares, kept 0.25 um from ring corners, and covered by met1 with the kit's enclosures.

Open points
-----------

- The smallest swing on the extraction of the three drawn leaves is 0.8804 V (ss, band 15, 0.35 V), 10% over the vco_swing row (whole CI run of 38ecb7b; Swing on the extraction). The schematic's 0.924 V there was read with the 9 um fixed MIM.
- With the tail at 185 to 1 and the wider bank switches the drift bench's shift at tt rose from 0.010 to 0.035 V, and its largest excursion (the 27 C reading) to 0.071 V, 9 mV inside the row's 0.08 V. The temperature group, in the varactor, was not trimmed again. The drift was not run at ss or ff.
- Kvco spreads from 107 to 147 MHz/V over the window and the corners (band 7, tree of commit 52f594b), against the 10% aim.
- With the drawn bank in place of its schematic (9 um fixed MIM), band 0's resonance fell by 4.7% at ss, mostly through the wiring on the units' inner nodes, and the tank's loss rose by 24% at band 0 and 6.9% at band 15 and 0.35 V (start-margin script on the circuits of commit 52f594b, Layout under Capacitor bank). Part of the loss comes from the 100 kohm bias resistors, which load the tank through their own capacitance to the substrate (0.26 mS at band 0 at tt from the extracted devices alone). The same resistance in the kit's res_xhigh_po, about a sixth of the length, should cut that part, which has not been tried.

Failures
--------

- The first cut put 100 kohm gate resistors on 2.4 pF couplings in the varactor and a 100 kohm, 0.85 pF filter on an L 0.5 tail gate. After start-up its frequency drifted by 20 MHz over 350 ns (band 8, tt). With the gate resistors at 15 kohm and the filter at 30 kohm the core current still fell from 3.04 to 2.57 mA over 140 ns. The tail node moves when the oscillation starts and pulls the tail gate through 2.9 pF of gate capacitance, which the filter let recover only slowly. The filter was removed and the tail went to L 0.3, so the diode recharges the gate within about 10 ns.
- A first varactor of three groups at 0.5, 0.75 and 1.0 times ``vdd``, with coupling only 3.5 times the varactor, gave a Kvco of 130 MHz/V near 0.75 V that fell to 64 MHz/V at 1.30 V (band 8, tt). The top group cannot be biased above ``vdd``, so the groups were resized from the large-signal capacitance curves and the coupling was doubled.
- With the tail at 140 times the diode the core settled at 2.2 mA instead of 2.8 mA, because the swing pulls the tail toward triode. The ratio was then 200.
- At ss_cold (ss, 1.71 V, -40 C, passives high) the oscillator did not start at bands 14 and 15, nor at band 13 below 1.30 V. The standard-threshold pairs' thresholds (0.79 and 0.92 V) took about the whole 1.71 V at -40 C, and the tail fell to 0.51 mA. The pairs are now low-threshold devices (nfet_01v8_lvt 100 um, pfet_01v8_lvt 80 um at L 0.35) and the tail mirrors 175 to 1, so the core's negative conductance is 2.60 times the tank's loss at band 15 and 0.35 V at ss_cold, the core draws 2.64 to 2.73 mA running at tt, and every band starts at both ends of the tuning window at all five corners (Start margin, Final circuit on the osc bench).
- The temperature group's ``tbias`` seemed to rise by about 70 mV under oscillation. It fell instead when the tank's mean dropped by 0.1 V at start-up, through the group's coupling capacitors and gate resistors onto a node with no capacitor and 61 kohm behind it, and then recovered with a time constant near 110 ns. The node also carried its noise up to a corner near 1.3 MHz. The multiplier was scaled by 8, a 100 kohm and 12 pF low-pass now feeds the gates, and a switch on ``settle`` bypasses its resistor while the oscillator starts (Temperature, Bias of the temperature group).
- Varactor layout: the lvs check found 81 unmatched nets in the VGS multiplier, and met1.2 a gap at each of its source fingers. Each finger's drop to the tap below began at the diffusion edge, while the finger's met1 strip began 0.06 um inside it, so every source was left open. The drop now starts at the strip's own end.
- Varactor layout: the pmos gate contacts stood 0.19 um from their p diffusion, where Magic's rules ask 0.235 um (licon.9 with psdm.5a). The contacts of p devices now sit 0.045 um further out.
- Varactor layout: Xtpm's far fingers lay more than 15 um from an n-tap (LU.3) while the only tap ran below the device. N-taps now flank it on both sides.
- Varactor layout: the low group's 5.665 um fingers put its gate line off the 5 nm grid, and a via2 snapped edge by edge came out 0.195 um wide (via2.1a). Centres are snapped before sizes are added. The body-tie strip also stood 0.27 um from the gate resistors' implant (psdm.1) and was moved 0.7 um off.
- At ss the tank was current limited at the bands with most of the bank switched in, and band 15 swung only 0.705 V peak differential at 0.35 V, under the 0.88 V that the schematic must keep for the drawn oscillator's 0.8 V row. The 8 um bank switches gave about a quarter of the tank's loss there, and the bias block's reference is 20% lower at ss than at tt, so a wider tail alone passed the 3 mA budget at tt (Oscillator swing attempt 1). The switches are now 24 um, the tail mirrors 185 to 1 and the fixed bank capacitor is 9 um square, so band 15 swings 0.924 V at ss, the core draws at most 2.85 mA running at tt, and the start margin at ss rose from 1.93 to 2.49 (Swing).
- Bank layout: the first drawing failed the kit's KLayout deck on rpm.1a (rpm under 1.27 um on the single-segment divider resistors), rpm.2 (rpm closer than 0.84 um between neighbouring units' resistors and between a side's two divider resistors) and psdm.1, because each resistor had its own rpm and psdm with a 0.2 um margin. The rpm, psdm and npc are now drawn once over each group of neighbouring segments, over the unit's whole height so that the units' layers abut, and 0.46 um across the outer segments.
- Bank layout: the next drawing left 48 poly contacts of the left divider resistors without npc, and lvs found them open, because the implant box of the mirrored side was built from unsorted corners. The dividers' rpm also stood 0.57 um from the array's. The box's corners are now sorted and the dividers sit 0.5 um further out.
- Bank layout: drawn with the 24 um switches in six fingers, the met1 straps grew past 3 um and then needed 0.28 um to the other net's strips (met1.3a and m1.3ab), the ring's contact rows came out 0.165 um wide or apart where a row's centre fell between grid points (licon.1, licon.2), and unit 1's gate via lay below the start of the gate lines (met2.5). The straps now stand 0.28 um from the strips, each cut row's first centre is snapped before the pitch is added, and the lines start below the first unit's stub.
- On the extraction of the three drawn leaves band 0 at 1.30 V missed 4.03 GHz at ss and ff (4.0127 and 4.0294 GHz) and at tt and ff with the resistors and MIM high (4.0010 and 3.9872 GHz), and at ``vmid`` it read up to 4.87 counts slow, so the search could fail band 0 with 4.000 GHz inside the window. The 9 um fixed MIM had been sized on the schematic, and the drawing lowers every band by about 7.5%. The fixed MIM is now 7 um square, set on the extraction, and the oscillator's configuration holds both ends of the range and band 0's count on it (Range on the extraction).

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
