Drift attempt 1: a temperature group in the varactor
====================================================

The band is chosen once and then held while the die warms from -40 to 125 C, so the loop must keep 4.000 GHz on ``vtune`` alone. A lock point may sit 0.42 V from vmid, which leaves 0.08 V for the drift. Before this attempt the drift bench (``benches/drift.py``, process tt, schematic) gave band 7 at -40 C with ``vtune`` at 0.852 V, 1.034 V at 27 C and 1.259 V at 125 C, a shift of 0.41 V.

This attempt adds a fourth group to ``varactor``. It does not see ``vtune``. Its gate bias falls and its channel bias rises with temperature, so its capacitance falls by about as much as the rest of the tank gains. The three tuning groups and their ladder are unchanged.

Cause
-----

We first checked whether the varactor's own threshold explains the drift. The nfet threshold (w 5, l 0.5) falls from 0.690 to 0.538 V between -40 and 125 C at zero source bias and from 0.871 to 0.739 V with the source at 1.0 V, about 0.8 mV/K. Every figure in this section is from the schematic at process tt and 1.8 V, on the oscillator bench deck (band 7, ``vtune`` 1.0 V), with the three ladder taps replaced by sources at their own voltages (0.756, 1.002 and 1.8 V) so that they could be moved.

.. list-table::
   :header-rows: 1

   * - Run
     - -40 C (GHz)
     - 125 C (GHz)
   * - Committed varactor
     - 4.01892
     - 3.96928
   * - All group biases 0.135 V lower at 125 C
     -
     - 3.98273

Lowering every gate bias by the threshold's own fall recovers only 13.5 of the 49.6 MHz. A bias that tracks the threshold exactly would therefore still leave about 0.30 V of drift, so that fix was not built.

To find the rest we drove each leaf with a 4 GHz differential sine around the tank's mean level (0.665 V, 0.733 V peak on each side, the swing at -40 C) and took the capacitance from the fundamental current.

.. list-table::
   :header-rows: 1

   * - Leaf
     - -40 C (fF)
     - 125 C (fF)
     - Change (fF)
   * - ``vco_core`` with the bias block
     - 212.8
     - 247.3
     - +34.5
   * - ``vco_core`` with an ideal 20 uA at ``iref``
     - 209.0
     - 243.0
     - +34.0
   * - ``varactor`` at ``vtune`` 1.0 V
     - 66.8
     - 70.9
     - +4.2
   * - ``cap_bank`` at band 7
     - 455.8
     - 454.9
     - -1.0
   * - ``vco_buf``, prescaler and ``out_buf``
     - 3.4
     - 3.4
     - 0.0

The ideal-current row used 0.70 V peak. The cross-coupled pair dominates, and it does so with a fixed tail current, so the rise belongs to the pair's devices and not to the bias. We expect that its lower threshold keeps each device in inversion for more of the cycle, but this was not separated further. The swing also falls from 1.47 to 1.35 V peak differential between -40 and 125 C, which lowers the core's share a little. The MIM capacitors have no temperature coefficient in the PDK models. The sine drive overstates the total (about 30 fF against the 20 fF that the 1.24% frequency shift implies), but the split is clear. The core gives about seven eighths of the drift and the varactor one eighth.

Design
------

The new group is a pair of nfet_01v8 varactors (28 um, L 0.5) coupled to ``tankp`` and ``tankn`` by 20 x 20 um MIM capacitors, like the tuning groups. Their gates are biased at ``tbias`` through 15 kohm and their source and drain sit on ``tsource``.

- ``tbias`` comes from a VGS multiplier. A 200 um nfet in weak inversion holds three times its VGS across a 408 k and 204 k divider, and a 153 k resistor from ``vdd`` feeds it.
- ``tsource`` comes from the PMOS version. A 200 um pfet in weak inversion holds 1.5 times its VGS below ``vdd`` and a 102 k resistor to ``vss`` feeds it. A 0.8 pF MIM returns the channel's second-harmonic current to ``vss``.

At tt the gate bias falls from 1.39 to 1.05 V and the channel bias rises from 0.42 to 0.83 V between -40 and 125 C, so the gate drive falls by about 0.75 V, far more than the group's own threshold. The group's large-signal capacitance is nearly linear in its gate drive over this span (about 1 fF/V per um of width under the tank swing), so it cancels a drift that is itself nearly linear in temperature. Driven alone with the same sine as above (tt, 1.8 V), the group gives 43.5 fF at -40 C, 34.8 fF at 27 C and 21.7 fF at 125 C, and its bias networks draw 7.0, 9.3 and 12.5 uA. The new gates swing between 0.65 and 2.00 V at -40 C, so they peak 0.2 V above the rail with 1.6 V to their channel, less than the top tuning group.

