Loop model
==========

The model is a behavioural ngspice deck of the whole loop that runs next to the transistor loop. It starts in lock, delays the reference by 100 ps after t_step, and gives the phase error of every reference cycle. Its filter is the lf subcircuit itself, loaded with the kit models of the corner, and everything around it is behavioural with parameters taken from the block runs at the same corner. A linear phase-domain model built from the same parameters gives the closed-loop bandwidth and peaking and predicts the step response, so the two can check each other.

The deck is written by ``model/loop_model.py`` and the oscillator is ``model/oscillator.va``, compiled by OpenVAF into ``build/model/oscillator.osdi`` the first time it is needed and loaded with ``pre_osdi`` in the deck's control block.

Transient model
---------------

The oscillator integrates only its excess frequency, so the idt state stays small, and adds the nominal phase in closed form:

.. math::

   f(v) = c_0 + c_1 (v - v_{mid}) + c_2 (v - v_{mid})^2 + c_3 (v - v_{mid})^3

   \phi(t) = c_0 t + \phi_0 + \int_0^t \left(f(v_{tune}) - c_0\right) d\tau

   v_{out} = \sin(2 \pi \phi)

vtune draws no current. The oscillator output goes through an adc_bridge into a d_fdiv of N with its rise and fall delays set to the divider delay. The phase detector is two d_dff with their data tied high, clocked by the reference and by fdiv, and reset through a d_and. The AND delay is set so that the narrow pulses in lock last exactly the measured reset pulse width (clock to output 10 ps in each flop). A dac_bridge turns up and dn into 0 to 1 V ramps of 50 ps, and a B source drives I = I_up v(up) - I_dn v(dn) into cp_out. The lf subcircuit is placed with preset tied low and vmid from a source, and the pump and oscillator parasitics are added on cp_out and vtune as plain capacitors.

The reference is a PWL clock at fref with 50 ps edges, and every edge after t_step moves late by the step. Each rising edge has a PWL corner at its midpoint and the bridge threshold sits 0.1 mV below it, so the reference edge lands on that breakpoint.

An adc_bridge fires at the first time point past a crossing, so it would add up to a full time step of error to every feedback edge (2 ps at a 2 ps step, which is 2% of the step). To avoid that, the oscillator bounds the next time step with ``$bound_step`` so that the step lands 50 fs past the next rising crossing. The largest time step then only has to keep the output sampled low between two rising crossings, and it must stay under a quarter of the oscillator period. Every bridge adds 1 ps (a 1 fs delay came out as 1 ps here), which is the same on the reference and the feedback path.

The loop starts in lock. Every filter node starts at vtune0 (``.ic`` on cp_out and vtune, and the operating point carries it through R1 to C1). The divider starts at a count just past its high count (17 with 16 high for N = 32, 16 with 15 high for N = 31), so fdiv is low at time zero and first rises at oscillator edge 15, counted from zero. The oscillator starts at phase -0.25, so its edges come at (k + 0.25)/f(vtune0). The first reference edge is placed on the first feedback edge less the static offset of the pump, which for unequal currents is

.. math::

   t_{off} = t_{reset} \frac{I_{dn} - I_{up}}{\min(I_{up}, I_{dn})}

The runner checks that every reference edge landed where it was placed and raises on any failed run.

Parameters
----------

==============  ======  ====================================================================
Key             Unit    Meaning and source
==============  ======  ====================================================================
fref            Hz      reference frequency (125 MHz)
n                       division ratio (31 or 32)
vmid            V       centre of the tuning polynomial, from the bias block
coeffs          Hz/V^k  c0 to c3 of the polynomial, fitted to the oscillator bench at the locking band
icp_up, icp_dn  A       pump currents at the lock voltage, from the pump bench
reset_s         s       reset pulse width of the pfd block in lock
div_delay_s     s       oscillator edge to fdiv edge, from the divider bench
c_cp_out        F       capacitance that the pump puts on cp_out
c_vtune         F       capacitance that the varactor and cap bank put on vtune
vtune0          V       start voltage of every filter node, the lock voltage of the same run
filter          dict    optional, lf values for the linear model (r1, c1, c2, r3, c3)
==============  ======  ====================================================================

A missing, unknown or unusable key raises ``ModelError`` before anything runs. ``lock_voltage(params)`` solves the polynomial for N times fref nearest vmid, which is the vtune0 to use when the oscillator fit is the only source.

``run_step(params, header, folder, t_stop, *, t_step, step, max_step=10e-12, netlist=None)`` runs the deck in folder with the kit lines of header (``$SIGNOFF_HEADER`` under sign-off). netlist replaces ``spice/lf.spice``, for example with ``$SIGNOFF_NETLIST``. t_step and step have no defaults, because the loop bench and the swap record pass the model the step of their transistor runs (``STEP_TIME`` and ``STEP_SIZE`` of ``fukal/loop.py``). It returns:

=============  ============================================================
Key            Content
=============  ============================================================
ref_edges      rising edges of ref at the detector, s
fb_edges       rising edges of fdiv at the detector, s
phase_error    feedback minus reference, one per reference edge, s
step_index     index of the first delayed reference edge
period         reference period, s
up_edges       rising edges of up, s
dn_edges       rising edges of dn, s
time, vtune    vtune on a 1 ns grid
cp_out         cp_out on the same grid
cpu_s          CPU time of the ngspice run, s
=============  ============================================================

``step_errors(result)`` gives the errors from the first delayed edge on, less the mean of the pre-step cycles (the first cycle of the run is left out). ``settling_time(errors, period)`` gives the time from the step to the first edge that starts 32 cycles within 20 ps.

Linear model
------------

``model/linear.py`` uses the same parameters. The pump current is the mean of I_up and I_dn, Kvco is the slope of the polynomial at vtune0, and the loop delay T_d is the divider delay plus the flop delay and half a pump edge. With Z(s) the transimpedance from cp_out current to vtune,

.. math::

   Z(s) = \frac{1}{1 + s R_3 C_3} \cdot \frac{1}{s C_2 + \frac{1}{R_1 + 1/(s C_1)} + \frac{1}{R_3 + 1/(s C_3)}}

   L(s) = \frac{I_{cp} Z(s) K_{vco} e^{-s T_d}}{N s}, \qquad H(s) = \frac{L}{1 + L}

