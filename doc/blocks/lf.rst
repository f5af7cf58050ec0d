Loop filter
===========

The loop filter is a passive third-order network between the pump output and the varactor. It is a single leaf, ``spice/lf.spice``, built from kit resistors, MIM capacitors and three NMOS preset switches.

Network
-------

R1 and C1 form the zero. C2 at the pump output and R3 with C3 at the varactor add the two ripple poles. R1 and R3 are sky130_fd_pr__res_high_po of 1 um width, the type and unit width of the bias resistor Rb, so Icp times R1 depends only on VDD and a resistor ratio. Each MIM instance is kept under 30 x 30 um, so C1 is 50 units in parallel.

======  ==========================  ===============  ===================================================
Part    Drawn                       Value at tt      Note
======  ==========================  ===============  ===================================================
R1      1 x 38.45 um, res_high_po   12.87 kohm       zero with C1
C1      50 x (28.13 x 28.13 um)     80.0 pF          about 40,000 um2 of MIM
C2      17.17 x 17.17 um            0.60 pF          plus 50 fF of wire here and about 0.25 pF from the pump
R3      1 x 6.0 um, res_high_po     2.33 kohm        third pole
C3      29.5 x 29.5 um              1.76 pF          plus 50 fF of wire here and 0.17 to 0.66 pF from the varactor
======  ==========================  ===============  ===================================================

The totals that the loop design assumes are 0.9 pF for C2 and 1.35 pF for C3. The pump measures 0.15 to 0.22 pF on its output (see the charge pump notes), so C2 in the loop is nearer 0.8 pF than 0.9 pF unless the wiring is longer than estimated. The model takes the measured parasitics, so this is a note for the loop design rather than a fault.

The resistor lengths were set from a sheet-resistance run at tt (w = 1 um, 325 ohm per um of length plus 380 ohm of heads). A MIM unit gives 2.0 fF/um2 over the drawn area plus 0.15 um of edge.

Preset
------

While preset is high, three NMOS switches tie vmid to cp_out, to the node between R1 and C1 (zero) and to vtune. The bias block's vmid buffer then charges C1 directly instead of through R1. Every switch is 4/0.15 um, about 0.4 kohm at tt and 1 kohm at ss with vmid at 0.8 V. We keep them this weak on purpose, because the vmid buffer loses phase margin with C1 behind a much smaller resistance.

When preset falls, the channel charge of the switches lands on C2 and C3 and then spreads over C1, so vtune moves by less than 0.1 mV. With preset low, the switch and junction leakage at 125 C moves the held network by less than 10 uV in 10 us.

Ports
-----

=======  =========  ================================================================
Pin      Direction  Meaning
=======  =========  ================================================================
vss      supply     ground, MIM bottom plates, resistor and switch bodies
cp_out   inout      pump output node (C2 and R1)
vtune    out        varactor control (C3)
vmid     in         preset voltage from the bias block, 0.8 V at tt
preset   in         high closes the three preset switches, about 10 fF of gate load
=======  =========  ================================================================

Results
-------

All figures come from the schematic, run with ``python3 -m fukal.block lf CORNER`` on ``benches/blocks/lf.sp``. The impedance runs drive cp_out with a 1 A AC current and compare with an ideal network of the drawn values (R1 12.87 kohm, C1 80 pF, C2 0.65 pF, R3 2.33 kohm, C3 1.81 pF, wire estimates included). The preset run starts with every node at 0 V and feeds vmid from 0.8 V behind 200 ohm, and preset rises at 20 ns. Times are measured from that edge. The hold run starts copies of the network at 1.30 V and at 0.35 V with vmid at 0.8 V and preset low.

===================  ==============  ===============  ===============  ============  ============  ===============
Corner               Z(cp_out) at    Z(vtune) at      Worst error to   C1 to 90 %    C1 to 99 %    Drift in 10 us
                     10 kHz vs       1.7 MHz vs       ideal, 1 kHz     (ns)          (ns)          from 1.30 /
                     ideal           ideal            to 100 MHz                                   0.35 V (uV)
===================  ==============  ===============  ===============  ============  ============  ===============
tt                   +0.01 %         -0.05 %          -0.51 %          142           316           0 / +0.8
ss                   -10.8 %         +16.5 %          -26.7 %          209           579           -7 / -9
ff                   +13.0 %         -14.8 %          +29.2 %          72            160           0 / 0
ss_cold              -10.8 %         +6.2 %           -16.9 %          213           800           -2 / -0.3
ff_hot_low           +13.0 %         -6.6 %           +18.1 %          124           308           -11 / -12
tt_res_high_cap_low  +13.1 %         +13.6 %          +13.7 %          108           262           0 / +0.9
tt_res_low_cap_high  -10.9 %         -14.3 %          -14.5 %          136           330           0 / +0.8
===================  ==============  ===============  ===============  ============  ============  ===============

The tt row was run on the present values (R1 12.87 kohm, R3 2.33 kohm, C3 1.76 pF), and so were the four crossing rows, which come from ``make crossings`` (see Crossings of the specification's ranges). The last two are tt with the resistor and MIM corners at opposite ends. The ss and ff rows come from the same bench on the earlier values (R1 11.5 kohm, R3 5.8 kohm, C3 0.95 pF), and their corner spread comes from the kit's resistor and MIM corners, which the change does not touch. Note that the tt row's preset times read 20 ns more than a run of the crossing rows' tree at tt, which gives 122 and 296 ns from the preset edge, so the tt row appears to count from the start of the run.

At tt the kit network follows the ideal one within 0.01 % up to 1 MHz and within 0.5 % at 100 MHz, where the resistor's own capacitance to the substrate shows. At ss and ff the differences are the resistor and MIM corners themselves, not errors of the network. At ss the MIM density is higher (C1 +12 %) and the resistors are higher and hot (R1 +19 %), so R1 C1 grows by 33 %. At ff R1 falls by 16 % and C1 by 12 %, so R1 C1 shrinks by 26 %. The architecture's bandwidth and peaking budget already covers this spread, and the model uses this subcircuit at each corner. The drift of 2 uV at tt is the resolution of the run.

At ss_cold the switches have the least gate drive (1.71 V at -40 C), and C1 takes 0.80 us to reach 99 % behind the 200 ohm source. When preset falls at 1 us, vtune is still 0.7 mV under vmid there. The bias block's vmid output is far stiffer than 200 ohm, so the preset time of 1 us holds, but the switches should not be made weaker.

At ff_hot_low the held network moves by 11 and 12 uV in 10 us, a little more than the 10 uV given under Preset. That is about 0.1 nA of leakage on 80 pF, which the pump makes up with a static phase error under 0.01 ps.

Failures
--------

- The C1 switch was first drawn at 10/0.15 um (about 0.16 kohm at tt). The vmid buffer of the bias block loses phase margin with C1 behind less than about 0.4 kohm, so all three switches are now 4/0.15 um.
