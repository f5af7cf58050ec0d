// Behavioural LC oscillator of the FUKAL loop model

`include "disciplines.vams"
`include "constants.vams"

module oscillator(vtune, out);
    input vtune;
    output out;
    electrical vtune, out;

    // tuning polynomial around vmid
    parameter real c0 = 4.0e9 from (0:inf);
    parameter real c1 = 120.0e6;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real vmid = 0.8;

    // start phase in cycles, output swing, and how far past each rising
    // crossing the time step is made to land
    parameter real phase0 = -0.25;
    parameter real amplitude = 1.0 from (0:inf);
    parameter real overshoot = 50e-15 from (0:inf);

    real offset, frequency, excess, phase, rest;

    analog begin
        offset = V(vtune) - vmid;
        frequency = c0 + offset * (c1 + offset * (c2 + offset * c3));

        // Only the excess over c0 is integrated, so the integrator state stays
        // near zero and the simulator's relative tolerance cannot blur the phase.
        // The start phase is added outside idt, because OpenVAF keeps the idt
        // initial condition for the operating point only. The zero initial
        // condition still matters, since without it the operating point must
        // solve frequency = c0, which fails whenever vtune starts off vmid.
        excess = idt(frequency - c0, 0.0);
        phase = c0 * $abstime + phase0 + excess;

        // A bridge on this output fires at the first time point past a crossing,
        // so the step is bounded to land just past the next rising crossing.
        rest = (floor(phase) + 1.0 - phase) / frequency;
        $bound_step(rest + overshoot);

        V(out) <+ amplitude * sin(`M_TWO_PI * phase);
    end
endmodule