where C2 and C3 hold the drawn capacitor, the lf's own wire estimate (50 fF) and the block parasitic. The bandwidth is the -3 dB point of the closed-loop magnitude and the peaking its maximum in dB. The filter values are the drawn ones (R1 12.87 kohm, C1 80 pF, C2 0.65 pF, R3 2.33 kohm, C3 1.81 pF) unless params holds a ``filter`` entry. ``measure_filter(header, folder)`` fits these five values to an AC run of the lf subcircuit at a corner, and at a corner other than tt the comparison needs them.

For the model bench the filter is not a set of element values. ``linear.filter_response(frequency, impedance)`` takes the transimpedance of an AC run of the lf cell and ``linear.loop(fref, n, icp, kvco, delay, response)`` builds the loop on it, so Z(s) is the measured one, interpolated in log magnitude and phase on log frequency. The drawn values above follow neither the kit's resistor and capacitor corners nor a change to the netlist, and the measured response follows both.

The step response is computed at the reference edges with the pump charge of each cycle taken as an impulse of I_cp times the phase error, T_d after the edge. Between edges the filter and the feedback edge time follow the linear state equations. This is exact for the linear loop as long as the pulses stay short beside the reference period.

Results
-------

The first-cut numbers of the architecture (section Frequency plan and loop) are Icp 250 uA, Kvco 120 MHz/V, f at vmid 4.000 GHz and N = 32. We add 0.25 pF on cp_out, 0.35 pF on vtune, a 200 ps reset pulse and a 300 ps divider delay. These are assumed values and not block fits. The runs are ``python3 -m model.first_cut CORNER T_STOP``, with t_step 100 ns and a 10 ps largest step, in build/model/first_cut_CORNER, and every figure below comes from the model.

======================================  ==========  ==========  ==========
Figure (model, first-cut params)        tt          ss          ff
======================================  ==========  ==========  ==========
lf R1 and C1, fitted                    12.87 k,    15.36 k,    10.79 k,
                                        80.0 pF     89.8 pF     70.7 pF
closed-loop bandwidth, linear           2.771 MHz   3.102 MHz   2.317 MHz
peaking, linear                         0.73 dB     1.21 dB     0.95 dB
phase margin, linear                    59.9 deg    52.5 deg    64.7 deg
peak overshoot after the step           12.7 ps     18.3 ps     11.6 ps
settling to 20 ps for 32 cycles         128 ns      120 ns      136 ns
largest transient minus linear          0.09 ps     0.11 ps     0.10 ps
CPU time, t_stop 0.6 us, one thread     2.9 s       2.9 s       2.9 s
======================================  ==========  ==========  ==========

Settling is counted from the first delayed reference edge, and the transient and the linear model give the same edge at every corner. At tt a run to 2.1 us (250 cycles after the step) took 9.2 s of CPU and stayed within 0.29 ps of the linear response. Two 0.6 us runs at tt took 2.9 and 3.5 s on the shared machine, so the CPU times hold to about 20%. Note that the ss and ff columns move only the filter, because the pump current and the oscillator gain are first-cut values here, so they do not predict the corner rows of the specification. Those come from the same runs with block fits.

With vtune ramping at 0.1 V/ns, the bridge fired 50.1 to 50.7 fs after the true crossings (plus its 1 ps), as ``test_oscillator_edges_land_on_crossings`` checks. At N = 31 with a curved polynomial (vtune0 0.333 V) and a 240 / 260 uA pump, the pre-step mean came out at 16.65 ps against a static offset of 16.67 ps, and the step stayed within 1.43 ps of the linear response, which uses the mean current (``test_transient_holds_pump_offset_at_n31``, tt).

Model bench
-----------

The model bench (``python3 benches/pll.py model``, code in ``model/bench.py`` and ``model/fit.py``) fits the linear loop to block runs made at its own corner through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and then starts the behavioural loop from reset with the controller RTL. It prints bw_mhz, peaking_db, lock_n31_us and lock_n32_us, which the rows judge, and kvco_min_mhz_v, kvco_max_mhz_v and kvco_spread (the lowest Kvco over the highest, over every judged lock point of both ratios), which no row judges, and logs every case on stderr.

==========================  ===================================================================
Loop quantity               Block run
==========================  ===================================================================
band and tuning curve       ``blocks.lock_point``: the bank's equation from four oscillator runs at vmid, up to two checking runs, and a spline through the chosen band's runs at vmid and 0.35, 0.45, 0.55, 0.65, 0.9, 1.0, 1.1, 1.2 and 1.3 V
Icp (code 00), C on cp_out  ``blocks.pump`` at each lock point's vtune, the mean of up and down
C on vtune                  ``blocks.vtune_capacitance`` at each lock point's vtune
filter                      AC run of the lf cell, 1 A into cp_out, both capacitances above added, 200 points a decade from 1 kHz to 1 GHz
loop delay                  tank crossing to fdiv (vco_buf and divider from a 0.3 V, 4 GHz sine behind 250 ohm) plus ref or fb to up or dn (pfd into the pump)
reset pulse                 the same pfd run, mean width of up and dn with ref and fb aligned
vmid                        ``blocks.bias_vmid``, operating point of the bias block
==========================  ===================================================================

The bench judges each ratio at the lock points that the band search can leave it at (Lock points, below). Kvco for a lock point at vtune v and frequency F comes from the tuning curve f_b(v) of the band found for 4.000 GHz,

.. math::

   K_{vco}(F, v) = f_b'(v) \left(\frac{F}{f_b(v)}\right)^3

because the varactor's dC/dV at v is the same in every band and, with the coil fixed, Kvco goes as the frequency cubed for the same dC/dV. So N = 31 runs at (31/32)^3 = 0.909 of the N = 32 gain at the same vtune. We use this scaling and not a fit of the band table.

The tuning curve is a not-a-knot cubic spline (``fukal/tuning.py``) through ten oscillator runs about 0.1 V apart. The varactor's groups sit at staggered bias offsets, so Kvco ripples across the window, with a dip and a peak about 0.4 V apart whose places move with the corner. The bench used to take f_b(v) from the one cubic through the runs at vmid, 0.35, 1.05 and 1.30 V, which cannot follow that ripple. At ss_cold it read Kvco at 0.35 V as 59 MHz/V, where two runs of the same band 50 mV apart give 128 MHz/V, and at tt it put the highest bandwidth at 3.109 MHz where the spline gives 3.208 MHz (Five corners, below). The spline gives back a cubic exactly, and on a rippled curve sampled like the bench it stays within 3% of the true slope over the window (``tests/test_tuning.py``). A sweep by hand of band 4 at ss_cold in 50 mV steps from 0.35 to 0.70 V and 0.1 V steps above (schematic, 14 runs) moved the spline's slope by at most 3.4 MHz/V, at 0.35 V, against the bench's ten runs. bw_mhz is the bandwidth farthest from 2.5 MHz over the cases and peaking_db the highest peaking. The log also gives the lowest and highest bandwidth.

