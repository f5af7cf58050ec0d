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

``run_step(params, header, folder, t_stop, t_step=100e-9, step=100e-12, max_step=10e-12, netlist=None)`` runs the deck in folder with the kit lines of header (``$SIGNOFF_HEADER`` under sign-off). netlist replaces ``spice/lf.spice``, for example with ``$SIGNOFF_NETLIST``. It returns:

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

where C2 and C3 hold the drawn capacitor, the lf's own wire estimate (50 fF) and the block parasitic. The bandwidth is the -3 dB point of |H| and the peaking its maximum in dB. The filter values are the drawn ones (R1 11.5 kohm, C1 80 pF, C2 0.65 pF, R3 5.8 kohm, C3 1.0 pF) unless params holds a ``filter`` entry. ``measure_filter(header, folder)`` fits these five values to an AC run of the lf subcircuit at a corner, and at a corner other than tt the comparison needs them.

The step response is computed at the reference edges with the pump charge of each cycle taken as an impulse of I_cp times the phase error, T_d after the edge. Between edges the filter and the feedback edge time follow the linear state equations. This is exact for the linear loop as long as the pulses stay short beside the reference period.

Results
-------

The first-cut numbers of the architecture (section Frequency plan and loop) are Icp 250 uA, Kvco 120 MHz/V, f at vmid 4.000 GHz and N = 32. We add 0.25 pF on cp_out, 0.35 pF on vtune, a 200 ps reset pulse and a 300 ps divider delay. These are assumed values and not block fits. The runs are ``python3 -m model.first_cut CORNER T_STOP``, with t_step 100 ns and a 10 ps largest step, in build/model/first_cut_CORNER, and every figure below comes from the model.

======================================  ==========  ==========  ==========
Figure (model, first-cut params)        tt          ss          ff
======================================  ==========  ==========  ==========
lf R1 and C1, fitted                    11.50 k,    13.72 k,    9.64 k,
                                        80.0 pF     89.8 pF     70.7 pF
closed-loop bandwidth, linear           2.511 MHz   3.025 MHz   2.029 MHz
peaking, linear                         0.76 dB     0.62 dB     1.07 dB
phase margin, linear                    65.1 deg    59.2 deg    67.8 deg
peak overshoot after the step           9.8 ps      12.2 ps     12.1 ps
settling to 20 ps for 32 cycles         136 ns      120 ns      144 ns
largest transient minus linear          0.06 ps     0.17 ps     0.12 ps
CPU time, t_stop 0.6 us, one thread     4.2 s       3.9 s       5.0 s
======================================  ==========  ==========  ==========

Settling is counted from the first delayed reference edge, and the transient and the linear model give the same edge at every corner. At tt a run to 2.1 us (250 cycles after the step) took 14.3 s of CPU and stayed within 0.26 ps of the linear response. Repeated 0.6 us runs at tt took 3.4 to 5.2 s on the shared machine, so the CPU times hold to about 30%. Note that the ss and ff columns move only the filter, because the pump current and the oscillator gain are first-cut values here, so they do not predict the corner rows of the specification. Those come from the same runs with block fits.

With vtune ramping at 0.1 V/ns, the bridge fired 50.1 to 50.7 fs after the true crossings (plus its 1 ps), as ``test_oscillator_edges_land_on_crossings`` checks. At N = 31 with a curved polynomial (vtune0 0.333 V) and a 240 / 260 uA pump, the pre-step mean came out at 16.65 ps against a static offset of 16.67 ps, and the step stayed within 1.34 ps of the linear response, which uses the mean current (``test_transient_holds_pump_offset_at_n31``, tt).

Failures
--------

- The first oscillator used ``idt`` without an initial condition. The operating point then had to solve f(vtune) = c0, so it failed whenever vtune0 was off vmid, and the run that followed had not finished after ten minutes of CPU. The fix is ``idt(x, 0)``. The start phase is added outside idt, because OpenVAF applies the initial condition at the operating point only and starts the transient from zero.
- The first deck let the adc_bridge find oscillator edges at the fixed 2 ps step. The phase error came out on a 2 ps grid and differed from the linear model by up to 2.2 ps (2.2% of the step). The ``$bound_step`` landing fixed it and allowed a 10 ps step, which cut the CPU time of a 2.5 us run from 55 s to 19 s.
- ``eprvcd`` wrote its times in 1 ps units once the print step was 1 ns. The runner reads ``eprint`` instead, which prints ten significant digits.
- Reference PWL times written with six digits were off by up to 0.5 ps after 1 us, which the runner's placement check caught. They are now written with twelve.
- OpenVAF crashes on ``ceil`` in this module, so the code uses ``floor``.