Results
-------

Every figure is from the schematic. The drift figures come from ``python3 benches/drift.py tt``, run on a copy of the cells and again with the new leaf in place, with the same result. The range rows come from ``benches/osc.py`` at the corner named, run on a copy of the cells with the new leaf.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Committed leaf
     - With the temperature group
   * - Drift, ``vtune`` at -40, 27 and 125 C (V)
     - tt
     - 0.852, 1.034, 1.259 (band 7)
     - 0.678, 0.680, 0.666 (band 5)
   * - Drift, shift (V)
     - tt
     - 0.41
     - 0.013
   * - Lowest, band 15 (GHz)
     - tt
     - 3.5349
     - 3.4912
   * - Highest, band 0 (GHz)
     - tt
     - 4.4932
     - 4.3973
   * - Smallest overlap
     - tt
     - 0.476
     - 0.478
   * - Lowest, band 15 (GHz)
     - ss
     - 3.3723
     - 3.3664
   * - Highest, band 0 (GHz)
     - ss
     - 4.3768
     - 4.3586
   * - Smallest overlap
     - ss
     - 0.420
     - 0.418
   * - Lowest, band 15 (GHz)
     - ff
     - 3.6973
     - 3.5766
   * - Highest, band 0 (GHz)
     - ff
     - 4.6056
     - 4.3694
   * - Smallest overlap
     - ff
     - 0.529
     - 0.535

The committed range figures are those of the oscillator's block notes (Results), from ``benches/blocks/vco_sweep.py``, which ran all 16 bands at tt but only six at ss and ff. The committed drift figures are from the drift bench run before the change. Neither was repeated here. The new column ran all 16 bands at every corner, and every row meets the specification's limits (band 15 at most 3.85 GHz, band 0 at least 4.03 GHz, overlap at least 0.25). The drift shift is 0.013 V against 0.08 V.

Kvco was taken from ``vtune`` 0.75 and 0.85 V on the band nearest 4.0 GHz (oscillator bench deck, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Leaf, band
     - Kvco (MHz/V, at GHz)
   * - tt
     - committed, band 7
     - 123.1 at 3.972
   * - tt
     - new, band 5
     - 127.5 at 4.015
   * - ss
     - committed, band 5
     - 134.3 at 3.990
   * - ss
     - new, band 4
     - 135.4 at 4.009
   * - ff
     - new, band 6
     - 118.9 at 3.987

Scaled with the cube of frequency, the group leaves Kvco where it was. At ss both leaves give about 134 MHz/V at 4.0 GHz, which is 12% above 120 MHz/V and above the 132 MHz/V that the block notes scaled from band 7. The local Kvco over the whole window was not run with the new leaf.

Why it works
------------

The group adds about 35 fF of differential capacitance at 27 C, which moves the bands down by 1.2% (band 15) to 2.1% (band 0) at tt. This costs no tuning slope at 4.0 GHz, because the total tank capacitance there is set by the coil and the tuning groups are unchanged. At ss (125 C) the group is near its smallest, so the top of the range barely moves, and at ff (-40 C) it is near its largest, which moves band 15 further below 3.85 GHz. Because the group does not see ``vtune``, it shifts the whole tuning curve and leaves its shape alone.

Open points and the next attempt
--------------------------------

- The compensation holds only as long as the core's drift stays what it is now. A change to the pair's size or current must be followed by a new run of the drift bench, and the group's width must be trimmed again (about 0.8 fF of drift per um).
- The drift was run at tt only. It should also be run at ss and ff, where the bias networks sit at other points of their curves, and at 1.71 and 1.89 V. The group also moves with ``vdd``, because ``tsource`` follows it (about 0.18 V of channel bias from 1.71 to 1.89 V).
- The tuning group's own threshold still moves its curve by about 0.1 V over temperature. A second attempt could bias the tuning ladder from a diode-connected nfet as well, which would let the temperature group shrink by about an eighth.
- The gate peaks of the new group were measured with the group driven alone at tt. They should be measured in the oscillator at ff with the other overstress figures.
- Kvco at ss is about 134 MHz/V at 4.0 GHz with either leaf, outside 120 MHz/V plus 10%. The temperature group does not cause this, but it is not fixed either.