Lock from reset uses ``model.startup.run`` at nsel 0 and 1 with the cubic through the four runs nearest the lock point, the lock point's band, the bank's step of 1/f^2, the code-00 pump currents at the lock vtune, the reset pulse and the divider delay. The lock time is the first reference edge from which the phase error stays within 20 ps for 32 cycles. A cycle with no feedback edge within half a period counts as outside. The phase error has entered the 0.7 ns window at the first edge from which it never leaves it again. The bench fails when the lock bit never asserts or asserts before that entry. The lock bit's time is the earlier of the first STATUS read that shows it and the controller's entry into LOCKED, because the bus reads STATUS only every 0.2 us or so.

A few things are left out of the fit. The divider delay is taken modulo a tank cycle, because the waves do not show which edge set the last stage. One cycle more (250 ps) moves the first-cut bandwidth by 0.3% and its peaking by 0.002 dB. The pump's own switching after the up and dn crossings is not counted, and the vtune capacitance is the small-signal value at the oscillator's operating point, not an average over its swing.

Lock points
~~~~~~~~~~~

The loop is judged where the band search can leave it, which depends on the corner's band spacing and tuning curve. The search holds vtune at the bias block's vmid (4/9 of VDD, so 0.761 V at 1.71 V and 0.840 V at 1.89 V) and counts fdiv over exact windows of reference cycles. Each count is the real count error rounded up or down, so it is off by less than one count. In the 256-cycle comparison one count is c = N fref / 256, which is 15.625 MHz at N = 32 and 15.137 MHz at N = 31.

Take S as the spacing of the two bands that straddle the target. The nearest band lies within S/2 of it, and the band kept never has a larger count magnitude than the nearest band. If the kept band is the nearest, its error is at most S/2. If it lies on the other side of the target, its error is S - \|e_near\| and less than \|e_near\| + 2c, so it is less than S/2 + c. A band two codes away cannot win while S is more than two counts, and the same condition keeps the nearest band among the three that the 128-cycle binary search hands on, because only one band can then lie in the binary search's one uncertain count. So the band kept is within

.. math::

   \delta = \frac{S}{2} + c

of the target at vmid. This is the architecture's 0.77 spacing at tt. The bound is reached within half a count when S is an even number of counts. ``test_search_keeps_band_within_bound`` runs the sequencer's decisions (keep a trial bit on a count error of zero or more, then the chosen band and its neighbours in that order, a later band replacing the best only with a strictly smaller magnitude) on every rounding of every count, at spacings of 2.6 to 4.3 counts, and checks both statements. A naive sum of one count of error on each of the two bands compared would give S/2 + 2c, which is one count (about 0.13 V) wider than the search can deliver. The bench fails when S is two counts or less, where the argument no longer holds.

S is taken as the largest spacing of two adjacent bands that can straddle the target. The step of 1/f^2 from one code to the next is not constant. It grows along the code, by about 0.5% a code at ff and 1.6% at ss in the osc bench's band tables, so ``largest_spacing`` fits a quadratic in the code to the runs at vmid that the lock point made (bands 0, 5, 10 and 15 and the two checking runs). It takes the larger step one code either side of the target's position, and S is the spacing of a pair whose slower band sits exactly on the target.

With the coil fixed, the varactor moves 1/f^2 by the same amount in every band. A band that is δ fast at vmid therefore locks where the measured band's 1/f^2 has risen by F^-2 - (F + δ)^-2 from its value at vmid, and a band δ slow where it has fallen by (F - δ)^-2 - F^-2. ``lock_span`` solves both on the tuning curve, widens the span by the drift row's 0.08 V (a band held while the die warms) and clips it to the tuning window of 0.35 to 1.30 V. For each ratio the bench judges the two ends, vmid, and the voltages of the lowest and highest Kvco inside the span when they lie more than 20 mV from those points. Kvco at a fixed frequency goes as the fall of 1/f^2 with vtune, so its peak lies a little below the curve's steepest point. The pump, the vtune capacitance and the filter are run once at each distinct voltage. After the start-up runs the bench checks that vtune settled inside the span of its ratio, and fails if it did not.

Each figure below is from the model bench on the schematic's block runs with the four-run cubic and the earlier oscillator core, by hand on the working tree of c5f4437 with the two crossings and this lock-point bound added (``python3 -m fukal.devenv CORNER python3 benches/pll.py model``, and ``model passives`` at ss and ff for the two crossings). The span is given without and with the 0.08 V of drift.

============================  ================  ================  ================  ================  ================  ==============
Figure (model bench, model)   tt                ss                ff                ss_passives_low   ff_passives_high  Limit
============================  ================  ================  ================  ================  ================  ==============
vmid of the bias block        0.801 V           0.761 V           0.840 V           0.761 V           0.840 V
S and delta, N = 32           58.5, 44.9 MHz    67.7, 49.5 MHz    49.1, 40.2 MHz    50.5, 40.9 MHz    69.4, 50.3 MHz
lock points, N = 32           0.464 to 1.162 V  0.410 to 1.129 V  0.517 to 1.189 V  0.463 to 1.085 V  0.438 to 1.241 V
with drift, N = 32            0.384 to 1.242 V  0.350 to 1.209 V  0.437 to 1.269 V  0.383 to 1.165 V  0.358 to 1.300 V
S and delta, N = 31           54.2, 42.3 MHz    63.5, 46.9 MHz    45.2, 37.7 MHz    46.3, 38.3 MHz    64.2, 47.3 MHz
lock points, N = 31           0.451 to 1.176 V  0.393 to 1.147 V  0.506 to 1.201 V  0.454 to 1.095 V  0.423 to 1.255 V
with drift, N = 31            0.371 to 1.256 V  0.350 to 1.227 V  0.426 to 1.281 V  0.374 to 1.175 V  0.350 to 1.300 V
bandwidth, lowest to highest  2.090 to 3.033    2.049 to 3.006    2.190 to 2.952    2.013 to 2.986    2.151 to 3.023
bw_mhz                        3.0332            3.0058            2.9524            2.0130            3.0228            1.875 to 3.125
peaking_db                    0.800             1.133             0.941             0.965             0.956             at most 1.5
lock_n31_us                   15.498            17.114            14.850            16.218            17.330            at most 20
lock_n32_us                   17.322            18.130            16.090            16.346            17.970            at most 20
wall time, one core           2.8 min           2.5 min           3.1 min           3.2 min           3.2 min
============================  ================  ================  ================  ================  ================  ==============

Every row is met at the three corners and both crossings. The bandwidth is in MHz. The smallest margins are at ss_passives_low (bandwidth 7% above its lower limit, N = 31 at the top lock point) and at tt (3% under its upper limit, N = 32 near vmid). Every start-up run settled inside its span, the furthest from vmid at 0.576 V for N = 32 at ff_passives_high (0.264 V under vmid, against 0.402 V to the end of the span without drift). With the fixed lock points the same bench gave 1.764 MHz at ss_passives_low on the same tree, a miss, because 1.25 V lies 0.075 V above the highest lock point that the search can give there even with the drift allowance. The tt column was run on the working tree while it held only these changes. The other four columns come from a copy of the same tree made later, and its ss_passives_low and ff_passives_high runs repeated the working tree's earlier runs to the last digit.

Five corners
~~~~~~~~~~~~

The table gives the model bench at the five sign-off corners and the two crossings of the passives, on commit bed6e67 (the spline above, the low-threshold oscillator core and the pump's amplifier well on vdd). Every figure comes from the model fitted to the schematic's block runs with the extracted prescaler. The ss_cold column is ``signoff sim signoff/fukal.toml model --corner ss_cold``. Two ``signoff sim`` runs of one bench share one run folder, so the other columns come from a script that hands ``benches/pll.py model`` (``model passives`` for the crossings) exactly what ``signoff sim`` hands it (the corner's header, the cells netlist with the extracted prescaler, and sign-off's ``.spiceinit``) in a folder of its own. Up to three benches ran at once beside other work on the 8-core machine, so the wall times run long.

============================  ==============  ==============  ==============  ==============  ==============  ===============  ================  ==============
Figure (model bench, model)   tt              ss              ff              ss_cold         ff_hot_low      ss_passives_low  ff_passives_high  Limit
============================  ==============  ==============  ==============  ==============  ==============  ===============  ================  ==============
vmid of the bias block        0.801 V         0.761 V         0.840 V         0.760 V         0.761 V         0.761 V          0.840 V
Kvco over the lock points     103.7 to 142.9  103.1 to 150.8  95.5 to 136.8   89.5 to 158.8   109.1 to 141.2  104.2 to 138.0   83.5 to 155.6     MHz/V
kvco_spread                   0.725           0.683           0.698           0.564           0.773           0.755            0.537
bandwidth, lowest to highest  2.442 to 3.208  2.282 to 3.087  2.348 to 3.275  1.969 to 3.236  2.426 to 3.058  2.291 to 2.995   2.064 to 3.477    MHz
bw_mhz                        3.2077          3.0869          3.2747          3.2361          3.0579          2.9955           3.4773            1.875 to 3.125
peaking_db                    0.835           1.282           0.953           1.021           0.880           0.898            1.238             at most 1.5
lock_n31_us                   16.194          15.042          15.906          17.026          15.538          16.154           14.426            at most 20
lock_n32_us                   15.418          15.130          15.362          17.298          16.074          15.210           16.858            at most 20
wall time                     6.0 min         5.5 min         6.1 min         6.3 min         6.3 min         6.4 min          7.5 min
============================  ==============  ==============  ==============  ==============  ==============  ===============  ================  ==============

The bandwidth row is missed at tt, ff and ss_cold, and the passives' row at ff_passives_high, each at its top. The highest bandwidth is N = 32 at the peak of Kvco inside the lock span, which lies near 1.0 V at tt, 0.87 V at ss_cold and 1.08 V at ff_passives_high, and at the bottom of the span (0.41 V) at ff, where the pump's current is highest (309 uA, since Icp R1 follows VDD). The lowest is N = 31 at the top of the span at ss_cold (1.198 V, Kvco 89.5 MHz/V, where the curve falls steeply above 1.1 V) and at the dip near 0.69 V at ff_passives_high (83.5 MHz/V). Peaking and both lock times are met everywhere, the slowest lock being N = 32 at ss_cold (17.298 us). Every start-up run settled inside the span of its ratio.

The spread of Kvco over the lock points sets how much of the window the oscillator alone takes. With one pump current the row needs the lowest Kvco above about 0.61 of the highest (architecture, Corners), and ss_cold (0.564) and ff_passives_high (0.537) fall below it, so no setting of the filter can hold both ends there. Across the corners the lowest bandwidth (1.969 MHz, ss_cold) and the highest (3.477 MHz, ff_passives_high) are 1.77 apart, against the 1.67 of the row. The three attempts at a mend within the loop (Bandwidth attempt 3, 4 and 5) confirm it: no R1, no set of R1, C2, R3 and C3 with peaking within its row, and no pump code chosen from the search's count meets all seven columns. A flatter Kvco is needed, which is the oscillator's part.

The same bench on commit 5029e18, with the four-run cubic, gave the figures below (ss_cold, tt and ss by ``signoff sim``, ff and ff_hot_low by the script above before it took sign-off's ``.spiceinit``, which moves the tank by about 1 MHz). The cubic read the lowest Kvco far too low at the window's ends and missed the peaks, so it failed ss_cold and ss at the bottom and passed tt.

=========================  ==============  ==============  ==============  ==============  ==============
Figure (cubic, 5029e18)    tt              ss              ff              ss_cold         ff_hot_low
=========================  ==============  ==============  ==============  ==============  ==============
Kvco over the lock points  91.8 to 138.4   83.1 to 152.2   107.6 to 138.5  59.3 to 161.9   101.7 to 136.0
bw_mhz                     3.1092          1.8693          3.2933          1.2969          2.9484
peaking_db                 0.840           1.248           0.886           1.128           0.936
lock_n31_us, lock_n32_us   16.074, 15.378  14.914, 15.058  16.042, 15.762  18.162, 17.650  15.010, 15.954
wall time                  3.8 min         4.0 min         4.4 min         3.6 min         3.9 min
=========================  ==============  ==============  ==============  ==============  ==============

Bench results
~~~~~~~~~~~~~

The lf holds R1 12.87 kohm, C1 80 pF, C2 0.6 pF, R3 2.33 kohm and C3 1.76 pF (drawn values at tt, wire estimates not included). R1 sets the level of the bandwidth. R3 is small, so C3 sits almost in parallel with C2 near the crossover and the capacitance behind R1 comes to about 3 pF with the block loads. The pole that it forms with R1 lies near 4 MHz at tt, and its lag and roll-off grow with the crossover, so a lock point with a high Kvco gains less bandwidth than one with a low Kvco. This narrows the spread over the lock points, which the oscillator sets. The third pole, R3 with C3 and the oscillator load, lies 12.8 to 30 times higher than the crossover over the corners and lock points.

The table below is older. It was made with the lock points fixed at 0.35, 0.80 and 1.25 V, before the bench followed the search. Every figure in it comes from the model, fitted to the schematic's block runs (model bench by ``python3 -m fukal.devenv CORNER python3 benches/pll.py model``, two benches at a time on a copy of the working tree at the commit "Oscillator starts from its own operating point with a current kick", with this lf).

======================================  ===============  ===============  ===============  ==============
Figure (model bench, model)             tt               ss               ff               Limit
======================================  ===============  ===============  ===============  ==============
lock point                              band 5, 0.613 V  band 4, 0.682 V  band 6, 0.779 V
Icp at vmid, code 00                    245.5 uA         196.4 uA         306.9 uA
Kvco at 4 GHz, 0.35, 0.80, 1.25 V       106.4, 134.9,    110.0, 146.2,    109.7, 123.1,
                                        100.4 MHz/V      97.4 MHz/V       104.0 MHz/V
C on cp_out / vtune at vmid             71 / 482 fF      83 / 468 fF      67 / 499 fF
divider and pfd delay                   32 + 203 ps      244 + 283 ps     114 + 149 ps
reset pulse                             186 ps           233 ps           157 ps
bandwidth, lowest to highest            2.106 to         1.958 to         2.259 to
                                        3.029 MHz        3.000 MHz        2.936 MHz
bw_mhz (farthest from 2.5 MHz)          3.0294           1.9585           2.9363           1.875 to 3.125
peaking_db                              0.813            1.106            0.932            at most 1.5
lowest phase margin                     58.6 deg         53.4 deg         62.6 deg
lock_n31_us                             15.418           18.194           15.570           at most 20
lock_n32_us                             17.370           17.538           15.834           at most 20
lock bit (LOCKED entered)               17.43 us         17.43 us         17.43 us
wall time, one core                     5.5 min          5.3 min          6.1 min
======================================  ===============  ===============  ===============  ==============

Every row is met at every corner. The lowest bandwidth is always N = 31 at 1.25 V and the highest N = 32 at vmid. Kvco at 1.25 V is 16% (ff) to 33% (ss) below its value at vmid, where the grouped varactor bias aims at 10% (FUKAL architecture, section What sets it apart), so the highest bandwidth is 1.30 to 1.53 times the lowest. The narrowing costs phase margin and some settling. With the earlier filter (R1 11.5 kohm, R3 5.8 kohm, C3 0.95 pF) the bandwidth at ss ran from 1.681 to 2.848 MHz, the lowest phase margin was 60.1 degrees, the peaking 0.77 dB and lock_n31_us 17.570 (model bench at ss, on a copy of the tree at the commit "Pending list after the pump, model, logic and divider benches"). On that tree a filter of the same kind with R1 13.0 kohm gave 18.218 us at ss. The notes Bandwidth attempt 1 and Bandwidth attempt 2 record how the values were reached. The wall times are those of a loaded machine with two benches at once.

The phase error enters the 0.7 ns window 13.4 to 14.0 us after reset and settles within 20 ps 1.8 to 4.3 us later. The controller enters LOCKED at the same time in every run (17.43 us), because the search and the lock detector's count windows run on fixed counts of reference cycles. The slowest settling is N = 31 at ss (4.3 us).

The halved R1 (planted fault ``tests/faults/halved_r1.patch``, 6.44 kohm) fails both the peaking row and the bandwidth row at every corner. The same bench on a patched copy of the same tree gave the figures below. Sign-off judges the fault on ``peaking_passives``, whose bench reruns at ss and ff only, to keep the fault's share of the CI run short: on a patched copy of 1683e65 the model_passives bench at ss gave 2.36 dB and 1.2232 MHz against 1.5 dB and 1.875 MHz (``signoff sim`` by hand, model fitted to schematic blocks and the extracted prescaler, 5.7 minutes), and the CI run of 429d715 gave 1.654 to 2.456 dB for the fault at the five corners.

======================================  ==========  ==========  ==========
Halved R1 (model bench, model)          tt          ss          ff
======================================  ==========  ==========  ==========
peaking_db                              2.110       1.835       2.436
bw_mhz                                  1.091       0.976       1.236
======================================  ==========  ==========  ==========

Noise budget
------------

The noise bench (``python3 benches/pll.py noise``, code in ``fukal/noise.py``) estimates the integrated jitter from 10 kHz to 40 MHz at 4.000 GHz, N = 32 and the tt lock point. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate. Device noise comes from .noise at bias points, the oscillator's sensitivity comes from charge kicks (section Noise budget, the oscillator's sources), and the fitted linear loop shapes each source. The bench prints jitter_ps, one jitter_SOURCE_ps for each source and a line that calls them estimates, and it writes the output L(f) of every source into ``phase_noise.csv`` in its run folder. ``doc/noise_plot.py`` draws ``doc/phase_noise.png`` from that file.

Loop and shaping
~~~~~~~~~~~~~~~~

The bench makes the model bench's block runs at the lock point (band and tuning cubic, divider and pfd delay, reset pulse, pump currents and output capacitance, vtune capacitance and the lf cell's AC response) and builds the open-loop gain G(f) at N = 32 with ``model/linear.py``. Each source is referred to one of three places and shaped from there:

=============================================  ================================================  ===============
Source                                         Referred as                                       Shaped by
=============================================  ================================================  ===============
oscillator (core, tank losses, varactor bias)  free-running L(f), from the oscillator's module   \|1/(1+G)\|^2
pump, pump_bias                                S_phi at the PFD input, i_n^2 (2 pi / Icp)^2      \|N G/(1+G)\|^2
reference_buffer, pfd, divider                 S_phi at the PFD input, S_t (2 pi fref)^2         \|N G/(1+G)\|^2
loop_filter                                    S_phi = S_v (Kvco / f)^2, S_v the noise at vtune  \|1/(1+G)\|^2
=============================================  ================================================  ===============

Here S_phi is one-sided and L(f) = S_phi / 2. The jitter of a source is sqrt(2 times the integral of L(f)) / (2 pi 4.000 GHz), by the trapezoid rule on 50 points a decade, and jitter_ps is the jitter of the summed L(f), which equals the root sum of squares of the sources.

In-loop sources
~~~~~~~~~~~~~~~

The pump's noise reaches cp_out only while its out switches conduct, which in lock is about the reset pulse of each cycle. We run .noise on the pump and bias with both currents steered to the output and the output held at the lock voltage, and split the devices of cp (pump) from those of bias (pump_bias). The dump node is held at the voltage that a first run with the currents steered into dump gives it, through a large inductor so that it stays free at the analysis frequencies. The on-state density is then folded through a rectangular window at fref, so white noise counts with the window's duty d and slow noise with d^2.

The window is the time for which the drain current of each out switch exceeds half the pump current, in a run of the pfd into the pump with ref and fb aligned, averaged over the up and dn switches. It is longer than the reset pulse (by about a third at tt, Results below), because the switch drivers make before they break and the switch current peaks near three times the pump current while psrc and nsink settle. Note that the replica amplifier's trim loop cancels slow noise of the net current through the idle part of each cycle, and this run leaves that out, so the pump's flicker noise is an upper estimate. The bias block's own noise nearly cancels at the output, because the sources and the sinks both copy iref_cp.

The loop filter's noise is the .noise voltage at vtune of the lf cell, with the pump's output capacitance on cp_out and the oscillator's capacitance on vtune, and cp_out held at the lock voltage by a noiseless DC hold.

The edges of the reference buffer, the pfd and the divider are treated stage by stage. One transient drives the reference pin through 50 ohm and a 1 pF pad with 100 ps edges, and vco_buf and the divider from a 0.3 V, 4 GHz sine behind 250 ohm, with the pfd driving the pump. For each switching node we take its crossing of vdd/2 and its slew, hold every gate node of its leaf at the values of that instant, and hold the node itself through a sense source. The sense current is then the current that drives the edge, and .noise gives the stage's noise current. The noise charge gathered while the node runs from its rail to the threshold (vdd/2 over the slew), divided by that current, is the edge's time error. Sampled once a reference cycle, it folds down like the pump's noise. The stages of each path add:

=================  ==============================================================
Block              Switching nodes, first to last
=================  ==============================================================
reference_buffer   inb, gated, refn, ref
pfd                up_stateb, up_state, up_inv, up, and the same four of dn
divider            P counter's ckb, ck, f3_y, n3, qb3, fd1, fd2, fdiv
=================  ==============================================================

The prescaler and the counters retime the edge, so only the last counter flip-flop, its local clock buffers and its output drive count for the divider. Each stage is judged at its own bias point with its inputs frozen, so the Miller charge of a moving input is not in the drive current.

Some noise is not in the budget: the prescaler's own output drive into pclk, the reference source outside the macro, the supply and the substrate.

Results
~~~~~~~

Every figure below is an estimate from one whole run of the noise bench at tt, with schematic blocks and the model's linear loop. It was run by hand as ``python3 -m fukal.devenv tt env python3 benches/pll.py noise`` on the working tree after commit d73bd25 (``env`` only gives the run a folder of its own). The lock point was band 5 at 0.6612 V, where the loop had Icp 245.8 uA, Kvco 134.0 MHz/V, a loop delay of 232 ps and a closed-loop bandwidth of 3.007 MHz at N = 32. The pump's out switches conducted 239 ps (up) and 264 ps (dn) of each cycle against a 186 ps reset pulse, so the pump's window had a duty of 0.0314. The largest shares of the pump's on-state density at 100 MHz came from the replica amplifier's mirror load (amp_mb 19% and amp_ma 16%) and the sinks' bias diode nbias (8%). The whole bench took 5.8 minutes of wall time on one core, of which the oscillator's sources took 2.8.

==========================  ======  =================================
Figure (estimate)           ps rms  Line of the jitter budget
==========================  ======  =================================
jitter_core_ps              0.3187  oscillator core and tail
jitter_tank_losses_ps       0.0337  oscillator core and tail
jitter_vco_bias_ps          0.0943  oscillator core and tail
jitter_ladder_taps_ps       0.0227  varactor bias networks
jitter_gate_resistors_ps    0.0477  varactor bias networks
jitter_tbias_ps             0.1589  varactor bias networks
jitter_tsource_ps           0.1809  varactor bias networks
jitter_pump_ps              0.2311  pump and bias
jitter_pump_bias_ps         0.0126  pump and bias
jitter_divider_ps           0.0416  divider, PFD and reference buffer
jitter_pfd_ps               0.0456  divider, PFD and reference buffer
jitter_reference_buffer_ps  0.0237  divider, PFD and reference buffer
jitter_loop_filter_ps       0.0741  loop filter resistors
jitter_buffers_ps           0.0029  not in the budget
jitter_ps                   0.4856  all sources
==========================  ======  =================================

The total L(f) was -99.9 dBc/Hz at 100 kHz, -107.4 dBc/Hz at 1 MHz and -130.0 dBc/Hz at 10 MHz. In the CI run of commit 9056e00, where the osc runs that find the lock point hold the tail filter shorted and the oscillator's noise decks keep it open, the bench gave 0.393 ps in all, with the pump at 0.225 ps, tbias at 0.191 ps, tsource at 0.185 ps, the core at 0.134 ps and vco_bias at 0.031 ps (lock point band 5 at 0.6275 V, bandwidth 2.977 MHz). Against the lines of the jitter budget (FUKAL architecture, section Model):

=================================  ============  ===============================
Line of the jitter budget          estimate, ps  budget, ps
=================================  ============  ===============================
oscillator core and tail           0.334         0.3
varactor bias networks             0.247         0.2
pump and bias                      0.231         0.5
divider, PFD and reference buffer  0.066         0.6
loop filter resistors              0.074         0.2
root sum of squares                0.486         0.88, against 1.5 (stretch 1.2)
=================================  ============  ===============================

The in-loop sources stay well inside their lines, and the edges of the reference buffer, pfd and divider come to a tenth of theirs. The oscillator's core and its varactor bias networks are a little above their lines. The total of 0.486 ps is within the specification's 1.5 ps and the stretch row's 1.2 ps, as an estimate.

One ``signoff sim signoff/fukal.toml noise --corner tt`` on the same tree read jitter_ps = 0.4843 and judged both the jitter row and the stretch row met on the schematic, in 6.0 minutes of wall time. Its lock point came out at 0.6571 V against 0.6612 V in the run above, with the same devices in its cells netlist, and pump moved most (0.2275 against 0.2311 ps). The two runs were not compared further.

With the temperature group's tbias behind its filter (LC oscillator, Temperature), a run by hand as ``python3 -m fukal.devenv tt python3 benches/pll.py noise`` on the working tree of commit c5f4437 gave 0.349 ps in all, against 0.393 ps in the CI run above. tbias fell from 0.191 to 0.023 ps, and the varactor bias networks' line came to 0.197 ps against its 0.2 ps, now set almost wholly by tsource (0.187 ps). The pump read 0.231 ps and the core 0.132 ps (lock point band 5 at 0.6617 V, bandwidth 3.003 MHz, 6.1 minutes of wall time, schematic, estimate).

.. image:: phase_noise.png

``doc/phase_noise.png`` was drawn by ``python3 doc/noise_plot.py RUN_DIR "RUN NAME"`` from the same run's ``phase_noise.csv``.

Failures
--------

- The first oscillator used ``idt`` without an initial condition. The operating point then had to solve f(vtune) = c0, so it failed whenever vtune0 was off vmid, and the run that followed had not finished after ten minutes of CPU. The fix is ``idt(x, 0)``. The start phase is added outside idt, because OpenVAF applies the initial condition at the operating point only and starts the transient from zero.
- The first deck let the adc_bridge find oscillator edges at the fixed 2 ps step. The phase error came out on a 2 ps grid and differed from the linear model by up to 2.2 ps (2.2% of the step). The ``$bound_step`` landing fixed it and allowed a 10 ps step, which cut the CPU time of a 2.5 us run from 55 s to 19 s.
- ``eprvcd`` wrote its times in 1 ps units once the print step was 1 ns. The runner reads ``eprint`` instead, which prints ten significant digits.
- Reference PWL times written with six digits were off by up to 0.5 ps after 1 us, which the runner's placement check caught. They are now written with twelve.
- OpenVAF crashes on ``ceil`` in this module, so the code uses ``floor``.
- The model bench took Kvco from the one cubic through the band's runs at vmid, 0.35, 1.05 and 1.30 V, which cannot follow the ripple that the varactor's staggered groups put on Kvco. At ss_cold it read 59 MHz/V at 0.35 V against about 128 MHz/V from the band's own runs, so the bench failed ss_cold at 1.297 MHz and ss at 1.869 MHz at the bottom, and passed tt at 3.109 MHz where the top lies at 3.208 MHz (commit 5029e18 against bed6e67). The bench now takes Kvco and the lock span from a spline through ten runs about 0.1 V apart (Model bench).
- With Kvco from the spline, the bandwidth row is missed at the top at tt (3.208 MHz), ff (3.275 MHz) and ss_cold (3.236 MHz), and the passives' row at ff_passives_high (3.477 MHz), while ss_cold's lowest case sits at 1.969 MHz (model bench, model, commit bed6e67). Kvco over the lock points spreads to 0.564 of its highest value at ss_cold and 0.537 at ff_passives_high, against the 0.61 that one pump current allows, and the seven runs together span 1.77 against the row's 1.67. R1, the ripple poles and a pump code chosen from the search's count cannot close it (Bandwidth attempt 3, 4 and 5). Open: the mend is a flatter Kvco in the varactor.

Noise budget, the oscillator's sources
--------------------------------------

The noise bench takes the free-running phase noise of the oscillator from ``fukal/noise_oscillator.py`` and shapes it by the loop's high-pass itself. ``oscillator_sources(header, netlist, folder, band, vtune, offsets)`` runs the oscillator deck of the osc bench (coil, buffers, prescaler load and the start-up kick, vtune driven through lf) at the given band and vtune and returns the single-sideband L(f) of each source at the offsets, in rad^2/Hz. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise, not from a noisy transient.

Two paths are counted for every device, and they use different parts of its noise spectrum, so they add.

- Noise near the carrier and its harmonics reaches the phase through the impulse sensitivity function (ISF). This is the white part.
- Noise at the offset frequency itself moves a slow node that sets the tank frequency: a varactor gate or channel, or the tail current. This is the frequency-modulation part, and it carries the flicker noise.

ISF
~~~

One transient with 1.2 ps steps (208 a cycle, trap) settles for 20 ns and then takes 20 charge kicks of 10 fC (about 0.9% of q_max) differentially into the tank, spaced 8 + 1/20 cycles apart, so that they step across the cycle by 18 degrees. Four kicks of 20 fC follow a quarter cycle apart. Each pulse is a 10 ps trapezoid. The time shift of the tank's zero crossings across each kick comes from a fit of the crossings before the kick and 1.4 to 2 ns after it to one smooth trend (offset, period and curvature) plus a step, so the oscillator's slow settling drops out and no unkicked run is needed. Then

.. math::

   \Gamma(\phi) = -\frac{2 \pi \, \Delta t}{T} \cdot \frac{q_{max}}{\Delta q}, \qquad q_{max} = C_{tank} V_{swing}

where Δt is positive for later crossings, C_tank = 1/((2 pi f0)^2 L) with the 2.0 nH coil, and V_swing is the differential amplitude of the same oscillator. A Fourier series to the fifth harmonic is fitted to the 20 samples. The double kicks must land within 10% of the series' peak, or the run fails.

After a kick at the peak of the swing the tank's amplitude recovers by about half each cycle and moves the phase while it does. Against an unkicked run of the same deck, a single kick at 89 degrees gave 237 fs of shift 1.5 ns after the kick and 257 fs 31 ns after it, so the ISF read 1.4 to 2 ns after each kick misses about 8% of the response of an amplitude kick (the part that settles through the varactor gates' slow nodes). Kicks near a zero crossing settle within two cycles.

White noise at bias points
~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc deck's settled run (4 ps steps, 25 to 29 ns) gives every node voltage at 12 phases of one cycle, with phase zero at a rising crossing of tankp - tankn as for the ISF. At each phase a .noise deck holds every node at that instant's voltage through a 1e9 H inductor, which fixes the operating point and is open at every offset. The tank nodes are held by sources behind noiseless 0.01 ohm sense resistors, and the coil returns through a 1 F capacitor so that it carries no DC current. The per-device output densities of v(tankp, tankn) at f0 give each device's differential short-circuit noise current S(phi) (the output is 2 Rs i_d). The sparse solver is used, because KLU breaks .noise. For a cyclostationary white source the effective ISF is Gamma alpha (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC, 1998), so

.. math::

   L(f) = \frac{\overline{\Gamma^2(\phi) \, S(\phi)}}{2 q_{max}^2 (2 \pi f)^2}

The kicks are differential, so a common-mode injection is not weighed here. The tail current, whose noise enters the tank as a common-mode current, is taken through its frequency gain below instead of through the ISF's DC term c0. The differential ISF's c0/2 came out at +0.002, so the differential path adds almost nothing near the carrier.

Slow nodes
~~~~~~~~~~

Each slow node's gain to the tank frequency comes from one osc run with a small DC current pushed into the node, against the settled run (same deck, same 4 ps step). A ladder tap moves both gates of its group, so its gain is the group's and each gate gets half. The tbias nudge moves the temperature group's gates the same way, and the tsource nudge moves its channel. A 30 uA current into the tail node gives the gain per ampere of tail current. A nudge that moves its node by less than 3 mV or more than 100 mV fails the run.

A second held deck, at the cycle's mean voltages, has a zero-volt source in the tail's drain and a noiseless output

.. math::

   f_n = \sum_{gates} \frac{K_{group}}{2} v_{gate} + K_{tsource} v_{tsource} + K_{tail} \, i_{tail}

so one .noise of f_n gives every device's frequency noise S_f(f) with the correlations between gates kept (the ladder moves all three tuning groups at once). Then

.. math::

   L(f) = \frac{S_f(f)}{2 f^2}

A second .noise of the same deck gives the density at tbias.

Sources
~~~~~~~

Devices are grouped by their place in the netlist. The loop filter's noise also reaches the oscillator deck, but the loop budget counts it through Kvco, so it is left out here (about -164 dBc/Hz at 1 MHz through the gates).

==================  ==============================================================
Source              Devices
==================  ==============================================================
core                cross-coupled pair, tail, tail mirror diode and its enable switch
tank_losses         coil series resistance, bank switches and their bias, varactor channels
ladder_taps         the four ladder resistors
gate_resistors      the eight 10 k and 15 k gate resistors
tbias               the temperature group's VGS multiplier, its feed, filter and settle switch
tsource             the temperature group's channel bias and its 102 k feed
vco_bias            the bias block, through iref_vco into the tail mirror (1:200)
buffers             vco_buf, prescaler and out_buf
==================  ==============================================================

Results
~~~~~~~

The figures below are estimates from the oscillator part of the noise bench under ``signoff sim signoff/fukal.toml noise --corner tt`` on commit d73bd25, at band 5 and vtune 0.6571 V (the lock point for 4.000 GHz that ``blocks.lock_point`` gave). They are free-running levels of the schematic oscillator and are not jitter. The loop shapes them, and the noise bench integrates them.

========================================  ======================
Figure (schematic, estimate)              tt
========================================  ======================
free-running carrier                      4.00031 GHz
differential swing, C_tank, q_max         1.459 V, 791 fF, 1154 fC
Gamma_rms, peak, c0/2                     0.900, 1.399, -0.0001
double kicks against single kicks         within 2.6% of the peak
gain of low, mid and top taps             -46.8, -52.7, -75.8 MHz/V
gain of tbias and tsource                 -74.5, +92.2 MHz/V
gain of the tail current                  -88.2 kHz/uA
========================================  ======================

=================  ================  ==========  ==========
Source             L(1 MHz), dBc/Hz  ISF part    slow nodes
=================  ================  ==========  ==========
core               -108.2            -116.3      -108.9
tank_losses        -125.4            -125.4      -187.6
ladder_taps        -128.6            -177.4      -128.6
gate_resistors     -121.5            -137.7      -121.6
tbias              -108.8            -197.9      -108.8
tsource            -110.3            -166.4      -110.3
vco_bias           -122.5            -225.1      -122.5
buffers            -146.6            -146.6      below -250
=================  ================  ==========  ==========

The tail current sets the frequency with a gain of -88 kHz/uA, and the tail copies iref_vco 200 times, so the first version of this budget, with the tail gate tied straight to the diode, read -85.1 dBc/Hz at 1 MHz for vco_bias and -94.0 dBc/Hz for core (by hand on the tree of commit aa23505). The thermal and flicker noise of the bias block's vco_mirror and master (41 Hz/rtHz of frequency noise each at 1 MHz) and of the tail mirror diode (28 Hz/rtHz) reached the tank through the tail. The tail gate now sits behind the 10 kHz filter of ``vco_core`` (LC oscillator, Core), which takes both sources down by about 37 and 14 dB at 1 MHz. The tail device's own noise is small beside them (2 Hz/rtHz). As a check of the mean-bias linearisation, an AC current into iref_vco in the slow-node deck gave -12.4 MHz/uA against -14.2 MHz/uA from the nudged run on the unfiltered tail, so this path is read about 1.2 dB low.

In that run the tbias node, then the multiplier's output with no capacitor, carried 97 nV/rtHz at 10 kHz, 69 at 1 MHz and 14 at 10 MHz (86 at 100 kHz and 46 at 2 MHz in the first run), almost all from its own feed and multiplier. Its corner lay near 1.3 MHz, inside the loop bandwidth but not well inside it, and with -75 MHz/V it gave -108.8 dBc/Hz at 1 MHz. That is somewhat worse than the hand estimate in FUKAL architecture, section Model (about 50 nV/rtHz with a corner near 2 MHz, and -112 dBc/Hz). The gates now take tbias through a 100 kohm, 12 pF low-pass from a multiplier scaled by 8, with its corner near 130 kHz. In the run by hand on the working tree of commit c5f4437 (above) the node carried 56 nV/rtHz at 10 kHz, 6 at 1 MHz and 1 at 10 MHz, mostly the filter resistor's own noise below the corner, and with -76.8 MHz/V (a 53 mV nudge) it gave -129.7 dBc/Hz at 1 MHz.

The oscillator part took 180 s of wall time on one core in that run: 11 s for the settled run, 69 s for the kick run, 30 s for the 12 bias-point decks and 69 s for the six nudged runs and the slow-node deck.
